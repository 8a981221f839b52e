v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider} -400 -300 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p0 lab=FB}
C {devices/ipin.sym} -400 -170 0 0 {name=p1 lab=SW}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=VREF}
C {devices/opin.sym} -400 -110 0 0 {name=p3 lab=REF}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=MID}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT0 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=FB}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=TOP1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=AVSS}
T {unit 25k, ratio trim hook} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RT1 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=TOP1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=TOP2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RT2 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=TOP2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=TOP3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RT3 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=TOP3}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=TOP4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l11 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RT4 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l12 lab=TOP4}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l13 lab=TOP5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RT5 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=TOP5}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=MID}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l17 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 600 220 0 0 {name=RB0 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 190 0 0 {name=l30 lab=MID}
C {devices/lab_pin.sym} 600 250 0 0 {name=l31 lab=BOT1}
C {devices/lab_pin.sym} 580 220 0 0 {name=l32 lab=AVSS}
T {unit 25k, 150k string: Thevenin 75k, Rth Cc 2 us} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=RB1 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 190 0 0 {name=l33 lab=BOT1}
C {devices/lab_pin.sym} 900 250 0 0 {name=l34 lab=BOT2}
C {devices/lab_pin.sym} 880 220 0 0 {name=l35 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RB2 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l36 lab=BOT2}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l37 lab=BOT3}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l38 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=RB3 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l39 lab=BOT3}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l40 lab=BOT4}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l41 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1800 220 0 0 {name=RB4 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l42 lab=BOT4}
C {devices/lab_pin.sym} 1800 250 0 0 {name=l43 lab=BOT5}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l44 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=RB5 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l45 lab=BOT5}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l46 lab=BOT6}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l47 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 2400 220 0 0 {name=RB6 W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 190 0 0 {name=l48 lab=BOT6}
C {devices/lab_pin.sym} 2400 250 0 0 {name=l49 lab=AVSS}
C {devices/lab_pin.sym} 2380 220 0 0 {name=l50 lab=AVSS}
T {ratio trim, 1.09k: +0.71% on the bottom string lowers Vout 0.36% to centre the spread over loads and corners} 2440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 440 0 0 {name=RR0 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l60 lab=SW}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l61 lab=INJ1}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l62 lab=AVSS}
T {Rr 150k, RrCr 8 us} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=RR1 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l63 lab=INJ1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l64 lab=INJ2}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l65 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1800 440 0 0 {name=RR2 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 410 0 0 {name=l66 lab=INJ2}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l67 lab=INJ3}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l68 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 2100 440 0 0 {name=RR3 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l69 lab=INJ3}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l70 lab=INJ4}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l71 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RR4 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l72 lab=INJ4}
C {devices/lab_pin.sym} 0 690 0 0 {name=l73 lab=INJ5}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 300 660 0 0 {name=RR5 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l75 lab=INJ5}
C {devices/lab_pin.sym} 300 690 0 0 {name=l76 lab=X}
C {devices/lab_pin.sym} 280 660 0 0 {name=l77 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 660 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=30 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 lab=X}
C {devices/lab_pin.sym} 600 690 0 0 {name=l79 lab=FB}
T {Cr 55 pF, ramp 25 mV} 640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 660 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 0 {name=l80 lab=MID}
C {devices/lab_pin.sym} 900 690 0 0 {name=l81 lab=X}
T {Cc 27 pF, bottom plate on X: wake-up settles with Rth Cc / 0.5, about 3 us} 940 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 660 0 0 {name=RF0 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l82 lab=VREF}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l83 lab=RF1}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l84 lab=AVSS}
T {200k, tau 2 us} 1240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 660 0 0 {name=RF1 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l85 lab=RF1}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l86 lab=RF2}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l87 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 1800 660 0 0 {name=RF2 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l88 lab=RF2}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l89 lab=RF3}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l90 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 2100 660 0 0 {name=RF3 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l91 lab=RF3}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l92 lab=RF4}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l93 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RF4 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l94 lab=RF4}
C {devices/lab_pin.sym} 0 910 0 0 {name=l95 lab=RF5}
C {devices/lab_pin.sym} -20 880 0 0 {name=l96 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 300 880 0 0 {name=RF5 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 850 0 0 {name=l97 lab=RF5}
C {devices/lab_pin.sym} 300 910 0 0 {name=l98 lab=RF6}
C {devices/lab_pin.sym} 280 880 0 0 {name=l99 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 600 880 0 0 {name=RF6 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 850 0 0 {name=l100 lab=RF6}
C {devices/lab_pin.sym} 600 910 0 0 {name=l101 lab=RF7}
C {devices/lab_pin.sym} 580 880 0 0 {name=l102 lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 900 880 0 0 {name=RF7 W=0.69 L=53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 850 0 0 {name=l103 lab=RF7}
C {devices/lab_pin.sym} 900 910 0 0 {name=l104 lab=REF}
C {devices/lab_pin.sym} 880 880 0 0 {name=l105 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 880 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l106 lab=REF}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l107 lab=AVSS}
T {11 pF, holds kickback} 1240 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 880 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l108 lab=MID}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l109 lab=AVSS}
T {wire-load estimate} 1540 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 880 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l110 lab=X}
C {devices/lab_pin.sym} 1800 910 0 0 {name=l111 lab=AVSS}
T {wire-load estimate} 1840 920 0 0 0.2 0.2 {}
