* vdet: v_ok held low while vstore ramps from 0 to 1.0 V over 10 ms

* the trapezoidal rule rings on the detector's small logic nodes (doc/failures.rst)
.option method=gear

vsup sup 0 pwl(0 0 10m 1.0)
rsup sup vstore 1k
cst vstore 0 20p

* untrimmed code 4
rt2 trim2 vstore 100k
rt1 trim1 0 100k
rt0 trim0 0 100k
vpo po 0 0
rpo po pwr_off 10k

xdut vstore 0 trim2 trim1 trim0 pwr_off v_ok stop vdet
.include benches/detload.sp
xload vstore 0 v_ok stop detload

.control
set num_threads=1
save v(vstore) v(v_ok) v(stop)
tran 10u 10m 0 20u
meas tran vok_max max v(v_ok)
meas tran stop_max max v(stop)
meas tran vstore_end find v(vstore) at=10m
if vstore_end > 0.99
  echo "vok_early_v = $&vok_max"
  echo "stop_early_v = $&stop_max"
end
.endc
.end
