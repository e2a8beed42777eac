* ctrlpow: ring, non-overlap logic and detector power, no load

* harvester: ideal step behind 10 kohm, 1 us edge
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsrc vsrc vin 10k
vpwroff pwroff_drive 0 0
rpwroff pwroff_drive pwr_off 10k
.include benches/trim.sp

* blocks as in the top cell, the clock path's branches and the detector on ammeters
.include benches/clock_meters.sp
xpump vin 0 ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 s2 ccvd_pump
vmdet vstore vdet_supply 0
xdet vdet_supply 0 trim2 trim1 trim0 pwr_off v_ok stop vdet
cstore vstore 0 20p

.include benches/preset_blocks.sp

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vin) v(s1) v(vck) v(vb) v(vstore) v(stop) v(ph1)
save i(vmring) i(vmboost) i(vmrstore) i(vmlogic) i(vmpre) i(vmdrv) i(vmdet)

* Runs in steps until stop has fallen below a fifth of vstore power_falls times after
* steady_s, which leaves whole.py 40 whole regulation cycles in steady state.
let steady_s = 0.5m
let step_s = 0.5m
let power_falls = 42
let tend = steady_s + step_s
stop when time > $&tend
* a maximum step of 10 ns: a coarser one passes over part of the charge that the stop edges take
tran 10n 100m 0 10n
repeat 40
  let low = (v(stop) lt 0.2 * v(vstore)) & (time gt steady_s)
  let n = length(low)
  let falls = mean(low[1,n-1] gt low[0,n-2]) * (n - 1)
  if falls ge power_falls
    break
  end
  let tend = tend + step_s
  delete all
  stop when time > $&tend
  resume
end
let run_us = tend * 1e6
echo "run_us = $&run_us"

let vin = v(vin)
let iring = i(vmring)
let s1 = v(s1)
let iboost = i(vmboost)
let vstore = v(vstore)
let iringstore = i(vmrstore)
let vck = v(vck)
let idrv = i(vmdrv)
let vb = v(vb)
let ipre = i(vmpre)
let ilogic = i(vmlogic)
let idet = i(vmdet)
let stop = v(stop)
let ck = v(ph1)
wrdata waves.txt vin iring s1 iboost vstore iringstore vck idrv vb ipre ilogic idet stop ck
.endc
.end
