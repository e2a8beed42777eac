* cold-start charge pump, top level

.subckt cspump vin vss vstore v_ok pwr_off trim2 trim1 trim0
xring vin vss pwr_off stop vstore s1 vck vb vb c2 b2 c3 b3 c5 b5 db dc ring7
xclk vb vb vck vss c2 b2 c3 b3 c5 b5 db dc ph1 ph2 k1 k1b k2 k2b clkgen
xpump vin vss ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 ccvd_pump
* nbias is left open until vdet drives it
xdet vstore vss trim2 trim1 trim0 pwr_off v_ok stop vdet
.ends
