* ourpulsebuck input current with EN low

.param en_start = 0
.param t_en = 100n
.param t_off = 8u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* 16 MHz clock to the end of the record
.include $ROOT/benches/clock.spice
xclock clock_source clock16

* run at regulation, then park and discharge the output on the board
.ic v(vout)=1.2 v(vout_esr)=1.2 v(fb)=1.2
rload vout 0 120
vdischarge discharge_gate 0 pwl(0 0 9.5u 0 9.6u 1)
sdischarge vout 0 discharge_gate 0 discharge_switch
.model discharge_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1g

.tran 5n 13u 0 20n

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.gp) v(supply) v(en) v(pgood)
save v(xdut.bias_en) v(xdut.cmp_en) v(xdut.drv_en) v(xdut.soft) $seq_req_sync
save v(avdd) v(clk) v(rst_n) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run

* input current once parked and discharged
meas tran vout_left avg v(vout) from=11u to=13u
meas tran supply_current avg i(vsupply) from=11u to=13u
let iin_ua = -supply_current * 1e6
let vout_left_mv = vout_left * 1e3
print vout_left_mv
print iin_ua

* logic state, normalised to the logic supply
let hs = 1 - v(xdut.gp) / v(supply)
let avdd = v(avdd)
let clk = v(clk) / avdd
let gclk = $seq_clock / avdd
let rst_n = v(rst_n) / avdd
let en = v(en) / avdd
let bias_en = v(xdut.bias_en) / avdd
let cmp_en = v(xdut.cmp_en) / avdd
let drv_en = v(xdut.drv_en) / avdd
let soft = v(xdut.soft) / avdd
let pgood = v(pgood) / avdd
let req_sync = $seq_req_sync / avdd
let hs_set = v(xdut.hs) / avdd
let ls_set = v(xdut.ls) / avdd
* The logic trip lasts about 1 ns, shorter than most time steps, so the
* record marks the charge on the timing capacitor instead: trip crosses one
* half where CT passes a quarter of the supply, about 60% of the level at
* which the threshold inverter ends the pulse.
let trip = v(xdut.xpulse.ct) / (0.5 * avdd)

set wr_singlescale
set wr_vecnames
wrdata shutdown.dat hs avdd clk gclk rst_n en bias_en cmp_en drv_en soft pgood req_sync hs_set ls_set trip $seq_state
.endc
.end
