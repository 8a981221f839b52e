* ourpulsebuck preset at rest in RUN
* The steady and step benches start here, at the output voltage vout_start,
* with the clock held low: the clocked wake-up costs most of a record's time
* points, and the wake bench carries it. Every state node is given, because
* an operating point found without them started with the power PMOS on.

* sequencer flip-flops in their RUN state
.include $ROOT/build/synth/sequencer_run.ic

* pulse generator idle
.ic v(xdut.xpulse.hs_i)=0 v(xdut.xpulse.hs_qb)={vdd} v(xdut.xpulse.armed)=0 v(xdut.xpulse.armed_b)={vdd}

* driver with both switches off
.ic v(xdut.xdriver.g1)={vdd} v(xdut.xdriver.g2)=0 v(xdut.xdriver.g3)={vdd} v(xdut.xdriver.g4)=0
.ic v(xdut.xdriver.n1)={vdd} v(xdut.xdriver.n2)=0 v(xdut.xdriver.n3)={vdd}
.ic v(xdut.xdriver.x)={vdd} v(xdut.xdriver.yb)=0 v(xdut.xdriver.y)={vdd}
.ic v(xdut.gp)={vdd} v(xdut.gn)=0

* output, feedback and switch node at rest
.ic v(vout)={vout_start} v(vout_esr)={vout_start} v(fb)={vout_start} v(sw)={vout_start}
