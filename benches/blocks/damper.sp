* damper block testbench

* supplies
vavdd avdd 0 {vdd}
vvin vin 0 {vdd}

* power switches held off, coil leaving LS with -10 mA into the switch node
xpp vin sw vin sd vin sw power_pmos
xpn 0 sw 0 power_nmos
lcoil sw coil 2.2u ic=-10m
rcoil coil out 0.1
vout out 0 1.2

* damper on, as in IDLE
xdamp avdd 0 sw out avdd damper

.tran 0.1n 1u uic
.control
set num_threads=1
run

* ring left on SW 50 ns and 300 ns after the low side ends
meas tran sw_peak max v(sw) from=0 to=30n
meas tran top50 max v(sw) from=40n to=60n
meas tran bottom50 min v(sw) from=40n to=60n
meas tran top300 max v(sw) from=280n to=320n
meas tran bottom300 min v(sw) from=280n to=320n
let ring50_mv = (top50 - bottom50) * 1e3
let ring300_mv = (top300 - bottom300) * 1e3
echo "sw_peak_v = $&sw_peak"
echo "ring50_mv = $&ring50_mv"
echo "ring300_mv = $&ring300_mv"
.endc
.end
