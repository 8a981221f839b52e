v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {damper: transmission gate SW-FB, about 700 ohm near 1.2 V, on while IDLE is high} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=AVSS}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=SW}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=IDLE}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mtp
L=0.15
W=13.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l0D lab=SW}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G lab=IDLE_B}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l0S lab=FB}
C {devices/lab_pin.sym} 120 0 0 0 {name=l0B lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mtn
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1D lab=SW}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1G lab=IDLE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l1S lab=FB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l1B lab=AVSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=Mip
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l2D lab=IDLE_B}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2G lab=IDLE}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l2S lab=AVDD}
C {devices/lab_pin.sym} 520 0 0 0 {name=l2B lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Min
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3D lab=IDLE_B}
C {devices/lab_pin.sym} 680 0 0 0 {name=l3G lab=IDLE}
C {devices/lab_pin.sym} 720 30 0 0 {name=l3S lab=AVSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l3B lab=AVSS}
