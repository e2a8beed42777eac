.subckt clkgen vlog vb vck vss n0 n1 n2 n6 ph1 ph2 k1 k1b k2 k2b

* windows from the ring's taps, on vlog (vb in the top cell, apart for the power
* bench). In units of one ring stage (a period is 14) ph1 is high over [1, 7) and
* ph2 over [8, 14), one stage of dead time at each edge; k1 over [2, 6) and k2
* over [9, 13), one stage inside their phase at both ends. All four are the same
* nor of one tap and another's complement, so that their edges match.
xi0 n0b n0 vlog vss inv_logic
xi1 n1b n1 vlog vss inv_logic
xi2 n2b n2 vlog vss inv_logic
xi6 n6b n6 vlog vss inv_logic
xw1 ph1_on n0b n1 vlog vss nor2
xw2 ph2_on n1b n0 vlog vss nor2
xw3 k1_on n2b n6 vlog vss nor2
xw4 k2_on n2 n6b vlog vss nor2
xl1 ph1_lb ph1_on vlog vss inv_sh
xl2 ph2_lb ph2_on vlog vss inv_sh
xl3 k1_lb k1_on vlog vss inv_sh
xl4 k2_lb k2_on vlog vss inv_sh

* phase drivers: bottom plates swing 0 to vck, gates 0 to vb, so that the off pmos
* sits a boost above its source. Their gate charge is the largest load on vb, so
* they are no larger than the transfer needs at tt. The nmos still wins by two to
* one while vb has not yet risen above vck in a cold start at ff 70 C, where the
* off pmos leaks with its gate at its source.
xb1a ph1_lp ph1_lb vb vss inv_pre
xb1b gate1 ph1_lp vb vss inv_drv
xf1p ph1 gate1 vck vck sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf1n ph1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xb2a ph2_lp ph2_lb vb vss inv_pre
xb2b gate2 ph2_lp vb vss inv_drv
xf2p ph2 gate2 vck vck sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf2n ph2 gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* boosted clocks; k1b and k2b one inverter behind k1 and k2
xk1d k1 k1_lb vb vss inv_k
xk1a k1_lp k1_lb vb vss inv_pre
xk1e k1b k1_lp vb vss inv_kb
xk2d k2 k2_lb vb vss inv_k
xk2a k2_lp k2_lb vb vss inv_pre
xk2e k2b k2_lp vb vss inv_kb

* wiring, estimated
cwg1 gate1 vss 10f
cwg2 gate2 vss 10f
cwp1 ph1_on vss 3f
cwp2 ph2_on vss 3f
cwk1 k1_on vss 3f
cwk2 k2_on vss 3f
.ends

* logic on vb: pmos at L 1, whose off current at ff 70 C is a fiftieth of the
* on current at ss 0 C with vb at twice vin
.subckt nor2 out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna out a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt inv_logic out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* driver chain
* In a cold start vb is only vck, where the nmos carries a tenth of the pmos's
* current per um, so every stage is nmos-heavy and tapers by about four. The
* pmos are at L 1 for their off current at ff 70 C on a boosted vb.
.subckt inv_sh out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt inv_pre out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* drives the final drivers' gates, about 0.45 pF
.subckt inv_drv out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends

* 0.31 pF of bootstrap plates and wiring
.subckt inv_k out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* 0.53 pF of bootstrap plates and wiring
.subckt inv_kb out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends
