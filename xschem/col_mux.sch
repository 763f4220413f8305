v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=HOLD0}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=HOLD1}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=HOLD2}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=HOLD3}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=BUS}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=COL_EN0}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=COL_EN1}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=COL_EN2}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=COL_EN3}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=PRECH}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=VPRE}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=VSS}
T {COLUMN 0} -60 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=COL_EN0}
C {lab_pin.sym} 20 -210 2 0 {name=l3 lab=COL_EN0_B}
C {lab_pin.sym} 20 -240 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 2 0 {name=l5 lab=COL_EN0_B}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=COL_EN0}
C {lab_pin.sym} 20 -110 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -140 2 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l9 lab=HOLD0}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=COL_EN0_B}
C {lab_pin.sym} 20 30 2 0 {name=l11 lab=BUS}
C {lab_pin.sym} 20 0 2 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l13 lab=HOLD0}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=COL_EN0}
C {lab_pin.sym} 20 150 2 0 {name=l15 lab=BUS}
C {lab_pin.sym} 20 120 2 0 {name=l16 lab=VSS}
T {COLUMN 1} 340 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -240 0 0 {name=l18 lab=COL_EN1}
C {lab_pin.sym} 420 -210 2 0 {name=l19 lab=COL_EN1_B}
C {lab_pin.sym} 420 -240 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 2 0 {name=l21 lab=COL_EN1_B}
C {lab_pin.sym} 380 -140 0 0 {name=l22 lab=COL_EN1}
C {lab_pin.sym} 420 -110 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -140 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l25 lab=HOLD1}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=COL_EN1_B}
C {lab_pin.sym} 420 30 2 0 {name=l27 lab=BUS}
C {lab_pin.sym} 420 0 2 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 2 0 {name=l29 lab=HOLD1}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=COL_EN1}
C {lab_pin.sym} 420 150 2 0 {name=l31 lab=BUS}
C {lab_pin.sym} 420 120 2 0 {name=l32 lab=VSS}
T {COLUMN 2} 740 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -270 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -240 0 0 {name=l34 lab=COL_EN2}
C {lab_pin.sym} 820 -210 2 0 {name=l35 lab=COL_EN2_B}
C {lab_pin.sym} 820 -240 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 2 0 {name=l37 lab=COL_EN2_B}
C {lab_pin.sym} 780 -140 0 0 {name=l38 lab=COL_EN2}
C {lab_pin.sym} 820 -110 2 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -140 2 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l41 lab=HOLD2}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=COL_EN2_B}
C {lab_pin.sym} 820 30 2 0 {name=l43 lab=BUS}
C {lab_pin.sym} 820 0 2 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 120 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 2 0 {name=l45 lab=HOLD2}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=COL_EN2}
C {lab_pin.sym} 820 150 2 0 {name=l47 lab=BUS}
C {lab_pin.sym} 820 120 2 0 {name=l48 lab=VSS}
T {COLUMN 3} 1140 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -240 0 0 {name=l50 lab=COL_EN3}
C {lab_pin.sym} 1220 -210 2 0 {name=l51 lab=COL_EN3_B}
C {lab_pin.sym} 1220 -240 2 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 2 0 {name=l53 lab=COL_EN3_B}
C {lab_pin.sym} 1180 -140 0 0 {name=l54 lab=COL_EN3}
C {lab_pin.sym} 1220 -110 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -140 2 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l57 lab=HOLD3}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=COL_EN3_B}
C {lab_pin.sym} 1220 30 2 0 {name=l59 lab=BUS}
C {lab_pin.sym} 1220 0 2 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 90 2 0 {name=l61 lab=HOLD3}
C {lab_pin.sym} 1180 120 0 0 {name=l62 lab=COL_EN3}
C {lab_pin.sym} 1220 150 2 0 {name=l63 lab=BUS}
C {lab_pin.sym} 1220 120 2 0 {name=l64 lab=VSS}
T {PRECHARGE} 1540 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -270 2 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 -240 0 0 {name=l66 lab=PRECH}
C {lab_pin.sym} 1620 -210 2 0 {name=l67 lab=PRECH_B}
C {lab_pin.sym} 1620 -240 2 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -140 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -170 2 0 {name=l69 lab=PRECH_B}
C {lab_pin.sym} 1580 -140 0 0 {name=l70 lab=PRECH}
C {lab_pin.sym} 1620 -110 2 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -140 2 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l73 lab=VPRE}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=PRECH_B}
C {lab_pin.sym} 1620 30 2 0 {name=l75 lab=BUS}
C {lab_pin.sym} 1620 0 2 0 {name=l76 lab=VDD}
T {L = 1: BUS at the ceiling leaks into VPRE} 1670 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 120 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 90 2 0 {name=l77 lab=VPRE}
C {lab_pin.sym} 1580 120 0 0 {name=l78 lab=PRECH}
C {lab_pin.sym} 1620 150 2 0 {name=l79 lab=BUS}
C {lab_pin.sym} 1620 120 2 0 {name=l80 lab=VSS}
T {lvt for HOLD at ss, L = 1 against leakage from the ceiling} 70 0 0 0 0.2 0.2 {}
T {lvt: conducts up to 0.85 V at ss} 70 110 0 0 0.2 0.2 {}
T {BUS WIRING} 2000 -330 0 0 0.3 0.3 {}
C {capa.sym} 2050 0 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 2050 -30 2 0 {name=l81 lab=BUS}
C {lab_pin.sym} 2050 30 2 0 {name=l82 lab=VSS}
T {wire} 2100 -10 0 0 0.2 0.2 {}
