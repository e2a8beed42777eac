* start: first clock edge after vin steps from 0 to the corner's input

.param pwroff_level=0 trim_code=4 vin_start=0
.include benches/harness.sp

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(xdut.ph1) v(xdut.ph2) v(vin)
tran 0.1u 250u
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let vin = v(vin)
wrdata waves.txt ph1 ph2 vin
.endc
.end
