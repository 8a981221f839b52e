* ourpulsebuck input current with EN low

.param t_en = 100n
.param t_off = 9u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* run at regulation, then park and discharge the output on the board
.ic v(vout)=1.2 v(vout_esr)=1.2 v(fb)=1.2
rload vout 0 120
vdischarge discharge_gate 0 pwl(0 0 11u 0 11.1u 1)
sdischarge vout 0 discharge_gate 0 discharge_switch
.model discharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1g

.tran 5n 22u 0 20n

.control
set num_threads=1
save v(vout) i(vsupply)
run
meas tran vout_left avg v(vout) from=18u to=22u
meas tran supply_current avg i(vsupply) from=18u to=22u
let iin_ua = -supply_current * 1e6
let vout_left_mv = vout_left * 1e3
print vout_left_mv
print iin_ua
.endc
.end
