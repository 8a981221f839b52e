* ourpulsebuck wake-up from a discharged output

.param en_start = 0
.param t_en = 100n
.param t_off = 1
.param t_back = 2
.param period_guess = {max(30n / iload, 250n)}
* The record ends 1 us after the 25 us limit plus three periods, at 10 mA and
* at 100 mA alike (design review L10: the soft valley lies above full load).
.param t_stop = {26u + 3 * period_guess}

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

.include $ROOT/benches/clock.spice

* 16 MHz clock, cut off about 1.1 us (18 cycles) after PGOOD rises, however
* late that is; the rest of the record regulates with CLK low
xclock clock_running clock16
eclock_stop clock_stop_drive 0 pgood 0 1
rclock_stop clock_stop_drive clock_stop 2k
cclock_stop clock_stop 0 800p
sclock clock_running clock_source 0 clock_stop clock_switch
.model clock_switch sw vt={-0.5 * vdd} vh={0.05 * vdd} ron=1 roff=1e9
rclock_hold clock_source 0 1meg

rload vout 0 {1.2 / iload}

.tran 5n {t_stop} 0 20n

.control
set num_threads=1
save v(vout) i(vil) v(xdut.gp) v(supply) v(en) v(pgood)
save v(xdut.bias_en) v(xdut.cmp_en) v(xdut.drv_en) v(xdut.soft) $seq_req_sync
save v(avdd) v(clk) v(rst_n) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run
rusage time

* converter signals
let vout = v(vout)
let il = i(vil)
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
wrdata wake.dat vout il hs avdd clk gclk rst_n en bias_en cmp_en drv_en soft pgood req_sync hs_set ls_set trip $seq_state
.endc
.end
