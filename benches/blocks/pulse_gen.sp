* pulse_gen block testbench

* supplies
vavdd avdd 0 {vdd}
vvin vin 0 {vdd}
vaux aux 0 1.8

* bias sinks of 2 uA for pulse_gen and zcd
iref aux nref 4u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
xnpg ibpg nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xnzc ibzc nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* power stage through the real driver
xpp vin sw gp power_pmos
xpn 0 sw gn power_nmos
xdriver vin 0 hs ls drv_en gp gn driver

* coil to a held output
lcoil sw coil 2.2u
rcoil coil out 0.1
vout out 0 1.2

* control inputs
vdrv drvd 0 pwl(0 0 20n 0 21n {vdd})
rdrv drvd drv_en 1k
vreq reqd 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)
rreq reqd req 1k
vsoft soft 0 0

xdut avdd 0 vin sw gp req drv_en soft zc vl ibpg hs ls zen idle pulse_gen
xzcd avdd 0 sw 0 zen soft ibzc zc vl zcd

.tran 0.2n 1200n
.control
set num_threads=1
save v(hs) v(ls) v(zc) v(avdd) i(vout)
run
let vh = v(avdd)[0] / 2
let il = i(vout)

* on-time and the charge it delivers
meas tran t_on when v(hs)=$&vh rise=1
meas tran t_off when v(hs)=$&vh fall=1
meas tran qp integ il from=$&t_on to=$&t_off
meas tran ipk max il
let ton_ns = (t_off - t_on) * 1e9
let qp_nc = qp * 1e9
let ipeak_ma = ipk * 1e3

* pulses counted from the HS and LS edges
let n = length(v(hs))
let hs_level = v(hs) gt vh
let ls_level = v(ls) gt vh
let hs_pulses = mean(hs_level[1,n-1] gt hs_level[0,n-2]) * (n - 1)
let ls_pulses = mean(ls_level[1,n-1] gt ls_level[0,n-2]) * (n - 1)

* coil current where LS ends
meas tran t_lsend when v(ls)=$&vh fall=1
meas tran il_end find il at=$&t_lsend
meas tran zc_at_end find v(zc) at=$&t_lsend
let ls_end_ma = il_end * 1e3

echo "qp_nc = $&qp_nc"
echo "ton_ns = $&ton_ns"
echo "ipeak_ma = $&ipeak_ma"
echo "hs_pulses = $&hs_pulses"
echo "ls_pulses = $&ls_pulses"
echo "ls_end_ma = $&ls_end_ma"
echo "zc_at_ls_end_v = $&zc_at_end"
.endc
.end
