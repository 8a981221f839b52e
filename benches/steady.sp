* ourpulsebuck steady state at one load

* start in RUN at the trip level with CLK held low
* Vout starts 5 mV from 1.2 V, so the midpoint lies beyond the hysteresis.
* At the comparator's balance point the operating point of its
* positive-feedback load is metastable. From 10 mA up REQ is high from the
* start. At 1 mA the output falls only 1 mV a microsecond, so a first pulse
* from under the trip level would lengthen the first period by about 10%,
* and the record waits above it for the first trip instead.
.param en_start = 1
.param t_en = 10n
.param t_off = 1
.param t_back = 2
.param vout_start = {iload < 5m ? 1.205 : 1.195}

* Mismatch samples only judge the mean, which whole periods give exactly,
* so they measure two periods.
.param periods = {iload < 5m ? 2 : (MC_MM_SWITCH > 0 ? 2 : 20)}
.param period_guess = {max(30n / iload, 330n)}

* The record has settled from the first period that the next one matches
* within settle_fraction, and the measurement takes the last `periods`
* periods, all of which must come later. At ff_hot and 50 mA the pulses,
* which start from the load current in the coil, take about six periods to
* grow to their DCM length, so seven periods are allowed there. At 1 mA a
* mismatch sample whose trip lies 3% below 1.2 V waits about 40 us for its
* first pulse, because the output falls only 1 mV a microsecond.
* At 100 mA the converter runs continuously from the start with the coil at
* the load current, and every 100 mA record of the clean-clone .ci/run of
* commit c4e38ed had settled within three periods of 251 to 301 ns (0.9 us),
* so 1 us is allowed there; a record that settles later still holds its
* measured periods in the extra period at the end, up to about 1.3 us.
.param settle_fraction = 0.02
.param t_settle = {iload < 5m ? 50u : (iload < 20m ? 3u : (iload > 80m ? 1u : max(3u, 7 * period_guess)))}
.param t_stop = {t_settle + (periods + 1) * period_guess}

* The converter idles between pulses at light load, so a longer step
* ceiling there saves points; pulses and comparator trips set their own
* steps through the truncation check.
.param t_max = {iload < 20m ? 50n : 20n}

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/preset_run.spice

* coil at the load current
* This .ic follows the preset's and replaces its SW voltage, so the coil
* path from SW to VOUT (bond wire and coil, 0.125 ohm) carries the load
* current in the operating point. The injection node X, the midpoint and
* the reference then start at their operating point with it.
.ic v(sw)={vout_start + iload * 0.125}

* clock held low
vclock clock_source 0 0

* load on from the start
vload_gate load_gate 0 1
vload vout load_return 0
rload load_return 0 {1.2 / iload}

* period count and settling fraction for the measurement, read back as nodes
vperiods period_count 0 {periods}
vfraction settle_node 0 {settle_fraction}

.tran 5n {t_stop} 0 {t_max}

.control
set num_threads=1
save v(vout) i(vil) v(xdut.gp) v(supply) i(vsupply) i(vload) v(period_count) v(load_gate)
save v(avdd) v(clk) v(rst_n) v(xdut.req) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
save v(settle_node)
run
rusage time

* converter signals
let vout = v(vout)
let il = i(vil)
let hs = 1 - v(xdut.gp) / v(supply)
let pin = -v(supply) * i(vsupply)
let pout = v(vout) * i(vload)
let periods = v(period_count)
let settle = v(settle_node)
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
wrdata steady.dat vout il hs pin pout periods settle load avdd clk gclk rst_n req hs_set ls_set trip $seq_state
.endc
.end
