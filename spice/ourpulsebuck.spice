* ourpulsebuck top level

.subckt ourpulsebuck VIN PGND AVDD AVSS SW FB VREF CLK EN RST_N PGOOD

* sequencing and bias
xsequencer CLK RST_N EN REQ BIAS_EN CMP_EN DRV_EN SOFT PGOOD AVDD AVSS sequencer
xbias AVDD AVSS BIAS_EN IB_CMP IB_ZCD IB_PG bias

* feedback and hysteretic comparator
xdivider FB SW VREF REF MID AVSS divider
xcomparator AVDD AVSS MID REF CMP_EN IB_CMP REQ hyst_cmp

* cycle control
xpulse AVDD AVSS VIN SW GP REQ DRV_EN SOFT ZC VL IB_PG HS LS ZEN IDLE pulse_gen
xzero AVDD AVSS SW PGND ZEN SOFT IB_ZCD ZC VL zcd

* power stage
xdriver VIN PGND HS LS DRV_EN GP GN driver
xhigh VIN SW GP power_pmos
xlow PGND SW GN power_nmos
xdamper AVDD AVSS SW FB IDLE damper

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
