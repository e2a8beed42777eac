* effic: whole circuit at 0.35 V input and 25 nA, regulated, from the proportional start

.param pwroff_level=0 trim_code=4 vin_start=0
.include benches/harness.sp
.include benches/preset.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vstore) v(v_ok) v(xdut.stop) v(xdut.ck) v(vin) i(vmin) i(vmload)

* probe the ring period, then run a set number of periods
let cycles = 1500
let tprobe = 10u
stop when time > $&tprobe
tran 0.1u 10
repeat 10
  let level = 0.5 * vecmax(v(vsrc))
  let hi = v(xdut.ck) gt level
  let n = length(hi)
  let rises = mean(hi[1,n-1] gt hi[0,n-2]) * (n - 1)
  if rises ge 6
    break
  end
  let tprobe = 2 * tprobe
  delete all
  stop when time > $&tprobe
  resume
end
let clock_a = 0
let clock_b = 0
meas tran clock_a when v(xdut.ck)=$&level rise=2
meas tran clock_b when v(xdut.ck)=$&level rise=6
let period = (clock_b - clock_a) / 4
if period le 0
  echo "error: the ring gave no six edges"
  quit
end
let tend = tprobe + cycles * period
delete all
stop when time > $&tend
resume

let vstore = v(vstore)
let vok = v(v_ok)
let stop = v(xdut.stop)
let ck = v(xdut.ck)
let vin = v(vin)
let iin = i(vmin)
let iload = i(vmload)
wrdata waves.txt vstore vok stop ck vin iin iload
let period_us = period * 1e6
echo "period_us = $&period_us"
echo "cycles = $&cycles"
.endc
.end
