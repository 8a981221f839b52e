* ourpulsebuck board, package and sources
* The deck sets t_en (EN rising), t_off (EN falling), clock_stops and
* clock_cycles before this file. With clock_stops = 1 the bench clock is cut
* off about 1.6 us after PGOOD rises, once the sequencer has gated its own
* clock; with 0 it runs on. The source itself gives clock_cycles periods,
* since every edge of a running source is a time-step breakpoint even while
* the switch is open (about 450 time points a microsecond).

* supply and board capacitor
vsupply supply 0 {vdd}
rsupply supply board 10m
rboard_esr board board_esr 5m
cboard board_esr 0 10u

* bond wires
lvin board vin_bond 0.5n
rvin vin_bond vin 25m
lpgnd 0 pgnd_bond 0.5n
rpgnd pgnd_bond pgnd 25m
lavdd board avdd_bond 1n
ravdd avdd_bond avdd 100m
lavss 0 avss_bond 1n
ravss avss_bond avss 100m
lsw sw sw_bond 0.5n
rsw sw_bond coil_in 25m

* coil and output capacitor
lcoil coil_in coil_mid 2.2u
rcoil coil_mid coil_out 0.1
vil coil_out vout 0
rout_esr vout vout_esr 20m
cout vout_esr 0 1u
rfb vout fb 0.1

* reference, clock, enable and reset through their source impedances
vreference vref_source 0 0.6
rreference vref_source vref 10k
* 16 MHz with 0.2 ns edges: with 1 ns edges at the default tolerances ngspice
* let the kit flip-flops race through (doc/failures/sequencer-transistor-miscount.md)
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n {clock_cycles})
eclock_stop clock_stop_drive 0 pgood 0 {clock_stops}
rclock_stop clock_stop_drive clock_stop 2k
cclock_stop clock_stop 0 1n
sclock clock_source clock_gated 0 clock_stop clock_switch
.model clock_switch sw vt={-0.5 * vdd} vh={0.05 * vdd} ron=1 roff=1e9
rclock clock_gated clk 100
rclock_hold clk 0 1meg
venable enable_source 0 pwl(0 0 {t_en} 0 {t_en + 10n} {vdd} {t_off} {vdd} {t_off + 10n} 0)
renable enable_source en 1k
vreset reset_source 0 pwl(0 0 50n 0 60n {vdd})
rreset reset_source rst_n 1k
cpgood pgood 0 1p

xdut vin pgnd avdd avss sw fb vref clk en rst_n pgood ourpulsebuck
