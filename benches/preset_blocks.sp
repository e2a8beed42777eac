* proportional start: vstore at 1.15 V, stage k at 1.15 (k + 1)/5
.ic v(vstore)=1.15 v(s1)=0.46 v(s2)=0.69 v(xpump.s3)=0.92 v(xpump.s4)=1.15
.ic v(xpump.top1a)={vdd} v(xpump.top1b)={vdd} v(xpump.top2a)=0.46 v(xpump.top2b)=0.46
.ic v(xpump.top3a)=0.69 v(xpump.top3b)=0.69 v(xpump.top4a)=0.92 v(xpump.top4b)=0.92

* Detector latches as a rising supply leaves them at 1.15 V (v_ok and stop low). The bias
* multiplier also has a zero-current state, so its nodes and vref (0.34 V within 10 mV at
* every corner) start near their operating point and the start-up hold stays low.
.ic v(xdet.okg)=0 v(xdet.stg)=0 v(xdet.v_okb)=1.15 v(xdet.stb)=1.15 v(xdet.hold)=0
.ic v(xdet.vref)=0.34 v(xdet.bn)=0.2 v(xdet.bp)=0.55 v(xdet.su)=0
.ic v(v_ok)=0 v(stop)=0
