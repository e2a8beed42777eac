* stress: regulated run from the proportional start; every node saved over the
* second half, for the largest voltage across any device and junction bias

.param pwroff_level=0 vin_start=0
.include benches/harness.sp
.include benches/preset.sp

.control
set num_threads=1
.include benches/xhigh.sp
set filetype=ascii
option interp
save all
tran 0.2u 2m 1m
write waves.raw
.endc
.end
