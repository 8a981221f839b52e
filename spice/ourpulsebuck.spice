* ourpulsebuck top level

.subckt ourpulsebuck VIN PGND AVDD AVSS SW FB VREF CLK EN RST_N PGOOD

* sequencing and bias
xsequencer CLK RST_N EN REQ BIAS_EN CMP_EN DRV_EN SOFT PGOOD SEQ_VDD SEQ_VSS sequencer

* sequencer supply filter
* The sequencer's rails reach AVDD and AVSS through about 500 ohm each, with
* 10 pF of MIM across them (10 ns through both), so the edges of the control core and the
* power stage stay off its flip-flops. Its clock load takes about 0.3 pC an
* edge, some 30 mV of droop. With the rails shared, light-load steady runs
* lost the sequencer state inside one time step
* (doc/failures/steady-ss-cold-10ma-state-jump.md).
xseq_vdd AVDD SEQ_VDD AVSS sky130_fd_pr__res_high_po W=1.41 L=1.0 mult=1 m=1
xseq_vss SEQ_VSS AVSS AVSS sky130_fd_pr__res_high_po W=1.41 L=1.0 mult=1 m=1
xseq_decouple SEQ_VDD SEQ_VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

xbias AVDD AVSS BIAS_EN IB_CMP IB_ZCD IB_PG bias

* feedback and hysteretic comparator
xdivider FB SW VREF REF MID AVSS divider
xcomparator AVDD AVSS MID REF CMP_EN IB_CMP REQ hyst_cmp

* cycle control
xpulse AVDD AVSS VIN SW GP REQ DRV_EN SOFT ZC VL IB_PG HS LS ZEN IDLE SD VIN_SENSE SW_SENSE pulse_gen
xzero AVDD AVSS SW PGND ZEN SOFT IB_ZCD ZC VL LS CMP_EN GN zcd

* power stage
xdriver VIN PGND HS LS DRV_EN GP GN driver
xhigh VIN SW GP SD VIN_SENSE SW_SENSE power_pmos
xlow PGND SW GN power_nmos
xdamper AVDD AVSS SW FB IDLE damper

* supply decoupling, damped so that the bond wires do not ring
* 100 pF and 400 pF of MIM, each with a metal series resistor near the
* characteristic impedance of its bond-wire loop (4.5 and 1.6 ohm)
xdecouple_avdd avdd_decouple AVSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=5 m=5
rdamp_avdd AVDD avdd_decouple sky130_fd_pr__res_generic_m1 w=1 l=32
xdecouple_vin vin_decouple PGND sky130_fd_pr__cap_mim_m3_1 w=100 l=100 mult=20 m=20
rdamp_vin VIN vin_decouple sky130_fd_pr__res_generic_m1 w=4 l=48

* wire-load estimates between blocks
cwire_req REQ AVSS 20f
cwire_hs HS AVSS 15f
cwire_ls LS AVSS 15f
cwire_zc ZC AVSS 10f
cwire_vl VL AVSS 10f
cwire_gp GP VIN 200f
cwire_gn GN PGND 200f
cwire_mid MID AVSS 5f

.ends ourpulsebuck
