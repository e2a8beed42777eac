* effload: the efficiency bench at the load that each row sets (load, in amperes, once v_ok is high)

.param pwroff_level=0 vin_start=0
.include benches/harness.sp
.include benches/pwroff_driven.sp
.param iok={load - 1n}
.include benches/preset.sp
.include benches/effic_run.sp
.end
