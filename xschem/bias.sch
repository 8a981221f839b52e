v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=AVSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=BIAS_EN}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=IB_CMP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=IB_ZCD}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=IB_PG}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=BIAS_EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=AVDD}
T {long L, low leakage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=AVSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=BIAS_EN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l8 lab=AVDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=NG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=AVDD}
T {1:1 mirror, L 2 for rout} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l12 lab=AVDD}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=PG}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 920 0 0 0 {name=l15 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=NG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=AVSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=AVSS}
T {unit 2/2, core at 1 uA} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 W=2 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=PG}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=RS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=NG}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=AVSS}
T {K = 8} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RS0 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l24 lab=RS}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l25 lab=RS1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=AVSS}
T {sets 2 uA} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RS1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l27 lab=RS1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l28 lab=RS2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l29 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RS2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l30 lab=RS2}
C {devices/lab_pin.sym} 0 250 0 0 {name=l31 lab=RS3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l32 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 300 220 0 0 {name=RS3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 190 0 0 {name=l33 lab=RS3}
C {devices/lab_pin.sym} 300 250 0 0 {name=l34 lab=RS4}
C {devices/lab_pin.sym} 280 220 0 0 {name=l35 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 600 220 0 0 {name=RS4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 190 0 0 {name=l36 lab=RS4}
C {devices/lab_pin.sym} 600 250 0 0 {name=l37 lab=RS5}
C {devices/lab_pin.sym} 580 220 0 0 {name=l38 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=RS5 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 190 0 0 {name=l39 lab=RS5}
C {devices/lab_pin.sym} 900 250 0 0 {name=l40 lab=RS6}
C {devices/lab_pin.sym} 880 220 0 0 {name=l41 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RS6 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l42 lab=RS6}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l43 lab=RS7}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l44 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=RS7 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l45 lab=RS7}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l46 lab=AVSS}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l47 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MO1 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l48 lab=IB_CMP}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l49 lab=AVSS}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l50 lab=NG}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l51 lab=AVSS}
T {2 uA sink, twice MN1} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MO2 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l52 lab=IB_ZCD}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l53 lab=AVSS}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l54 lab=NG}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l55 lab=AVSS}
T {2 uA sink, twice MN1} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MO3 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l56 lab=IB_PG}
C {devices/lab_pin.sym} 20 470 0 0 {name=l57 lab=AVSS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l58 lab=NG}
C {devices/lab_pin.sym} 20 440 0 0 {name=l59 lab=AVSS}
T {2 uA sink, twice MN1} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MSU1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 410 0 0 {name=l60 lab=ST}
C {devices/lab_pin.sym} 320 470 0 0 {name=l61 lab=AVSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l62 lab=NG}
C {devices/lab_pin.sym} 320 440 0 0 {name=l63 lab=AVSS}
T {sense, beats MSU2} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MSU2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 0 {name=l64 lab=AVDD}
C {devices/lab_pin.sym} 620 470 0 0 {name=l65 lab=SU}
C {devices/lab_pin.sym} 580 440 0 0 {name=l66 lab=ENB}
C {devices/lab_pin.sym} 620 440 0 0 {name=l67 lab=AVDD}
T {weak pull-up, two in series} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=MSU4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 410 0 0 {name=l68 lab=SU}
C {devices/lab_pin.sym} 920 470 0 0 {name=l69 lab=ST}
C {devices/lab_pin.sym} 880 440 0 0 {name=l70 lab=ENB}
C {devices/lab_pin.sym} 920 440 0 0 {name=l71 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MSU3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 lab=AVSS}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l74 lab=ST}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l75 lab=AVSS}
T {pulls PG low to start} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MCN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l76 lab=NG}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l77 lab=AVSS}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l78 lab=ENB}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l79 lab=AVSS}
T {NG to AVSS when off} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MCP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l80 lab=AVDD}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l81 lab=PG}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l82 lab=BIAS_EN}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l83 lab=AVDD}
T {PG to AVDD when off} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MCS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l84 lab=ST}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l85 lab=AVSS}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l86 lab=ENB}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l87 lab=AVSS}
T {ST to AVSS when off} 2140 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 0 630 0 0 {name=l88 lab=NG}
C {devices/lab_pin.sym} 0 690 0 0 {name=l89 lab=AVSS}
T {wire-load estimate} 40 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 660 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 300 630 0 0 {name=l90 lab=PG}
C {devices/lab_pin.sym} 300 690 0 0 {name=l91 lab=AVSS}
T {wire-load estimate} 340 700 0 0 0.2 0.2 {}
