v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hyst_cmp} -400 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=AVSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=MID}
C {devices/ipin.sym} -400 -110 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -400 -20 0 0 {name=p6 lab=REQ}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=ENB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=AVSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l8 lab=AVDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=AVDD}
T {2 uA diode, unit 2/2} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MBS W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l12 lab=PB}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l15 lab=AVSS}
T {NMOS, PB sits near 0.6 V} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MT W=2 L=2 nf=1 mult=15 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l16 lab=AVDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=AVDD}
T {tail 15 units, 30 uA: 56 uA in all at ff_hot from the bias cell} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M1 W=8.0 L=0.75 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=MID}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l23 lab=TAIL}
T {W 8 L 0.75 x2, sized for delay} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M2 W=8.0 L=0.75 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=REF}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l27 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M3 W=2.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l28 lab=A}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=AVSS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l31 lab=AVSS}
T {diode load} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 W=2.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l32 lab=B}
C {devices/lab_pin.sym} 20 250 0 0 {name=l33 lab=AVSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 20 220 0 0 {name=l35 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=M5 W=1.6 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 190 0 0 {name=l36 lab=A}
C {devices/lab_pin.sym} 320 250 0 0 {name=l37 lab=AVSS}
C {devices/lab_pin.sym} 280 220 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 320 220 0 0 {name=l39 lab=AVSS}
T {W 1.6 against 2: gain boost held low, so A and B swing little and recover fast} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M6 W=1.6 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=B}
C {devices/lab_pin.sym} 620 250 0 0 {name=l41 lab=AVSS}
C {devices/lab_pin.sym} 580 220 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 620 220 0 0 {name=l43 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MH1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 190 0 0 {name=l44 lab=AVDD}
C {devices/lab_pin.sym} 920 250 0 0 {name=l45 lab=HS}
C {devices/lab_pin.sym} 880 220 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 920 220 0 0 {name=l47 lab=AVDD}
T {sets hysteresis, I over gm: L 10 centres 1.7 to 2.3 mV at tail 15} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l48 lab=HS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l50 lab=OUT2}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l51 lab=AVDD}
T {into A while REQ high} 1240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=MH3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l52 lab=HS}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l53 lab=B}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l54 lab=REQ}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l55 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M7 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l56 lab=C}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l57 lab=AVSS}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l58 lab=A}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l59 lab=AVSS}
T {small, for a light C node} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M8 W=0.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l60 lab=AVDD}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l61 lab=C}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l62 lab=C}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l63 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M9 W=0.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l64 lab=AVDD}
C {devices/lab_pin.sym} 20 470 0 0 {name=l65 lab=OUT1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=C}
C {devices/lab_pin.sym} 20 440 0 0 {name=l67 lab=AVDD}
T {1:1 to M8, short so C and OUT1 carry little capacitance} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M10 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 410 0 0 {name=l68 lab=OUT1}
C {devices/lab_pin.sym} 320 470 0 0 {name=l69 lab=AVSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 320 440 0 0 {name=l71 lab=AVSS}
T {equal to M7} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 0 {name=l72 lab=AVDD}
C {devices/lab_pin.sym} 620 470 0 0 {name=l73 lab=OUT2}
C {devices/lab_pin.sym} 580 440 0 0 {name=l74 lab=OUT1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l75 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 410 0 0 {name=l76 lab=OUT2}
C {devices/lab_pin.sym} 920 470 0 0 {name=l77 lab=AVSS}
C {devices/lab_pin.sym} 880 440 0 0 {name=l78 lab=OUT1}
C {devices/lab_pin.sym} 920 440 0 0 {name=l79 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l80 lab=AVDD}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l81 lab=REQ}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l82 lab=OUT2}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l83 lab=AVDD}
T {drives one gate load} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l84 lab=REQ}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l85 lab=AVSS}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l86 lab=OUT2}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l87 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MC1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l88 lab=AVDD}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l89 lab=PB}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l90 lab=EN}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l91 lab=AVDD}
T {tail off} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MC2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l92 lab=TAIL}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l93 lab=AVSS}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l94 lab=ENB}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l95 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MC3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l96 lab=A}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=AVSS}
C {devices/lab_pin.sym} -20 660 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 20 660 0 0 {name=l99 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MC4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 630 0 0 {name=l100 lab=B}
C {devices/lab_pin.sym} 320 690 0 0 {name=l101 lab=AVSS}
C {devices/lab_pin.sym} 280 660 0 0 {name=l102 lab=ENB}
C {devices/lab_pin.sym} 320 660 0 0 {name=l103 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MC5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 0 {name=l104 lab=AVDD}
C {devices/lab_pin.sym} 620 690 0 0 {name=l105 lab=C}
C {devices/lab_pin.sym} 580 660 0 0 {name=l106 lab=EN}
C {devices/lab_pin.sym} 620 660 0 0 {name=l107 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MC6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 630 0 0 {name=l108 lab=OUT1}
C {devices/lab_pin.sym} 920 690 0 0 {name=l109 lab=AVSS}
C {devices/lab_pin.sym} 880 660 0 0 {name=l110 lab=ENB}
C {devices/lab_pin.sym} 920 660 0 0 {name=l111 lab=AVSS}
T {REQ low when off} 940 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 660 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l112 lab=PB}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l113 lab=AVSS}
T {wire-load estimate} 1240 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 660 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l114 lab=TAIL}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l115 lab=AVSS}
T {wire-load estimate} 1540 700 0 0 0.2 0.2 {}
