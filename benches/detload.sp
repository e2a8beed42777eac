* next stages of vdet as wired in the top cell

* v_ok: the boost converter's enable and its route
* stop: ring7's input inverter on vstore, about 15 fF of gate
.subckt detload vstore vss v_ok stop
cok v_ok vss 20f
xln stopb stop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp stopb stop vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
