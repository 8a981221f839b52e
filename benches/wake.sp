* ourpulsebuck wake-up from a discharged output

.param t_en = 100n
.param clock_stops = 1
* The source gives 25 us of clock at 10 mA and 40 us at 100 mA, which covers
* the first trip and SOFT going low in each record.
.param clock_cycles = {iload > 20m ? 640 : 400}
.param t_off = 1
.param period_guess = {max(30n / iload, 250n)}
* At 10 mA the record ends 1 us after the 25 us limit plus three periods. At
* 100 mA the soft valley current barely outruns the load, so the first trip
* comes later and the record runs to 40 us to reach regulation.
.param t_stop = {iload > 20m ? 40u : 26u + 3 * period_guess}

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

rload vout 0 {1.2 / iload}

.tran 5n {t_stop} 0 20n

.control
set num_threads=1
save v(vout) i(vil) v(xdut.gp) v(supply) v(en)
run
let vout = v(vout)
let il = i(vil)
let en = v(en) / v(supply)
let hs = 1 - v(xdut.gp) / v(supply)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout il en hs
.endc
.end
