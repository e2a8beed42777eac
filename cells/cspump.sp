* cold-start charge pump, top level

.subckt cspump vin vss vstore v_ok pwr_off trim2 trim1 trim0
xring vin vss pwr_off stop vstore s1 vck vb n0 n1 n2 n6 nbias ring7
xclk vb vb vck vss n0 n1 n2 n6 ph1 ph2 k1 k1b k2 k2b clkgen
xpump vin vss ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 s2 ccvd_pump
xdet vstore vss trim2 trim1 trim0 pwr_off v_ok stop vdet
.ends
