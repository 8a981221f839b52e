v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {damper: 700 ohm from SW to FB while IDLE is high} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=AVSS}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=SW}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=IDLE}
T {SW reaches the switch only through RS. While the switch conducts, RS takes most of the ring, so DS stays near FB; while it is off, DS follows SW from -0.85 V to VIN and MPC, with its gate on AVSS, keeps MS away from it.} -200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RS W=2.85 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lRSP lab=SW}
C {devices/lab_pin.sym} 100 30 0 0 {name=lRSM lab=DS}
C {devices/lab_pin.sym} 80 0 0 0 {name=lRSB lab=AVSS}
T {about 310 ohm: half the damping resistance} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPC
L=0.15
W=70
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=lMPCT lab=MID}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMPCG lab=AVSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=lMPCB2 lab=DS}
C {devices/lab_pin.sym} 420 0 0 0 {name=lMPCB lab=AVDD}
T {cascode, so MID never falls below |Vtp|; about 150 ohm} 450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS
L=0.15
W=70
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=lMST lab=FB}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMSG lab=IDLE_B}
C {devices/lab_pin.sym} 820 30 0 0 {name=lMSB2 lab=MID}
C {devices/lab_pin.sym} 820 0 0 0 {name=lMSB lab=AVDD}
T {switch, about 150 ohm with FB at 1.2 V} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=Mip
L=0.15
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=lMipT lab=AVDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMipG lab=IDLE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=lMipB2 lab=IDLE_BF}
C {devices/lab_pin.sym} 1220 0 0 0 {name=lMipB lab=AVDD}
T {wide, so the kick current that RG returns moves IDLE_BF by well under 1 mV; high Vt leaks little while parked} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Min
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=lMinT lab=IDLE_BF}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMinG lab=IDLE}
C {devices/lab_pin.sym} 1620 30 0 0 {name=lMinB2 lab=AVSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=lMinB lab=AVSS}
T {keeps IDLE_BF low through the same kick} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RG W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lRGP lab=IDLE_BF}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lRGM lab=IDLE_B}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lRGB lab=AVSS}
T {about 37 kohm: IDLE_B takes the charge that SW couples through MS and returns it slowly, so the drains of Mip and Min stay on their rails. Gate time constant about 4 ns.} 2030 -10 0 0 0.2 0.2 {}
