.subckt ring7 vin vss pwr_off stop vck ck

* power-off header
* sized for 3 mV at the drivers' regulated current, slow corner
xhdr vck pwr_off vin vin sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58

* pwr_off pull-down
* An unpowered 1.2 V domain leaves pwr_off floating, so it is held low from vin.
* The stack of long devices keeps the current from a driven pwr_off small.
xpd1 pwr_off vin pd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 pd1 vin pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 pd2 vin pd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 pd3 vin pd4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 pd4 vin pd5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 pd5 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vck decoupling
xdec vck vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12


* stop synchronizer
* hold may rise only while n7 is high, when the gated stage already sits low,
* so raising stop never cuts a pulse. It falls with stop at any time.
xsn1 holdb stop sx vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 sx n7 vss n7 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 sx hold vss hold sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 holdb stop vck vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 sy n7 vck vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 holdb hold sy vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn hold holdb vss holdb sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhp hold holdb hs vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhq hs holdb vck vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring, stage 1 gated
* Ring and clock generator use the same dynamic-threshold nmos and pmos, so the
* non-overlap chain keeps its share of the period at every corner. A plain L=0.35
* pmos spreads 140 times in current from ss 0 C to ff 70 C, the body-on-gate
* pmos at L=0.5 about as little as the body-on-gate nmos.
xg1n n1 n7 vss n7 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1m n1 hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1p gx hold vck hold sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1q n1 n7 gx n7 sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ring, stages 2 to 7
xr2n n2 n1 vss n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p n2 n1 vck n1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr3n n3 n2 vss n2 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p n3 n2 vck n2 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr4n n4 n3 vss n3 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4p n4 n3 vck n3 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr5n n5 n4 vss n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5p n5 n4 vck n4 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr6n n6 n5 vss n5 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6p n6 n5 vck n5 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr7n n7 n6 vss n6 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7p n7 n6 vck n6 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage loads: hold the period above the clock generator's delay
xcl1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl7 n7 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* clock output
xoan cx n7 vss n7 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoap cx n7 vck n7 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobn ck cx vss cx sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xobp ck cx vck cx sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dynamic-threshold p-well junctions and ring wiring, estimated
cw1 n1 vss 3f
cw2 n2 vss 3f
cw3 n3 vss 3f
cw4 n4 vss 3f
cw5 n5 vss 3f
cw6 n6 vss 3f
cw7 n7 vss 3f
cwx cx vss 6f
.ends
