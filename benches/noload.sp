* ourpulsebuck input current at no load

.param t_en = 100n
.param clock_stops = 0
.param clock_cycles = 1e6
.param t_off = 1

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* start just above regulation so that the window after PGOOD holds no pulse
.ic v(vout)=1.22 v(vout_esr)=1.22 v(fb)=1.22

.tran 5n 14u 0 20n

.control
set num_threads=1
save v(pgood) v(xdut.gp) v(supply) i(vsupply)
run
let iin = -i(vsupply)
let pgood = v(pgood) / v(supply)
let hs = 1 - v(xdut.gp) / v(supply)
set wr_singlescale
set wr_vecnames
wrdata noload.dat iin pgood hs
.endc
.end
