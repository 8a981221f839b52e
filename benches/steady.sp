* ourpulsebuck steady state at one load

* start in RUN at the trip level with CLK held low
.param en_start = 1
.param t_en = 10n
.param t_off = 1
.param t_back = 2
.param vout_start = 1.2
.param t_load = 50n

* Mismatch samples only judge the mean, so they measure four periods.
.param periods = {iload < 5m ? 2 : (MC_MM_SWITCH > 0 ? 4 : 20)}
.param period_guess = {max(30n / iload, 330n)}
.param t_stop = {t_load + 3u + (periods + 1) * period_guess}
* The converter idles between pulses at light load, so a longer step
* ceiling there saves points; pulses and comparator trips set their own
* steps through the truncation check.
.param t_max = {iload < 20m ? 50n : 20n}

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/preset_run.spice

* clock held low
vclock clock_source 0 0

* load switched on just after the start
vload_gate load_gate 0 pwl(0 0 {t_load} 0 {t_load + 20n} 1)
sload vout load_node load_gate 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
vload load_node load_return 0
rload load_return 0 {1.2 / iload}

* period count for the measurement, read back as a node
vperiods period_count 0 {periods}

.tran 5n {t_stop} 0 {t_max}

.control
set num_threads=1
save v(vout) i(vil) v(xdut.gp) v(supply) i(vsupply) i(vload) v(period_count) v(load_gate)
save v(avdd) v(clk) v(rst_n) v(xdut.req) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run
rusage time

* converter signals
let vout = v(vout)
let il = i(vil)
let hs = 1 - v(xdut.gp) / v(supply)
let pin = -v(supply) * i(vsupply)
let pout = v(vout) * i(vload)
let periods = v(period_count)
let load = v(load_gate)

* logic state, normalised to the logic supply
let avdd = v(avdd)
let clk = v(clk) / avdd
let gclk = $seq_clock / avdd
let rst_n = v(rst_n) / avdd
let req = v(xdut.req) / avdd
let hs_set = v(xdut.hs) / avdd
let ls_set = v(xdut.ls) / avdd
* The logic trip lasts about 1 ns, shorter than most time steps, so the
* record marks the charge on the timing capacitor instead: trip crosses one
* half where CT passes a quarter of the supply, about 60% of the level at
* which the threshold inverter ends the pulse.
let trip = v(xdut.xpulse.ct) / (0.5 * avdd)

set wr_singlescale
set wr_vecnames
wrdata steady.dat vout il hs pin pout periods load avdd clk gclk rst_n req hs_set ls_set trip $seq_state
.endc
.end
