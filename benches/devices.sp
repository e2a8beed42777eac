* lvt device table, current per square at |vds| = 0.30 V

.param vg=0.30
vsup sup 0 {vg}

* nfet_01v8_lvt, ten squares each
xn15on sup sup 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn15off sup 0 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn50on sup sup 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn50off sup 0 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn100on sup sup 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn100off sup 0 0 0 sky130_fd_pr__nfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dynamic-threshold nfet, body on gate in its own p-well
xn50dt sup sup 0 sup sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet_01v8_lvt, source and n-well at the supply
xp35on 0 0 sup sup sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp35off 0 sup sup sup sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp100on 0 0 sup sup sky130_fd_pr__pfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp100off 0 sup sup sup sky130_fd_pr__pfet_01v8_lvt l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
op
let n015_on = abs(@m.xn15on.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n015_on_na_sq = $&n015_on"
let n015_off = abs(@m.xn15off.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n015_off_na_sq = $&n015_off"
let n050_on = abs(@m.xn50on.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n050_on_na_sq = $&n050_on"
let n050_off = abs(@m.xn50off.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n050_off_na_sq = $&n050_off"
let n100_on = abs(@m.xn100on.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n100_on_na_sq = $&n100_on"
let n100_off = abs(@m.xn100off.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n100_off_na_sq = $&n100_off"
let n050_dt = abs(@m.xn50dt.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9 / 10
echo "n050_dt_na_sq = $&n050_dt"
let p035_on = abs(@m.xp35on.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9 / 10
echo "p035_on_na_sq = $&p035_on"
let p035_off = abs(@m.xp35off.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9 / 10
echo "p035_off_na_sq = $&p035_off"
let p100_on = abs(@m.xp100on.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9 / 10
echo "p100_on_na_sq = $&p100_on"
let p100_off = abs(@m.xp100off.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9 / 10
echo "p100_off_na_sq = $&p100_off"
.endc
.end
