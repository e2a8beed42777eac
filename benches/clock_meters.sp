* ring7 and clkgen as in the top cell, every supply branch on its own ammeter

* ring7: input, boost from s1, stop buffer and warm detection on vstore
vmring vin vin_ring 0
vmboost s1 boost 0
vmrstore vstore vstore_ring 0
xring vin_ring 0 pwr_off stop vstore_ring boost vck vb n0 n1 n2 n6 nbias ring7

* clkgen: window logic on vlog, pre-drivers and boosted clocks on vb, final drivers on vck
vmlogic vb vlog 0
vmpre vb vb_clk 0
vmdrv vck vck_clk 0
xclk vlog vb_clk vck_clk 0 n0 n1 n2 n6 ph1 ph2 k1 k1b k2 k2b clkgen
