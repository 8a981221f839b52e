* ourpulsebuck board, package and sources
* The deck sets t_en (EN rising), t_off (EN falling), t_back (EN rising
* again) and en_start (EN and RST_N high from the start, for the preset
* benches) before this file, and gives its own clock source from
* clock_source to 0.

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
rclock clock_source clk 100
venable enable_source 0 pwl(0 {en_start * vdd} {t_en} {en_start * vdd} {t_en + 10n} {vdd} {t_off} {vdd} {t_off + 10n} 0 {t_back} 0 {t_back + 10n} {vdd})
renable enable_source en 1k
vreset reset_source 0 pwl(0 {en_start * vdd} 50n {en_start * vdd} 60n {vdd})
rreset reset_source rst_n 1k
cpgood pgood 0 1p

* die substrate and supply clamps
* The p-substrate joins the analog and power ground taps under the macro.
* Without it AVSS hangs on its bond wire with a few femtofarads to ground,
* and every clock or switch edge rings it near 10 GHz, which costs the
* simulator hundreds of picosecond steps an edge.
rsubstrate avss pgnd 5
rclamp_avdd avdd clamp_avdd 20
cclamp_avdd clamp_avdd avss 2p
rclamp_vin vin clamp_vin 20
cclamp_vin clamp_vin pgnd 2p

xdut vin pgnd avdd avss sw fb vref clk en rst_n pgood ourpulsebuck

* names of the sequencer's flip-flops and gated clock for the record
.include $ROOT/build/synth/sequencer_probes.spice
