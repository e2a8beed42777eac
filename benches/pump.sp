ccvd_pump block bench: settled output at 28 nA from the proportional start

* the clock of each corner, told apart by temperature in the control block
.param fclk=25k

* input behind the source resistance
vsrc src 0 {vdd}
rsrc src vin 10k

* drivers: pulse sources behind their output resistance, real edges. ph swings
* 0 to vdd; the boosted k lines swing 0 to 2 vdd, active one fourteenth of a
* period inside their phase, as the clock generator gives them
vph1 ph1_drv 0 pulse(0 {vdd} {1/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {6/(14*fclk)} {1/fclk})
vph2 ph2_drv 0 pulse(0 {vdd} {8/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {6/(14*fclk)} {1/fclk})
vk1 k1_drv 0 pulse(0 {2*vdd} {2/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {4/(14*fclk)} {1/fclk})
vk2 k2_drv 0 pulse(0 {2*vdd} {9/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {4/(14*fclk)} {1/fclk})
vk1b k1b_drv 0 pulse(0 {2*vdd} {6/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {10/(14*fclk)} {1/fclk})
vk2b k2b_drv 0 pulse(0 {2*vdd} {13/(14*fclk)} {1/(400*fclk)} {1/(400*fclk)} {10/(14*fclk)} {1/fclk})
rph1 ph1_drv ph1 200
rph2 ph2_drv ph2 200
rk1 k1_drv k1 2k
rk2 k2_drv k2 2k
rk1b k1b_drv k1b 2k
rk2b k2b_drv k2b 2k

* stop and pwr_off low through their source resistance; the comparator's bias
* line as the detector gives it, a diode-connected sink fed with 1 nA
vstop stop_drv 0 0
rstop stop_drv stop 10k
vpoff poff_drv 0 0
rpoff poff_drv pwr_off 10k
ibias vstore nbias 1n
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut vin 0 ph1 ph2 k1 k1b k2 k2b pwr_off stop nbias vstore s1 s2 ccvd_pump

* storage and load
cstore vstore 0 20p
iload vstore 0 28n

.ic v(vstore)=1.15 v(s1)=0.46

.control
set num_threads=1
let f = 25e3
if $temp > 10
  let f = 40e3
end
if $temp > 50
  let f = 100e3
end
alterparam fclk = $&f
reset
let period = 1/f
let tstop = 200*period
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax
let t0 = 150*period
let t1 = 175*period
let vprev = -1
let vlast = -1
meas tran vprev avg v(vstore) from=$&t0 to=$&t1
meas tran vlast avg v(vstore) from=$&t1 to=$&tstop
let drift_mv = abs(vlast - vprev)*1e3
if vlast > 0
  let f_khz = f/1e3
  echo "f_khz = $&f_khz"
  echo "vout_v = $&vlast"
  echo "drift_mv = $&drift_mv"
end
.endc
.end
