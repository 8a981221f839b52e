* run at ff, 1.98 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 
.temp 85
.param vdd=1.98
.include cells.spice
.param vdd=1.8 te=0.5n
vvin vin 0 {vdd}
vmdrv vin vin_drv 0
xdrv vin_drv 0 hs ls en gp gn driver
xpp vin sw gp power_pmos
xpn 0 sw gn power_nmos
l1 sw lx 2.2u
r1 lx vo 0.1
vo vo 0 1.2
xdmp vin 0 sw vo idle damper
vhs hs_s 0 pwl(0 0 30n 0 '30n+te' {vdd} 330n {vdd} '330n+te' 0 430.2n 0 '430.2n+te' {vdd} 530n {vdd} '530n+te' 0)
rhs hs_s hs 100
vls ls_s 0 pwl(0 0 330.2n 0 '330.2n+te' {vdd} 430n {vdd} '430n+te' 0 530.2n 0 '530.2n+te' {vdd} 630n {vdd} '630n+te' 0)
rls ls_s ls 100
ven en_s 0 pwl(0 0 5n 0 '5n+te' {vdd} 650n {vdd} '650n+te' 0)
ren en_s en 100
vidle idle_s 0 pwl(0 {vdd} 5n {vdd} '5n+te' 0 631n 0 '631n+te' {vdd})
ridle idle_s idle 100
xdr vin 0 swr fbr vin damper
vswr swr 0 1.2
vfbr fbr 0 1.21
.tran 0.02n 3u
.control
set num_threads=1
save v(gp) v(gn) v(hs) v(ls) v(sw) v(vin) i(vmdrv) i(vfbr) i(l1)
run
meas tran vddv find v(vin) at=1n
let th90 = 0.9*vddv
let th10 = 0.1*vddv
let th50 = 0.5*vddv
meas tran t_hs50 when v(hs)=$&th50 rise=1
meas tran t_gp50f when v(gp)=$&th50 fall=1
meas tran t_gp90f when v(gp)=$&th90 fall=1
meas tran t_gp10f when v(gp)=$&th10 fall=1
meas tran t_gp90r when v(gp)=$&th90 rise=1
meas tran t_gp10r when v(gp)=$&th10 rise=1
meas tran t_gn10r when v(gn)=$&th10 rise=1
meas tran t_ls50f when v(ls)=$&th50 fall=1
meas tran t_gn50f when v(gn)=$&th50 fall=1
meas tran t_gn10f when v(gn)=$&th10 fall=1
meas tran t_gp90f2 when v(gp)=$&th90 fall=2
meas tran il_max max i(l1) from=0 to=650n
meas tran ileak avg i(vmdrv) from=2.5u to=3u
meas tran idr avg i(vfbr) from=2.5u to=3u
let delay_hs_to_gp_ns = (t_gp50f - t_hs50)*1e9
let gp_fall_ns = (t_gp10f - t_gp90f)*1e9
let gp_rise_ns = (t_gp90r - t_gp10r)*1e9
let dead_time_fall_ns = (t_gn10r - t_gp90r)*1e9
let dead_time_rise_ns = (t_gp90f2 - t_gn10f)*1e9
let delay_ls_to_gn_ns = (t_gn50f - t_ls50f)*1e9
let park_leak_ua = abs(ileak)*1e6
let damper_ohm = 0.01/abs(idr)
let coil_peak_ma = il_max*1e3
print delay_hs_to_gp_ns gp_fall_ns gp_rise_ns dead_time_fall_ns dead_time_rise_ns delay_ls_to_gn_ns park_leak_ua damper_ohm coil_peak_ma
.endc
.param vdd=1.98
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
