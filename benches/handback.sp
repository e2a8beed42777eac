* handback: pwr_off high while the boost converter holds vstore, long enough for
* the cascade to relax, then low; vstore's drop when the pump takes the store back

.param pwroff_level={vhi} vin_start=0
.include benches/harness.sp
.include benches/pwroff_driven.sp

* after the harness, whose default (no hand-back within the run) would otherwise win
.param handback_s=2m
.include benches/preset.sp

* boost converter: holds vstore at 1.2 V through 100 ohm until it hands back
bboost vstore 0 i = (v(vstore) - 1.2)/100 * 0.5*(1 - tanh((time - {handback_s})/100n))

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vstore) v(v_ok) v(pwr_off) v(xdut.s2)
tran 0.1u 3m
let vstore = v(vstore)
let vok = v(v_ok)
let pwroff = v(pwr_off)
let s2 = v(xdut.s2)
wrdata waves.txt vstore vok pwroff s2
.endc
.end
