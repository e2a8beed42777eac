* blocks of the loss decks, each supply branch on its own ammeter
* nets from the deck: vin (pin), vstore (held), stop (ring's stop input), pwr_off, trim2 to trim0

* clock path: the ring's input carries the ring, the logic and the drivers
vmring vin vin_ring 0
xring vin_ring 0 pwr_off stop vck ck ring7
vmlogic vck vck_logic 0
vmdrv vck vdrv 0
xclk vck_logic vdrv 0 ck ph1 ph2 clkgen

* pump, input and output apart
vmpump vin vin_pump 0
vmout pump_out vstore 0
xpump vin_pump 0 ph1 ph2 pwr_off pump_out ccvd_pump

* detector on the held store; its stop drives a gate load in place of the ring
vmdet vstore vdet_supply 0
xdet vdet_supply 0 trim2 trim1 trim0 pwr_off v_ok stop_det vdet
cstopdet stop_det 0 5f
cok v_ok 0 20f

* stage k starts at its share (k + 1)/5 of the held store
.ic v(xpump.s1)={0.4*vhold} v(xpump.s2)={0.6*vhold} v(xpump.s3)={0.8*vhold} v(xpump.s4)={vhold}
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)={0.4*vhold} v(xpump.top2b)={0.4*vhold}
.ic v(xpump.top3a)={0.6*vhold} v(xpump.top3b)={0.6*vhold} v(xpump.top4a)={0.8*vhold} v(xpump.top4b)={0.8*vhold}
