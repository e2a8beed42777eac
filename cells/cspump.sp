* cold-start charge pump, top level

.subckt cspump vin vss vstore v_ok pwr_off trim2 trim1 trim0
xring vin vss pwr_off stop vck ck ring7
xclk vck vck vss ck ph1 ph2 clkgen
xpump vin vss ph1 ph2 pwr_off vstore ccvd_pump
xdet vstore vss trim2 trim1 trim0 pwr_off v_ok stop vdet
.ends
