* source, storage and load shared by the whole-circuit benches

* harvester: ideal step behind 10 kohm, 1 us edge
vsrc vsrc 0 pwl(0 {vin_start} 1u {vdd})
rsrc vsrc vsense 10k
vmin vsense vin 0

* storage and load: 20 pF, 1 nA, and iok (24 nA) once v_ok is high
.param iok=24n
cstore vstore 0 20p
vmload vstore vload 0
bload vload 0 i = tanh(v(vload)/0.05) * (1n + {iok}*0.5*(1 + tanh((v(v_ok) - 0.5*v(vload) - 0.1)/0.02)))

.include benches/trim.sp

.include cells/cspump.sp
xdut vin 0 vstore v_ok pwr_off trim2 trim1 trim0 cspump
