* ourpulsebuck load step from 10 to 100 mA

* start in RUN at the trip level with CLK held low
.param en_start = 1
.param t_en = 10n
.param t_off = 1
.param t_back = 2
.param vout_start = 1.2
.param t_load = 50n
* Three 10 mA pulses (periods of 2.7 to 3.0 us) come before the step, and
* 5 us after it hold the recovery, which took at most 2.2 us, and the last
* two 100 mA periods that the final level is read from.
* A record ending 3.5 us after the step read the recovery against a final
* level that was still rising by about 1 mV a period, and found none at tt
* (doc/failures/ci-run-time.md).
.param t_step = 8u
.param t_after = 5u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/preset_run.spice

* clock held low
vclock clock_source 0 0

* 10 mA from a resistor, 90 mA more from a current step with 100 ns edges
vload_gate load_gate 0 pwl(0 0 {t_load} 0 {t_load + 20n} 1)
sload vout load_node load_gate 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
rload load_node 0 120
istep vout 0 pwl(0 0 {t_step} 0 {t_step + 100n} 90m)
vstep_mark step_mark 0 pwl(0 0 {t_step} 0 {t_step + 100n} 1)

.tran 5n {t_step + t_after} 0 20n

.control
set num_threads=1
save v(vout) v(xdut.gp) v(supply) v(step_mark)
save v(avdd) v(clk) v(rst_n) v(xdut.hs) v(xdut.ls) v(xdut.xpulse.ct) $seq_clock $seq_state
run
rusage time

* converter signals
let vout = v(vout)
let step = v(step_mark)
let hs = 1 - v(xdut.gp) / v(supply)

* logic state, normalised to the logic supply
let avdd = v(avdd)
let clk = v(clk) / avdd
let gclk = $seq_clock / avdd
let rst_n = v(rst_n) / avdd
let hs_set = v(xdut.hs) / avdd
let ls_set = v(xdut.ls) / avdd
* The logic trip lasts about 1 ns, shorter than most time steps, so the
* record marks the charge on the timing capacitor instead: trip crosses one
* half where CT passes a quarter of the supply, about 60% of the level at
* which the threshold inverter ends the pulse.
let trip = v(xdut.xpulse.ct) / (0.5 * avdd)

set wr_singlescale
set wr_vecnames
wrdata step.dat vout step hs avdd clk gclk rst_n hs_set ls_set trip $seq_state
.endc
.end
