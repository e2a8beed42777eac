ringrun: the ring bench's running part alone, for the mismatch samples

.include benches/ring_circuit.sp

.control
.include benches/ring_start.sp

* two periods more, so that the last window's edges finish
let tend = tprobe + 2*period
delete all
stop when time > $&tend
resume

.include benches/ring_write.sp
.endc
.end
