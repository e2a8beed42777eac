* ctrlpow: ring, non-overlap logic and detector power, no load

.param trim_code=4

* harvester: ideal step behind 10 kohm, 1 us edge
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsrc vsrc vin 10k
vpwroff pwr_off 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* blocks as in the top cell, with ammeters on the ring, drivers and detector
vmring vin vin_ring 0
xring vin_ring 0 pwr_off stop vck ck ring7
vmdrv vck vdrv 0
xclk vck vdrv 0 ck ph1 ph2 clkgen
xpump vin 0 ph1 ph2 pwr_off vstore ccvd_pump
vmdet vstore vdet_supply 0
xdet vdet_supply 0 trim2 trim1 trim0 pwr_off v_ok stop vdet
cstore vstore 0 20p

.include benches/preset_blocks.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vin) v(vck) v(vstore) v(stop) v(ck) i(vmring) i(vmdrv) i(vmdet)

* probe the ring period, then run a set number of periods
let cycles = 2500
let tprobe = 10u
stop when time > $&tprobe
tran 0.1u 10
repeat 10
  let level = 0.5 * vecmax(v(vsrc))
  let hi = v(ck) gt level
  let n = length(hi)
  let rises = mean(hi[1,n-1] gt hi[0,n-2]) * (n - 1)
  if rises ge 6
    break
  end
  let tprobe = 2 * tprobe
  delete all
  stop when time > $&tprobe
  resume
end
let clock_a = 0
let clock_b = 0
meas tran clock_a when v(ck)=$&level rise=2
meas tran clock_b when v(ck)=$&level rise=6
let period = (clock_b - clock_a) / 4
if period le 0
  echo "error: the ring gave no six edges"
  quit
end
let tend = tprobe + cycles * period
delete all
stop when time > $&tend
resume

let vin = v(vin)
let iring = i(vmring)
let vck = v(vck)
let idrv = i(vmdrv)
let vstore = v(vstore)
let idet = i(vmdet)
let stop = v(stop)
let ck = v(ck)
wrdata waves.txt vin iring vck idrv vstore idet stop ck
.endc
.end
