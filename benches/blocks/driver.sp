* driver: the dead-time driver loaded by the real power_pmos and power_nmos, SW to a 2.2 uH coil
* (0.1 ohm) into a 1.2 V source, HS/LS/DRV_EN through 100 ohm with 0.5 ns edges.
* Sequence: HS 300 ns (coil to about 80 mA), LS 100 ns, HS 100 ns (CCM hand-over from LS), LS until
* the coil is near zero, then IDLE high (damper on) and DRV_EN low; the parked driver's supply
* current is averaged from a transient well after parking. A second damper with SW = 1.2 V and
* FB = 1.21 V gives the damper resistance.
.param vdd=1.8 te=0.5n
vvin vin 0 {vdd}
* the driver's own supply, through an ammeter
vmdrv vin vin_drv 0
xdrv vin_drv 0 hs ls en gp gn driver
xpp vin sw gp sw vin_sense sw_sense power_pmos
xpn 0 sw gn power_nmos
* board: coil and its resistance to a 1.2 V output
l1 sw lx 2.2u
r1 lx vo 0.1
vo vo 0 1.2
* damper on the switch node, from the same rail (AVDD = VIN here), FB at the output
xdmp vin 0 sw vo idle damper
* pulse-generator and sequencer signals, rail to rail, through 100 ohm
vhs hs_s 0 pwl(0 0 30n 0 '30n+te' {vdd} 330n {vdd} '330n+te' 0 430.2n 0 '430.2n+te' {vdd} 530n {vdd} '530n+te' 0)
rhs hs_s hs 100
vls ls_s 0 pwl(0 0 330.2n 0 '330.2n+te' {vdd} 430n {vdd} '430n+te' 0 530.2n 0 '530.2n+te' {vdd} 630n {vdd} '630n+te' 0)
rls ls_s ls 100
ven en_s 0 pwl(0 0 5n 0 '5n+te' {vdd} 650n {vdd} '650n+te' 0)
ren en_s en 100
vidle idle_s 0 pwl(0 {vdd} 5n {vdd} '5n+te' 0 631n 0 '631n+te' {vdd})
ridle idle_s idle 100
* damper resistance: 10 mV across it at 1.2 V, on
xdr vin 0 swr fbr vin damper
vswr swr 0 1.2
vfbr fbr 0 1.21
.tran 0.02n 3u
.control
set num_threads=1
save v(gp) v(gn) v(hs) v(ls) v(sw) v(vin) i(vmdrv) i(vfbr) i(l1)
run
meas tran vddv find v(vin) at=1n
let th90 = 0.9*vddv
let th10 = 0.1*vddv
let th50 = 0.5*vddv
* first HS edge (GN low for long): delay from HS to GP and GP fall time
meas tran t_hs50 when v(hs)=$&th50 rise=1
meas tran t_gp50f when v(gp)=$&th50 fall=1
meas tran t_gp90f when v(gp)=$&th90 fall=1
meas tran t_gp10f when v(gp)=$&th10 fall=1
* HS falls at 330 ns: GP rises, then GN rises
meas tran t_gp90r when v(gp)=$&th90 rise=1
meas tran t_gp10r when v(gp)=$&th10 rise=1
meas tran t_gn10r when v(gn)=$&th10 rise=1
* LS falls at 430 ns: GN falls, then GP falls (second GP fall)
meas tran t_ls50f when v(ls)=$&th50 fall=1
meas tran t_gn50f when v(gn)=$&th50 fall=1
meas tran t_gn10f when v(gn)=$&th10 fall=1
meas tran t_gp90f2 when v(gp)=$&th90 fall=2
meas tran il_max max i(l1) from=0 to=650n
* driver supply energy over the two switching cycles (gate charge, Miller charge and crowbar)
meas tran q_drv integ i(vmdrv) from=20n to=640n
meas tran ileak avg i(vmdrv) from=2.5u to=3u
meas tran idr avg i(vfbr) from=2.5u to=3u
let delay_hs_to_gp_ns = (t_gp50f - t_hs50)*1e9
let gp_fall_ns = (t_gp10f - t_gp90f)*1e9
let gp_rise_ns = (t_gp90r - t_gp10r)*1e9
let dead_time_fall_ns = (t_gn10r - t_gp90r)*1e9
let dead_time_rise_ns = (t_gp90f2 - t_gn10f)*1e9
let delay_ls_to_gn_ns = (t_gn50f - t_ls50f)*1e9
let park_leak_ua = abs(ileak)*1e6
let drv_energy_per_cycle_pj = abs(q_drv)*vddv/2*1e12
let damper_ohm = 0.01/abs(idr)
let coil_peak_ma = il_max*1e3
print delay_hs_to_gp_ns gp_fall_ns gp_rise_ns dead_time_fall_ns dead_time_rise_ns delay_ls_to_gn_ns park_leak_ua damper_ohm coil_peak_ma drv_energy_per_cycle_pj
.endc
.end
