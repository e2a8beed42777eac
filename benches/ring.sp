ring7 and clkgen on the real pump: cold start, running figures, stop and restart

* input step behind the source resistance
vsrc src 0 pwl(0 0 1u {vdd})
rsrc src vsense 10k
vinam vsense vin 0

* pwr_off held low through 10 kohm
vpoff poff_src 0 0
rpoff poff_src pwr_off 10k

* stop from the vstore domain through 10 kohm, timed by the control block
vstop stop_src 0 pwl(0 0 1 0)
rstop stop_src stop 10k

* store held near 1.4 V by the bench, 1.45 V while stopped; stages preset to their share
vhold hold 0 pwl(0 1.4 1 1.4)
vholdam hold hold_am 0
rhold hold_am vstore 1k
cstore vstore 0 20p

* detector's bias line: diode-connected nfet fed with 1 nA from vstore
ibias vstore nbias 1n
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock path with the ring, the logic and the drivers on their own ammeters
xring vin 0 pwr_off stop vstore s1 vck vb vring c2 b2 c3 b3 c5 b5 db dc ring7
vringam vb vring 0
vlogam vb vlog 0
vdrvam vb vdrv 0
xclk vlog vdrv vck 0 c2 b2 c3 b3 c5 b5 db dc ph1 ph2 k1 k1b k2 k2b clkgen
xpump vin 0 ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 ccvd_pump

.ic v(vstore)=1.4 v(s1)=0.56 v(xpump.s2)=0.84 v(xpump.s3)=1.12 v(xpump.s4)=1.4
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)=0.56 v(xpump.top2b)=0.56
.ic v(xpump.top3a)=0.84 v(xpump.top3b)=0.84 v(xpump.top4a)=1.12 v(xpump.top4b)=1.12

* leakage probe: sinks more than a ring stage's pmos limiter gives, so that the ring
* stops with its rails powered; the sunk current comes through the stage from vb
ifreeze c7hold 0 pwl(0 0 1 0)
vfreezeam xring.c7 c7hold 0

.control
set num_threads=1
alterparam xhigh_temp = $temp
reset
save vin vck vb s1 vstore ph1 ph2 k1 k1b k2 k2b c3 db dc vinam#branch vholdam#branch vringam#branch vlogam#branch vdrvam#branch

* time step from a period guess, told apart by temperature
let guess = 4e-6
if $temp < 10
  let guess = 40e-6
end
if $temp > 50
  let guess = 3e-6
end
let tmax = guess/150

* start from the preset cascade; a start from a discharged store is not covered here
let tcold = 20*guess
stop when time > $&tcold
tran $&tmax 1 0 $&tmax
let ok = 1
let vlevel = vecmax(v(vin))

* first edge after the input step, with the cascade preset: a phase swinging from
* below 10% to above 90% of the settled input
let lo = 0.1*vlevel
let hi = 0.9*vlevel
let first_edge_us = -1
let tfrom = 1.5e-6
let p = 0
while p < 2
  let tl = -1
  let th = -1
  if p = 0
    meas tran tl when v(ph1)=$&lo fall=1 td=$&tfrom
    meas tran vstart find v(ph1) at=$&tfrom
  else
    meas tran tl when v(ph2)=$&lo fall=1 td=$&tfrom
    meas tran vstart find v(ph2) at=$&tfrom
  end
  if vstart < lo
    let tl = tfrom
  end
  if tl > 0
    if p = 0
      meas tran th when v(ph1)=$&hi rise=1 td=$&tl
    else
      meas tran th when v(ph2)=$&hi rise=1 td=$&tl
    end
  end
  if th > tl
    if tl > 0
      let te = (th - 1e-6)*1e6
      if first_edge_us < 0
        let first_edge_us = te
      end
      if te < first_edge_us
        let first_edge_us = te
      end
    end
  end
  let p = p + 1
end
set first_edge_us = "$&first_edge_us"

* run until ph1 has risen twelve times after the first probe
let tramp = tcold
let tprobe = tramp + 20*guess
let count = 0
delete all
stop when time > $&tprobe
resume
repeat 5
  let vh = 0.5*v(vin)[length(time) - 1]
  let late = time gt tramp
  let h = v(ph1) gt vh
  let n = length(h)
  let count = mean(late[1,n-1]*(h[1,n-1] gt h[0,n-2]))*(n - 1)
  if count gt 11.5
    break
  end
  let tprobe = tramp + 2*(tprobe - tramp)
  delete all
  stop when time > $&tprobe
  resume
end
if count < 11.5
  echo "error: ring did not run"
  quit 1
end

* steady window, the last four periods
let vh = 0.5*v(vck)[length(time) - 1]
let wa = -1
let wb = -1
let nb = count
let na = count - 4
meas tran wa when v(ph1)=$&vh rise=$&na td=$&tramp
meas tran wb when v(ph1)=$&vh rise=$&nb td=$&tramp
if wa < 0
  let ok = 0
end
if wb le wa
  let ok = 0
end
let period = (wb - wa)/4
let half = period/2
let f_khz = 1e-3/period
meas tran vckmean avg v(vck) from=$&wa to=$&wb
meas tran vbmean avg v(vb) from=$&wa to=$&wb
let vh = 0.5*vckmean
let vbh = 0.5*vbmean
let v10 = 0.1*vckmean
let v90 = 0.9*vckmean
let b10 = 0.1*vbmean
let b90 = 0.9*vbmean

* one period from wa: ph1 falls, ph2 rises and falls, ph1 rises
let f1 = -1
let r2 = -1
let f2 = -1
let r1 = -1
meas tran f1 when v(ph1)=$&vh fall=1 td=$&wa
meas tran r2 when v(ph2)=$&vh rise=1 td=$&f1
meas tran f2 when v(ph2)=$&vh fall=1 td=$&r2
meas tran r1 when v(ph1)=$&vh rise=1 td=$&f2
if r1 < 0
  let ok = 0
end
let dead_a = 100*(r2 - f1)/half
let dead_b = 100*(r1 - f2)/half
let dead_pct = dead_a
let dead_max_pct = dead_b
if dead_b < dead_a
  let dead_pct = dead_b
  let dead_max_pct = dead_a
end

* edges, 10 to 90% of vck
let ta = -1
let tb = -1
let edge = 0
let e = 0
while e < 4
  let ta = -1
  let tb = -1
  if e = 0
    meas tran ta when v(ph1)=$&v90 fall=1 td=$&wa
    meas tran tb when v(ph1)=$&v10 fall=1 td=$&wa
  end
  if e = 1
    meas tran ta when v(ph2)=$&v10 rise=1 td=$&f1
    meas tran tb when v(ph2)=$&v90 rise=1 td=$&f1
  end
  if e = 2
    meas tran ta when v(ph2)=$&v90 fall=1 td=$&r2
    meas tran tb when v(ph2)=$&v10 fall=1 td=$&r2
  end
  if e = 3
    meas tran ta when v(ph1)=$&v10 rise=1 td=$&f2
    meas tran tb when v(ph1)=$&v90 rise=1 td=$&f2
  end
  if ta < 0
    let ok = 0
  end
  if tb < ta
    let ok = 0
  end
  if tb - ta > edge
    let edge = tb - ta
  end
  let e = e + 1
end
let edge_pct = 100*edge/half

* chain delay, from the last logic input to the phase at half of vck
let ca = -1
let cb = -1
let chain = 0
let e = 0
while e < 4
  let ca = -1
  let cb = -1
  if e = 0
    meas tran ca when v(c3)=$&vbh fall=1 td=$&wa
    meas tran cb when v(ph1)=$&vh fall=1 td=$&ca
  end
  if e = 1
    meas tran ca when v(db)=$&vbh fall=1 td=$&f1
    meas tran cb when v(ph2)=$&vh rise=1 td=$&ca
  end
  if e = 2
    meas tran ca when v(c3)=$&vbh rise=1 td=$&r2
    meas tran cb when v(ph2)=$&vh fall=1 td=$&ca
  end
  if e = 3
    meas tran ca when v(dc)=$&vbh fall=1 td=$&f2
    meas tran cb when v(ph1)=$&vh rise=1 td=$&ca
  end
  if ca < 0
    let ok = 0
  end
  if cb < ca
    let ok = 0
  end
  if cb - ca > chain
    let chain = cb - ca
  end
  let e = e + 1
end
let chain_pct = 100*chain/half

* nesting: each boosted clock active only while its phase is above 90% of vck
* and the other phase below 10%; margins at both ends
let ph1up = -1
let ph1dn = -1
let ph2up = -1
let ph2dn = -1
let k1on = -1
let k1off = -1
let k1bon = -1
let k1boff = -1
let k2on = -1
let k2off = -1
let k2bon = -1
let k2boff = -1
let o1 = -1
let o2 = -1
meas tran ph1up when v(ph1)=$&v90 rise=1 td=$&f2
meas tran ph1dn when v(ph1)=$&v90 fall=1 td=$&ph1up
meas tran o2 when v(ph2)=$&v10 fall=1 td=$&r2
meas tran k1on when v(k1)=$&b10 rise=1 td=$&f2
meas tran k1off when v(k1)=$&b10 fall=1 td=$&k1on
meas tran k1bon when v(k1b)=$&b90 fall=1 td=$&f2
meas tran k1boff when v(k1b)=$&b90 rise=1 td=$&k1bon
meas tran ph2up when v(ph2)=$&v90 rise=1 td=$&f1
meas tran ph2dn when v(ph2)=$&v90 fall=1 td=$&ph2up
meas tran o1 when v(ph1)=$&v10 fall=1 td=$&wa
meas tran k2on when v(k2)=$&b10 rise=1 td=$&f1
meas tran k2off when v(k2)=$&b10 fall=1 td=$&k2on
meas tran k2bon when v(k2b)=$&b90 fall=1 td=$&f1
meas tran k2boff when v(k2b)=$&b90 rise=1 td=$&k2bon
if k1boff < 0
  let ok = 0
end
if k2boff < 0
  let ok = 0
end
if ph1dn < 0
  let ok = 0
end
if ph2dn < 0
  let ok = 0
end
let m1a = k1on - ph1up
let m1b = k1bon - ph1up
let m1c = ph1dn - k1off
let m1d = ph1dn - k1boff
let m1e = k1on - o2
let m2a = k2on - ph2up
let m2b = k2bon - ph2up
let m2c = ph2dn - k2off
let m2d = ph2dn - k2boff
let m2e = k2on - o1
let margins = vector(10)
let margins[0] = m1a
let margins[1] = m1b
let margins[2] = m1c
let margins[3] = m1d
let margins[4] = m1e
let margins[5] = m2a
let margins[6] = m2b
let margins[7] = m2c
let margins[8] = m2d
let margins[9] = m2e
let margin = vecmin(margins)
let nest_margin_pct = 100*margin/half
let nest_over_edge = margin/edge

* header drop, burst current and the clock path's own power over whole periods
let hdrop = v(vin) - v(vck)
meas tran drop avg hdrop from=$&wa to=$&wb
let hdr_drop_mv = drop*1e3
meas tran iin avg vinam#branch from=$&wa to=$&wb
let i_burst_ua = iin*1e6
let plog = v(vb)*(vringam#branch + vlogam#branch)
meas tran plogic avg plog from=$&wa to=$&wb
let p_logic_nw = plogic*1e9
let pdrv = v(vb)*vdrvam#branch
meas tran pdrive avg pdrv from=$&wa to=$&wb
let p_vb_drive_nw = pdrive*1e9
meas tran phhigh max v(ph1) from=$&wa to=$&wb
let ph_high_mv = phhigh*1e3
set f_khz = "$&f_khz"
set dead_pct = "$&dead_pct"
set dead_max_pct = "$&dead_max_pct"
set edge_pct = "$&edge_pct"
set chain_pct = "$&chain_pct"
set nest_margin_pct = "$&nest_margin_pct"
set nest_over_edge = "$&nest_over_edge"
set hdr_drop_mv = "$&hdr_drop_mv"
set i_burst_ua = "$&i_burst_ua"
set p_logic_nw = "$&p_logic_nw"
set p_vb_drive_nw = "$&p_vb_drive_nw"
set ph_high_mv = "$&ph_high_mv"
set vb_mean = "$&vbmean"
let half_us = half*1e6
set half_us = "$&half_us"
if ok = 0
  echo "error: a running measurement failed"
  quit 1
end
let twb = wb
let tperiod = period

* leakage: ring held by the probe for ten periods, rails powered, store at 1.4 V
let tfa = twb + 0.1*tperiod
let tfb = tfa + 0.02*tperiod
let tfc = tfb + 10*tperiod
let tfd = tfc + 0.02*tperiod
alter @ifreeze[pwl] = [ 0 0 $&tfa 0 $&tfb 0.2e-6 $&tfc 0.2e-6 $&tfd 0 ]
delete all
stop when time > $&tfc
resume
let lwa = tfc - 3*tperiod
meas tran ileak avg vinam#branch from=$&lwa to=$&tfc
let i_leak_ua = ileak*1e6
set i_leak_ua = "$&i_leak_ua"

* stop: raised two periods after the probe is released, held for 300 us or thirty
* periods, with the store at 1.45 V, then released
let ton = tfd + 2*tperiod
let tona = ton + 0.2e-6
let tstopped = 300e-6
if 30*tperiod > tstopped
  let tstopped = 30*tperiod
end
let toff = ton + tstopped
let toffa = toff + 0.2e-6
let tend = toff + 150e-6 + 6*tperiod
alter @vstop[pwl] = [ 0 0 $&ton 0 $&tona 1.45 $&toff 1.45 $&toffa 0 ]
alter @vhold[pwl] = [ 0 1.4 $&ton 1.4 $&tona 1.45 1 1.45 ]
delete all
stop when time > $&tend
resume

* currents while stopped, over the last fifth of the stop; the 1 nA of the
* detector's bias line is taken off the store's loss
let swa = toff - 0.2*tstopped
meas tran istop avg vinam#branch from=$&swa to=$&toff
meas tran ihold avg vholdam#branch from=$&swa to=$&toff
let i_stop_na = abs(istop)*1e9
let vstore_loss_na = (ihold - 1e-9)*1e9
meas tran vckstop max v(vck) from=$&swa to=$&toff
meas tran vbstop max v(vb) from=$&swa to=$&toff
let vck_stopped_mv = vckstop*1e3
let vb_stopped_mv = vbstop*1e3

* restart: from stop falling to the first phase that swings from below 10% to
* above 90% of the settled input
let restart_us = -1
let tfrom = toff
let p = 0
while p < 2
  let tl = -1
  let th = -1
  if p = 0
    meas tran tl when v(ph1)=$&lo fall=1 td=$&tfrom
    meas tran vstart find v(ph1) at=$&tfrom
  else
    meas tran tl when v(ph2)=$&lo fall=1 td=$&tfrom
    meas tran vstart find v(ph2) at=$&tfrom
  end
  if vstart < lo
    let tl = tfrom
  end
  if tl > 0
    if p = 0
      meas tran th when v(ph1)=$&hi rise=1 td=$&tl
    else
      meas tran th when v(ph2)=$&hi rise=1 td=$&tl
    end
  end
  if th > tl
    if tl > 0
      let te = (th - toff)*1e6
      if restart_us < 0
        let restart_us = te
      end
      if te < restart_us
        let restart_us = te
      end
    end
  end
  let p = p + 1
end

echo "f_khz = $f_khz"
echo "dead_pct = $dead_pct"
echo "dead_max_pct = $dead_max_pct"
echo "edge_pct = $edge_pct"
echo "chain_pct = $chain_pct"
echo "nest_margin_pct = $nest_margin_pct"
echo "nest_over_edge = $nest_over_edge"
echo "hdr_drop_mv = $hdr_drop_mv"
echo "i_burst_ua = $i_burst_ua"
echo "i_leak_ua = $i_leak_ua"
echo "p_logic_nw = $p_logic_nw"
echo "p_vb_drive_nw = $p_vb_drive_nw"
echo "ph_high_mv = $ph_high_mv"
echo "vb_mean = $vb_mean"
echo "half_us = $half_us"
if $first_edge_us > 0
  echo "first_edge_preset_us = $first_edge_us"
end
echo "i_stop_na = $&i_stop_na"
echo "vstore_loss_na = $&vstore_loss_na"
echo "vck_stopped_mv = $&vck_stopped_mv"
echo "vb_stopped_mv = $&vb_stopped_mv"
if restart_us > 0
  echo "restart_us = $&restart_us"
end
.endc
.end
