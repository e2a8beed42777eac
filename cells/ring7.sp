* res_xhigh_po loses its temperature coefficient in ngspice (its body is a behavioural
* resistor), and numparam has no temper. The limiter resistors therefore scale their
* length by the kit's tc1 and tc2 at xhigh_temp, which every deck that includes this
* cell sets to the simulation temperature with "alterparam xhigh_temp = $temp" and reset.
.param xhigh_temp=27
.param xhigh_scale={1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(xhigh_temp - 25) + 2.7e-6*(xhigh_temp - 25)*(xhigh_temp - 25)}

.subckt ring7 vin vss pwr_off stop vstore s1 vck vb vring c2 b2 c3 b3 c5 b5 db dc

* power-off header, 1.5 mV at 180 nA at ss 0 C
xhoff vpo pwr_off vin vin sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58

* pwr_off pull-down
* An unpowered 1.2 V domain leaves pwr_off floating, so it is held low from vin.
xpd1 pwr_off vin pd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 pd1 vin pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 pd2 vin pd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 pd3 vin pd4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 pd4 vin pd5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 pd5 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling ahead of the stop header, so that a restart finds it charged
xdec vpo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=8 m=8

* stop buffer on vstore
* Long devices keep its loss from vstore small while stopped. stop_gate is held low
* from vin while vstore is still discharged, so that the headers start on.
xsb1p stop_n stop vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1n stop_n stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2p stop_gate stop_n vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2n stop_gate stop_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsk1 stop_gate vin sk1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk2 sk1 vin sk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk3 sk2 vin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop header, 1.5 mV at 180 nA at ss 0 C
xhstop vck stop_gate vpo vin sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 ad=116 as=116 pd=800.58 ps=800.58

* s1 header, cut by pwr_off and by stop
xs1off s1x pwr_off s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1stop s1h stop_gate s1x s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* boost detect: boost_gate rises once s1h is about 0.2 V above vck
* A plain cross-coupled selector has no gate drive while s1h and vck are equal, as they
* are in a cold start, so the vck side is switched by this comparison instead.
xcmpp boost_gate vck s1h s1h sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpn boost_gate vck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boosted rail selector, n-wells on vb
* The fallback comes from vpo, ahead of the stop header: in a cold start at ff 70 C the
* final driver pmos leaks with its gate near its source, and the drop that this leak
* makes across the stop header then reverse-biases it.
xsels sels stop_gate vpo vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsela sels boost_gate sela vb sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xselb sela boost_gate vb vb sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xselc s1h vck vb vb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vck decoupling, a quarter of vpo's, for the phase edges
xdeck vck vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

* vb decoupling, small so that a restart charges it quickly
xdecb vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2

* limiter bias
* The nmos limiters have their gates on vck and share one degeneration resistor, so
* that their current spreads far less than the transistors and does not follow vb.
* A replica at a quarter of the current sets the pmos limiters through bias_p.
xbp bias_p bias_p vring vring sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbn bias_p vck bias_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrb bias_s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={5600*xhigh_scale}
xrn ring_s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={1400*xhigh_scale}

* ring: seven starved inverters, each followed by two plain inverters so that every
* stage drives the next with a sharp edge (a slow-edged starved ring falls into its
* third harmonic at ff 70 C)
xs1 c7 a1 b1 c1 vring vss vck bias_p ring_s ring_stage
xs2 c1 a2 b2 c2 vring vss vck bias_p ring_s ring_stage
xs3 c2 a3 b3 c3 vring vss vck bias_p ring_s ring_stage
xs4 c3 a4 b4 c4 vring vss vck bias_p ring_s ring_stage
xs5 c4 a5 b5 c5 vring vss vck bias_p ring_s ring_stage
xs6 c5 a6 b6 c6 vring vss vck bias_p ring_s ring_stage
xs7 c6 a7 b7 c7 vring vss vck bias_p ring_s ring_stage

* dead-time delay: two starved stages at four times the ring's current and no added load, so that each edge of
* the delayed tap passes one pmos-limited and one nmos-limited transition and both dead
* times stay the same share of the half period
xdl1 c3 da1 dm1 dq1 vring vss vck bias_p delay_s1 delay_stage
xdl2 dq1 da2 dc db vring vss vck bias_p delay_s2 delay_stage
xrd1 delay_s1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={350*xhigh_scale}
xrd2 delay_s2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={350*xhigh_scale}

* wiring, estimated
cwvb vb vss 20f
cwvck vck vss 30f
cwsg stop_gate vss 10f
cws1h s1h vss 10f
cwrs ring_s vss 10f
.ends

.subckt ring_stage in starved mid out vring vss vck bias_p ring_s
xlp px bias_p vring vring sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp starved in px vring sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn starved in nx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln nx vck ring_s vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcl starved vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmp mid starved vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn mid starved vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out mid vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw starved vss 2f
.ends

.subckt delay_stage in starved mid out vring vss vck bias_p delay_s
xlp px bias_p vring vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp starved in px vring sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn starved in nx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln nx vck delay_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmp mid starved vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn mid starved vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop out mid vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw starved vss 2f
.ends
