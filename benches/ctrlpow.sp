* ctrlpow: ring, non-overlap logic and detector power, no load

* harvester: ideal step behind 10 kohm, 1 us edge
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsrc vsrc vin 10k
vpwroff pwr_off 0 0
.include benches/trim.sp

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
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vin) v(vck) v(vstore) v(stop) v(ck) i(vmring) i(vmdrv) i(vmdet)

* ring period, then the run
let cycles = 2500
let least_s = 0
set ring_clock = ck
.include benches/period.sp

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
