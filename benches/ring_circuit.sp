* ring7, clkgen and the pump as in the top cell, store held near 1.4 V; shared by ring.sp and ringrun.sp

.param vstore_run=1.4 vstore_stopped=1.45

* input step behind the source resistance
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsrc vsrc vsense 10k
vmin vsense vin 0

* pwr_off held low through 10 kohm
vpoff poff_src 0 0
rpoff poff_src pwr_off 10k

* stop timing, 0 to 1, set by the control block
vstopped stopped 0 pwl(0 0 1 0)

* stop from the vstore domain through 10 kohm
bstop stop_src 0 v = {vstore_stopped}*v(stopped)
rstop stop_src stop 10k

* store held through 1 kohm, a little higher while stopped
bhold hold 0 v = {vstore_run}*(1 - v(stopped)) + {vstore_stopped}*v(stopped)
vmhold hold hold_am 0
rhold hold_am vstore 1k
cstore vstore 0 20p

* blocks as in the top cell, ammeters on ring7's supplies and outputs and on clkgen's logic rail
vmringin vin ring_vin 0
vmringstore vstore ring_vstore 0
vmringboost s1 ring_boost 0
xring ring_vin 0 pwr_off stop ring_vstore ring_boost ring_vck ring_vb n0 n1 n2 n6 nbias ring7
vmvck ring_vck vck 0
vmvb ring_vb vb 0
vmlog vb vlog 0
xclk vlog vb vck 0 n0 n1 n2 n6 ph1 ph2 k1 k1b k2 k2b clkgen
xpump vin 0 ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 s2 ccvd_pump

* stages at their share of the store, vb and the boost reservoir with s1
* The run starts with uic, because the operating point fails with these presets
* and the fallback leaves s1 near 0 V, where a warm ring on the first stage never
* starts (ff 70 C). Every other node starts at 0 V, the ring on vck's ramp.
.ic v(vstore)={vstore_run} v(s1)={0.4*vstore_run} v(s2)={0.6*vstore_run}
.ic v(ring_boost)={0.4*vstore_run} v(xring.boostx)={0.4*vstore_run} v(xring.vbx)={0.4*vstore_run}
.ic v(ring_vb)={0.4*vstore_run} v(vb)={0.4*vstore_run} v(vlog)={0.4*vstore_run}
.ic v(xpump.s3)={0.8*vstore_run} v(xpump.s4)={vstore_run}
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)={0.4*vstore_run} v(xpump.top2b)={0.4*vstore_run}
.ic v(xpump.top3a)={0.6*vstore_run} v(xpump.top3b)={0.6*vstore_run}
.ic v(xpump.top4a)={0.8*vstore_run} v(xpump.top4b)={0.8*vstore_run}

* ring hold
* The sink outpulls the starved pmos of the warm ring's last stage (a few nA), so
* the ring stops with its rails powered. Only that pmos current reaches the sink
* from vb, and the rest comes from the substrate.
ihold_ring ring_hold 0 pwl(0 0 1 0)
vmprobe xring.w6 ring_hold 0
