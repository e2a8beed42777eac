* proportional start: vstore at 1.15 V, stage k at 1.15 (k + 1)/5
.ic v(vstore)=1.15 v(s1)=0.46 v(s2)=0.69 v(xpump.s3)=0.92 v(xpump.s4)=1.15
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)=0.46 v(xpump.top2b)=0.46
.ic v(xpump.top3a)=0.69 v(xpump.top3b)=0.69 v(xpump.top4a)=0.92 v(xpump.top4b)=0.92

* Detector latches as a rising supply leaves them at 1.15 V (v_ok and stop low).
* The reference has no zero-current state, so the solver finds its operating point.
.ic v(xdet.okg)=1.15 v(xdet.stg)=1.15 v(xdet.oka)=0 v(xdet.v_okb)=1.15
.ic v(v_ok)=0 v(stop)=0
