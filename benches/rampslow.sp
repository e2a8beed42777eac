* vdet: v_ok rises on the slowest cold-start ramp (1.20 V in 80 ms, on to 1.45 V)

* the trapezoidal rule rings on the detector's small logic nodes (doc/failures.rst)
.option method=gear

vsup sup 0 pwl(0 0 80m 1.20 96.67m 1.45)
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
save v(vstore) v(v_ok)
tran 50u 96.67m 0 200u
let okrel = v(v_ok) - v(vstore)/2
meas tran vstore_end find v(vstore) at=96.6m
meas tran okpeak max okrel from=20m
if vstore_end > 1.44
  let rise = 0
  if okpeak > 0
    let rise = 1
    meas tran vok_rise_v find v(vstore) when okrel=0 rise=1 from=20m
    echo "vok_rise_v = $&vok_rise_v"
  end
  echo "vok_rise = $&rise"
end
.endc
.end
