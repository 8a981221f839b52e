v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zcd: common-gate zero-cross and valley comparator} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -400 -230 0 0 {name=p1 lab=AVSS}
C {devices/ipin.sym} -400 -210 0 0 {name=p2 lab=SW}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=PGND}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=SOFT}
C {devices/iopin.sym} -400 -130 0 0 {name=p6 lab=IBIAS}
C {devices/opin.sym} -400 -110 0 0 {name=p7 lab=ZC}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=VL}
T {bias mirror (2 uA in, switched by EN)} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sel=true lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sel=true lab=PB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=AVDD}
T {W1 L4: strong inversion, 2% mirror match} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sel=true lab=PB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sel=true lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sel=true lab=EN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sel=true lab=AVSS}
T {bias cut-off} 350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPC W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 570 -30 0 0 {name=l9 sel=true lab=AVDD}
C {devices/lab_pin.sym} 570 30 0 0 {name=l10 sel=true lab=PB}
C {devices/lab_pin.sym} 530 0 0 0 {name=l11 sel=true lab=EN}
C {devices/lab_pin.sym} 570 0 0 0 {name=l12 sel=true lab=AVDD}
T {off clamp} 600 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sel=true lab=PB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sel=true lab=AVSS}
T {wire-load estimate} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP0 W=1 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l15 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l16 sel=true lab=VG}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l17 sel=true lab=PB}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 sel=true lab=AVDD}
T {MD load, 4 uA} 1150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP1 W=1 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l20 sel=true lab=O1Z}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 sel=true lab=PB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l22 sel=true lab=AVDD}
T {ZC branch, 12 uA: sets the trip and the first-stage slew} 1450 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP2 W=1 L=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l23 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l24 sel=true lab=O1V}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l25 sel=true lab=PB}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l26 sel=true lab=AVDD}
T {VL branch, 12 uA} 1750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP3 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l27 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l28 sel=true lab=O2Z}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l29 sel=true lab=PB}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l30 sel=true lab=AVDD}
T {second stage, 1 uA} 2050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MP4 W=0.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l31 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l32 sel=true lab=O2V}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l33 sel=true lab=PB}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l34 sel=true lab=AVDD}
T {second stage, 1 uA} 2350 -10 0 0 0.2 0.2 {}
T {common-gate comparators (threshold at SW = -Ib * Rreplica)} 0 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MD W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 sel=true lab=VG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l36 sel=true lab=PGND}
C {devices/lab_pin.sym} -20 300 0 0 {name=l37 sel=true lab=VG}
C {devices/lab_pin.sym} 20 300 0 0 {name=l38 sel=true lab=AVSS}
T {W4 L1: 3 mV sigma offset, 35 fF gate} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MZ W=4 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 0 {name=l39 sel=true lab=O1Z}
C {devices/lab_pin.sym} 320 330 0 0 {name=l40 sel=true lab=SZ}
C {devices/lab_pin.sym} 280 300 0 0 {name=l41 sel=true lab=VG}
C {devices/lab_pin.sym} 320 300 0 0 {name=l42 sel=true lab=AVSS}
T {3 x MD at 3 x current} 350 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MV W=4 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 sel=true lab=O1V}
C {devices/lab_pin.sym} 620 330 0 0 {name=l44 sel=true lab=SV}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 sel=true lab=VG}
C {devices/lab_pin.sym} 620 300 0 0 {name=l46 sel=true lab=AVSS}
T {3 x MD at 3 x current} 650 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M2Z W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 0 {name=l47 sel=true lab=O2Z}
C {devices/lab_pin.sym} 920 330 0 0 {name=l48 sel=true lab=PGND}
C {devices/lab_pin.sym} 880 300 0 0 {name=l49 sel=true lab=O1Z}
C {devices/lab_pin.sym} 920 300 0 0 {name=l50 sel=true lab=AVSS}
T {low Vt: trips 0.3 V lower on O1Z, 1 ns less ZC delay} 950 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M2V W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 sel=true lab=O2V}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l52 sel=true lab=PGND}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l53 sel=true lab=O1V}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l54 sel=true lab=AVSS}
T {MD density at 1 uA} 1250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MKZ W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l55 sel=true lab=O1Z}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l56 sel=true lab=AVSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l57 sel=true lab=SZ}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l58 sel=true lab=AVSS}
T {holds O1Z low while SW is high} 1550 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MKV W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l59 sel=true lab=O1V}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l60 sel=true lab=AVSS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l61 sel=true lab=SV}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l62 sel=true lab=AVSS}
T {During HS the replica lifts SZ and SV to about 1.1 V. MKZ and MKV then pull the first stage low,} 1500 360 0 0 0.2 0.2 {}
T {so ZC is low and VL high when LS starts and no slow recovery from the high state is needed.} 1500 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 300 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l63 sel=true lab=VG}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l64 sel=true lab=AVSS}
T {wire-load estimate} 2130 290 0 0 0.2 0.2 {}
T {clamps while EN low} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MC0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 0 {name=l65 sel=true lab=VG}
C {devices/lab_pin.sym} 20 580 0 0 {name=l66 sel=true lab=AVSS}
C {devices/lab_pin.sym} -20 550 0 0 {name=l67 sel=true lab=EN_B}
C {devices/lab_pin.sym} 20 550 0 0 {name=l68 sel=true lab=AVSS}
T {off clamp} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MC1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 520 0 0 {name=l69 sel=true lab=O1Z}
C {devices/lab_pin.sym} 320 580 0 0 {name=l70 sel=true lab=AVSS}
C {devices/lab_pin.sym} 280 550 0 0 {name=l71 sel=true lab=EN_B}
C {devices/lab_pin.sym} 320 550 0 0 {name=l72 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MC2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 520 0 0 {name=l73 sel=true lab=O1V}
C {devices/lab_pin.sym} 620 580 0 0 {name=l74 sel=true lab=AVSS}
C {devices/lab_pin.sym} 580 550 0 0 {name=l75 sel=true lab=EN_B}
C {devices/lab_pin.sym} 620 550 0 0 {name=l76 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MC3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 520 0 0 {name=l77 sel=true lab=O2Z}
C {devices/lab_pin.sym} 920 580 0 0 {name=l78 sel=true lab=AVSS}
C {devices/lab_pin.sym} 880 550 0 0 {name=l79 sel=true lab=EN_B}
C {devices/lab_pin.sym} 920 550 0 0 {name=l80 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MC4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l81 sel=true lab=O2V}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l82 sel=true lab=AVSS}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l83 sel=true lab=EN_B}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l84 sel=true lab=AVSS}
T {ZC replica: 7 units x 12 uA x 400 = 34 mA static, 15 to 25 mA on the DCM slope after the delay} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MRZ0 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 820 0 0 {name=l85 sel=true lab=SZ}
C {devices/lab_pin.sym} 20 880 0 0 {name=l86 sel=true lab=Z1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l87 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 850 0 0 {name=l88 sel=true lab=AVSS}
T {W7 L0.15: power NMOS unit, gate at AVDD} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 850 0 0 {name=MRZ1 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 820 0 0 {name=l89 sel=true lab=Z1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l90 sel=true lab=Z2}
C {devices/lab_pin.sym} 200 850 0 0 {name=l91 sel=true lab=AVDD}
C {devices/lab_pin.sym} 240 850 0 0 {name=l92 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 850 0 0 {name=MRZ2 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 820 0 0 {name=l93 sel=true lab=Z2}
C {devices/lab_pin.sym} 460 880 0 0 {name=l94 sel=true lab=Z3}
C {devices/lab_pin.sym} 420 850 0 0 {name=l95 sel=true lab=AVDD}
C {devices/lab_pin.sym} 460 850 0 0 {name=l96 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 850 0 0 {name=MRZ3 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 820 0 0 {name=l97 sel=true lab=Z3}
C {devices/lab_pin.sym} 680 880 0 0 {name=l98 sel=true lab=Z4}
C {devices/lab_pin.sym} 640 850 0 0 {name=l99 sel=true lab=AVDD}
C {devices/lab_pin.sym} 680 850 0 0 {name=l100 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 850 0 0 {name=MRZ4 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 820 0 0 {name=l101 sel=true lab=Z4}
C {devices/lab_pin.sym} 900 880 0 0 {name=l102 sel=true lab=Z5}
C {devices/lab_pin.sym} 860 850 0 0 {name=l103 sel=true lab=AVDD}
C {devices/lab_pin.sym} 900 850 0 0 {name=l104 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=MRZ5 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l105 sel=true lab=Z5}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l106 sel=true lab=Z6}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l107 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l108 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 850 0 0 {name=MRZ6 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l109 sel=true lab=Z6}
C {devices/lab_pin.sym} 1340 880 0 0 {name=l110 sel=true lab=SW}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l111 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1340 850 0 0 {name=l112 sel=true lab=AVSS}
T {VL replica: 36 units with SOFT (110 to 180 mA, above the full load), 42 units without (150 to 250 mA)} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MRV0 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l113 sel=true lab=SV}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l114 sel=true lab=V1}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l115 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l116 sel=true lab=AVSS}
T {W7 L0.15: power NMOS unit, gate at AVDD} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1150 0 0 {name=MRV1 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l117 sel=true lab=V1}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l118 sel=true lab=V2}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l119 sel=true lab=AVDD}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l120 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1150 0 0 {name=MRV2 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l121 sel=true lab=V2}
C {devices/lab_pin.sym} 460 1180 0 0 {name=l122 sel=true lab=V3}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l123 sel=true lab=AVDD}
C {devices/lab_pin.sym} 460 1150 0 0 {name=l124 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1150 0 0 {name=MRV3 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l125 sel=true lab=V3}
C {devices/lab_pin.sym} 680 1180 0 0 {name=l126 sel=true lab=V4}
C {devices/lab_pin.sym} 640 1150 0 0 {name=l127 sel=true lab=AVDD}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l128 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1150 0 0 {name=MRV4 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1120 0 0 {name=l129 sel=true lab=V4}
C {devices/lab_pin.sym} 900 1180 0 0 {name=l130 sel=true lab=V5}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l131 sel=true lab=AVDD}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l132 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1150 0 0 {name=MRV5 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l133 sel=true lab=V5}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l134 sel=true lab=V6}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l135 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l136 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1150 0 0 {name=MRV6 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l137 sel=true lab=V6}
C {devices/lab_pin.sym} 1340 1180 0 0 {name=l138 sel=true lab=V7}
C {devices/lab_pin.sym} 1300 1150 0 0 {name=l139 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1340 1150 0 0 {name=l140 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1150 0 0 {name=MRV7 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1120 0 0 {name=l141 sel=true lab=V7}
C {devices/lab_pin.sym} 1560 1180 0 0 {name=l142 sel=true lab=V8}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l143 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1560 1150 0 0 {name=l144 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1150 0 0 {name=MRV8 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l145 sel=true lab=V8}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l146 sel=true lab=V9}
C {devices/lab_pin.sym} 1740 1150 0 0 {name=l147 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1780 1150 0 0 {name=l148 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1150 0 0 {name=MRV9 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 1120 0 0 {name=l149 sel=true lab=V9}
C {devices/lab_pin.sym} 2000 1180 0 0 {name=l150 sel=true lab=V10}
C {devices/lab_pin.sym} 1960 1150 0 0 {name=l151 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2000 1150 0 0 {name=l152 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1150 0 0 {name=MRV10 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1120 0 0 {name=l153 sel=true lab=V10}
C {devices/lab_pin.sym} 2220 1180 0 0 {name=l154 sel=true lab=V11}
C {devices/lab_pin.sym} 2180 1150 0 0 {name=l155 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2220 1150 0 0 {name=l156 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1150 0 0 {name=MRV11 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2440 1120 0 0 {name=l157 sel=true lab=V11}
C {devices/lab_pin.sym} 2440 1180 0 0 {name=l158 sel=true lab=V12}
C {devices/lab_pin.sym} 2400 1150 0 0 {name=l159 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2440 1150 0 0 {name=l160 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MRV12 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l161 sel=true lab=V12}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l162 sel=true lab=V13}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l163 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l164 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1300 0 0 {name=MRV13 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l165 sel=true lab=V13}
C {devices/lab_pin.sym} 240 1330 0 0 {name=l166 sel=true lab=V14}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l167 sel=true lab=AVDD}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l168 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1300 0 0 {name=MRV14 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l169 sel=true lab=V14}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l170 sel=true lab=V15}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l171 sel=true lab=AVDD}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l172 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1300 0 0 {name=MRV15 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l173 sel=true lab=V15}
C {devices/lab_pin.sym} 680 1330 0 0 {name=l174 sel=true lab=V16}
C {devices/lab_pin.sym} 640 1300 0 0 {name=l175 sel=true lab=AVDD}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l176 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1300 0 0 {name=MRV16 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l901 sel=true lab=V16}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l902 sel=true lab=V17}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l903 sel=true lab=AVDD}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l904 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MRV17 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l905 sel=true lab=V17}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l906 sel=true lab=V18}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l907 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l908 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1300 0 0 {name=MRV18 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 1270 0 0 {name=l909 sel=true lab=V18}
C {devices/lab_pin.sym} 1340 1330 0 0 {name=l910 sel=true lab=VT}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l911 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l912 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSS W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l177 sel=true lab=W16}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l178 sel=true lab=SW}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l179 sel=true lab=SOFT_ON}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l180 sel=true lab=AVSS}
T {unit as SOFT selector, tapped after W15 so the soft valley exceeds the 100 mA load} 50 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MRW0 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l181 sel=true lab=VT}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l182 sel=true lab=W1}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l183 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l184 sel=true lab=AVSS}
T {W7 L0.15: power NMOS unit, gate at AVDD} 50 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1700 0 0 {name=MRW1 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l185 sel=true lab=W1}
C {devices/lab_pin.sym} 240 1730 0 0 {name=l186 sel=true lab=W2}
C {devices/lab_pin.sym} 200 1700 0 0 {name=l187 sel=true lab=AVDD}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l188 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1700 0 0 {name=MRW2 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 1670 0 0 {name=l189 sel=true lab=W2}
C {devices/lab_pin.sym} 460 1730 0 0 {name=l190 sel=true lab=W3}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l191 sel=true lab=AVDD}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l192 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1700 0 0 {name=MRW3 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1670 0 0 {name=l193 sel=true lab=W3}
C {devices/lab_pin.sym} 680 1730 0 0 {name=l194 sel=true lab=W4}
C {devices/lab_pin.sym} 640 1700 0 0 {name=l195 sel=true lab=AVDD}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l196 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1700 0 0 {name=MRW4 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l197 sel=true lab=W4}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l198 sel=true lab=W5}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l199 sel=true lab=AVDD}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l200 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MRW5 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l201 sel=true lab=W5}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l202 sel=true lab=W6}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l203 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l204 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1700 0 0 {name=MRW6 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 1670 0 0 {name=l205 sel=true lab=W6}
C {devices/lab_pin.sym} 1340 1730 0 0 {name=l206 sel=true lab=W7}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l207 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1340 1700 0 0 {name=l208 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1700 0 0 {name=MRW7 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1670 0 0 {name=l209 sel=true lab=W7}
C {devices/lab_pin.sym} 1560 1730 0 0 {name=l210 sel=true lab=W8}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l211 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1560 1700 0 0 {name=l212 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1700 0 0 {name=MRW8 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1670 0 0 {name=l213 sel=true lab=W8}
C {devices/lab_pin.sym} 1780 1730 0 0 {name=l214 sel=true lab=W9}
C {devices/lab_pin.sym} 1740 1700 0 0 {name=l215 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l216 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1700 0 0 {name=MRW9 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=l217 sel=true lab=W9}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l218 sel=true lab=W10}
C {devices/lab_pin.sym} 1960 1700 0 0 {name=l219 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2000 1700 0 0 {name=l220 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=MRW10 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1670 0 0 {name=l221 sel=true lab=W10}
C {devices/lab_pin.sym} 2220 1730 0 0 {name=l222 sel=true lab=W11}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l223 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2220 1700 0 0 {name=l224 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1700 0 0 {name=MRW11 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2440 1670 0 0 {name=l225 sel=true lab=W11}
C {devices/lab_pin.sym} 2440 1730 0 0 {name=l226 sel=true lab=W12}
C {devices/lab_pin.sym} 2400 1700 0 0 {name=l227 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2440 1700 0 0 {name=l228 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1850 0 0 {name=MRW12 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l229 sel=true lab=W12}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l230 sel=true lab=W13}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l231 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l232 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1850 0 0 {name=MRW13 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l233 sel=true lab=W13}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l234 sel=true lab=W14}
C {devices/lab_pin.sym} 200 1850 0 0 {name=l235 sel=true lab=AVDD}
C {devices/lab_pin.sym} 240 1850 0 0 {name=l236 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1850 0 0 {name=MRW14 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 1820 0 0 {name=l237 sel=true lab=W14}
C {devices/lab_pin.sym} 460 1880 0 0 {name=l238 sel=true lab=W15}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l239 sel=true lab=AVDD}
C {devices/lab_pin.sym} 460 1850 0 0 {name=l240 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 1850 0 0 {name=MRW15 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1820 0 0 {name=l241 sel=true lab=W15}
C {devices/lab_pin.sym} 680 1880 0 0 {name=l242 sel=true lab=W16}
C {devices/lab_pin.sym} 640 1850 0 0 {name=l243 sel=true lab=AVDD}
C {devices/lab_pin.sym} 680 1850 0 0 {name=l244 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1850 0 0 {name=MRW16 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l245 sel=true lab=W16}
C {devices/lab_pin.sym} 900 1880 0 0 {name=l246 sel=true lab=W17}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l247 sel=true lab=AVDD}
C {devices/lab_pin.sym} 900 1850 0 0 {name=l248 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1850 0 0 {name=MRW17 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l249 sel=true lab=W17}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l250 sel=true lab=W18}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=l251 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l252 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1850 0 0 {name=MRW18 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 1820 0 0 {name=l253 sel=true lab=W18}
C {devices/lab_pin.sym} 1340 1880 0 0 {name=l254 sel=true lab=W19}
C {devices/lab_pin.sym} 1300 1850 0 0 {name=l255 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1340 1850 0 0 {name=l256 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1850 0 0 {name=MRW19 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 1820 0 0 {name=l257 sel=true lab=W19}
C {devices/lab_pin.sym} 1560 1880 0 0 {name=l258 sel=true lab=W20}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l259 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1560 1850 0 0 {name=l260 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1850 0 0 {name=MRW20 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l261 sel=true lab=W20}
C {devices/lab_pin.sym} 1780 1880 0 0 {name=l262 sel=true lab=W21}
C {devices/lab_pin.sym} 1740 1850 0 0 {name=l263 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1780 1850 0 0 {name=l264 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1850 0 0 {name=MRW21 W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 1820 0 0 {name=l265 sel=true lab=W21}
C {devices/lab_pin.sym} 2000 1880 0 0 {name=l266 sel=true lab=VR}
C {devices/lab_pin.sym} 1960 1850 0 0 {name=l267 sel=true lab=AVDD}
C {devices/lab_pin.sym} 2000 1850 0 0 {name=l268 sel=true lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MSR W=7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l281 sel=true lab=VR}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l282 sel=true lab=SW}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l283 sel=true lab=SOFT_B}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l284 sel=true lab=AVSS}
T {unit as run selector} 50 2190 0 0 0.2 0.2 {}
T {enables and outputs} 0 2360 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 100 2450 0 0 {name=x1 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 2450 0 0 {name=l285 sel=true lab=EN}
C {devices/lab_pin.sym} 140 2450 0 0 {name=l286 sel=true lab=EN_B}
C {sky130_stdcells/inv_1.sym} 400 2450 0 0 {name=x2 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2450 0 0 {name=l287 sel=true lab=SOFT}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l288 sel=true lab=SOFT_B}
C {sky130_stdcells/inv_1.sym} 700 2450 0 0 {name=x3 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 2450 0 0 {name=l289 sel=true lab=SOFT_B}
C {devices/lab_pin.sym} 740 2450 0 0 {name=l290 sel=true lab=SOFT_ON}
C {sky130_stdcells/nor2_1.sym} 1000 2450 0 0 {name=x4 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 940 2430 0 0 {name=l291 sel=true lab=O2Z}
C {devices/lab_pin.sym} 940 2470 0 0 {name=l292 sel=true lab=EN_B}
C {devices/lab_pin.sym} 1060 2450 0 0 {name=l293 sel=true lab=ZC}
C {sky130_stdcells/inv_1.sym} 1300 2450 0 0 {name=x5 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 2450 0 0 {name=l294 sel=true lab=O2V}
C {devices/lab_pin.sym} 1340 2450 0 0 {name=l295 sel=true lab=O2V_B}
C {sky130_stdcells/nor2_1.sym} 1600 2450 0 0 {name=x6 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 2430 0 0 {name=l296 sel=true lab=O2V_B}
C {devices/lab_pin.sym} 1540 2470 0 0 {name=l297 sel=true lab=EN_B}
C {devices/lab_pin.sym} 1660 2450 0 0 {name=l298 sel=true lab=VL}
