* vdet: start-up after a supply step, no false assertion, stop delay

* the trapezoidal rule rings on the detector's small logic nodes (doc/failures.rst)
.option method=gear

* step to 1.30 V
vup1 sup1 0 pwl(0 0 10u 0 11u 1.30)
rup1 sup1 vs1 1k
cs1 vs1 0 20p
rt12 t12 vs1 100k
rt11 t11 0 100k
rt10 t10 0 100k
vpo po 0 0
rpo1 po po1 10k
xstep vs1 0 t12 t11 t10 po1 ok1 st1 vdet

* step to 1.0 V
vup2 sup2 0 pwl(0 0 10u 0 11u 1.0)
rup2 sup2 vs2 1k
cs2 vs2 0 20p
rt22 t22 vs2 100k
rt21 t21 0 100k
rt20 t20 0 100k
rpo2 po po2 10k
xlow vs2 0 t22 t21 t20 po2 ok2 st2 vdet

* settled just below stop, then stepped just above it at 1 ms
vup3 sup3 0 pwl(0 0 400u 1.38 1m 1.38 1.001m 1.52)
rup3 sup3 vs3 1k
cs3 vs3 0 20p
rt32 t32 vs3 100k
rt31 t31 0 100k
rt30 t30 0 100k
rpo3 po po3 10k
xstop vs3 0 t32 t31 t30 po3 ok3 st3 vdet

* v_ok held by pwr_off at 1.08 V and at 1.32 V: up to 1.45 V, pwr_off raised,
* then vstore held at 1.2 V and at 1.1 V, below every falling trip of code 7
vup4 sup4 0 pwl(0 0 10u 0 11u 1.45 700u 1.45 800u 1.2 1.6m 1.2 1.7m 1.1)
vpo4 poh4 0 pwl(0 0 500u 0 500.1u 1.08)
vpo5 poh5 0 pwl(0 0 500u 0 500.1u 1.32)
rup4 sup4 vs4 1k
cs4 vs4 0 40p
rt4 t4 vs4 100k
rpo4 poh4 po4 10k
rpo5 poh5 po5 10k
xhold1 vs4 0 t4 t4 t4 po4 ok4 st4 vdet
xhold2 vs4 0 t4 t4 t4 po5 ok5 st5 vdet
rpo0 po po0 10k
xhold0 vs4 0 t4 t4 t4 po0 ok0 st0 vdet  $ pwr_off low, shows that the hold matters

* up to 1.9 V, the highest store
vup6 sup6 0 pwl(0 0 10u 0 11u 1.45 1.5m 1.9)
rup6 sup6 vs6 1k
cs6 vs6 0 20p
rt62 t62 vs6 100k
rt61 t61 0 100k
rt60 t60 0 100k
rpo6 po po6 10k
xhigh vs6 0 t62 t61 t60 po6 ok6 st6 vdet

* next stages
.include benches/detload.sp
xload1 vs1 0 ok1 st1 detload
xload2 vs2 0 ok2 st2 detload
xload3 vs3 0 ok3 st3 detload
xload0 vs4 0 ok0 st0 detload
xload4 vs4 0 ok4 st4 detload
xload5 vs4 0 ok5 st5 detload
xload6 vs6 0 ok6 st6 detload

.control
set num_threads=1
save v(vs1) v(ok1) v(st1) v(vs2) v(ok2) v(st2) v(vs3) v(st3) v(vs4) v(ok0) v(ok4) v(ok5) v(vs6) v(ok6) v(st6) i(vup6)
tran 1u 2.01m 0 10u
let okrel = v(ok1) - v(vs1)/2
let strel = v(st3) - v(vs3)/2
meas tran tend find v(vs1) at=2.01m
meas tran okpeak max okrel from=11u
meas tran okfalse max v(ok2)
meas tran stfalse1 max v(st1)
meas tran stfalse2 max v(st2)
meas tran stpre find strel at=0.999m
meas tran stpeak max strel from=1m

* a step that never lifts v_ok reports the run length, so that its row fails
if tend > 1.29
  let delay = 2000
  if okpeak > 0
    meas tran tok when okrel=0 rise=1 from=11u
    let delay = (tok - 10u) * 1e6
  end
  echo "vok_delay_us = $&delay"
  echo "vok_false_v = $&okfalse"
  let stfalse = stfalse1
  if stfalse2 gt stfalse1
    let stfalse = stfalse2
  end
  echo "stop_false_v = $&stfalse"
  if stpre < 0
    if stpeak > 0
      meas tran tst when strel=0 rise=1 from=1m
      let sdelay = (tst - 1m) * 1e6
      echo "stop_delay_us = $&sdelay"
    end
  end
end

* held v_ok and the 1.9 V store, as fractions of vstore
let hold1 = v(ok4) / v(vs4)
let hold2 = v(ok5) / v(vs4)
let hold0 = v(ok0) / v(vs4)
let high = v(ok6) / v(vs6)
let highstop = v(st6) / v(vs6)
meas tran vhold find v(vs4) at=1.6m
meas tran vholdlow find v(vs4) at=2m
meas tran hold1min min hold1 from=1m to=2m
meas tran hold2min min hold2 from=1m to=2m
meas tran hold0end find hold0 at=2m
meas tran vhigh find v(vs6) at=2m
meas tran highmin min high from=1.5m to=2m
meas tran highstopmin min highstop from=1.5m to=2m
meas tran ihigh avg i(vup6) from=1.9m to=2m
if vhold < 1.21
  if vholdlow < 1.11
    echo "hold_vok_108 = $&hold1min"
    echo "hold_vok_132 = $&hold2min"
    echo "hold_vok_off = $&hold0end"
  end
end
if vhigh > 1.89
  let ihigh_na = -ihigh * 1e9
  echo "high_vok = $&highmin"
  echo "high_stop = $&highstopmin"
  echo "high_idd_na = $&ihigh_na"
end
.endc
.end
