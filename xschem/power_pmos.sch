v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_pmos: 2000 units of pfet_01v8 W=7 L=0.35 nf=1 (14 mm) and one sense finger; doc/power_switches.md} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=SW}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=GP}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=SD}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=VIN_SENSE}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=SW_SENSE}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
L=0.35
W=7
nf=1
mult=2000
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l0D lab=SW}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G lab=GP}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l0S lab=VIN}
C {devices/lab_pin.sym} 120 0 0 0 {name=l0B lab=VIN}
T {array unit, 2000 in parallel} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
L=0.35
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1D lab=SD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1G lab=GP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1S lab=VIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1B lab=VIN}
T {sense finger: one unit, K = 2000} 450 -10 0 0 0.2 0.2 {}
T {Kelvin taps} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 100 250 0 0 {name=R1 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 100 220 0 0 {name=l2P lab=VIN}
C {devices/lab_pin.sym} 100 280 0 0 {name=l2M lab=VIN_SENSE}
C {sky130_fd_pr/res_generic_m1.sym} 400 250 0 0 {name=R2 W=1 L=4 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l3P lab=SW}
C {devices/lab_pin.sym} 400 280 0 0 {name=l3M lab=SW_SENSE}
T {The taps stand for the metal from the array's own source and drain rails. They are tied to VIN and SW here until the array is drawn, and carry only the sense pair's few microamperes.} 0 330 0 0 0.2 0.2 {}
