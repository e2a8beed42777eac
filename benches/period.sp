* ring period, then the run: at least cycles periods and at least least_s seconds more
* the deck sets cycles, least_s and the variable ring_clock (the ring's output node)
let tprobe = 10u
stop when time > $&tprobe
tran 0.1u 10
repeat 10
  let level = 0.5 * vecmax(v(vsrc))
  let hi = v($ring_clock) gt level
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

* a failed measure keeps its old value, so both start at zero
let clock_a = 0
let clock_b = 0
meas tran clock_a when v($ring_clock)=$&level rise=2
meas tran clock_b when v($ring_clock)=$&level rise=6
let period = (clock_b - clock_a) / 4
if period le 0
  echo "error: the ring gave no six edges"
  quit
end

let run = cycles * period
if run lt least_s
  let run = least_s
end
let tend = tprobe + run
delete all
stop when time > $&tend
resume
let period_us = period * 1e6
let run_us = run * 1e6
echo "period_us = $&period_us"
echo "run_us = $&run_us"
