v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_nmos: 400 units of nfet_01v8 W=7 L=0.15 nf=1 (2.8 mm); doc/power_switches.md} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=PGND}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=SW}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=7
nf=1
mult=400
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l0D lab=SW}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G lab=GN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l0S lab=PGND}
C {devices/lab_pin.sym} 120 0 0 0 {name=l0B lab=PGND}
