* hyst_cmp: trip points, hysteresis, offset and delay behind the divider
.param vdd=1.8

vsup avdd 0 {vdd}

* enable through 1 kohm with 10 ns edges, off from 240 us
ven en_src 0 pwl(0 {vdd} 240u {vdd} 240.01u 0)
ren en_src en 1k

* bias cell on its own supply, so that iq is the comparator's alone
vbsup bsup 0 {vdd}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bsup 0 bias_en ibias ib_zcd ib_pg bias

* the other two outputs into pfet diodes like the blocks they feed
xload_zcd ib_zcd ib_zcd bsup bsup sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xload_pg ib_pg ib_pg bsup bsup sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* output node: slow triangle for the trip points; the control section replaces
* it with two fast steps for the delay. MID follows a fast FB step in part
* through Cr and Cc, then relaxes towards FB/2 with the midpoint time constant
* (1.1 to 1.8 us), so the second step comes 0.2 us after the first, before MID
* has relaxed by more than a few mV.
vfb fb_src 0 pwl(0 1.16 10u 1.16 110u 1.24 210u 1.16)
rfb fb_src fb 0.02
vsw sw 0 1.2
vref vref_src 0 0.6
rref vref_src vref 10k
xdiv fb sw vref ref mid 0 divider

xdut avdd 0 mid ref en ibias req hyst_cmp

* REQ's gates: pulse_gen's nor3 (pin B) and and3 (pin A), the sequencer's
* nand2 (pin A), with their other inputs as in RUN. A deck's own copy of a
* kit cell gives way to the kit's SPICE, so these carry no extracted node
* capacitance.
xreq_nor3 avdd req 0 0 0 avdd avdd soft_end sky130_fd_sc_hd__nor3_1
xreq_and3 req avdd avdd 0 0 avdd avdd set_hs sky130_fd_sc_hd__and3_1
xreq_nand2 req avdd 0 0 avdd avdd req_sync_d sky130_fd_sc_hd__nand2_1
cload_nor3 soft_end 0 4f
cload_and3 set_hs 0 4f
cload_nand2 req_sync_d 0 4f

* REQ's wires: 20 fF between the blocks, and the wire loads inside
* pulse_gen (two sinks) and the sequencer (one sink)
cwire_req req 0 20f
cwire_pulse_gen req 0 6f
cwire_sequencer req 0 4f

.tran 1n 250u
.control
set num_threads=1
save v(avdd) v(mid) v(ref) v(req) i(vsup)
run
meas tran vdd_v find v(avdd) at=1u
let req_half = vdd_v / 2

* trip points on the slow triangle
meas tran t_trip_up when v(req)=req_half fall=1 from=10u to=110u
meas tran t_trip_down when v(req)=req_half rise=1 from=110u to=210u
meas tran mid_up find v(mid) at=t_trip_up
meas tran mid_down find v(mid) at=t_trip_down
meas tran ref_dc find v(ref) at=100u
let hyst_mv = (mid_up - mid_down) * 1e3
let offset_mv = ((mid_up + mid_down) / 2 - ref_dc) * 1e3
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"

* supply current enabled and disabled
meas tran isup_on avg i(vsup) from=5u to=9u
meas tran isup_off avg i(vsup) from=248u to=250u
meas tran req_off find v(req) at=249u
let iq_ua = -isup_on * 1e6
let iq_off_na = -isup_off * 1e9
let req_off_v = req_off
echo "iq_ua = $&iq_ua"
echo "iq_off_na = $&iq_off_na"
echo "req_off_v = $&req_off_v"

* delay at about 5 mV overdrive, both edges, in a second run with a 0.1 ns
* step ceiling, because the 1 ns steps of the long run quantise the delay
* The steps sit 2.15 mV lower than for a 1.2 V centre, because the divider's
* trim segment moves MID's rest level 2.1 mV up and a fast FB step reaches
* MID almost whole through Cr and Cc.
alter @vfb[pwl] = [ 0 1.16 10u 1.16 10.001u 1.18385 10.2u 1.18385 10.201u 1.17485 ]
tran 0.1n 10.8u 0 0.1n
meas tran ref_fast find v(ref) at=9.9u
meas tran vdd_fast find v(avdd) at=1u
let req_half_fast = vdd_fast / 2
meas tran t_cross_up when v(mid)=ref_fast rise=1 from=9.9u to=10.2u
meas tran t_req_fall when v(req)=req_half_fast fall=1 from=9.9u to=10.15u
meas tran t_cross_down when v(mid)=ref_fast fall=1 from=10.15u to=10.7u
meas tran t_req_rise when v(req)=req_half_fast rise=1 from=10.15u to=10.8u
meas tran mid_hi find v(mid) at=10.02u
meas tran mid_lo find v(mid) at=10.22u
let overdrive_up_mv = (mid_hi - ref_fast) * 1e3
let overdrive_down_mv = (ref_fast - mid_lo) * 1e3
echo "overdrive_up_mv = $&overdrive_up_mv"
echo "overdrive_down_mv = $&overdrive_down_mv"
let delay_fall_ns = (t_req_fall - t_cross_up) * 1e9
let delay_rise_ns = (t_req_rise - t_cross_down) * 1e9
let delay_ns = delay_fall_ns
if delay_rise_ns > delay_ns
  let delay_ns = delay_rise_ns
end
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
