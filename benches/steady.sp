* ourpulsebuck steady state at one load

.param t_en = 100n
.param t_off = 1

* The bench clock stops about 1.6 us after PGOOD (about 7 us), once the
* sequencer has gated it. Each clock edge costs about 40 points, which would
* multiply the time of the long 1 and 10 mA records by four.
.param clock_stops = 1
* The source gives 160 periods (10 us), 3.2 us after PGOOD rises.
.param clock_cycles = 160
.param t_load = 3.5u
* Mismatch samples only judge the mean, so they measure four periods.
.param periods = {iload < 5m ? 2 : (MC_MM_SWITCH > 0 ? 4 : 20)}
.param period_guess = {max(30n / iload, 330n)}
.param t_stop = {t_load + 3u + (periods + 1) * period_guess}

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* load switched on once the sequencer has released the drivers
vload_gate load_gate 0 pwl(0 0 {t_load} 0 {t_load + 100n} 1)
sload vout load_node load_gate 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
vload load_node load_return 0
rload load_return 0 {1.2 / iload}

* start at regulation
.ic v(vout)=1.2 v(vout_esr)=1.2 v(fb)=1.2

* period count for the measurement, read back as a node
vperiods period_count 0 {periods}

.tran 5n {t_stop} 0 20n

.control
set num_threads=1
save v(vout) i(vil) v(xdut.gp) v(supply) i(vsupply) i(vload) v(period_count)
run
let vout = v(vout)
let il = i(vil)
let hs = 1 - v(xdut.gp) / v(supply)
let pin = -v(supply) * i(vsupply)
let pout = v(vout) * i(vload)
let periods = v(period_count)
set wr_singlescale
set wr_vecnames
wrdata steady.dat vout il hs pin pout periods
.endc
.end
