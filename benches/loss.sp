* loss: where the input current goes, vstore held by a source, clock stopped or running

.param stopped=0
.param vhold={stopped > 0.5 ? 1.45 : 1.25}
.csparam stopped={stopped}

* harvester: ideal step behind 10 kohm, 1 us edge
vsrc vsrc 0 pwl(0 0 1u {vdd})
rsrc vsrc vsense 10k
vmin vsense vin 0

* store held, stop from the vstore domain, pwr_off low
vhold vstore 0 {vhold}
vstop stop_drive 0 {stopped * vhold}
rstop stop_drive stop 10k
vpwroff pwroff_drive 0 0
rpwroff pwroff_drive pwr_off 10k
.include benches/trim.sp

.include benches/loss_blocks.sp

* Junction references for the parasitic bipolar bound, forward-biased by the input
* voltage: the kit's vertical npn (n+ in p-well over deep n-well, 1 um2 emitter) and
* pnp (p+ in n-well over substrate, 11.56 um2 emitter), and body-on-gate devices with
* 5.8 um2 of source and drain junction. They take no part in the circuit.
vfwd fwd 0 {vdd}
vmqn fwd qn_c 0
vmqnb fwd qn_b 0
xqn qn_c qn_b 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
vmqp qp_c 0 0
vmqpb qp_b 0 0
xqp qp_c qp_b fwd sky130_fd_pr__pnp_05v5_W3p40L3p40
xjn 0 fwd 0 fwd sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xjp fwd 0 fwd 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
.include benches/xhigh.sp
set wr_singlescale
set wr_vecnames
save v(vsrc) v(vin) v(vck) v(vb) v(s1) v(vstore) v(ph1) v(xring.warm)
save i(vmin) i(vmring) i(vmboost) i(vmrstore) i(vmlogic) i(vmpre) i(vmdrv) i(vmpump) i(vmout) i(vmdet)
save i(vmqn) i(vmqnb) i(vmqp) i(vmqpb)
save @m.xjn.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xjn.msky130_fd_pr__nfet_01v8_lvt[ibd]
save @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibd]
.include build/loss/probes_save.sp

* stopped: the static state after the stage nodes relax; running: whole clock cycles
if stopped > 0.5
  tran 0.5u 1m
else
  let cycles = 40
  let least_s = 0
  set ring_clock = ph1
  .include benches/period.sp
end

* collector current against junction current, each a square micrometre, and current gain
let jn = @m.xjn.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xjn.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jp = @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibs] + @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibd]
let kn = (i(vmqn) / 1.0) / (jn / 5.8)
let kp = (i(vmqp) / 11.56) / (jp / 5.8)
let bn = i(vmqn) / i(vmqnb)
let bp = i(vmqp) / i(vmqpb)

.include build/loss/probes_sum.sp
let vin = v(vin)
let vck = v(vck)
let vb = v(vb)
let s1 = v(s1)
let vstore = v(vstore)
let ck = v(ph1)
let warm = v(xring.warm)
let iin = i(vmin)
let iring = i(vmring)
let iboost = i(vmboost)
let iringstore = i(vmrstore)
let ilogic = i(vmlogic)
let ipre = i(vmpre)
let idrv = i(vmdrv)
let ipump = i(vmpump)
let iout = i(vmout)
let idet = i(vmdet)
wrdata waves.txt vin vck vb s1 vstore ck warm iin iring iboost iringstore ilogic ipre idrv ipump iout idet kn kp bn bp $loss_vectors
.endc
.end
