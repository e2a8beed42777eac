* saves, then the settling run until ph1 has risen sixteen times; sets period and tprobe
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vin) v(vck) v(vb) v(s1) v(vstore) v(ph1) v(ph2) v(k1) v(k1b) v(k2) v(k2b) v(n0) v(n1)
+ v(stop_src) v(xring.warm) i(vmin) i(vmhold) i(vmringin) i(vmringstore) i(vmringboost)
+ i(vmvck) i(vmvb) i(vmlog) i(vmprobe)

* period guess by temperature, for the time step and the first run
let guess = 32e-6
if $temp < 10
  let guess = 60e-6
end
if $temp > 50
  let guess = 30e-6
end
let tmax = guess/200

* settle from the preset cascade, then run on until ph1 has risen sixteen times
let tsettle = 12*guess
let tprobe = tsettle + 20*guess
let count = 0
stop when time > $&tprobe
tran $&tmax 1 0 $&tmax uic
repeat 5
  let level = 0.5*v(vin)[length(time) - 1]
  let late = time gt tsettle
  let high = v(ph1) gt level
  let n = length(high)
  let count = mean(late[1,n-1]*(high[1,n-1] gt high[0,n-2]))*(n - 1)
  if count gt 15.5
    break
  end
  let tprobe = tsettle + 2*(tprobe - tsettle)
  delete all
  stop when time > $&tprobe
  resume
end
* a stalled ring still gets its hold and stop, timed by the guess
let period = guess
if count > 15.5
  let period = (tprobe - tsettle)/count
else
  echo "warning: the ring gave fewer than sixteen periods"
end

* ring held for ten periods, store at 1.4 V
