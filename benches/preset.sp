* proportional start: vstore at 1.15 V, stage k at 1.15 (k + 1)/5
.ic v(vstore)=1.15 v(xdut.s1)=0.46 v(xdut.s2)=0.69 v(xdut.xpump.s3)=0.92 v(xdut.xpump.s4)=1.15
.ic v(xdut.xpump.top1a)={vdd} v(xdut.xpump.top1b)={vdd} v(xdut.xpump.top2a)=0.46 v(xdut.xpump.top2b)=0.46
.ic v(xdut.xpump.top3a)=0.69 v(xdut.xpump.top3b)=0.69 v(xdut.xpump.top4a)=0.92 v(xdut.xpump.top4b)=0.92

* Detector latches as a rising supply leaves them at 1.15 V (v_ok and stop low). The bias
* multiplier also has a zero-current state, so its nodes and vref (0.34 V within 10 mV at
* every corner) start near their operating point and the start-up hold stays low.
.ic v(xdut.xdet.okg)=0 v(xdut.xdet.stg)=0 v(xdut.xdet.v_okb)=1.15 v(xdut.xdet.stb)=1.15 v(xdut.xdet.hold)=0
.ic v(xdut.xdet.vref)=0.34 v(xdut.xdet.bn)=0.2 v(xdut.xdet.bp)=0.55 v(xdut.xdet.su)=0
.ic v(v_ok)=0 v(xdut.stop)=0
