v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen: sense-FET charge-bound pulse generator and cycle state} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -400 -230 0 0 {name=p1 lab=AVSS}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=VIN}
C {devices/ipin.sym} -400 -190 0 0 {name=p3 lab=SW}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=GP}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=REQ}
C {devices/ipin.sym} -400 -130 0 0 {name=p6 lab=DRV_EN}
C {devices/ipin.sym} -400 -110 0 0 {name=p7 lab=SOFT}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=ZC}
C {devices/ipin.sym} -400 -70 0 0 {name=p9 lab=VL}
C {devices/iopin.sym} -400 -50 0 0 {name=p10 lab=IBIAS}
C {devices/opin.sym} -400 -30 0 0 {name=p11 lab=HS}
C {devices/opin.sym} -400 -10 0 0 {name=p12 lab=LS}
C {devices/opin.sym} -400 10 0 0 {name=p13 lab=ZEN}
C {devices/opin.sym} -400 30 0 0 {name=p14 lab=IDLE}
C {devices/iopin.sym} -400 50 0 0 {name=p15 lab=SD}
C {devices/iopin.sym} -400 70 0 0 {name=p16 lab=VIN_SENSE}
C {devices/iopin.sym} -400 90 0 0 {name=p17 lab=SW_SENSE}
T {SW is not used inside: the pair reads SW_SENSE at the array.} -400 120 0 0 0.2 0.2 {}
T {bias (2 uA in)} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR W=2 L=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sel=true lab=AVDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sel=true lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sel=true lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sel=true lab=AVDD}
T {W2 L8 x4: 2 uA diode, long L for mirror matching} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPN W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sel=true lab=AVDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sel=true lab=NB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sel=true lab=IBIAS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sel=true lab=AVDD}
T {0.5 uA to the NMOS diode, one finger of MPR} 350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR W=2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sel=true lab=NB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sel=true lab=AVSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sel=true lab=NB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sel=true lab=AVSS}
T {W2 L16 diode at 0.5 uA, area for matching} 650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA W=2 L=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sel=true lab=NA}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 sel=true lab=AVSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sel=true lab=NB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sel=true lab=AVSS}
T {1 uA to MA while sensing} 950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB W=2 L=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sel=true lab=NBB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 sel=true lab=AVSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sel=true lab=NB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sel=true lab=AVSS}
T {1 uA, always on: MB while sensing, else MA} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPK W=2 L=8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sel=true lab=AVDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 sel=true lab=PK}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 sel=true lab=IBIAS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sel=true lab=AVDD}
T {1 uA: returns MA bias to C_T} 1550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MSA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 120 0 0 {name=l25 sel=true lab=VC}
C {devices/lab_pin.sym} 920 180 0 0 {name=l26 sel=true lab=NA}
C {devices/lab_pin.sym} 880 150 0 0 {name=l27 sel=true lab=SENSE_EN}
C {devices/lab_pin.sym} 920 150 0 0 {name=l28 sel=true lab=AVSS}
T {on while sensing} 950 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29 sel=true lab=PG}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l30 sel=true lab=NBB}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l31 sel=true lab=SENSE_EN}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 sel=true lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MSK W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l33 sel=true lab=PK}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l34 sel=true lab=CT}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l35 sel=true lab=SENSE_B}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l36 sel=true lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MSI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l180 sel=true lab=VC}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l181 sel=true lab=NBB}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l182 sel=true lab=SENSE_B}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l183 sel=true lab=AVSS}
T {steers MNB to MA while not sensing} 1250 240 0 0 0.2 0.2 {}
T {sense pair: SD held at SW_SENSE} 0 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MA W=8 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l41 sel=true lab=SD}
C {devices/lab_pin.sym} 320 430 0 0 {name=l42 sel=true lab=VC}
C {devices/lab_pin.sym} 280 400 0 0 {name=l43 sel=true lab=VC}
C {devices/lab_pin.sym} 320 400 0 0 {name=l44 sel=true lab=VIN_SENSE}
T {W8 L4 x4: 0.72 mV sigma input offset with the mirrors (make sense-offset, 100 copies a corner)} 350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB W=8 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l45 sel=true lab=SW_SENSE}
C {devices/lab_pin.sym} 620 430 0 0 {name=l46 sel=true lab=PG}
C {devices/lab_pin.sym} 580 400 0 0 {name=l47 sel=true lab=VC}
C {devices/lab_pin.sym} 620 400 0 0 {name=l48 sel=true lab=VIN_SENSE}
T {matched to MA, common-centroid} 650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPASS W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l49 sel=true lab=SD}
C {devices/lab_pin.sym} 920 430 0 0 {name=l50 sel=true lab=CT}
C {devices/lab_pin.sym} 880 400 0 0 {name=l51 sel=true lab=PG}
C {devices/lab_pin.sym} 920 400 0 0 {name=l52 sel=true lab=VIN}
T {carries up to 200 uA} 950 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 400 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1450 370 0 0 {name=l53 sel=true lab=SD}
C {devices/lab_pin.sym} 1450 430 0 0 {name=l54 sel=true lab=AVSS}
T {wire-load estimate} 1480 390 0 0 0.2 0.2 {}
T {MA stays biased at 1 uA in every state, so VC is settled when sensing starts. While not sensing MB also conducts about 1 uA from the PG clamp into SW_SENSE, which the quiescent budget counts.} 0 480 0 0 0.2 0.2 {}
T {clamps while not sensing} 0 560 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1200 650 0 0 {name=x25 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 650 0 0 {name=l55 sel=true lab=GP}
C {devices/lab_pin.sym} 1240 650 0 0 {name=l56 sel=true lab=GP_LOW}
C {sky130_stdcells/and2_1.sym} 1500 650 0 0 {name=x26 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l57 sel=true lab=HS_I}
C {devices/lab_pin.sym} 1440 670 0 0 {name=l58 sel=true lab=GP_LOW}
C {devices/lab_pin.sym} 1560 650 0 0 {name=l59 sel=true lab=SENSE_EN}
C {sky130_stdcells/inv_1.sym} 1800 650 0 0 {name=x27 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 650 0 0 {name=l60 sel=true lab=SENSE_EN}
C {devices/lab_pin.sym} 1840 650 0 0 {name=l61 sel=true lab=SENSE_B}
T {Sensing starts only once GP is low, so SW has already risen and no charge from the SW step reaches C_T.} 1200 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MCP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 0 {name=l66 sel=true lab=AVDD}
C {devices/lab_pin.sym} 320 680 0 0 {name=l67 sel=true lab=PG}
C {devices/lab_pin.sym} 280 650 0 0 {name=l68 sel=true lab=SENSE_EN}
C {devices/lab_pin.sym} 320 650 0 0 {name=l69 sel=true lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MCS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 620 0 0 {name=l70 sel=true lab=VIN}
C {devices/lab_pin.sym} 620 680 0 0 {name=l71 sel=true lab=SD}
C {devices/lab_pin.sym} 580 650 0 0 {name=l72 sel=true lab=SENSE_EN}
C {devices/lab_pin.sym} 620 650 0 0 {name=l73 sel=true lab=VIN}
T {parks SD at VIN} 650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MRST W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 620 0 0 {name=l74 sel=true lab=CT}
C {devices/lab_pin.sym} 920 680 0 0 {name=l75 sel=true lab=AVSS}
C {devices/lab_pin.sym} 880 650 0 0 {name=l76 sel=true lab=HS_B}
C {devices/lab_pin.sym} 920 650 0 0 {name=l77 sel=true lab=AVSS}
T {W10: C_T empty in 5 ns} 950 640 0 0 0.2 0.2 {}
T {timing capacitor and threshold inverter} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CT1 model=cap_mim_m3_1 W=78.0 L=78.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l78 sel=true lab=CT}
C {devices/lab_pin.sym} 0 930 0 0 {name=l79 sel=true lab=AVSS}
T {C_T: Q_P 20 nC at tt} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MTP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 870 0 0 {name=l80 sel=true lab=AVDD}
C {devices/lab_pin.sym} 320 930 0 0 {name=l81 sel=true lab=TB}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 sel=true lab=CT}
C {devices/lab_pin.sym} 320 900 0 0 {name=l83 sel=true lab=AVDD}
T {threshold near 0.8 V} 350 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MTN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 0 {name=l84 sel=true lab=TB}
C {devices/lab_pin.sym} 620 930 0 0 {name=l85 sel=true lab=AVSS}
C {devices/lab_pin.sym} 580 900 0 0 {name=l86 sel=true lab=CT}
C {devices/lab_pin.sym} 620 900 0 0 {name=l87 sel=true lab=AVSS}
C {sky130_stdcells/inv_1.sym} 900 900 0 0 {name=x24 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 900 0 0 {name=l88 sel=true lab=TB}
C {devices/lab_pin.sym} 940 900 0 0 {name=l89 sel=true lab=TRIP}
T {cycle state: HS latch and ARMED latch} 0 1110 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 200 1200 0 0 {name=x1 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l90 sel=true lab=DRV_EN}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l91 sel=true lab=DRV_B}
C {sky130_stdcells/inv_1.sym} 500 1200 0 0 {name=x2 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l92 sel=true lab=SOFT}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l93 sel=true lab=SOFT_B}
C {sky130_stdcells/nor3_1.sym} 800 1200 0 0 {name=x3 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l94 sel=true lab=SOFT_B}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l95 sel=true lab=REQ}
C {devices/lab_pin.sym} 740 1240 0 0 {name=l158 sel=true lab=ARMED}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l96 sel=true lab=SOFT_END}
C {sky130_stdcells/a211o_1.sym} 1100 1200 0 0 {name=x4 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1020 1140 0 0 {name=l97 sel=true lab=ARMED}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l159 sel=true lab=TRIP}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l98 sel=true lab=DRV_B}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l99 sel=true lab=SOFT_END}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l100 sel=true lab=R_HS}
C {sky130_stdcells/nor2_1.sym} 1400 1200 0 0 {name=x5 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 1180 0 0 {name=l101 sel=true lab=R_HS}
C {devices/lab_pin.sym} 1340 1220 0 0 {name=l102 sel=true lab=HS_QB}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l103 sel=true lab=HS_I}
T {The trip ends HS only through ARMED. REQ falling with SOFT high ends HS only once ARMED is clear, so a hand-over HS cut short goes to IDLE, not back to LS.} 1550 1180 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 1400 0 0 {name=x6 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 1380 0 0 {name=l104 sel=true lab=S_HS}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l105 sel=true lab=HS_I}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l106 sel=true lab=HS_QB}
C {sky130_stdcells/nor2_1.sym} 500 1400 0 0 {name=x7 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1380 0 0 {name=l107 sel=true lab=HS_I}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l108 sel=true lab=ARMED}
C {devices/lab_pin.sym} 560 1400 0 0 {name=l109 sel=true lab=IDLE_I}
C {sky130_stdcells/nor3_1.sym} 800 1400 0 0 {name=x8 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l110 sel=true lab=BLANK_B}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l111 sel=true lab=VL}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l160 sel=true lab=TRIP}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l112 sel=true lab=LS_OK}
C {sky130_stdcells/or2_1.sym} 1100 1400 0 0 {name=x9 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 1380 0 0 {name=l113 sel=true lab=IDLE_I}
C {devices/lab_pin.sym} 1040 1420 0 0 {name=l114 sel=true lab=LS_OK}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l115 sel=true lab=COND}
C {sky130_stdcells/and3_1.sym} 1400 1400 0 0 {name=x10 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 1360 0 0 {name=l116 sel=true lab=REQ}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l117 sel=true lab=DRV_EN}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l118 sel=true lab=COND}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l119 sel=true lab=S_HS}
T {Hand-over from LS needs TRIP low, so it never meets the ARMED-and-TRIP reset of HS.} 1550 1380 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_1.sym} 200 1600 0 0 {name=x11 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 120 1540 0 0 {name=l120 sel=true lab=ZC}
C {devices/lab_pin.sym} 120 1580 0 0 {name=l121 sel=true lab=BLANK_DONE}
C {devices/lab_pin.sym} 120 1620 0 0 {name=l122 sel=true lab=DRV_B}
C {devices/lab_pin.sym} 120 1660 0 0 {name=l161 sel=true lab=CLR_ARM}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l123 sel=true lab=R_ARM}
C {sky130_stdcells/nor2_1.sym} 500 1600 0 0 {name=x12 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l124 sel=true lab=R_ARM}
C {devices/lab_pin.sym} 440 1620 0 0 {name=l125 sel=true lab=ARMED_B}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l126 sel=true lab=ARMED}
C {sky130_stdcells/nor2_1.sym} 800 1600 0 0 {name=x13 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 1580 0 0 {name=l162 sel=true lab=S_ARM}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l163 sel=true lab=ARMED}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l164 sel=true lab=ARMED_B}
C {sky130_stdcells/nor3_1.sym} 1100 1600 0 0 {name=x14 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1040 1560 0 0 {name=l127 sel=true lab=ARMED_B}
C {devices/lab_pin.sym} 1040 1600 0 0 {name=l128 sel=true lab=HS_I}
C {devices/lab_pin.sym} 1040 1640 0 0 {name=l165 sel=true lab=DRV_B}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l129 sel=true lab=LS_I}
C {sky130_stdcells/inv_1.sym} 1400 1600 0 0 {name=x19 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360 1600 0 0 {name=l130 sel=true lab=HS_I}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l131 sel=true lab=HS_B}
C {sky130_stdcells/and2_1.sym} 1700 1600 0 0 {name=x28 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1640 1580 0 0 {name=l166 sel=true lab=HS_I}
C {devices/lab_pin.sym} 1640 1620 0 0 {name=l167 sel=true lab=TRIP}
C {devices/lab_pin.sym} 1760 1600 0 0 {name=l168 sel=true lab=S_ARM}
C {sky130_stdcells/nor2_1.sym} 2000 1600 0 0 {name=x29 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 1580 0 0 {name=l169 sel=true lab=HS_B}
C {devices/lab_pin.sym} 1940 1620 0 0 {name=l170 sel=true lab=TRIP}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l171 sel=true lab=CLR_ARM}
T {Only the trip during HS sets ARMED. HS with TRIP still low clears it, so set and clear never overlap, and IDLE stays low through a hand-over. LS is held low while DRV_EN is low, so the reset race there cannot pulse it.} 0 1720 0 0 0.2 0.2 {}
T {10 ns blanking from the start of LS} 0 1860 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 100 1950 0 0 {name=x15 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 1950 0 0 {name=l132 sel=true lab=LS_I}
C {devices/lab_pin.sym} 140 1950 0 0 {name=l133 sel=true lab=LS_N}
C {sky130_fd_pr/res_high_po.sym} 400 1950 0 0 {name=RBL W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l134 sel=true lab=LS_N}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l135 sel=true lab=RC}
C {devices/lab_pin.sym} 380 1950 0 0 {name=l136 sel=true lab=AVSS}
T {70 kohm x 200 fF: 10 ns to threshold} 430 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1950 0 0 {name=CBL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 1920 0 0 {name=l137 sel=true lab=RC}
C {devices/lab_pin.sym} 650 1980 0 0 {name=l138 sel=true lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1950 0 0 {name=MRC W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1920 0 0 {name=l139 sel=true lab=AVDD}
C {devices/lab_pin.sym} 920 1980 0 0 {name=l140 sel=true lab=RC}
C {devices/lab_pin.sym} 880 1950 0 0 {name=l141 sel=true lab=LS_I}
C {devices/lab_pin.sym} 920 1950 0 0 {name=l142 sel=true lab=AVDD}
T {quick restore after LS} 950 1940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 1950 0 0 {name=x16 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 1950 0 0 {name=l143 sel=true lab=RC}
C {devices/lab_pin.sym} 1240 1950 0 0 {name=l144 sel=true lab=LS_DEL}
C {sky130_stdcells/nand2_1.sym} 1500 1950 0 0 {name=x17 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 1930 0 0 {name=l145 sel=true lab=LS_I}
C {devices/lab_pin.sym} 1440 1970 0 0 {name=l146 sel=true lab=LS_DEL}
C {devices/lab_pin.sym} 1560 1950 0 0 {name=l147 sel=true lab=BLANK_B}
C {sky130_stdcells/inv_1.sym} 1800 1950 0 0 {name=x18 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 1950 0 0 {name=l148 sel=true lab=BLANK_B}
C {devices/lab_pin.sym} 1840 1950 0 0 {name=l149 sel=true lab=BLANK_DONE}
T {outputs} 0 2160 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 100 2250 0 0 {name=x20 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 2250 0 0 {name=l150 sel=true lab=HS_I}
C {devices/lab_pin.sym} 140 2250 0 0 {name=l151 sel=true lab=HS}
C {sky130_stdcells/buf_2.sym} 400 2250 0 0 {name=x21 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2250 0 0 {name=l152 sel=true lab=LS_I}
C {devices/lab_pin.sym} 440 2250 0 0 {name=l153 sel=true lab=LS}
C {sky130_stdcells/inv_1.sym} 700 2250 0 0 {name=x22 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 2250 0 0 {name=l154 sel=true lab=IDLE_I}
C {devices/lab_pin.sym} 740 2250 0 0 {name=l155 sel=true lab=ZEN}
C {sky130_stdcells/buf_2.sym} 1000 2250 0 0 {name=x23 VGND=AVSS VNB=AVSS VPB=AVDD VPWR=AVDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 2250 0 0 {name=l156 sel=true lab=IDLE_I}
C {devices/lab_pin.sym} 1040 2250 0 0 {name=l157 sel=true lab=IDLE}
