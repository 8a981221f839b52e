* power_nmos
.subckt power_nmos PGND SW GN
XM1 SW GN PGND PGND sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=400 m=400
.ends power_nmos
