ring: ring7, clkgen and the pump as in the top cell, store held near 1.4 V, stop and restart

.include benches/ring_circuit.sp

.control
.include benches/ring_start.sp

let tha = tprobe + 0.1*period
let thb = tha + 0.02*period
let thc = thb + 10*period
let thd = thc + 0.02*period
alter @ihold_ring[pwl] = [ 0 0 $&tha 0 $&thb 50e-9 $&thc 50e-9 $&thd 0 ]

* stop two periods after the ring is released, for 300 us or thirty periods,
* store at 1.45 V, then a restart with at least 150 us and six periods
let ton = thd + 2*period
let tona = ton + 0.2e-6
let tstopped = 300e-6
if 30*period > tstopped
  let tstopped = 30*period
end
let toff = ton + tstopped
let toffa = toff + 0.2e-6
let tend = toff + 150e-6 + 6*period
alter @vstopped[pwl] = [ 0 0 $&ton 0 $&tona 1 $&toff 1 $&toffa 0 ]
delete all
stop when time > $&tend
resume

.include benches/ring_write.sp
.endc
.end
