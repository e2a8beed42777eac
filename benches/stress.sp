* stress: regulated run from the proportional start, for scripts/stress.py run, which
* adds the corner, the saves of every device node and junction, and the analysis

.param pwroff_level=0 vin_start=0
.include benches/harness.sp
.include benches/pwroff_driven.sp
.include benches/preset.sp

* transient to stress_stop, saved from stress_start
.param stress_start=0.75e-3 stress_stop=1.5e-3 stress_step=0.2e-6
.end
