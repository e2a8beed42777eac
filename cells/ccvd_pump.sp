.subckt ccvd_pump vin vss ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 s2

* Each stage k lifts s(k-1) by one phase swing onto s(k) through the flying
* capacitors top<k>a (bottom plate on ph1) and top<k>b (on ph2). c0 of the mim
* cap is the capm top plate and c1 the metal3 bottom plate, so c1 goes to the driver.
* The switches are plain body-on-source devices whose gates are bootstrapped from
* the boosted clocks (k1, k2 rise and k1b, k2b fall inside their phase). Each gate
* node rests on the stage rail through a cross-coupled restore pair, so a switch
* conducts only inside its window and never in the dead time or on an edge.
* NMOS and their restore pair sit in a p-well on s(k-1) over a deep n-well on
* s(k); PMOS and their restore pair sit in an n-well on s(k).

* stage 1
xc1a top1a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc1b top1b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn1a top1a gn1a vin vin sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b top1b gn1b vin vin sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1a top1a gp1a s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b top1b gp1b s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1na gn1a gn1b vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1nb gn1b gn1a vin vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1pa gp1a gp1b s1 s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1pb gp1b gp1a s1 s1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1na gn1a k2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb1nb gn1b k1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb1pa gp1a k1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xb1pb gp1b k2b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* stage 2
xc2a top2a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc2b top2b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn2a top2a gn2a s1 s1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b top2b gn2b s1 s1 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a top2a gp2a s2 s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b top2b gp2b s2 s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2na gn2a gn2b s1 s1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2nb gn2b gn2a s1 s1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2pa gp2a gp2b s2 s2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2pb gp2b gp2a s2 s2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2na gn2a k2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb2nb gn2b k1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb2pa gp2a k1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xb2pb gp2b k2b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* stage 3
xc3a top3a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc3b top3b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn3a top3a gn3a s2 s2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3b top3b gn3b s2 s2 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3a top3a gp3a s3 s3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b top3b gp3b s3 s3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3na gn3a gn3b s2 s2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3nb gn3b gn3a s2 s2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3pa gp3a gp3b s3 s3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3pb gp3b gp3a s3 s3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3na gn3a k2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb3nb gn3b k1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb3pa gp3a k1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xb3pb gp3b k2b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* stage 4
xc4a top4a ph1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xc4b top4b ph2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=28 m=28
xn4a top4a gn4a s3 s3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4b top4b gn4b s3 s3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4a top4a gp4a s4 s4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4b top4b gp4b s4 s4 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4na gn4a gn4b s3 s3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4nb gn4b gn4a s3 s3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4pa gp4a gp4b s4 s4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4pb gp4b gp4a s4 s4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4na gn4a k2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb4nb gn4b k1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xb4pa gp4a k1b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xb4pb gp4b k2b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* precharge diodes, long for sub-pA reverse leakage at ff 70 C
xd1 vin vin s1 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 vin vin s2 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 vin vin s3 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 vin vin s4 vss sky130_fd_pr__nfet_01v8_lvt l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output blocker, long and narrow for its off current at ff 70 c
xblock vstore block_gate s4 vstore sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* blocker control, supplied from vstore
* run is low while stop or pwr_off is high, and the blocker is then open. After
* run rises the blocker stays open until s4 has caught up with vstore, so that a
* restart or a hand-back never dumps the store into the relaxed cascade.
* pwr_off may sit 0.12 V below vstore, so its inverter has a weak long pull-up.
xoffp off_n pwr_off vstore vstore sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffn off_n pwr_off vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstpp stop_n stop vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstpn stop_n stop vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* run_n = nand(stop_n, off_n)
xrnp1 run_n stop_n vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrnp2 run_n off_n vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrnn1 run_n stop_n rnx vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrnn2 rnx off_n vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* blocker closed = nor(run_n, behind): the comparator itself holds the state,
* because a closed blocker keeps s4 at vstore plus its own drop
xrunp run run_n vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunn run run_n vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ahead slews through the middle after each restart, so behind's pull-up is plain vt and
* long; an lvt pull-up crowbarred the store for microseconds on every restart
xbhp behind ahead vstore vstore sky130_fd_pr__pfet_01v8 l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbhn behind ahead vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclp1 clx run_n vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclp2 closed behind clx vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcln1 closed run_n vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcln2 closed behind vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* blocker gate, at vstore while open
xbgp block_gate closed vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbgn block_gate closed vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* catch-up comparator, biased from the warm ring's bias line while run is high.
* Unbiased at a low store, ahead floats up to s4, which closes the blocker for a
* cold start.
* common-gate pair: ahead rises once s4 is n ut ln 2 above vstore, so that a
* cascade that only peaks at vstore on one edge does not close the blocker
xcm2 cg cg vstore vstore sky130_fd_pr__pfet_01v8_lvt l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm1 ahead cg s4 s4 sky130_fd_pr__pfet_01v8_lvt l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2 cgs nbias vss vss sky130_fd_pr__nfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xce2 cg run cgs vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcs1 ahs nbias vss vss sky130_fd_pr__nfet_01v8_lvt l=4 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xce1 ahead run ahs vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* held low while stopped, so that a restart starts from "behind"
xcrs ahead run_n vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
