v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: NAND3 non-overlap (GP low needs HS, DRV_EN and GN sensed low; GN high needs LS, DRV_EN and GP sensed high)} -200 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=VIN}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=PGND}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=HS}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=LS}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=DRV_EN}
C {devices/opin.sym} -200 100 0 0 {name=p5 lab=GP}
C {devices/opin.sym} -200 120 0 0 {name=p6 lab=GN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 0 0 0 {name=Map0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 120 30 0 0 {name=l0D lab=g1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G lab=HS}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l0S lab=VIN}
C {devices/lab_pin.sym} 120 0 0 0 {name=l0B lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=Map1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 320 30 0 0 {name=l1D lab=g1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1G lab=DRV_EN}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1S lab=VIN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l1B lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=Map2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 520 30 0 0 {name=l2D lab=g1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2G lab=x}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l2S lab=VIN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l2B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Man2
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3D lab=g1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l3G lab=x}
C {devices/lab_pin.sym} 720 30 0 0 {name=l3S lab=a_s1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l3B lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Man1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l4D lab=a_s1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l4G lab=DRV_EN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l4S lab=a_s2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l4B lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Man0
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l5D lab=a_s2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l5G lab=HS}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l5S lab=PGND}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l5B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=Mg2p
L=0.15
W=3.6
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
C {devices/lab_pin.sym} 1320 30 0 0 {name=l6D lab=g2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l6G lab=g1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l6S lab=VIN}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l6B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mg2n
L=0.15
W=1.8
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
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l7D lab=g2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l7G lab=g1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l7S lab=PGND}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l7B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 0 0 0 {name=Mg3p
L=0.15
W=16
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l8D lab=g3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l8G lab=g2}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l8S lab=VIN}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l8B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Mg3n
L=0.15
W=8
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
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l9D lab=g3}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l9G lab=g2}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l9S lab=PGND}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l9B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 200 0 0 {name=Mg4p
L=0.15
W=72
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 0 {name=l10D lab=g4}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10G lab=g3}
C {devices/lab_pin.sym} 120 170 0 0 {name=l10S lab=VIN}
C {devices/lab_pin.sym} 120 200 0 0 {name=l10B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=Mg4n
L=0.15
W=36
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l11D lab=g4}
C {devices/lab_pin.sym} 280 200 0 0 {name=l11G lab=g3}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11S lab=PGND}
C {devices/lab_pin.sym} 320 200 0 0 {name=l11B lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=Mgpp
L=0.15
W=300
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l12D lab=GP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l12G lab=g4}
C {devices/lab_pin.sym} 520 170 0 0 {name=l12S lab=VIN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l12B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mgpn
L=0.15
W=180
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l13D lab=GP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l13G lab=g4}
C {devices/lab_pin.sym} 720 230 0 0 {name=l13S lab=PGND}
C {devices/lab_pin.sym} 720 200 0 0 {name=l13B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 200 0 0 {name=Mbp0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 920 230 0 0 {name=l14D lab=n1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l14G lab=LS}
C {devices/lab_pin.sym} 920 170 0 0 {name=l14S lab=VIN}
C {devices/lab_pin.sym} 920 200 0 0 {name=l14B lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 200 0 0 {name=Mbp1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15D lab=n1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l15G lab=DRV_EN}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l15S lab=VIN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l15B lab=VIN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 200 0 0 {name=Mbp2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1320 230 0 0 {name=l16D lab=n1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l16G lab=y}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l16S lab=VIN}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l16B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mbn2
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1520 170 0 0 {name=l17D lab=n1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l17G lab=y}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l17S lab=b_s1}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l17B lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=Mbn1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1720 170 0 0 {name=l18D lab=b_s1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l18G lab=DRV_EN}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l18S lab=b_s2}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l18B lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=Mbn0
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1920 170 0 0 {name=l19D lab=b_s2}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l19G lab=LS}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l19S lab=PGND}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l19B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 400 0 0 {name=Mn2p
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 430 0 0 {name=l20D lab=n2}
C {devices/lab_pin.sym} 80 400 0 0 {name=l20G lab=n1}
C {devices/lab_pin.sym} 120 370 0 0 {name=l20S lab=VIN}
C {devices/lab_pin.sym} 120 400 0 0 {name=l20B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mn2n
L=0.15
W=2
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
C {devices/lab_pin.sym} 320 370 0 0 {name=l21D lab=n2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l21G lab=n1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l21S lab=PGND}
C {devices/lab_pin.sym} 320 400 0 0 {name=l21B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 400 0 0 {name=Mn3p
L=0.15
W=18
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 0 {name=l22D lab=n3}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22G lab=n2}
C {devices/lab_pin.sym} 520 370 0 0 {name=l22S lab=VIN}
C {devices/lab_pin.sym} 520 400 0 0 {name=l22B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mn3n
L=0.15
W=9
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
C {devices/lab_pin.sym} 720 370 0 0 {name=l23D lab=n3}
C {devices/lab_pin.sym} 680 400 0 0 {name=l23G lab=n2}
C {devices/lab_pin.sym} 720 430 0 0 {name=l23S lab=PGND}
C {devices/lab_pin.sym} 720 400 0 0 {name=l23B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=Mgnp
L=0.15
W=80
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l24D lab=GN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l24G lab=n3}
C {devices/lab_pin.sym} 920 370 0 0 {name=l24S lab=VIN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l24B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=Mgnn
L=0.15
W=40
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l25D lab=GN}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l25G lab=n3}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l25S lab=PGND}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l25B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 400 0 0 {name=Mxp
L=1.0
W=0.42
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
C {devices/lab_pin.sym} 1320 430 0 0 {name=l26D lab=x}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l26G lab=GN}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l26S lab=VIN}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l26B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mxn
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l27D lab=x}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l27G lab=GN}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l27S lab=PGND}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l27B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 400 0 0 {name=Mybp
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
C {devices/lab_pin.sym} 1720 430 0 0 {name=l28D lab=yb}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l28G lab=GP}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l28S lab=VIN}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l28B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=Mybn
L=1.0
W=0.42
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
C {devices/lab_pin.sym} 1920 370 0 0 {name=l29D lab=yb}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l29G lab=GP}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l29S lab=PGND}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l29B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 600 0 0 {name=Myp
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
C {devices/lab_pin.sym} 120 630 0 0 {name=l30D lab=y}
C {devices/lab_pin.sym} 80 600 0 0 {name=l30G lab=yb}
C {devices/lab_pin.sym} 120 570 0 0 {name=l30S lab=VIN}
C {devices/lab_pin.sym} 120 600 0 0 {name=l30B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Myn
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
C {devices/lab_pin.sym} 320 570 0 0 {name=l31D lab=y}
C {devices/lab_pin.sym} 280 600 0 0 {name=l31G lab=yb}
C {devices/lab_pin.sym} 320 630 0 0 {name=l31S lab=PGND}
C {devices/lab_pin.sym} 320 600 0 0 {name=l31B lab=PGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 600 0 0 {name=Mcx
L=1.3
W=1.3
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
C {devices/lab_pin.sym} 520 630 0 0 {name=l32D lab=VIN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l32G lab=x}
C {devices/lab_pin.sym} 520 570 0 0 {name=l32S lab=VIN}
C {devices/lab_pin.sym} 520 600 0 0 {name=l32B lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Mcy
L=3.3
W=3.0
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
C {devices/lab_pin.sym} 720 570 0 0 {name=l33D lab=PGND}
C {devices/lab_pin.sym} 680 600 0 0 {name=l33G lab=yb}
C {devices/lab_pin.sym} 720 630 0 0 {name=l33S lab=PGND}
C {devices/lab_pin.sym} 720 600 0 0 {name=l33B lab=PGND}
