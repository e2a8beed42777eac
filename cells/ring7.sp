* res_xhigh_po loses its temperature coefficient in ngspice, so the bias resistor
* scales its length by the kit's tc1 and tc2 at xhigh_temp, which every deck that
* includes this cell sets to the simulation temperature (benches/xhigh.sp).
.param xhigh_temp=27
.param xhigh_scale={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(xhigh_temp - 25) + 2.7e-6*(xhigh_temp - 25)*(xhigh_temp - 25)}

.subckt ring7 vin vss pwr_off stop vstore boost vck vb n0 n1 n2 n6 nbias

* power-off header, sized for its drop at the slow corner
xhoff vck pwr_off vin vin sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58

* pwr_off pull-down
* An unpowered 1.2 V domain leaves pwr_off floating, so it is held low from vin.
* The input step couples pwr_off up through the header's gate by about 80% of the
* step, and the chain sinks almost nothing at ss 0 C, so xpoc holds it down by
* capacitive division.
xpoc pwr_off vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2
xpd1 pwr_off vin pd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 pd1 vin pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 pd2 vin pd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 pd3 vin pd4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 pd4 vin pd5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 pd5 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vck decoupling for the phase edges
xdec vck vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8 m=8

* stop buffer on vstore
* Long devices keep its loss from vstore small while stopped. stop_gate is held low
* from vin while vstore is still discharged, so that the clock starts.
* plain vt at the input: its two thresholds add up to more than vstore, so a slow edge on
* stop passes through it with little current
xsb1p stop_n stop vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1n stop_n stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak second stage: xsgc moves stop_gate with stop at once and this stage only completes
* the swing; a strong one fought the coupling through the first stage's delay on every stop
* edge, drawing from vstore
xsb2p stop_gate stop_n vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2n stop_gate stop_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* six l 20 in series: while stopped the buffer holds stop_gate up against this chain
xsk1 stop_gate vin sk1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk2 sk1 vin sk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk3 sk2 vin sk3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk4 sk3 vin sk4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk5 sk4 vin sk5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk6 sk5 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds stop_gate against the kick of vb's switch while vin steps up. Its bottom plate is
* on stop, which sits at vss through a cold start and moves with stop_gate on every stop
* edge, so the buffer does not charge it from vstore in each regulation cycle.
xsgc stop_gate stop sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* boosted rail: vck while warm is low, the pump's first stage once it is high
* boost reaches the rail only while pwr_off is low.
xbtoff boostx pwr_off boost boost sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbtsel vbx cold boostx vbx sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfall vbx warm vck vbx sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cold_n, on vstore, rises once vstore is a pmos threshold above the first stage. Its long
* pull-down keeps the crowbar from vstore small,
* and the weak pull-up from warm_n gives it hysteresis.
xcdp cold_n boostx vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn1 cold_n vin cdn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn2 cdn1 vin cdn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn3 cdn2 vin cdn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn4 cdn3 vin cdn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn5 cdn4 vin cdn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdn6 cdn5 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdc cold_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdi warm_n cold_n vstore vss inv_hold
xcdh cold_n warm_n vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdo warm warm_n vstore vss inv_hold

* reservoir for vb's load
xbtc boost vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=6 m=6

* cold, high on vck while warm is low
xcip cold warm vck vck sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcin cold warm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop cuts vb: both rings, the logic, the pre-drivers and the boosted clocks lose
* their supply, the final drivers' gates fall and both phases rest at vck with no
* path to vss
xvbstop vb stop_gate vbx vbx sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

* cold ring
* Seven plain inverters on vck run the clock until the store is well above the first stage. Their
* rail is cut once warm is high. At 0.3 V the nmos is the weak
* device, in the ring as in the drivers, so the ring's half period follows the
* driver chain's delay over the corners.
xcr vcr warm vck vck sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc0n c0 c6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0p c0 c6 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n c1 c0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p c1 c0 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p c2 c1 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p c3 c2 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4n c4 c3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4p c4 c3 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5n c5 c4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5p c5 c4 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6n c6 c5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6p c6 c5 vcr vcr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slows the cold ring to a third of the driver chain's speed
xcc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc5 c5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc6 c6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bias of the warm ring, also the pump's catch-up comparator
* The reference current is vb less one gate voltage across the poly resistor, and
* its spread over the corners is what sets the warm ring's.
xrb vb nbias vss sky130_fd_pr__res_xhigh_po w=0.35 l={6000*xhigh_scale}
* the diodes are six units of the starving devices' size, so that both mirrors give
* exactly a sixth whatever the threshold does with length, and the rising and falling
* stage delays match
xbd nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xbm pb nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
xbp pb pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6

* warm ring: seven current-starved inverters on vb
* The starving devices carry a sixth of the reference. The pmos are long, so that
* their off current at ff 70 C stays well under the starved current.
xw0a wa0 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw0p w0 w6 wa0 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw0n w0 w6 wb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw0b wb0 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1a wa1 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1p w1 w0 wa1 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1n w1 w0 wb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1b wb1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2a wa2 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2p w2 w1 wa2 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2n w2 w1 wb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2b wb2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3a wa3 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3p w3 w2 wa3 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3n w3 w2 wb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3b wb3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4a wa4 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4p w4 w3 wa4 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4n w4 w3 wb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4b wb4 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5a wa5 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5p w5 w4 wa5 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5n w5 w4 wb5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5b wb5 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6a wa6 pb vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6p w6 w5 wa6 vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6n w6 w5 wb6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6b wb6 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap select: the cold ring while cold is high, the warm ring while warm is high
xmc0 mc0 c0 cold vb vss nand_tap
xmw0 mw0 w0 warm vb vss nand_tap
xmo0 n0 mc0 mw0 vb vss nand_tap
xmc1 mc1 c1 cold vb vss nand_tap
xmw1 mw1 w1 warm vb vss nand_tap
xmo1 n1 mc1 mw1 vb vss nand_tap
xmc2 mc2 c2 cold vb vss nand_tap
xmw2 mw2 w2 warm vb vss nand_tap
xmo2 n2 mc2 mw2 vb vss nand_tap
xmc6 mc6 c6 cold vb vss nand_tap
xmw6 mw6 w6 warm vb vss nand_tap
xmo6 n6 mc6 mw6 vb vss nand_tap

* wiring, estimated
* a heavier first node breaks each ring's symmetry, so that it leaves its
* mid-rail state as soon as its rail rises
cwc0 c0 vss 8f
cww0 w0 vss 8f
cwvb vb vss 20f
cwvbx vbx vss 20f
cwsg stop_gate vss 10f
.ends

* tap select gate; its nmos is wider, because the cold ring runs at 0.3 V
.subckt nand_tap out a b vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* slow and long, for its off current on vstore
.subckt inv_hold out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
