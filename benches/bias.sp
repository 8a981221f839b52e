* bias: start-up time, output current and supply current
.param vdd=1.8

vsup avdd 0 {vdd}

* enable through 1 kohm with 10 ns edges, on at 5 us and off from 15 us
ven en_src 0 pwl(0 0 5u 0 5.01u {vdd} 15u {vdd} 15.01u 0)
ren en_src en 1k

xdut avdd 0 en ib1 ib2 ib3 bias

* each output into a pfet diode like the blocks it feeds
vs1 d1 ib1 0
vs2 d2 ib2 0
vs3 d3 ib3 0
xl1 d1 d1 avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xl2 d2 d2 avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xl3 d3 d3 avdd avdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.tran 2n 45u
.control
set num_threads=1
save v(avdd) v(en) i(vsup) i(vs1) i(vs2) i(vs3)
run

* final currents before the enable falls
* Supply currents are averaged because trapezoidal integration rings on the gate capacitances.
meas tran i1_f find i(vs1) at=14.9u
meas tran i2_f find i(vs2) at=14.9u
meas tran i3_f find i(vs3) at=14.9u
meas tran isup_on avg i(vsup) from=13u to=14.9u
meas tran isup_off avg i(vsup) from=40u to=45u
let ib_ua = i1_f * 1e6
let iq_on_ua = -isup_on * 1e6
let iq_off_na = -isup_off * 1e9
echo "ib_ua = $&ib_ua"
echo "iq_on_ua = $&iq_on_ua"
echo "iq_off_na = $&iq_off_na"

* start-up, enable at half supply to the last output at 90%
meas tran vdd_v find v(avdd) at=1u
let en_half = vdd_v / 2
meas tran t_en when v(en)=en_half rise=1
let thr1 = 0.9 * i1_f
let thr2 = 0.9 * i2_f
let thr3 = 0.9 * i3_f
let t1 = 1
let t2 = 1
let t3 = 1
meas tran t1 when i(vs1)=thr1 rise=1 from=5u
meas tran t2 when i(vs2)=thr2 rise=1 from=5u
meas tran t3 when i(vs3)=thr3 rise=1 from=5u
let t_last = t1
if t2 > t_last
  let t_last = t2
end
if t3 > t_last
  let t_last = t3
end
let start_us = (t_last - t_en) * 1e6
echo "start_us = $&start_us"
.endc
.end
