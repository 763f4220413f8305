v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=VBN}
C {opin.sym} -600 -370 0 0 {name=p2 lab=VCASN}
C {opin.sym} -600 -340 0 0 {name=p3 lab=VCASP}
C {opin.sym} -600 -310 0 0 {name=p4 lab=VBRST}
C {opin.sym} -600 -280 0 0 {name=p5 lab=VREF}
C {opin.sym} -600 -250 0 0 {name=p6 lab=VPRE}
C {opin.sym} -600 -220 0 0 {name=p7 lab=VZ}
C {opin.sym} -600 -190 0 0 {name=p8 lab=VG}
C {opin.sym} -600 -160 0 0 {name=p9 lab=VBSF}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VSS}
T {REFERENCE} -80 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -370 2 0 {name=l3 lab=NG}
C {lab_pin.sym} 20 -400 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -430 2 0 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 120 -370 2 0 {name=l7 lab=NG}
C {lab_pin.sym} 120 -400 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 320 -370 2 0 {name=l11 lab=PG}
C {lab_pin.sym} 320 -400 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 420 -370 2 0 {name=l15 lab=PG}
C {lab_pin.sym} 420 -400 2 0 {name=l16 lab=VDD}
T {diode, 2 units of 0.5 uA} 470 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MREF L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 2 0 {name=l17 lab=NG}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 20 -220 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -250 2 0 {name=l20 lab=VSS}
T {long L for low DIBL} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 2 0 {name=l21 lab=PG}
C {lab_pin.sym} 280 -250 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 320 -220 2 0 {name=l23 lab=RS}
C {lab_pin.sym} 320 -250 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 2 0 {name=l25 lab=PG}
C {lab_pin.sym} 380 -250 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 420 -220 2 0 {name=l27 lab=RS}
C {lab_pin.sym} 420 -250 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M7 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -280 2 0 {name=l29 lab=PG}
C {lab_pin.sym} 480 -250 0 0 {name=l30 lab=NG}
C {lab_pin.sym} 520 -220 2 0 {name=l31 lab=RS}
C {lab_pin.sym} 520 -250 2 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 2 0 {name=l33 lab=PG}
C {lab_pin.sym} 580 -250 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 620 -220 2 0 {name=l35 lab=RS}
C {lab_pin.sym} 620 -250 2 0 {name=l36 lab=VSS}
T {K = 4} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -130 0 0 {name=R1 W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -160 2 0 {name=l37 lab=RS}
C {lab_pin.sym} 320 -100 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 300 -130 0 0 {name=l39 lab=VSS}
T {IR about 0.09 V} 370 -140 0 0 0.2 0.2 {}
T {START-UP} -80 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M9 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l40 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 130 2 0 {name=l42 lab=PULL1}
C {lab_pin.sym} 20 100 2 0 {name=l43 lab=VDD}
T {weak pull-up, about 0.15 uA} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l44 lab=PULL1}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 20 230 2 0 {name=l46 lab=PULL2}
C {lab_pin.sym} 20 200 2 0 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l48 lab=PULL2}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 330 2 0 {name=l50 lab=PULL3}
C {lab_pin.sym} 20 300 2 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l52 lab=PULL3}
C {lab_pin.sym} -20 400 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 430 2 0 {name=l54 lab=KICK}
C {lab_pin.sym} 20 400 2 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRELEASE L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 2 0 {name=l56 lab=KICK}
C {lab_pin.sym} 280 400 0 0 {name=l57 lab=NG}
C {lab_pin.sym} 320 430 2 0 {name=l58 lab=VSS}
C {lab_pin.sym} 320 400 2 0 {name=l59 lab=VSS}
T {releases once NG is up} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MSTART L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 2 0 {name=l60 lab=PG}
C {lab_pin.sym} 280 250 0 0 {name=l61 lab=KICK}
C {lab_pin.sym} 320 280 2 0 {name=l62 lab=NG}
C {lab_pin.sym} 320 250 2 0 {name=l63 lab=VSS}
T {pulls PG down from zero current} 370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MSTARTG L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 2 0 {name=l461 lab=VG}
C {lab_pin.sym} 280 550 0 0 {name=l462 lab=KICK}
C {lab_pin.sym} 320 580 2 0 {name=l463 lab=VSS}
C {lab_pin.sym} 320 550 2 0 {name=l464 lab=VSS}
T {pulls VG off VDD, long L keeps its leakage off VG} 370 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MSTARTB L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 2 0 {name=l465 lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=l466 lab=KICK}
C {lab_pin.sym} 320 730 2 0 {name=l467 lab=VBRST}
C {lab_pin.sym} 320 700 2 0 {name=l468 lab=VSS}
T {follower lifts VBRST, whose 83 nA would take 5 us} 370 690 0 0 0.2 0.2 {}
T {DIVIDER 7/13 OF VDD} 900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 2 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1000 -370 2 0 {name=l65 lab=TAP1}
C {lab_pin.sym} 980 -400 0 0 {name=l66 lab=VSS}
T {13 equal units, 2.8 uA: VREF within 10 mV in 5 us} 1050 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -310 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -340 2 0 {name=l67 lab=TAP1}
C {lab_pin.sym} 1000 -280 2 0 {name=l68 lab=TAP2}
C {lab_pin.sym} 980 -310 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -220 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -250 2 0 {name=l70 lab=TAP2}
C {lab_pin.sym} 1000 -190 2 0 {name=l71 lab=TAP3}
C {lab_pin.sym} 980 -220 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -130 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -160 2 0 {name=l73 lab=TAP3}
C {lab_pin.sym} 1000 -100 2 0 {name=l74 lab=TAP4}
C {lab_pin.sym} 980 -130 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -40 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -70 2 0 {name=l76 lab=TAP4}
C {lab_pin.sym} 1000 -10 2 0 {name=l77 lab=TAP5}
C {lab_pin.sym} 980 -40 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 50 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 20 2 0 {name=l79 lab=TAP5}
C {lab_pin.sym} 1000 80 2 0 {name=l80 lab=DIV}
C {lab_pin.sym} 980 50 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 140 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 110 2 0 {name=l82 lab=DIV}
C {lab_pin.sym} 1000 170 2 0 {name=l83 lab=TAP7}
C {lab_pin.sym} 980 140 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 230 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 200 2 0 {name=l85 lab=TAP7}
C {lab_pin.sym} 1000 260 2 0 {name=l86 lab=TAP8}
C {lab_pin.sym} 980 230 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 320 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 290 2 0 {name=l88 lab=TAP8}
C {lab_pin.sym} 1000 350 2 0 {name=l89 lab=TAP9}
C {lab_pin.sym} 980 320 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 410 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 380 2 0 {name=l91 lab=TAP9}
C {lab_pin.sym} 1000 440 2 0 {name=l92 lab=TAP10}
C {lab_pin.sym} 980 410 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=R12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 2 0 {name=l94 lab=TAP10}
C {lab_pin.sym} 1000 530 2 0 {name=l95 lab=TAP11}
C {lab_pin.sym} 980 500 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 590 0 0 {name=R13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 560 2 0 {name=l97 lab=TAP11}
C {lab_pin.sym} 1000 620 2 0 {name=l98 lab=TAP12}
C {lab_pin.sym} 980 590 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 680 0 0 {name=R14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 650 2 0 {name=l100 lab=TAP12}
C {lab_pin.sym} 1000 710 2 0 {name=l101 lab=VSS}
C {lab_pin.sym} 980 680 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -430 2 0 {name=l103 lab=DIV}
C {lab_pin.sym} 1200 -370 2 0 {name=l104 lab=VREF}
C {lab_pin.sym} 1180 -400 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -310 2 0 {name=l106 lab=VREF}
C {lab_pin.sym} 1200 -250 2 0 {name=l107 lab=VSS}
T {1.8 pF} 1250 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=R16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 2 0 {name=l108 lab=DIV}
C {lab_pin.sym} 1400 -370 2 0 {name=l109 lab=VPRE}
C {lab_pin.sym} 1380 -400 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -280 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -310 2 0 {name=l111 lab=VPRE}
C {lab_pin.sym} 1400 -250 2 0 {name=l112 lab=VSS}
T {own filter keeps bus charge off VREF} 1450 -290 0 0 0.2 0.2 {}
T {VBN} 1700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M13 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 2 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=PG}
C {lab_pin.sym} 1820 -370 2 0 {name=l115 lab=VBN_RAW}
C {lab_pin.sym} 1820 -400 2 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=M14 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -430 2 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1880 -400 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 1920 -370 2 0 {name=l119 lab=VBN_RAW}
C {lab_pin.sym} 1920 -400 2 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M15 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 2 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l122 lab=PG}
C {lab_pin.sym} 2020 -370 2 0 {name=l123 lab=VBN_RAW}
C {lab_pin.sym} 2020 -400 2 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=M16 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -430 2 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2080 -400 0 0 {name=l126 lab=PG}
C {lab_pin.sym} 2120 -370 2 0 {name=l127 lab=VBN_RAW}
C {lab_pin.sym} 2120 -400 2 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M17 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -430 2 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 2220 -370 2 0 {name=l131 lab=VBN_RAW}
C {lab_pin.sym} 2220 -400 2 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -400 0 0 {name=M18 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -430 2 0 {name=l133 lab=VDD}
C {lab_pin.sym} 2280 -400 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 2320 -370 2 0 {name=l135 lab=VBN_RAW}
C {lab_pin.sym} 2320 -400 2 0 {name=l136 lab=VDD}
T {3 uA} 2370 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M19 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 2 0 {name=l137 lab=VBN_RAW}
C {lab_pin.sym} 1780 -250 0 0 {name=l138 lab=VBN_RAW}
C {lab_pin.sym} 1820 -220 2 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 -250 2 0 {name=l140 lab=VSS}
T {preamp load size} 1870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 -130 0 0 {name=R17 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -160 2 0 {name=l141 lab=VBN_RAW}
C {lab_pin.sym} 1820 -100 2 0 {name=l142 lab=VBN}
C {lab_pin.sym} 1800 -130 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -10 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -40 2 0 {name=l144 lab=VBN}
C {lab_pin.sym} 1820 20 2 0 {name=l145 lab=VSS}
T {VCASN} 2500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=M20 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -430 2 0 {name=l146 lab=VDD}
C {lab_pin.sym} 2580 -400 0 0 {name=l147 lab=PG}
C {lab_pin.sym} 2620 -370 2 0 {name=l148 lab=VCASN_RAW}
C {lab_pin.sym} 2620 -400 2 0 {name=l149 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=M21 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -430 2 0 {name=l150 lab=VDD}
C {lab_pin.sym} 2680 -400 0 0 {name=l151 lab=PG}
C {lab_pin.sym} 2720 -370 2 0 {name=l152 lab=VCASN_RAW}
C {lab_pin.sym} 2720 -400 2 0 {name=l153 lab=VDD}
T {1 uA} 2770 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -250 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -280 2 0 {name=l154 lab=VCASN_RAW}
C {lab_pin.sym} 2580 -250 0 0 {name=l155 lab=VCASN_RAW}
C {lab_pin.sym} 2620 -220 2 0 {name=l156 lab=VCASN_SRC}
C {lab_pin.sym} 2620 -250 2 0 {name=l157 lab=VSS}
T {cascode size at a third of its current} 2670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2620 -130 0 0 {name=R18 W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -160 2 0 {name=l158 lab=VCASN_SRC}
C {lab_pin.sym} 2620 -100 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2600 -130 0 0 {name=l160 lab=VSS}
T {sets the load VDS} 2670 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -400 0 0 {name=R19 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -430 2 0 {name=l161 lab=VCASN_RAW}
C {lab_pin.sym} 2820 -370 2 0 {name=l162 lab=VCASN}
C {lab_pin.sym} 2800 -400 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -280 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2820 -310 2 0 {name=l164 lab=VCASN}
C {lab_pin.sym} 2820 -250 2 0 {name=l165 lab=VSS}
T {VCASP REPLICA} 3100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 -400 0 0 {name=R20 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3220 -430 2 0 {name=l166 lab=VDD}
C {lab_pin.sym} 3220 -370 2 0 {name=l167 lab=VCASP_SRC}
C {lab_pin.sym} 3200 -400 0 0 {name=l168 lab=VSS}
T {input VSD, 0.24 V at tt} 3270 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -250 0 0 {name=M23 L=2 W=1.333 nf=1 mult=1 ad=0.3866 pd=3.246 as=0.3866 ps=3.246 nrd=0.2176 nrs=0.2176 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -280 2 0 {name=l169 lab=VCASP_SRC}
C {lab_pin.sym} 3180 -250 0 0 {name=l170 lab=VCASP_RAW}
C {lab_pin.sym} 3220 -220 2 0 {name=l171 lab=VCASP_RAW}
C {lab_pin.sym} 3220 -250 2 0 {name=l172 lab=VDD}
T {M2 replica, W/3 at 1 uA} 3270 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=M24 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 2 0 {name=l173 lab=VCASP_RAW}
C {lab_pin.sym} 3180 -100 0 0 {name=l174 lab=NG}
C {lab_pin.sym} 3220 -70 2 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3220 -100 2 0 {name=l176 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3420 -400 0 0 {name=R21 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 -430 2 0 {name=l177 lab=VCASP_RAW}
C {lab_pin.sym} 3420 -370 2 0 {name=l178 lab=VCASP}
C {lab_pin.sym} 3400 -400 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -280 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 -310 2 0 {name=l180 lab=VCASP}
C {lab_pin.sym} 3420 -250 2 0 {name=l181 lab=VDD}
T {on VDD, follows the supply} 3470 -290 0 0 0.2 0.2 {}
T {VBSF} 3700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=M25 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -430 2 0 {name=l182 lab=VDD}
C {lab_pin.sym} 3780 -400 0 0 {name=l183 lab=PG}
C {lab_pin.sym} 3820 -370 2 0 {name=l184 lab=VBSF_RAW}
C {lab_pin.sym} 3820 -400 2 0 {name=l185 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -400 0 0 {name=M26 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 -430 2 0 {name=l186 lab=VDD}
C {lab_pin.sym} 3880 -400 0 0 {name=l187 lab=PG}
C {lab_pin.sym} 3920 -370 2 0 {name=l188 lab=VBSF_RAW}
C {lab_pin.sym} 3920 -400 2 0 {name=l189 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -400 0 0 {name=M27 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -430 2 0 {name=l190 lab=VDD}
C {lab_pin.sym} 3980 -400 0 0 {name=l191 lab=PG}
C {lab_pin.sym} 4020 -370 2 0 {name=l192 lab=VBSF_RAW}
C {lab_pin.sym} 4020 -400 2 0 {name=l193 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -400 0 0 {name=M28 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 -430 2 0 {name=l194 lab=VDD}
C {lab_pin.sym} 4080 -400 0 0 {name=l195 lab=PG}
C {lab_pin.sym} 4120 -370 2 0 {name=l196 lab=VBSF_RAW}
C {lab_pin.sym} 4120 -400 2 0 {name=l197 lab=VDD}
T {2 uA, 1:24 to the pad sink} 4170 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -250 0 0 {name=M29 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -280 2 0 {name=l198 lab=VBSF_RAW}
C {lab_pin.sym} 3780 -250 0 0 {name=l199 lab=VBSF_RAW}
C {lab_pin.sym} 3820 -220 2 0 {name=l200 lab=VSS}
C {lab_pin.sym} 3820 -250 2 0 {name=l201 lab=VSS}
T {2 uA, stiff against sink Cgd kick} 3870 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3820 -130 0 0 {name=R22 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3820 -160 2 0 {name=l202 lab=VBSF_RAW}
C {lab_pin.sym} 3820 -100 2 0 {name=l203 lab=VBSF}
C {lab_pin.sym} 3800 -130 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3820 -10 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3820 -40 2 0 {name=l205 lab=VBSF}
C {lab_pin.sym} 3820 20 2 0 {name=l206 lab=VSS}
T {VBRST} 4500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -400 0 0 {name=M30 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -430 2 0 {name=l207 lab=VDD}
C {lab_pin.sym} 4580 -400 0 0 {name=l208 lab=PG}
C {lab_pin.sym} 4620 -370 2 0 {name=l209 lab=STACK1}
C {lab_pin.sym} 4620 -400 2 0 {name=l210 lab=VDD}
T {six units in series, 83 nA} 4670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -300 0 0 {name=M31 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -330 2 0 {name=l211 lab=STACK1}
C {lab_pin.sym} 4580 -300 0 0 {name=l212 lab=PG}
C {lab_pin.sym} 4620 -270 2 0 {name=l213 lab=STACK2}
C {lab_pin.sym} 4620 -300 2 0 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -200 0 0 {name=M32 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -230 2 0 {name=l215 lab=STACK2}
C {lab_pin.sym} 4580 -200 0 0 {name=l216 lab=PG}
C {lab_pin.sym} 4620 -170 2 0 {name=l217 lab=STACK3}
C {lab_pin.sym} 4620 -200 2 0 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -100 0 0 {name=M33 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -130 2 0 {name=l219 lab=STACK3}
C {lab_pin.sym} 4580 -100 0 0 {name=l220 lab=PG}
C {lab_pin.sym} 4620 -70 2 0 {name=l221 lab=STACK4}
C {lab_pin.sym} 4620 -100 2 0 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 0 0 0 {name=M34 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -30 2 0 {name=l223 lab=STACK4}
C {lab_pin.sym} 4580 0 0 0 {name=l224 lab=PG}
C {lab_pin.sym} 4620 30 2 0 {name=l225 lab=STACK5}
C {lab_pin.sym} 4620 0 2 0 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 100 0 0 {name=M35 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 70 2 0 {name=l227 lab=STACK5}
C {lab_pin.sym} 4580 100 0 0 {name=l228 lab=PG}
C {lab_pin.sym} 4620 130 2 0 {name=l229 lab=VBRST}
C {lab_pin.sym} 4620 100 2 0 {name=l230 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -400 0 0 {name=M36 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -430 2 0 {name=l231 lab=VBRST}
C {lab_pin.sym} 4880 -400 0 0 {name=l232 lab=VBRST}
C {lab_pin.sym} 4920 -370 2 0 {name=l233 lab=VSS}
C {lab_pin.sym} 4920 -400 2 0 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -400 0 0 {name=M37 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -430 2 0 {name=l235 lab=VBRST}
C {lab_pin.sym} 4980 -400 0 0 {name=l236 lab=VBRST}
C {lab_pin.sym} 5020 -370 2 0 {name=l237 lab=VSS}
C {lab_pin.sym} 5020 -400 2 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -400 0 0 {name=M38 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -430 2 0 {name=l239 lab=VBRST}
C {lab_pin.sym} 5080 -400 0 0 {name=l240 lab=VBRST}
C {lab_pin.sym} 5120 -370 2 0 {name=l241 lab=VSS}
C {lab_pin.sym} 5120 -400 2 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -400 0 0 {name=M39 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -430 2 0 {name=l243 lab=VBRST}
C {lab_pin.sym} 5180 -400 0 0 {name=l244 lab=VBRST}
C {lab_pin.sym} 5220 -370 2 0 {name=l245 lab=VSS}
C {lab_pin.sym} 5220 -400 2 0 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -400 0 0 {name=M40 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -430 2 0 {name=l247 lab=VBRST}
C {lab_pin.sym} 5280 -400 0 0 {name=l248 lab=VBRST}
C {lab_pin.sym} 5320 -370 2 0 {name=l249 lab=VSS}
C {lab_pin.sym} 5320 -400 2 0 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -400 0 0 {name=M41 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -430 2 0 {name=l251 lab=VBRST}
C {lab_pin.sym} 5380 -400 0 0 {name=l252 lab=VBRST}
C {lab_pin.sym} 5420 -370 2 0 {name=l253 lab=VSS}
C {lab_pin.sym} 5420 -400 2 0 {name=l254 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -400 0 0 {name=M42 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -430 2 0 {name=l255 lab=VBRST}
C {lab_pin.sym} 5480 -400 0 0 {name=l256 lab=VBRST}
C {lab_pin.sym} 5520 -370 2 0 {name=l257 lab=VSS}
C {lab_pin.sym} 5520 -400 2 0 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -400 0 0 {name=M43 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -430 2 0 {name=l259 lab=VBRST}
C {lab_pin.sym} 5580 -400 0 0 {name=l260 lab=VBRST}
C {lab_pin.sym} 5620 -370 2 0 {name=l261 lab=VSS}
C {lab_pin.sym} 5620 -400 2 0 {name=l262 lab=VSS}
T {eight tail units, 10 nA each} 5670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4920 -250 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4920 -280 2 0 {name=l263 lab=VBRST}
C {lab_pin.sym} 4920 -220 2 0 {name=l264 lab=VSS}
T {VZ REPLICA} 4500 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 400 0 0 {name=M44 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 370 2 0 {name=l265 lab=VDD}
C {lab_pin.sym} 4580 400 0 0 {name=l266 lab=VREF}
C {lab_pin.sym} 4620 430 2 0 {name=l267 lab=VZ}
C {lab_pin.sym} 4620 400 2 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 400 0 0 {name=M45 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 370 2 0 {name=l269 lab=VDD}
C {lab_pin.sym} 4680 400 0 0 {name=l270 lab=VREF}
C {lab_pin.sym} 4720 430 2 0 {name=l271 lab=VZ}
C {lab_pin.sym} 4720 400 2 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=M46 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 2 0 {name=l273 lab=VDD}
C {lab_pin.sym} 4780 400 0 0 {name=l274 lab=VREF}
C {lab_pin.sym} 4820 430 2 0 {name=l275 lab=VZ}
C {lab_pin.sym} 4820 400 2 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 400 0 0 {name=M47 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 370 2 0 {name=l277 lab=VDD}
C {lab_pin.sym} 4880 400 0 0 {name=l278 lab=VREF}
C {lab_pin.sym} 4920 430 2 0 {name=l279 lab=VZ}
C {lab_pin.sym} 4920 400 2 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=M48 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 370 2 0 {name=l281 lab=VDD}
C {lab_pin.sym} 4980 400 0 0 {name=l282 lab=VREF}
C {lab_pin.sym} 5020 430 2 0 {name=l283 lab=VZ}
C {lab_pin.sym} 5020 400 2 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 400 0 0 {name=M49 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 370 2 0 {name=l285 lab=VDD}
C {lab_pin.sym} 5080 400 0 0 {name=l286 lab=VREF}
C {lab_pin.sym} 5120 430 2 0 {name=l287 lab=VZ}
C {lab_pin.sym} 5120 400 2 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 400 0 0 {name=M50 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 370 2 0 {name=l289 lab=VDD}
C {lab_pin.sym} 5180 400 0 0 {name=l290 lab=VREF}
C {lab_pin.sym} 5220 430 2 0 {name=l291 lab=VZ}
C {lab_pin.sym} 5220 400 2 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 400 0 0 {name=M51 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 370 2 0 {name=l293 lab=VDD}
C {lab_pin.sym} 5280 400 0 0 {name=l294 lab=VREF}
C {lab_pin.sym} 5320 430 2 0 {name=l295 lab=VZ}
C {lab_pin.sym} 5320 400 2 0 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=M52 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 2 0 {name=l297 lab=VDD}
C {lab_pin.sym} 5380 400 0 0 {name=l298 lab=VREF}
C {lab_pin.sym} 5420 430 2 0 {name=l299 lab=VZ}
C {lab_pin.sym} 5420 400 2 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5500 400 0 0 {name=M53 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 370 2 0 {name=l301 lab=VDD}
C {lab_pin.sym} 5480 400 0 0 {name=l302 lab=VREF}
C {lab_pin.sym} 5520 430 2 0 {name=l303 lab=VZ}
C {lab_pin.sym} 5520 400 2 0 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 400 0 0 {name=M54 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 370 2 0 {name=l305 lab=VDD}
C {lab_pin.sym} 5580 400 0 0 {name=l306 lab=VREF}
C {lab_pin.sym} 5620 430 2 0 {name=l307 lab=VZ}
C {lab_pin.sym} 5620 400 2 0 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5700 400 0 0 {name=M55 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 370 2 0 {name=l309 lab=VDD}
C {lab_pin.sym} 5680 400 0 0 {name=l310 lab=VREF}
C {lab_pin.sym} 5720 430 2 0 {name=l311 lab=VZ}
C {lab_pin.sym} 5720 400 2 0 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 400 0 0 {name=M56 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 370 2 0 {name=l313 lab=VDD}
C {lab_pin.sym} 5780 400 0 0 {name=l314 lab=VREF}
C {lab_pin.sym} 5820 430 2 0 {name=l315 lab=VZ}
C {lab_pin.sym} 5820 400 2 0 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5900 400 0 0 {name=M57 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 370 2 0 {name=l317 lab=VDD}
C {lab_pin.sym} 5880 400 0 0 {name=l318 lab=VREF}
C {lab_pin.sym} 5920 430 2 0 {name=l319 lab=VZ}
C {lab_pin.sym} 5920 400 2 0 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=M58 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 370 2 0 {name=l321 lab=VDD}
C {lab_pin.sym} 5980 400 0 0 {name=l322 lab=VREF}
C {lab_pin.sym} 6020 430 2 0 {name=l323 lab=VZ}
C {lab_pin.sym} 6020 400 2 0 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6100 400 0 0 {name=M59 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 370 2 0 {name=l325 lab=VDD}
C {lab_pin.sym} 6080 400 0 0 {name=l326 lab=VREF}
C {lab_pin.sym} 6120 430 2 0 {name=l327 lab=VZ}
C {lab_pin.sym} 6120 400 2 0 {name=l328 lab=VSS}
T {16 MB units at 5 nA each} 6170 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 550 0 0 {name=M60 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 520 2 0 {name=l329 lab=VZ}
C {lab_pin.sym} 4580 550 0 0 {name=l330 lab=VBRST}
C {lab_pin.sym} 4620 580 2 0 {name=l331 lab=VSS}
C {lab_pin.sym} 4620 550 2 0 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 550 0 0 {name=M61 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 520 2 0 {name=l333 lab=VZ}
C {lab_pin.sym} 4680 550 0 0 {name=l334 lab=VBRST}
C {lab_pin.sym} 4720 580 2 0 {name=l335 lab=VSS}
C {lab_pin.sym} 4720 550 2 0 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 550 0 0 {name=M62 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 520 2 0 {name=l337 lab=VZ}
C {lab_pin.sym} 4780 550 0 0 {name=l338 lab=VBRST}
C {lab_pin.sym} 4820 580 2 0 {name=l339 lab=VSS}
C {lab_pin.sym} 4820 550 2 0 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 550 0 0 {name=M63 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 520 2 0 {name=l341 lab=VZ}
C {lab_pin.sym} 4880 550 0 0 {name=l342 lab=VBRST}
C {lab_pin.sym} 4920 580 2 0 {name=l343 lab=VSS}
C {lab_pin.sym} 4920 550 2 0 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 550 0 0 {name=M64 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 520 2 0 {name=l345 lab=VZ}
C {lab_pin.sym} 4980 550 0 0 {name=l346 lab=VBRST}
C {lab_pin.sym} 5020 580 2 0 {name=l347 lab=VSS}
C {lab_pin.sym} 5020 550 2 0 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 550 0 0 {name=M65 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 520 2 0 {name=l349 lab=VZ}
C {lab_pin.sym} 5080 550 0 0 {name=l350 lab=VBRST}
C {lab_pin.sym} 5120 580 2 0 {name=l351 lab=VSS}
C {lab_pin.sym} 5120 550 2 0 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 550 0 0 {name=M66 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 520 2 0 {name=l353 lab=VZ}
C {lab_pin.sym} 5180 550 0 0 {name=l354 lab=VBRST}
C {lab_pin.sym} 5220 580 2 0 {name=l355 lab=VSS}
C {lab_pin.sym} 5220 550 2 0 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 550 0 0 {name=M67 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 520 2 0 {name=l357 lab=VZ}
C {lab_pin.sym} 5280 550 0 0 {name=l358 lab=VBRST}
C {lab_pin.sym} 5320 580 2 0 {name=l359 lab=VSS}
C {lab_pin.sym} 5320 550 2 0 {name=l360 lab=VSS}
T {80 nA} 5370 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 550 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 520 2 0 {name=l361 lab=VZ}
C {lab_pin.sym} 5500 580 2 0 {name=l362 lab=VSS}
T {holds VZ through the preset} 5550 540 0 0 0.2 0.2 {}
T {VG REPLICA} 4500 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 850 0 0 {name=M68 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 820 2 0 {name=l363 lab=VDD}
C {lab_pin.sym} 4580 850 0 0 {name=l364 lab=VG}
C {lab_pin.sym} 4620 880 2 0 {name=l365 lab=VG}
C {lab_pin.sym} 4620 850 2 0 {name=l366 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4700 850 0 0 {name=M69 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 820 2 0 {name=l367 lab=VDD}
C {lab_pin.sym} 4680 850 0 0 {name=l368 lab=VG}
C {lab_pin.sym} 4720 880 2 0 {name=l369 lab=VG}
C {lab_pin.sym} 4720 850 2 0 {name=l370 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 850 0 0 {name=M70 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 820 2 0 {name=l371 lab=VDD}
C {lab_pin.sym} 4780 850 0 0 {name=l372 lab=VG}
C {lab_pin.sym} 4820 880 2 0 {name=l373 lab=VG}
C {lab_pin.sym} 4820 850 2 0 {name=l374 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4900 850 0 0 {name=M71 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 820 2 0 {name=l375 lab=VDD}
C {lab_pin.sym} 4880 850 0 0 {name=l376 lab=VG}
C {lab_pin.sym} 4920 880 2 0 {name=l377 lab=VG}
C {lab_pin.sym} 4920 850 2 0 {name=l378 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5000 850 0 0 {name=M72 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 820 2 0 {name=l379 lab=VDD}
C {lab_pin.sym} 4980 850 0 0 {name=l380 lab=VG}
C {lab_pin.sym} 5020 880 2 0 {name=l381 lab=VG}
C {lab_pin.sym} 5020 850 2 0 {name=l382 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 850 0 0 {name=M73 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 820 2 0 {name=l383 lab=VDD}
C {lab_pin.sym} 5080 850 0 0 {name=l384 lab=VG}
C {lab_pin.sym} 5120 880 2 0 {name=l385 lab=VG}
C {lab_pin.sym} 5120 850 2 0 {name=l386 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 850 0 0 {name=M74 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 820 2 0 {name=l387 lab=VDD}
C {lab_pin.sym} 5180 850 0 0 {name=l388 lab=VG}
C {lab_pin.sym} 5220 880 2 0 {name=l389 lab=VG}
C {lab_pin.sym} 5220 850 2 0 {name=l390 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5300 850 0 0 {name=M75 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 820 2 0 {name=l391 lab=VDD}
C {lab_pin.sym} 5280 850 0 0 {name=l392 lab=VG}
C {lab_pin.sym} 5320 880 2 0 {name=l393 lab=VG}
C {lab_pin.sym} 5320 850 2 0 {name=l394 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 850 0 0 {name=M76 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 820 2 0 {name=l395 lab=VDD}
C {lab_pin.sym} 5380 850 0 0 {name=l396 lab=VG}
C {lab_pin.sym} 5420 880 2 0 {name=l397 lab=VG}
C {lab_pin.sym} 5420 850 2 0 {name=l398 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5500 850 0 0 {name=M77 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 820 2 0 {name=l399 lab=VDD}
C {lab_pin.sym} 5480 850 0 0 {name=l400 lab=VG}
C {lab_pin.sym} 5520 880 2 0 {name=l401 lab=VG}
C {lab_pin.sym} 5520 850 2 0 {name=l402 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 850 0 0 {name=M78 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 820 2 0 {name=l403 lab=VDD}
C {lab_pin.sym} 5580 850 0 0 {name=l404 lab=VG}
C {lab_pin.sym} 5620 880 2 0 {name=l405 lab=VG}
C {lab_pin.sym} 5620 850 2 0 {name=l406 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5700 850 0 0 {name=M79 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 820 2 0 {name=l407 lab=VDD}
C {lab_pin.sym} 5680 850 0 0 {name=l408 lab=VG}
C {lab_pin.sym} 5720 880 2 0 {name=l409 lab=VG}
C {lab_pin.sym} 5720 850 2 0 {name=l410 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5800 850 0 0 {name=M80 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 820 2 0 {name=l411 lab=VDD}
C {lab_pin.sym} 5780 850 0 0 {name=l412 lab=VG}
C {lab_pin.sym} 5820 880 2 0 {name=l413 lab=VG}
C {lab_pin.sym} 5820 850 2 0 {name=l414 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5900 850 0 0 {name=M81 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5920 820 2 0 {name=l415 lab=VDD}
C {lab_pin.sym} 5880 850 0 0 {name=l416 lab=VG}
C {lab_pin.sym} 5920 880 2 0 {name=l417 lab=VG}
C {lab_pin.sym} 5920 850 2 0 {name=l418 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6000 850 0 0 {name=M82 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 820 2 0 {name=l419 lab=VDD}
C {lab_pin.sym} 5980 850 0 0 {name=l420 lab=VG}
C {lab_pin.sym} 6020 880 2 0 {name=l421 lab=VG}
C {lab_pin.sym} 6020 850 2 0 {name=l422 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6100 850 0 0 {name=M83 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 820 2 0 {name=l423 lab=VDD}
C {lab_pin.sym} 6080 850 0 0 {name=l424 lab=VG}
C {lab_pin.sym} 6120 880 2 0 {name=l425 lab=VG}
C {lab_pin.sym} 6120 850 2 0 {name=l426 lab=VDD}
T {16 M7 units at 5 nA each} 6170 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1000 0 0 {name=M84 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 970 2 0 {name=l427 lab=VG}
C {lab_pin.sym} 4580 1000 0 0 {name=l428 lab=VBRST}
C {lab_pin.sym} 4620 1030 2 0 {name=l429 lab=VSS}
C {lab_pin.sym} 4620 1000 2 0 {name=l430 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1000 0 0 {name=M85 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 970 2 0 {name=l431 lab=VG}
C {lab_pin.sym} 4680 1000 0 0 {name=l432 lab=VBRST}
C {lab_pin.sym} 4720 1030 2 0 {name=l433 lab=VSS}
C {lab_pin.sym} 4720 1000 2 0 {name=l434 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=M86 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 970 2 0 {name=l435 lab=VG}
C {lab_pin.sym} 4780 1000 0 0 {name=l436 lab=VBRST}
C {lab_pin.sym} 4820 1030 2 0 {name=l437 lab=VSS}
C {lab_pin.sym} 4820 1000 2 0 {name=l438 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1000 0 0 {name=M87 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 970 2 0 {name=l439 lab=VG}
C {lab_pin.sym} 4880 1000 0 0 {name=l440 lab=VBRST}
C {lab_pin.sym} 4920 1030 2 0 {name=l441 lab=VSS}
C {lab_pin.sym} 4920 1000 2 0 {name=l442 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1000 0 0 {name=M88 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 970 2 0 {name=l443 lab=VG}
C {lab_pin.sym} 4980 1000 0 0 {name=l444 lab=VBRST}
C {lab_pin.sym} 5020 1030 2 0 {name=l445 lab=VSS}
C {lab_pin.sym} 5020 1000 2 0 {name=l446 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1000 0 0 {name=M89 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 970 2 0 {name=l447 lab=VG}
C {lab_pin.sym} 5080 1000 0 0 {name=l448 lab=VBRST}
C {lab_pin.sym} 5120 1030 2 0 {name=l449 lab=VSS}
C {lab_pin.sym} 5120 1000 2 0 {name=l450 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1000 0 0 {name=M90 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 970 2 0 {name=l451 lab=VG}
C {lab_pin.sym} 5180 1000 0 0 {name=l452 lab=VBRST}
C {lab_pin.sym} 5220 1030 2 0 {name=l453 lab=VSS}
C {lab_pin.sym} 5220 1000 2 0 {name=l454 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5300 1000 0 0 {name=M91 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 970 2 0 {name=l455 lab=VG}
C {lab_pin.sym} 5280 1000 0 0 {name=l456 lab=VBRST}
C {lab_pin.sym} 5320 1030 2 0 {name=l457 lab=VSS}
C {lab_pin.sym} 5320 1000 2 0 {name=l458 lab=VSS}
T {80 nA} 5370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 1000 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 970 2 0 {name=l459 lab=VG}
C {lab_pin.sym} 5500 1030 2 0 {name=l460 lab=VDD}
T {holds VG through the preset} 5550 990 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 1190 0 0 0.3 0.3 {}
C {capa.sym} 0 1300 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 0 1270 0 0 {name=lw1p lab=PG}
C {lab_pin.sym} 0 1330 0 0 {name=lw1m lab=VSS}
T {wire to the mirrors} 20 1290 0 0 0.2 0.2 {}
C {capa.sym} 160 1300 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 160 1270 0 0 {name=lw2p lab=NG}
C {lab_pin.sym} 160 1330 0 0 {name=lw2m lab=VSS}
T {wire to the mirrors} 180 1290 0 0 0.2 0.2 {}
C {capa.sym} 320 1300 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 320 1270 0 0 {name=lw3p lab=DIV}
C {lab_pin.sym} 320 1330 0 0 {name=lw3m lab=VSS}
T {wire} 340 1290 0 0 0.2 0.2 {}
