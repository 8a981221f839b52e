* ourpulsebuck wake-up from a discharged output

.param t_en = 100n
.param clock_cycles = 1e6
.param t_off = 1
.param period_guess = {max(30n / iload, 250n)}
.param t_stop = {26u + 3 * period_guess}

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
