* effic: whole circuit at 0.35 V input and 25 nA, regulated, from the proportional start

.param pwroff_level=0 vin_start=0
.include benches/harness.sp
.include benches/pwroff_driven.sp
.include benches/preset.sp

.include benches/effic_run.sp
.end
