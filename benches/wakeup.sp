* wakeup: whole circuit from 0 V at 0.30 V input

.param pwroff_level=0 vin_start=0
.include benches/harness.sp
.include benches/pwroff_driven.sp

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vstore) v(v_ok) v(xdut.stop) v(xdut.ph1)

* ring period, then the run
let cycles = 350
let least_s = 0
set ring_clock = xdut.ph1
.include benches/period.sp

let vstore = v(vstore)
let vok = v(v_ok)
let stop = v(xdut.stop)
let ck = v(xdut.ph1)
wrdata waves.txt vstore vok stop ck
.endc
.end
