* vdet: v_ok and stop follow vstore down, at 0.3 V/ms and at 1 V/s

* the trapezoidal rule rings on the detector's small logic nodes (doc/failures.rst)
.option method=gear

* the falling trips come from the 1 V/s ramp, where a delay of 100 us moves a trip by
* 0.1 mV. each delay at 0.3 V/ms runs from vstore passing that trip to the output
* crossing half of vstore.
.param rate=1
.param tdown={35m + 1.65/rate}

* up to 1.65 V, past both rising trips at every corner and sample, down to 1.5 V for the
* static current, back up and then down to 0 V. vref settles from above for several
* milliseconds at the slow corner.
vsup sup 0 pwl(0 0 1m 1.65 10m 1.65 10.2m 1.5 30m 1.5 30.2m 1.65 35m 1.65 {tdown} 0 {tdown + 0.5m} 0)
rsup sup vstore 1k
cst vstore 0 20p

* untrimmed code 4
rt2 trim2 vstore 100k
rt1 trim1 0 100k
rt0 trim0 0 100k
vpo po 0 0
rpo po pwr_off 10k

vmdet vstore vdet_supply 0
xdut vdet_supply 0 trim2 trim1 trim0 pwr_off v_ok stop vdet
.include benches/detload.sp
xload vstore 0 v_ok stop detload

.control
set num_threads=1
save v(vstore) v(v_ok) v(stop) i(vmdet)
set okfall = -1
set stfall = -1

foreach rate 1 300
  alterparam rate=$rate
  reset
  if $rate gt 100
    tran 1u 41.5m 0 2u
  else
    let tstop = 35.5m + 1.65 / $rate
    tran 10u $&tstop 0 200u
  end
  let okrel = v(v_ok) - v(vstore) / 2
  let strel = v(stop) - v(vstore) / 2

  * both outputs high before the fall, and the static current at 1.5 V
  let okhigh = -1
  let sthigh = -1
  let idd = -1
  meas tran okhigh find okrel at=34.9m
  meas tran sthigh find strel at=34.9m
  meas tran idd avg i(vmdet) from=25m to=29.9m
  let ready = (okhigh gt 0) * (sthigh gt 0) * (idd gt 0)

  * falling trips
  let okout = -1
  let stout = -1
  meas tran okout when okrel=0 fall=1 from=35m
  meas tran stout when strel=0 fall=1 from=35m
  let ready = ready * (okout gt 0) * (stout gt 0)
  let tlow = -1
  meas tran tlow when v(vstore)=1.0 fall=1 from=35m
  let okabs = abs(v(v_ok))
  let stabs = abs(v(stop))
  let okmax = -1
  let stmax = -1
  if tlow gt 0
    meas tran okmax max okabs from=tlow
    meas tran stmax max stabs from=tlow
  end
  let ready = ready * (okmax gt -1) * (stmax gt -1)
  if $rate lt 5
    let okfall = -1
    let stfall = -1
    meas tran okfall find v(vstore) at=okout
    meas tran stfall find v(vstore) at=stout
    if ready * (okfall gt 0) * (stfall gt 0) gt 0
      set okfall = "$&okfall"
      set stfall = "$&stfall"
      let idd_na = idd * 1e9
      echo "vok_fall_v = $okfall"
      echo "stop_fall_v = $stfall"
      echo "idd_na = $&idd_na"
      echo "vok_low_slow_v = $&okmax"
      echo "stop_low_slow_v = $&stmax"
    end
  else
    * delays from the static trips
    let okpass = -1
    let stpass = -1
    if $okfall gt 0
      meas tran okpass when v(vstore)=$okfall fall=1 from=35m
      meas tran stpass when v(vstore)=$stfall fall=1 from=35m
    end
    let ready = ready * (okpass gt 0) * (stpass gt 0)
    if ready gt 0
      let okdelay = (okout - okpass) * 1e6
      let stdelay = (stout - stpass) * 1e6
      echo "vok_delay_us = $&okdelay"
      echo "stop_delay_us = $&stdelay"
      echo "vok_low_v = $&okmax"
      echo "stop_low_v = $&stmax"
    end
  end
end
.endc
.end
