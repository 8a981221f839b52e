* zcd block testbench

* supplies
vavdd avdd 0 {vdd}
vvin vin 0 {vdd}
vaux aux 0 1.8

* bias sink copy of 2 uA
iref aux nref 2u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnout ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* power switches and the coil current
xpp vin sw gp sw vin_sense sw_sense power_pmos
xpn 0 sw gn power_nmos
vgp gpd 0 pwl(0 {vdd} 903n {vdd} 904n 0 1003n 0 1004n {vdd})
rgp gpd gp 10
vgn gnd_drv 0 pwl(0 {vdd} 900n {vdd} 901n 0 1006n 0 1007n {vdd})
rgn gnd_drv gn 10
icoil sw 0 pwl(0 300m 300n 300m 869n -10m 880n -10m 890n 100m 1015n 100m 1030n 40m 1050n 40m 1600n 10m 1620n 10m 1670n 300m 1700n 300m 2250n 0 2500n 0)

* control inputs
ven end 0 pwl(0 0 50n 0 51n {vdd} 2300n {vdd} 2301n 0)
ren end en 1k
vsoft softd 0 pwl(0 0 1610n 0 1611n {vdd})
rsoft softd soft 1k

xdut avdd 0 sw 0 en soft ibias zc vl zcd
czc zc 0 10f
cvl vl 0 10f

.tran 0.2n 2500n
.control
set num_threads=1
save v(sw) v(zc) v(vl) i(vavdd) v(avdd)
run
let vh = v(avdd)[0] / 2
let ion = mean(i(vavdd))
meas tran iq avg i(vavdd) from=250n to=290n
meas tran ioff avg i(vavdd) from=2450n to=2500n
let iq_ua = -iq * 1e6
let ioff_na = -ioff * 1e9

* valley trip, run level
meas tran t_vlrun when v(vl)=$&vh fall=1 from=300n to=869n
let vl_trip_run_ma = (0.3 - 0.545e6 * (t_vlrun - 300e-9)) * 1e3

* zero cross on the slow ramp gives the static threshold
meas tran t_zcs when v(zc)=$&vh rise=1 from=1050n to=1600n
let zc_static_ma = (0.04 - 0.0545e6 * (t_zcs - 1050e-9)) * 1e3
meas tran v_zcs find v(sw) at=$&t_zcs
let zc_static_mv = v_zcs * 1e3

* zero cross on the DCM slope
meas tran t_zc when v(zc)=$&vh rise=1 from=300n to=869n
let zc_trip_ma = (0.3 - 0.545e6 * (t_zc - 300e-9)) * 1e3
meas tran t_cross when v(sw)=$&v_zcs rise=1 from=300n to=869n
let zc_delay_ns = (t_zc - t_cross) * 1e9

* ZC stays low through the high-side pulse and the dead time
meas tran zc_glitch max v(zc) from=920n to=1040n


* valley trip, soft level: the same slope from 300 mA
meas tran t_vlsoft when v(vl)=$&vh fall=1 from=1700n to=2250n
let vl_trip_soft_ma = (0.3 - 0.545e6 * (t_vlsoft - 1700e-9)) * 1e3

* outputs while disabled
meas tran zc_off max v(zc) from=2400n to=2500n
meas tran vl_off max v(vl) from=2400n to=2500n

echo "zc_trip_ma = $&zc_trip_ma"
echo "zc_static_ma = $&zc_static_ma"
echo "zc_static_mv = $&zc_static_mv"
echo "zc_delay_ns = $&zc_delay_ns"
echo "zc_glitch_v = $&zc_glitch"
echo "vl_trip_run_ma = $&vl_trip_run_ma"
echo "vl_trip_soft_ma = $&vl_trip_soft_ma"
echo "iq_ua = $&iq_ua"
echo "ioff_na = $&ioff_na"
echo "zc_off_v = $&zc_off"
echo "vl_off_v = $&vl_off"
.endc
.end
