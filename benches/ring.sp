ring7 and clkgen block bench, on the real pump

* input step behind the source resistance
vsrc src 0 pwl(0 0 1u 0 2u {vdd})
rsrc src vin 10k

* pwr_off held low through 10k
vpoff poff_src 0 0
rpoff poff_src pwr_off 10k

* stop from the vstore domain, timed by the control block from the period
vstop stop_src 0 pwl(0 0 1 0)
rstop stop_src stop 10k

* clock path on its own ammeters, drivers apart
vringam vin vin_ring 0
xring vin_ring 0 pwr_off stop vck ck ring7
vdrvam vck vdrv 0
xclk vck vdrv 0 ck ph1 ph2 clkgen
xpump vin 0 ph1 ph2 pwr_off vstore ccvd_pump

* storage and load
cstore vstore 0 20p
bload vstore 0 i = 25n*tanh(v(vstore)/0.05)

* near steady state: vstore at 1.15 V, stage k at 1.15 (k + 1)/5
.ic v(vstore)=1.15 v(xpump.s1)=0.46 v(xpump.s2)=0.69 v(xpump.s3)=0.92 v(xpump.s4)=1.15
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)=0.46 v(xpump.top2b)=0.46
.ic v(xpump.top3a)=0.69 v(xpump.top3b)=0.69 v(xpump.top4a)=0.92 v(xpump.top4b)=0.92

.control
set num_threads=1
save vin vck ph1 ph2 vringam#branch vdrvam#branch

* step from a period guess per corner, told apart by temperature
let guess = 1.5e-6
if $temp < 10
  let guess = 40e-6
end
if $temp > 50
  let guess = 0.2e-6
end
let tstep = guess/200

* run until ph1 has risen twelve times
let tprobe = 20*guess
let count = 0
stop when time > $&tprobe
tran $&tstep 1
repeat 4
  let vh = 0.5*mean(v(vck))
  let hi = v(ph1) gt vh
  let n = length(hi)
  let count = mean(hi[1,n-1] gt hi[0,n-2])*(n - 1)
  if count gt 11.5
    break
  end
  let tprobe = 2*tprobe
  delete all
  stop when time > $&tprobe
  resume
end
if count < 11.5
  echo "error: ring did not run"
  quit 1
end
let ok = 1

* steady window, rises 8 to 12
let wa = -1
let wb = -1
meas tran wa when v(ph1)=$&vh rise=8
meas tran wb when v(ph1)=$&vh rise=12
if wb < 0
  let ok = 0
end
meas tran vmid avg v(vck) from=$&wa to=$&wb
let vh = 0.5*vmid
meas tran wa when v(ph1)=$&vh rise=8
meas tran wb when v(ph1)=$&vh rise=12
let period = (wb - wa)/4
let f_khz = 1e-3/period

* first edge, either phase at 90% of vin, from the input step
let e1 = v(ph1) - 0.9*v(vin)
let e2 = v(ph2) - 0.9*v(vin)
let te1 = -1
let te2 = -1
meas tran te1 when e1=0 rise=1
meas tran te2 when e2=0 rise=1
* the start bench holds the first-edge row; here the figure is printed where a phase gets there
let edge_found = 1
if te1 < 0
  let te1 = te2
end
if te1 < 0
  let edge_found = 0
end
let first_edge_us = (te1 - 1e-6)*1e6
if te2 > 0
  if te2 < te1
    let first_edge_us = (te2 - 1e-6)*1e6
  end
end

* dead time, both phases below half of vck
let fa = -1
let rb = -1
let fb = -1
let ra = -1
meas tran fa when v(ph1)=$&vh fall=1 td=$&wa
meas tran rb when v(ph2)=$&vh rise=1 td=$&fa
meas tran fb when v(ph2)=$&vh fall=1 td=$&rb
meas tran ra when v(ph1)=$&vh rise=1 td=$&fb
if ra < 0
  let ok = 0
end
let dead1 = rb - fa
let dead2 = ra - fb
let dead_pct = 200*dead1/period
if dead2 < dead1
  let dead_pct = 200*dead2/period
end

* header drop and logic power over whole periods
let hdrop = v(vin) - v(vck)
meas tran drop avg hdrop from=$&wa to=$&wb
let hdr_drop_mv = drop*1e3
let plog = v(vck)*(i(vringam) - i(vdrvam))
meas tran plogic avg plog from=$&wa to=$&wb
let p_logic_nw = plogic*1e9
meas tran idrv avg i(vdrvam) from=$&wa to=$&wb
let i_drv_na = idrv*1e9
meas tran vplo min v(ph1) from=$&wa to=$&wb
meas tran vphi max v(ph1) from=$&wa to=$&wb
let ph_low_mv = vplo*1e3
let ph_high_mv = (vmid - vphi)*1e3

* stop raised at 0.3 of a period from here, released 8 periods later
let ton = tprobe + 0.3*period
let toff = ton + 8*period
let tend = toff + 6*period
let tedge = 0.05*period
let tona = ton + tedge
let toffa = toff + tedge
alter @vstop[pwl] = [ 0 0 $&ton 0 $&tona 1.5 $&toff 1.5 $&toffa 0 ]
delete all
stop when time > $&tend
resume

* stop: no phase edge from three periods after stop until release,
* every pulse from stop on is full (as many 20% as 80% crossings),
* one phase high and one low while held, and a restart after release
let thalt = ton + 3*period
let win = (time gt ton) * (time lt toff)
let lo = 0.2*vmid
let hi = 0.8*vmid
let n = length(time)
let a1 = (v(ph1) gt lo)
let b1 = (v(ph1) gt hi)
let a2 = (v(ph2) gt lo)
let b2 = (v(ph2) gt hi)
let ua1 = mean(win[1,n-1]*((a1[1,n-1] - a1[0,n-2]) gt 0))*(n - 1)
let ub1 = mean(win[1,n-1]*((b1[1,n-1] - b1[0,n-2]) gt 0))*(n - 1)
let ua2 = mean(win[1,n-1]*((a2[1,n-1] - a2[0,n-2]) gt 0))*(n - 1)
let ub2 = mean(win[1,n-1]*((b2[1,n-1] - b2[0,n-2]) gt 0))*(n - 1)
let late = (time gt thalt) * (time lt toff)
let m1 = (v(ph1) gt vh)
let m2 = (v(ph2) gt vh)
let moves = mean(late[1,n-1]*abs(m1[1,n-1] - m1[0,n-2]))*(n - 1) + mean(late[1,n-1]*abs(m2[1,n-1] - m2[0,n-2]))*(n - 1)
meas tran h1 find v(ph1) at=$&toff
meas tran h2 find v(ph2) at=$&toff
let held = ((h1 gt hi) * (h2 lt lo)) + ((h2 gt hi) * (h1 lt lo))
let rs = -1
meas tran rs when v(ph1)=$&vh cross=1 td=$&toff
let stop_ok = (abs(ua1 - ub1) lt 0.5) * (abs(ua2 - ub2) lt 0.5) * (moves lt 0.5) * held * (rs gt 0)

if ok = 0
  echo "error: a measurement failed"
  quit 1
end
echo "f_khz = $&f_khz"
echo "dead_pct = $&dead_pct"
echo "hdr_drop_mv = $&hdr_drop_mv"
if edge_found = 1
  echo "first_edge_us = $&first_edge_us"
end
echo "p_logic_nw = $&p_logic_nw"
echo "stop_ok = $&stop_ok"
let period_us = period*1e6
echo "period_us = $&period_us"
echo "i_drv_na = $&i_drv_na"
echo "ph_low_mv = $&ph_low_mv"
echo "ph_high_mv = $&ph_high_mv"
echo "stop pulses: $&ua1 $&ub1 $&ua2 $&ub2 $&moves $&held $&rs"
.endc
.end
