* ourpulsebuck input current at no load after a charged restart

* start in RUN with the output charged and the clock running, park, and
* wake again with the output still above its threshold
.param en_start = 1
.param t_en = 10n
* EN is low for 1 us, which holds the 8 parking cycles after its
* synchroniser; the window that the input current is read in starts 1 us
* after PGOOD, about 5.3 us after EN rises again, and lasts about 2.4 us.
.param t_off = 0.3u
.param t_back = 1.3u
.param vout_start = 1.22
.param t_stop = 10u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/preset_run.spice

* 16 MHz clock to the end of the record
.include $ROOT/benches/clock.spice
xclock clock_source clock16

.tran 5n {t_stop} 0 20n

.control
set num_threads=1
save v(xdut.gp) v(supply) i(vsupply) v(en) v(pgood)
save v(xdut.bias_en) v(xdut.cmp_en) v(xdut.drv_en) v(xdut.soft) $seq_req_sync
save v(avdd) v(clk) v(rst_n) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run
rusage time

* converter signals
let iin = -i(vsupply)
let hs = 1 - v(xdut.gp) / v(supply)

* logic state, normalised to the logic supply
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
wrdata noload.dat iin hs avdd clk gclk rst_n en bias_en cmp_en drv_en soft pgood req_sync hs_set ls_set trip $seq_state
.endc
.end
