.subckt ccvd_pump vin vss ph1 ph2 pwr_off vstore

* Stage k pumps s(k-1) to s(k) through top<k>a (bottom plate on ph1) and
* top<k>b (bottom plate on ph2). c0 of the mim cap is the capm top plate and
* c1 the metal3 bottom plate, so c1 goes to the driver.
* Both switch pairs are dynamic-threshold (body on gate). The nmos pair sits in
* two p-wells over a deep n-well tied to the stage output, and each pmos has its
* own n-well. At 0 C, ss, 0.30 V and 10 mV across, body on gate gives 1.6 nA/um
* at nmos L=1 against 0.18 for body on source, and 0.45 nA/sq at pmos L=0.5
* against 0.05. Longer pmos keeps the off leakage at 27 C to 0.011 nA/sq (0.26
* at L=0.35). The forward-biased junctions cost 0.56 nA/um at ss 70 C, 0.35 V,
* which limits the nmos width.

* stage 1
xc1a top1a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc1b top1b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn1a top1a top1b vin top1b sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn1b top1b top1a vin top1a sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1a top1a top1b s1 top1b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1b top1b top1a s1 top1a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* stage 2
xc2a top2a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc2b top2b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn2a top2a top2b s1 top2b sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2b top2b top2a s1 top2a sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2a top2a top2b s2 top2b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2b top2b top2a s2 top2a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* stage 3
xc3a top3a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc3b top3b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn3a top3a top3b s2 top3b sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn3b top3b top3a s2 top3a sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp3a top3a top3b s3 top3b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp3b top3b top3a s3 top3a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* stage 4
xc4a top4a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc4b top4b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn4a top4a top4b s3 top4b sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn4b top4b top4a s3 top4a sky130_fd_pr__nfet_01v8_lvt l=1 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp4a top4a top4b s4 top4b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp4b top4b top4a s4 top4a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=30 ad=8.7 as=8.7 pd=60.58 ps=60.58

* precharge diodes, long for sub-pA reverse leakage at ff 70 C
xd1 vin vin s1 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 vin vin s2 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 vin vin s3 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 vin vin s4 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output blocker, 0.1 nA off at ff 70 C with 0.85 V across, over 1 uA on at ss 0 C
* A longer blocker cuts the reversion from vstore in the clock's dead time but
* raises rout, and at 1.5 V in bursts l=4 gives the best efficiency.
xblock vstore block_gate s4 vstore sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Buffer pwr_off on vstore, so that the blocker gate sits at vstore, not at
* pwr_off, when pwr_off is 1.08 V below a held 1.2 V store. Long devices keep
* the crowbar and leakage on vstore small.
xinv1p off_n pwr_off vstore vstore sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1n off_n pwr_off vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2p block_gate off_n vstore vstore sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2n block_gate off_n vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom plates, metal3 to substrate, 1.5% of 51 pF, four caps a phase
cbp1 ph1 vss 3p
cbp2 ph2 vss 3p

* Well junctions are plain capacitors: the kit's pw2dn and pw2nd diode models
* draw microamperes of false average current in a reverse-biased transient.
* p-well to deep n-well, 105 um2 and 89 um each
cpw1a top1b s1 60f
cpw1b top1a s1 60f
cpw2a top2b s2 60f
cpw2b top2a s2 60f
cpw3a top3b s3 60f
cpw3b top3a s3 60f
cpw4a top4b s4 60f
cpw4b top4a s4 60f
* pmos n-well to substrate, 100 um2 and 70 um each
cnw1a top1b vss 50f
cnw1b top1a vss 50f
cnw2a top2b vss 50f
cnw2b top2a vss 50f
cnw3a top3b vss 50f
cnw3b top3a vss 50f
cnw4a top4b vss 50f
cnw4b top4a vss 50f
* deep n-well to substrate, 600 um2 and 100 um each
cdnw1 s1 vss 130f
cdnw2 s2 vss 130f
cdnw3 s3 vss 130f
cdnw4 s4 vss 130f
* top-plate wiring
ct1a top1a vss 20f
ct1b top1b vss 20f
ct2a top2a vss 20f
ct2b top2b vss 20f
ct3a top3a vss 20f
ct3b top3b vss 20f
ct4a top4a vss 20f
ct4b top4b vss 20f
* stage-node wiring
cs1 s1 vss 10f
cs2 s2 vss 10f
cs3 s3 vss 10f
cs4 s4 vss 10f

.ends
