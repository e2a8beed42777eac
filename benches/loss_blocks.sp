* blocks of the loss decks, each supply branch on its own ammeter
* nets from the deck: vin (pin), vstore (held), stop (ring7's and the pump's stop input), pwr_off, trim2 to trim0

.include benches/clock_meters.sp

* pump, input and output apart
vmpump vin vin_pump 0
vmout pump_out vstore 0
xpump vin_pump 0 ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias pump_out s1 s2 ccvd_pump

* detector on the held store; its stop drives the gates of ring7's and the pump's stop inverters
vmdet vstore vdet_supply 0
xdet vdet_supply 0 trim2 trim1 trim0 pwr_off v_ok stop_det vdet
cstopdet stop_det 0 16f
cok v_ok 0 20f

* stage k starts at its share (k + 1)/5 of the held store
.ic v(s1)={0.4*vhold} v(s2)={0.6*vhold} v(xpump.s3)={0.8*vhold} v(xpump.s4)={vhold}
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)={0.4*vhold} v(xpump.top2b)={0.4*vhold}
.ic v(xpump.top3a)={0.6*vhold} v(xpump.top3b)={0.6*vhold} v(xpump.top4a)={0.8*vhold} v(xpump.top4b)={0.8*vhold}
