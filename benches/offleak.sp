* offleak: input current with pwr_off high and vstore held at 1.2 V

.param pwroff_level={vhi} vin_start={vdd}
.include benches/harness.sp
.include benches/pwroff_driven.sp

* Code 7 replaces the fixture's code, because it has the highest falling trip,
* above 1.2 V on a legal die.
.param trim_code=7

* boost converter holding vstore
vhold hold 0 1.2
rhold hold vstore 100

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vstore) v(v_ok) i(vmin)

* the operating point is the state after the inner nodes settle
tran 10u 500u
let iin = i(vmin)
let vok = v(v_ok)
let vstore = v(vstore)
wrdata waves.txt iin vok vstore
.endc
.end
