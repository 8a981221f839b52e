* divider: injection ramp, return and time constants
.param vdd=1.8

* output node, held by the board capacitor
vfb fb_src 0 1.2
rfb fb_src fb 0.02

* DCM pulse on SW, 40 mV under the supply, idle at VOUT
* The low-side interval balances the coil volt-seconds (380 ns at VIN - 1.24 V against 1.25 V).
.param t_low = {380n * (vdd - 1.24) / 1.25}
vsw sw_src 0 pwl(0 1.2 5u 1.2 5.001u {vdd - 0.04} 5.381u {vdd - 0.04} 5.382u -0.05 {5.382u + t_low} -0.05 {5.383u + t_low} 1.2 30u 1.2)
rsw sw_src sw 1

* reference from the chip through 10 kohm, stepped to read the filter
vref vref_src 0 pwl(0 0 100n 0 101n 0.6)
rref vref_src vref 10k

xdut fb sw vref ref mid 0 divider

* second copy with a 100 nA step into MID to read its time constant
xtau fb fb vref2 ref2 mid2 0 divider
vref2 vref2 0 0.6
itau 0 mid2 pwl(0 0 10u 0 10.001u 100n)

.tran 1n 40u
.control
set num_threads=1
save v(mid) v(fb) v(ref) v(mid2)
run

* DC ratio before the pulse
meas tran mid_dc find v(mid) at=4.9u
meas tran fb_dc find v(fb) at=4.9u
let ratio = mid_dc / fb_dc
echo "ratio = $&ratio"

* ramp height and return at the end of the low-side pulse
meas tran mid_max max v(mid) from=5u to=5.56u
meas tran mid_min min v(mid) from=5u to=5.56u
meas tran mid_end find v(mid) at=5.553u
let ramp_mv = (mid_max - mid_min) * 1e3
let return_pct = abs(mid_end - mid_dc) / (mid_max - mid_min) * 100
echo "ramp_mv = $&ramp_mv"
echo "return_pct = $&return_pct"

* midpoint time constant from the current step
meas tran mid2_0 find v(mid2) at=9.9u
meas tran mid2_f find v(mid2) at=40u
let mid2_63 = mid2_0 + 0.632 * (mid2_f - mid2_0)
meas tran t_mid63 when v(mid2)=mid2_63 rise=1 from=10u
let mid_tau_us = (t_mid63 - 10.001u) * 1e6
echo "mid_tau_us = $&mid_tau_us"

* reference filter time constant from the VREF step
meas tran t_ref63 when v(ref)=0.3792 rise=1
let ref_tau_us = (t_ref63 - 100.5n) * 1e6
echo "ref_tau_us = $&ref_tau_us"
.endc
.end
