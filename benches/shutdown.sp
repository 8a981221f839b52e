* ourpulsebuck input current with EN low

* start in RUN at 10 mA with the clock running, park, and discharge the
* output on the board
.param en_start = 1
.param t_en = 10n
.param t_off = 0.3u
.param t_back = 1
.param vout_start = 1.2
.param t_stop = 4u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/preset_run.spice

* 16 MHz clock to the end of the record
.include $ROOT/benches/clock.spice
xclock clock_source clock16

rload vout 0 120
vdischarge discharge_gate 0 pwl(0 0 1.5u 0 1.6u 1)
sdischarge vout 0 discharge_gate 0 discharge_switch
.model discharge_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1g

.tran 5n {t_stop} 0 20n

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.gp) v(supply) v(en) v(pgood)
save v(xdut.bias_en) v(xdut.cmp_en) v(xdut.drv_en) v(xdut.soft) $seq_req_sync
save v(avdd) v(clk) v(rst_n) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run
rusage time

* input current once parked and discharged
meas tran vout_left avg v(vout) from=2.5u to=4u
meas tran supply_current avg i(vsupply) from=2.5u to=4u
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
