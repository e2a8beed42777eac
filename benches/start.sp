* start: first clock edge after vin steps from 0 to the corner's input

.param trim_code=4 vin_start=0 domain_on=0
.include benches/harness.sp

* pwr_off from the 1.2 V domain's own driver and route. That domain is unpowered in a
* cold start (domain_on=0: rail and input at 0 V), so nothing drives pwr_off; with
* domain_on=1 the driver is powered with its input high and holds pwr_off low.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdomain domain 0 {domain_on*vhi}
xdomain domain 0 0 domain domain pwr_off sky130_fd_sc_hd__inv_1
croute pwr_off 0 20f

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(xdut.ph1) v(xdut.ph2) v(vin) v(pwr_off)
tran 0.1u 250u
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let vin = v(vin)
let pwroff = v(pwr_off)
wrdata waves.txt ph1 ph2 vin pwroff
.endc
.end
