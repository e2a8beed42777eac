ccvd_pump block bench

.param fclk=200k clkon=1 hold=0 vin_set={vdd} offmode=0 iload=25n rhold=1e12 tswap=200m
.param vic=1.15 vkeep=1.2

* input behind the source resistance
vsrc src 0 {vin_set}
rsrc src vin 10k

* two-phase clock on the vin rail, 5% dead time each side
vclk1 clk1 0 pulse(0 1 {0.025/fclk} 50n 50n {0.45/fclk-50n} {1/fclk})
vclk2 clk2 0 pulse(0 1 {0.525/fclk} 50n 50n {0.45/fclk-50n} {1/fclk})
bph1 drv1 0 v=v(vin)*({clkon}*v(clk1) + {hold})
bph2 drv2 0 v={clkon}*v(vin)*v(clk2)
rdrv1 drv1 ph1 10k
rdrv2 drv2 ph2 10k

* pwr_off steps from vhi to 1.08 V at tswap in the leakage run
vpoff poff_src 0 pwl(0 {offmode*vhi} {tswap} {offmode*vhi} {tswap+100n} {offmode*1.08})
rpoff poff_src pwr_off 10k

xdut vin 0 ph1 ph2 pwr_off vstore ccvd_pump

* storage, bench load, and the hold used in the idle and power-off runs
cstore vstore 0 20p
iload vstore 0 {iload}
vhold hold 0 {vkeep}
rhold hold vstore {rhold}

* stage k starts at vic (k + 1)/5, and with hold the ph1 plates start one step up
.ic v(vstore)={vic} v(xdut.s1)={0.4*vic} v(xdut.s2)={0.6*vic} v(xdut.s3)={0.8*vic} v(xdut.s4)={vic}
+ v(xdut.top1a)={vdd + hold*(0.4*vic - vdd)} v(xdut.top1b)={vdd}
+ v(xdut.top2a)={0.4*vic + hold*0.2*vic} v(xdut.top2b)={0.4*vic}
+ v(xdut.top3a)={0.6*vic + hold*0.2*vic} v(xdut.top3b)={0.6*vic}
+ v(xdut.top4a)={0.8*vic + hold*0.2*vic} v(xdut.top4b)={0.8*vic}

.control
set num_threads=1
save vstore src drv1 drv2 vsrc#branch bph1#branch bph2#branch vhold#branch

* clock per corner, told apart by temperature
let f = 200e3
if $temp < 10
  let f = 25e3
end
if $temp > 50
  let f = 500e3
end
alterparam fclk = $&f
let period = 1/f
let cycles = 200
let tstop = cycles*period
let tmax = period/200
let t0 = tstop - 10*period
let t1 = tstop - 5*period
let ok = 1

* pumping at 25 nA, then at 35 nA for the output resistance
let loads = vector(2)
let loads[0] = 25e-9
let loads[1] = 35e-9
let run = 0
while run < 2
  let load = loads[run]
  alterparam iload = $&load
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran vprev avg v(vstore) from=$&t0 to=$&t1
  meas tran vlast avg v(vstore) from=$&t1 to=$&tstop
  let drift = abs(vlast - vprev)/5*1000
  if vlast < 0.1 or drift > 1
    echo "pumping run $&run not settled: vstore $&vlast V, drift $&drift mV a cycle"
    let ok = 0
  end
  if run = 1
    set vout_high_load = "$&vlast"
  end
  if run = 0
    set vout_low_load = "$&vlast"
    set drift_low_load = "$&drift"
    let pin_src = -v(src)*i(vsrc)
    let pin_phase = -v(drv1)*i(bph1) - v(drv2)*i(bph2)
    meas tran psrc avg pin_src from=$&t1 to=$&tstop
    meas tran pphase avg pin_phase from=$&t1 to=$&tstop
    if psrc <= 0 or pphase <= 0
      echo "input power not positive"
      let ok = 0
    end
    set pin_total = "$&psrc + $&pphase"
  end
  let run = run + 1
end

* idle between bursts, ph1 held at vin and ph2 at 0, vstore held at 1.45 V
alterparam clkon = 0
alterparam hold = 1
alterparam iload = 0
alterparam vic = 1.45
alterparam vkeep = 1.45
alterparam rhold = 1
reset
tran 10u 10m 0 10u
let idle_prev = -1e3
let idle_last = -1e3
let iin_last = -1e3
meas tran idle_prev avg i(vhold) from=5m to=7.5m
meas tran idle_last avg i(vhold) from=7.5m to=10m
meas tran iin_last avg i(vsrc) from=7.5m to=10m
if idle_prev < -1 or idle_last < -1 or iin_last < -1
  echo "idle measurement failed"
  let ok = 0
end
let idle = -idle_last*1e9
let iin_idle = -iin_last*1e9
let idle_step = abs(idle_last - idle_prev)*1e9
if idle_step > 0.1*abs(idle) + 0.05
  echo "idle current not settled: $&idle_step nA between the last windows"
  let ok = 0
end
set idle_text = "$&idle"
set iin_idle_text = "$&iin_idle"

* power-off leakage, clock rail unpowered, vstore held at 1.2 V
alterparam hold = 0
alterparam vic = 1.15
alterparam vkeep = 1.2
alterparam iload = 25e-9
alterparam fclk = 1
alterparam vin_set = 0.35
alterparam offmode = 1
reset
tran 100u 240m 0 500u
meas tran ihi_prev avg i(vsrc) from=180m to=190m
meas tran ihi avg i(vsrc) from=190m to=200m
meas tran ilow avg i(vsrc) from=230m to=240m
let iin_off_na = abs(ihi)*1e9
let iin_off_lowhi_na = abs(ilow)*1e9
let ioff_step = abs(ihi - ihi_prev)*1e9
if ioff_step > 0.1*iin_off_na + 0.02
  echo "leakage not settled: $&ioff_step nA between the last windows"
  let ok = 0
end

if ok = 1
  let vout_v = $vout_low_load
  let drift0 = $drift_low_load
  let pin = $pin_total
  let eff_pct = 100*vout_v*25e-9/pin
  let eloss_pj = (pin - vout_v*25e-9)/f*1e12
  let rout_kohm = (vout_v - $vout_high_load)/10e-9/1000
  let f_khz = f/1000
  let pin_nw = pin*1e9
  let idle_na = $idle_text
  let iin_idle_na = $iin_idle_text
  echo "f_khz = $&f_khz"
  echo "vout_v = $&vout_v"
  echo "drift_mv = $&drift0"
  echo "pin_nw = $&pin_nw"
  echo "eff_pct = $&eff_pct"
  echo "eloss_pj = $&eloss_pj"
  echo "rout_kohm = $&rout_kohm"
  echo "iin_off_na = $&iin_off_na"
  echo "iin_off_lowhi_na = $&iin_off_lowhi_na"
  echo "idle_na = $&idle_na"
  echo "iin_idle_na = $&iin_idle_na"
end
.endc
.end
