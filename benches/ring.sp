ring: ring7, clkgen and the pump as in the top cell, store held near 1.4 V, stop and restart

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

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vin) v(vck) v(vb) v(s1) v(vstore) v(ph1) v(ph2) v(k1) v(k1b) v(k2) v(k2b) v(n0) v(n1)
+ v(stop_src) v(xring.warm) i(vmin) i(vmhold) i(vmringin) i(vmringstore) i(vmringboost)
+ i(vmvck) i(vmvb) i(vmlog) i(vmprobe)

* period guess by temperature, for the time step and the first run
let guess = 32e-6
if $temp < 10
  let guess = 60e-6
end
if $temp > 50
  let guess = 30e-6
end
let tmax = guess/200

* settle from the preset cascade, then run on until ph1 has risen sixteen times
let tsettle = 12*guess
let tprobe = tsettle + 20*guess
let count = 0
stop when time > $&tprobe
tran $&tmax 1 0 $&tmax uic
repeat 5
  let level = 0.5*v(vin)[length(time) - 1]
  let late = time gt tsettle
  let high = v(ph1) gt level
  let n = length(high)
  let count = mean(late[1,n-1]*(high[1,n-1] gt high[0,n-2]))*(n - 1)
  if count gt 15.5
    break
  end
  let tprobe = tsettle + 2*(tprobe - tsettle)
  delete all
  stop when time > $&tprobe
  resume
end
* a stalled ring still gets its hold and stop, timed by the guess
let period = guess
if count > 15.5
  let period = (tprobe - tsettle)/count
else
  echo "warning: the ring gave fewer than sixteen periods"
end

* ring held for ten periods, store at 1.4 V
let tha = tprobe + 0.1*period
let thb = tha + 0.02*period
let thc = thb + 10*period
let thd = thc + 0.02*period
alter @ihold_ring[pwl] = [ 0 0 $&tha 0 $&thb 50e-9 $&thc 50e-9 $&thd 0 ]

* stop two periods after the ring is released, for 300 us or thirty periods,
* store at 1.45 V, then a restart with at least 150 us and six periods
let ton = thd + 2*period
let tona = ton + 0.2e-6
let tstopped = 300e-6
if 30*period > tstopped
  let tstopped = 30*period
end
let toff = ton + tstopped
let toffa = toff + 0.2e-6
let tend = toff + 150e-6 + 6*period
alter @vstopped[pwl] = [ 0 0 $&ton 0 $&tona 1 $&toff 1 $&toffa 0 ]
delete all
stop when time > $&tend
resume

* ring7's net power, inputs less what it hands to clkgen, and clkgen's logic
let pring = v(vin)*i(vmringin) + v(vstore)*i(vmringstore) + v(s1)*i(vmringboost)
+ - v(vck)*i(vmvck) - v(vb)*i(vmvb)
let plog = v(vb)*i(vmlog)
let vin = v(vin)
let vck = v(vck)
let vb = v(vb)
let s1 = v(s1)
let vstore = v(vstore)
let ph1 = v(ph1)
let ph2 = v(ph2)
let k1 = v(k1)
let k1b = v(k1b)
let k2 = v(k2)
let k2b = v(k2b)
let n0 = v(n0)
let n1 = v(n1)
let stop = v(stop_src)
let warm = v(xring.warm)
let iin = i(vmin)
let ihold = i(vmhold)
let iprobe = i(vmprobe)
let iringstore = i(vmringstore)
wrdata waves.txt vin vck vb s1 vstore ph1 ph2 k1 k1b k2 k2b n0 n1 stop warm iin ihold iprobe iringstore pring plog
.endc
.end
