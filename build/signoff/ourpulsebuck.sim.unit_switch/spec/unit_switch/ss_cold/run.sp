* run at ss, 1.62 V, 0 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp 0
.param vdd=1.62
.include cells.spice
.param vdd=1.8
vsup sup 0 {vdd}
vdpon_l015 dpon_l015 0 {vdd-0.05}
xpon_l015 dpon_l015 0 sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l015 dpoff_l015 0 0
xpoff_l015 dpoff_l015 sup sup sup sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l015 dnon_l015 0 0.05
xnon_l015 dnon_l015 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l015 dnoff_l015 0 {vdd}
xnoff_l015 dnoff_l015 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpon_l025 dpon_l025 0 {vdd-0.05}
xpon_l025 dpon_l025 0 sup sup sky130_fd_pr__pfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l025 dpoff_l025 0 0
xpoff_l025 dpoff_l025 sup sup sup sky130_fd_pr__pfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l025 dnon_l025 0 0.05
xnon_l025 dnon_l025 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l025 dnoff_l025 0 {vdd}
xnoff_l025 dnoff_l025 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpon_l035 dpon_l035 0 {vdd-0.05}
xpon_l035 dpon_l035 0 sup sup sky130_fd_pr__pfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l035 dpoff_l035 0 0
xpoff_l035 dpoff_l035 sup sup sup sky130_fd_pr__pfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l035 dnon_l035 0 0.05
xnon_l035 dnon_l035 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l035 dnoff_l035 0 {vdd}
xnoff_l035 dnoff_l035 0 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpon_l05 dpon_l05 0 {vdd-0.05}
xpon_l05 dpon_l05 0 sup sup sky130_fd_pr__pfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdpoff_l05 dpoff_l05 0 0
xpoff_l05 dpoff_l05 sup sup sup sky130_fd_pr__pfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnon_l05 dnon_l05 0 0.05
xnon_l05 dnon_l05 sup 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vdnoff_l05 dnoff_l05 0 {vdd}
xnoff_l05 dnoff_l05 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 mult=1 m=1
vvin_a vin_a 0 {vdd}
vswp_a swp_a 0 {vdd-0.05}
xpp_on vin_a swp_a 0 power_pmos
vswp_off swp_off 0 0
xpp_off vin_a swp_off vin_a power_pmos
vswn_a swn_a 0 0.05
xpn_on 0 swn_a vin_a power_nmos
vswn_off swn_off 0 {vdd}
xpn_off 0 swn_off 0 power_nmos
vgp_q gp_q 0 pwl(0 {vdd} 5n {vdd} 15n 0)
vsw_q sw_q 0 1.2
xpp_q vin_a sw_q gp_q power_pmos
vgn_q gn_q 0 pwl(0 0 5n 0 15n {vdd})
xpn_q 0 sw_q gn_q power_nmos
.tran 0.1n 20n
.control
set num_threads=1
run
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
.param vdd=1.62
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
