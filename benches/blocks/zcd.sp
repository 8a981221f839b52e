* zcd block testbench

* supplies: zcd alone on AVDD, the damper and the loads on their own rails
vavdd avdd 0 {vdd}
vdamp avdd_damp 0 {vdd}
vdig dvdd 0 {vdd}
vvin vin 0 {vdd}
vaux aux 0 1.8

* bias sink copy of 2 uA
iref aux nref 2u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnout ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* power switches, driven with the driver's edges and dead time, and the coil current
* HS ends and LS starts together; GN follows LS by 4 ns, so SW sits on the
* body diode first, as it does behind the real driver
xpp vin sw gp sw vin_sense sw_sense power_pmos
xpn 0 sw gn power_nmos
vgp gpd 0 pwl(0 {vdd}
+ 200n {vdd} 201n 0 400n 0 401n {vdd}
+ 1200n {vdd} 1201n 0 1300n 0 1301n {vdd}
+ 2100n {vdd} 2101n 0 2200n 0 2201n {vdd} 2544n {vdd} 2545n 0 2645n 0 2646n {vdd}
+ 3000n {vdd} 3001n 0 3060n 0 3061n {vdd}
+ 3300n {vdd} 3301n 0 3500n 0 3501n {vdd}
+ 3700n {vdd} 3701n 0 4100n 0 4101n {vdd})
rgp gpd gp 10
vgn gnd_drv 0 pwl(0 0
+ 404n 0 405n {vdd} 995n {vdd} 996n 0
+ 1304n 0 1305n {vdd} 1900n {vdd} 1901n 0
+ 2204n 0 2205n {vdd} 2540n {vdd} 2541n 0
+ 3064n 0 3065n {vdd} 3090n {vdd} 3091n 0
+ 3504n 0 3505n {vdd} 3530n {vdd} 3531n 0
+ 4104n 0 4105n {vdd} 4130n {vdd} 4131n 0)
rgn gnd_drv gn 10
icoil sw 0 pwl(0 0 190n 0 200n 300m 420n 300m 988.8n -10m 1000n -10m 1010n 0
+ 1190n 0 1200n 40m 1320n 40m 1870n 10m 1900n 10m 1910n 0
+ 2090n 0 2100n 300m 2220n 300m 2540n 125.6m 2645n 125.6m 2780n 0
+ 2990n 0 3000n 300m 3090n 300m 3110n 0
+ 3290n 0 3300n 300m 3530n 300m 3550n 0
+ 3690n 0 3700n 300m 4130n 300m 4150n 0)

* damper into the output
xdamp avdd_damp 0 sw fb idle damper
vfb fbs 0 1.2
rfb fbs fb 20m

* cycle state as pulse_gen gives it: ZEN from HS to IDLE, LS, IDLE
vzen zend 0 pwl(0 0
+ 200n 0 200.2n {vdd} 995n {vdd} 995.2n 0
+ 1200n 0 1200.2n {vdd} 1900n {vdd} 1900.2n 0
+ 2100n 0 2100.2n {vdd} 2645n {vdd} 2645.2n 0
+ 3000n 0 3000.2n {vdd} 3090n {vdd} 3090.2n 0
+ 3300n 0 3300.2n {vdd} 3530n {vdd} 3530.2n 0
+ 3700n 0 3700.2n {vdd} 4130n {vdd} 4130.2n 0)
rzen zend zen 100
vls lsd 0 pwl(0 0
+ 400n 0 400.2n {vdd} 995n {vdd} 995.2n 0
+ 1300n 0 1300.2n {vdd} 1900n {vdd} 1900.2n 0
+ 2200n 0 2200.2n {vdd} 2540n {vdd} 2540.2n 0
+ 3060n 0 3060.2n {vdd} 3090n {vdd} 3090.2n 0
+ 3500n 0 3500.2n {vdd} 3530n {vdd} 3530.2n 0
+ 4100n 0 4100.2n {vdd} 4130n {vdd} 4130.2n 0)
rls lsd ls 100
cls ls 0 15f
vidle idled 0 pwl(0 {vdd}
+ 200n {vdd} 200.2n 0 995n 0 995.2n {vdd}
+ 1200n {vdd} 1200.2n 0 1900n 0 1900.2n {vdd}
+ 2100n {vdd} 2100.2n 0 2645n 0 2645.2n {vdd}
+ 3000n {vdd} 3000.2n 0 3090n 0 3090.2n {vdd}
+ 3300n {vdd} 3300.2n 0 3530n 0 3530.2n {vdd}
+ 3700n {vdd} 3700.2n 0 4130n 0 4130.2n {vdd})
ridle idled idle 100

* sequencer outputs: CMP_EN from 50 ns to 4300 ns, SOFT for the third pulse
vcmp cmpd 0 pwl(0 0 50n 0 60n {vdd} 4300n {vdd} 4310n 0)
rcmp cmpd cmp_en 1k
vsoft softd 0 pwl(0 0 2000n 0 2010n {vdd} 2800n {vdd} 2810n 0)
rsoft softd soft 1k

xdut avdd 0 sw 0 zen soft ibias zc vl ls cmp_en gn zcd

* fan-out in pulse_gen (ZC into the ARMED reset, VL into the CCM set) and wire
xzcload zc dvdd 0 0 0 0 dvdd dvdd r_arm sky130_fd_sc_hd__a211o_1
xvlload 0 vl 0 0 0 dvdd dvdd ls_ok sky130_fd_sc_hd__nor3_1
czc zc 0 10f
cvl vl 0 10f

.tran 0.1n 4800n
.control
set num_threads=1
run
let vh = v(avdd)[0] / 2

* supply current: enabled (HS of the last case), idle with CMP_EN, disabled
meas tran iq avg i(vavdd) from=3900n to=4000n
meas tran iidle avg i(vavdd) from=2900n to=2990n
meas tran ioff avg i(vavdd) from=4700n to=4800n
let iq_ua = -iq * 1e6
let idle_ua = -iidle * 1e6
let ioff_na = -ioff * 1e9

* valley trip, run level: 300 mA falling at 0.545 mA/ns from 420 ns
meas tran t_vlrun when v(vl)=$&vh fall=1 from=420n to=990n
let vl_trip_run_ma = (0.3 - 0.545e6 * (t_vlrun - 420e-9)) * 1e3

* static zero-cross threshold on the slow ramp
meas tran t_zcs when v(zc)=$&vh rise=1 from=1320n to=1870n
let zc_static_ma = (0.04 - 0.0545e6 * (t_zcs - 1320e-9)) * 1e3
meas tran v_zcs find v(sw) at=$&t_zcs
let zc_static_mv = v_zcs * 1e3

* zero cross on the DCM slope, and its delay from SW crossing the threshold
meas tran t_zc when v(zc)=$&vh rise=1 from=420n to=990n
let zc_trip_ma = (0.3 - 0.545e6 * (t_zc - 420e-9)) * 1e3
meas tran t_cross when v(sw)=$&v_zcs rise=1 from=420n to=990n
let zc_delay_ns = (t_zc - t_cross) * 1e9

* VL ready: GN rising to VL falling with 40 mA in the coil, far under the valley
meas tran t_gnrise when v(gn)=$&vh rise=1 from=1300n to=1320n
meas tran t_vlready when v(vl)=$&vh fall=1 from=1300n to=1350n
let vl_ready_ns = (t_vlready - t_gnrise) * 1e9

* valley trip, soft level: the same slope from 2220 ns
meas tran t_vlsoft when v(vl)=$&vh fall=1 from=2220n to=2540n
let vl_trip_soft_ma = (0.3 - 0.545e6 * (t_vlsoft - 2220e-9)) * 1e3

* settling: ZC low and VL high from LS to the end of the blanking after
* HS of 60, 200 and 400 ns, each entered with ZEN low
meas tran zc60 max v(zc) from=3060n to=3070n
meas tran vl60 min v(vl) from=3060n to=3070n
meas tran zc200 max v(zc) from=3500n to=3510n
meas tran vl200 min v(vl) from=3500n to=3510n
meas tran zc400 max v(zc) from=4100n to=4110n
meas tran vl400 min v(vl) from=4100n to=4110n
let settle_zc_wrong = (zc60 gt vh) + (zc200 gt vh) + (zc400 gt vh)
let settle_vl_wrong = (vl60 lt vh) + (vl200 lt vh) + (vl400 lt vh)

* ZC outside LS, through HS, the dead times and the body-diode decay
meas tran zc_glitch max v(zc) from=2541n to=2780n

* outputs while disabled
meas tran zc_off max v(zc) from=4700n to=4800n
meas tran vl_off min v(vl) from=4700n to=4800n

* SW range of the record
meas tran sw_min min v(sw) from=0 to=4800n
meas tran sw_max max v(sw) from=0 to=4800n

echo "zc_trip_ma = $&zc_trip_ma"
echo "zc_static_ma = $&zc_static_ma"
echo "zc_static_mv = $&zc_static_mv"
echo "zc_delay_ns = $&zc_delay_ns"
echo "zc_glitch_v = $&zc_glitch"
echo "vl_trip_run_ma = $&vl_trip_run_ma"
echo "vl_trip_soft_ma = $&vl_trip_soft_ma"
echo "vl_ready_ns = $&vl_ready_ns"
echo "settle_zc_wrong = $&settle_zc_wrong"
echo "settle_vl_wrong = $&settle_vl_wrong"
echo "iq_ua = $&iq_ua"
echo "idle_ua = $&idle_ua"
echo "ioff_na = $&ioff_na"
echo "zc_off_v = $&zc_off"
echo "vl_off_v = $&vl_off"
echo "sw_min_v = $&sw_min"
echo "sw_max_v = $&sw_max"
.endc

.include $ROOT/benches/blocks/zcd_stress.spice
.end
