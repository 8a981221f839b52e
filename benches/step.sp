* ourpulsebuck load step from 10 to 100 mA

.param t_en = 100n
.param t_off = 1

* The bench clock stops about 1.6 us after PGOOD (about 7 us), once the
* sequencer has gated it. Each clock edge costs about 40 points, which would
* multiply the time of the long 1 and 10 mA records by four.
.param clock_stops = 1
* The source gives 160 periods (10 us), 3.2 us after PGOOD rises.
.param clock_cycles = 160
.param t_load = 3.5u
.param t_step = 13u

.include $ROOT/spice/ourpulsebuck.spice
.include $ROOT/benches/board.spice

* 10 mA from a resistor, 90 mA more from a current step with 100 ns edges
.ic v(vout)=1.2 v(vout_esr)=1.2 v(fb)=1.2
vload_gate load_gate 0 pwl(0 0 {t_load} 0 {t_load + 100n} 1)
sload vout load_node load_gate 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g
rload load_node 0 120
istep vout 0 pwl(0 0 {t_step} 0 {t_step + 100n} 90m)
vstep_mark step_mark 0 pwl(0 0 {t_step} 0 {t_step + 100n} 1)

.tran 5n {t_step + 8u} 0 20n

.control
set num_threads=1
save v(vout) v(xdut.gp) v(supply) v(step_mark)
run
let vout = v(vout)
let step = v(step_mark)
let hs = 1 - v(xdut.gp) / v(supply)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout step hs
.endc
.end
