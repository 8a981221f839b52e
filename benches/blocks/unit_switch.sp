* unit_switch: one pfet_01v8 and one nfet_01v8 unit (W=7 um, nf=1) at four lengths
* Ron*W at |Vgs| = vdd and |Vds| = 50 mV; Ioff/W at Vgs = 0 and |Vds| = vdd (drain current,
* so channel, GIDL and the drain junction all count). Junction areas as xschem's sky130 symbols
* compute them for W=7 nf=1. Currents come from a short transient of DC sources, not from .op.
.param vdd=1.8
vsup sup 0 {vdd}
* L = 0.15 um
vdpon_l015 dpon_l015 0 {vdd-0.05}
xpon_l015 dpon_l015 0 sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l015 dpoff_l015 0 0
xpoff_l015 dpoff_l015 sup sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l015 dnon_l015 0 0.05
xnon_l015 dnon_l015 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l015 dnoff_l015 0 {vdd}
xnoff_l015 dnoff_l015 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
* L = 0.25 um
vdpon_l025 dpon_l025 0 {vdd-0.05}
xpon_l025 dpon_l025 0 sup sup sky130_fd_pr__pfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l025 dpoff_l025 0 0
xpoff_l025 dpoff_l025 sup sup sup sky130_fd_pr__pfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l025 dnon_l025 0 0.05
xnon_l025 dnon_l025 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l025 dnoff_l025 0 {vdd}
xnoff_l025 dnoff_l025 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
* L = 0.35 um
vdpon_l035 dpon_l035 0 {vdd-0.05}
xpon_l035 dpon_l035 0 sup sup sky130_fd_pr__pfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l035 dpoff_l035 0 0
xpoff_l035 dpoff_l035 sup sup sup sky130_fd_pr__pfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l035 dnon_l035 0 0.05
xnon_l035 dnon_l035 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l035 dnoff_l035 0 {vdd}
xnoff_l035 dnoff_l035 0 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
* L = 0.5 um
vdpon_l05 dpon_l05 0 {vdd-0.05}
xpon_l05 dpon_l05 0 sup sup sky130_fd_pr__pfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l05 dpoff_l05 0 0
xpoff_l05 dpoff_l05 sup sup sup sky130_fd_pr__pfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l05 dnon_l05 0 0.05
xnon_l05 dnon_l05 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l05 dnoff_l05 0 {vdd}
xnoff_l05 dnoff_l05 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
* The chosen arrays themselves (cells power_pmos and power_nmos)
vvin_a vin_a 0 {vdd}
vswp_a swp_a 0 {vdd-0.05}
* The sense finger's drain has its own source, so the on-resistance is that of the 2000 array
* units alone. Off, it shares SW, so the leakage counts all 2001 units.
vsdp_a sdp_a 0 {vdd-0.05}
xpp_on vin_a swp_a 0 sdp_a vin_sense_on sw_sense_on power_pmos
vswp_off swp_off 0 0
xpp_off vin_a swp_off vin_a swp_off vin_sense_off sw_sense_off power_pmos
vswn_a swn_a 0 0.05
xpn_on 0 swn_a vin_a power_nmos
vswn_off swn_off 0 {vdd}
xpn_off 0 swn_off 0 power_nmos
* Gate charge of each array, gate swept across the full rail in 10 ns with the drain held at 1.2 V
* (no Miller swing): the driver's load
vgp_q gp_q 0 pwl(0 {vdd} 5n {vdd} 15n 0)
vsw_q sw_q 0 1.2
xpp_q vin_a sw_q gp_q sw_q vin_sense_q sw_sense_q power_pmos
vgn_q gn_q 0 pwl(0 0 5n 0 15n {vdd})
xpn_q 0 sw_q gn_q power_nmos
.tran 0.1n 20n
.control
set num_threads=1
run
* 50 mV across the on unit, 7 um of width
meas tran i_pon_l015 find i(vdpon_l015) at=19n
meas tran i_poff_l015 find i(vdpoff_l015) at=19n
let pmos_ron_ohm_um_l015 = 0.05*7/abs(i_pon_l015)
let pmos_ioff_na_um_l015 = abs(i_poff_l015)*1e9/7
print pmos_ron_ohm_um_l015 pmos_ioff_na_um_l015
meas tran i_non_l015 find i(vdnon_l015) at=19n
meas tran i_noff_l015 find i(vdnoff_l015) at=19n
let nmos_ron_ohm_um_l015 = 0.05*7/abs(i_non_l015)
let nmos_ioff_na_um_l015 = abs(i_noff_l015)*1e9/7
print nmos_ron_ohm_um_l015 nmos_ioff_na_um_l015
meas tran i_pon_l025 find i(vdpon_l025) at=19n
meas tran i_poff_l025 find i(vdpoff_l025) at=19n
let pmos_ron_ohm_um_l025 = 0.05*7/abs(i_pon_l025)
let pmos_ioff_na_um_l025 = abs(i_poff_l025)*1e9/7
print pmos_ron_ohm_um_l025 pmos_ioff_na_um_l025
meas tran i_non_l025 find i(vdnon_l025) at=19n
meas tran i_noff_l025 find i(vdnoff_l025) at=19n
let nmos_ron_ohm_um_l025 = 0.05*7/abs(i_non_l025)
let nmos_ioff_na_um_l025 = abs(i_noff_l025)*1e9/7
print nmos_ron_ohm_um_l025 nmos_ioff_na_um_l025
meas tran i_pon_l035 find i(vdpon_l035) at=19n
meas tran i_poff_l035 find i(vdpoff_l035) at=19n
let pmos_ron_ohm_um_l035 = 0.05*7/abs(i_pon_l035)
let pmos_ioff_na_um_l035 = abs(i_poff_l035)*1e9/7
print pmos_ron_ohm_um_l035 pmos_ioff_na_um_l035
meas tran i_non_l035 find i(vdnon_l035) at=19n
meas tran i_noff_l035 find i(vdnoff_l035) at=19n
let nmos_ron_ohm_um_l035 = 0.05*7/abs(i_non_l035)
let nmos_ioff_na_um_l035 = abs(i_noff_l035)*1e9/7
print nmos_ron_ohm_um_l035 nmos_ioff_na_um_l035
meas tran i_pon_l05 find i(vdpon_l05) at=19n
meas tran i_poff_l05 find i(vdpoff_l05) at=19n
let pmos_ron_ohm_um_l05 = 0.05*7/abs(i_pon_l05)
let pmos_ioff_na_um_l05 = abs(i_poff_l05)*1e9/7
print pmos_ron_ohm_um_l05 pmos_ioff_na_um_l05
meas tran i_non_l05 find i(vdnon_l05) at=19n
meas tran i_noff_l05 find i(vdnoff_l05) at=19n
let nmos_ron_ohm_um_l05 = 0.05*7/abs(i_non_l05)
let nmos_ioff_na_um_l05 = abs(i_noff_l05)*1e9/7
print nmos_ron_ohm_um_l05 nmos_ioff_na_um_l05
meas tran i_pp_on find i(vswp_a) at=19n
meas tran i_pp_off find i(vswp_off) at=19n
meas tran i_pn_on find i(vswn_a) at=19n
meas tran i_pn_off find i(vswn_off) at=19n
let pmos_array_ohm = 0.05/abs(i_pp_on)
let pmos_array_ioff_ua = abs(i_pp_off)*1e6
let nmos_array_ohm = 0.05/abs(i_pn_on)
let nmos_mv_per_ma = nmos_array_ohm
let nmos_array_ioff_ua = abs(i_pn_off)*1e6
meas tran q_gp integ i(vgp_q) from=4n to=16n
meas tran q_gn integ i(vgn_q) from=4n to=16n
meas tran vddv find v(vin_a) at=1n
let pmos_array_cg_pf = abs(q_gp)/vddv*1e12
let nmos_array_cg_pf = abs(q_gn)/vddv*1e12
print pmos_array_cg_pf nmos_array_cg_pf
print pmos_array_ohm pmos_array_ioff_ua nmos_array_ohm nmos_mv_per_ma nmos_array_ioff_ua
.endc
.end
