* ourpulsebuck input current with EN low

.param t_en = 100n
.param clock_stops = 0
.param clock_cycles = 1e6
.param t_off = 8u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* run at regulation, then park and discharge the output on the board
.ic v(vout)=1.2 v(vout_esr)=1.2 v(fb)=1.2
rload vout 0 120
vdischarge discharge_gate 0 pwl(0 0 9.5u 0 9.6u 1)
sdischarge vout 0 discharge_gate 0 discharge_switch
.model discharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1g

.tran 5n 19u 0 20n

.control
set num_threads=1
save v(vout) i(vsupply)
run
meas tran vout_left avg v(vout) from=15u to=19u
meas tran supply_current avg i(vsupply) from=15u to=19u
let iin_ua = -supply_current * 1e6
let vout_left_mv = vout_left * 1e3
print vout_left_mv
print iin_ua
.endc
.end
