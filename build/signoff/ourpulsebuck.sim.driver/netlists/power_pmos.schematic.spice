* power_pmos
.subckt power_pmos VIN SW GP
XM1 SW GP VIN VIN sky130_fd_pr__pfet_01v8 l=0.35 w=7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2000 m=2000
.ends power_pmos
