.subckt clkgen vb vbd vck vss c2 b2 c3 b3 c5 b5 db dc ph1 ph2 k1 k1b k2 k2b

* phase windows: ph1 from c3 delayed by the dead time to the fall of c3, ph2 the mirror
xp1 ph1_on b3 dc vb vss nor2
xp2 ph2_on c3 db vb vss nor2

* boosted-clock windows, two ring taps inside each phase window
xk1 k1_on b5 c2 vb vss nor2
xk2 k2_on c5 b2 vb vss nor2

* phase 1 driver
* Gates swing 0 to vb: the off pmos sits 0.25 to 0.4 V above its source on vck, and
* the nmos gets 0.55 to 0.76 V of drive.
xg1p gate1 ph1_on vbd vbd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xg1n gate1 ph1_on vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1p ph1 gate1 vck vck sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf1n ph1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* phase 2 driver
xg2p gate2 ph2_on vbd vbd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xg2n gate2 ph2_on vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2p ph2 gate2 vck vck sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
xf2n ph2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* boosted clocks, k1b and k2b one inverter behind k1 and k2
xk1a k1_off k1_on vbd vss inv_small
xk1d k1 k1_off vbd vss inv_k
xk1c k1_dup k1_off vbd vss inv_small
xk1e k1b k1_dup vbd vss inv_kb
xk2a k2_off k2_on vbd vss inv_small
xk2d k2 k2_off vbd vss inv_k
xk2c k2_dup k2_off vbd vss inv_small
xk2e k2b k2_dup vbd vss inv_kb

* wiring, estimated
cwg1 gate1 vss 10f
cwg2 gate2 vss 10f
cwph1 ph1_on vss 3f
cwph2 ph2_on vss 3f
cwk1 k1_on vss 3f
cwk2 k2_on vss 3f
.ends

.subckt nor2 out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna out a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt inv_small out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* 0.31 pF of bootstrap plates and wiring
.subckt inv_k out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* 0.53 pF of bootstrap plates and wiring
.subckt inv_kb out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
