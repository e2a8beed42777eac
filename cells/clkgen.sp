.subckt clkgen vck vdrv vss ck ph1 ph2

* Nmos are dynamic-threshold (body on gate, own p-well): the plain nmos at
* 0.30 V and 0 C is twenty times weaker per square than the L=0.35 pmos.
* Each nmos is at least 3.4 times the width of the pmos above it, because an
* L=0.35 pmos leaks 48 nA/um when off at ff 70 C, against 71 nA/um from the nmos.

* clock inverse
xckbn ckb ck vss ck sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xckbp ckb ck vck vck sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38

* phase 1 rises only once phase 2 has fallen below the nor threshold
xg1n g1 ck vss ck sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg1m g1 ph2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg1p g1s ck vck vck sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg1q g1 ph2 g1s vck sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* driver, phase 1
xb1n b1 g1 vss g1 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb1p b1 g1 vdrv vdrv sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
* final: 5 pF of bottom plates, top plates and switch gates a phase
xf1n ph1 b1 vss b1 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xf1p ph1 b1 vdrv vdrv sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* phase 2 rises only once phase 1 has fallen below the nor threshold
xg2n g2 ckb vss ckb sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg2m g2 ph1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg2p g2s ckb vck vck sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg2q g2 ph1 g2s vck sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* driver, phase 2
xb2n b2 g2 vss g2 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb2p b2 g2 vdrv vdrv sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
* final: 5 pF of bottom plates, top plates and switch gates a phase
xf2n ph2 b2 vss b2 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xf2p ph2 b2 vdrv vdrv sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* dynamic-threshold p-well junctions to deep n-well, estimated
cjg1 g1 vss 25f
cjb1 b1 vss 80f
cjg2 g2 vss 25f
cjb2 b2 vss 80f
cjck ck vss 8f
cjckb ckb vss 4f

* wiring, estimated
cw1 b1 vss 10f
cw2 b2 vss 10f
.ends
