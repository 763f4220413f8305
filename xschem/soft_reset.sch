v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=VREF}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=VBRST}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=VZ}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=VG}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=RST}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=PRESET}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=VSS}
T {TAIL AND CASCODE} -20 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MT1 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lt1 lab=T}
C {lab_pin.sym} -20 -300 0 0 {name=lt2 lab=VBRST}
C {lab_pin.sym} 20 -270 0 0 {name=lt3 lab=TMID}
C {lab_pin.sym} 20 -300 0 0 {name=lt4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MT2 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=lt5 lab=T}
C {lab_pin.sym} -320 -300 0 0 {name=lt6 lab=VBRST}
C {lab_pin.sym} -280 -270 0 0 {name=lt7 lab=TMID}
C {lab_pin.sym} -280 -300 0 0 {name=lt8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MT3 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=lt9 lab=TMID}
C {lab_pin.sym} -20 -450 0 0 {name=lt10 lab=VBRST}
C {lab_pin.sym} 20 -420 0 0 {name=lt11 lab=VSS}
C {lab_pin.sym} 20 -450 0 0 {name=lt12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -450 0 0 {name=MT4 L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 0 {name=lt13 lab=TMID}
C {lab_pin.sym} -320 -450 0 0 {name=lt14 lab=VBRST}
C {lab_pin.sym} -280 -420 0 0 {name=lt15 lab=VSS}
C {lab_pin.sym} -280 -450 0 0 {name=lt16 lab=VSS}
T {long L: 10 nA, always on} 60 -310 0 0 0.2 0.2 {}
T {lvt cascode on VBRST: holds T 0.1 V or more above VSS, so that Z never sees T's wiring} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=Z}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VBRST}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=T}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VSS}
T {FEEDBACK PAIR} 380 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=MIR}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=Z}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VSS}
T {short L: small channel charge at turn-off} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 380 -150 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 420 -120 0 0 {name=l19 lab=Z}
C {lab_pin.sym} 420 -150 0 0 {name=l20 lab=VSS}
T {matches MA} 460 -160 0 0 0.2 0.2 {}
T {RETURN MIRROR} 780 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7 L=2 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=MIR}
C {lab_pin.sym} 820 -270 0 0 {name=l23 lab=MIR}
C {lab_pin.sym} 820 -300 0 0 {name=l24 lab=VDD}
T {short L: mirror pole above crossover} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M8 L=2 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l26 lab=MIR}
C {lab_pin.sym} 820 -120 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 820 -150 0 0 {name=l28 lab=VDD}
T {regular: fA off leakage into IN at ff} 860 -160 0 0 0.2 0.2 {}
T {OFF-STATE CLAMPS} 1180 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=Z}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=VDD}
T {L = 0.5: at 0.15 each leaks 2 nA at ff, 85 C} 1260 -310 0 0 0.2 0.2 {}
T {MC1 steers the tail current to VDD out of reset} 1260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 1220 -120 0 0 {name=l35 lab=MIR}
C {lab_pin.sym} 1220 -150 0 0 {name=l36 lab=VDD}
T {PRESET SWITCHES} 1580 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l37 lab=Z}
C {lab_pin.sym} 1580 -300 0 0 {name=l38 lab=PRESET}
C {lab_pin.sym} 1620 -270 0 0 {name=l39 lab=VZ}
C {lab_pin.sym} 1620 -300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l41 lab=VG}
C {lab_pin.sym} 1580 -150 0 0 {name=l42 lab=PRESETB}
C {lab_pin.sym} 1620 -120 0 0 {name=l43 lab=MIR}
C {lab_pin.sym} 1620 -150 0 0 {name=l44 lab=VDD}
T {passes VG at ff} 1660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l61 lab=MIR}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=PRESET}
C {lab_pin.sym} 1620 30 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 1620 0 0 0 {name=l64 lab=VSS}
T {passes VG at ss} 1660 -10 0 0 0.2 0.2 {}
T {MA GATE SELECT} 1980 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MG1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1980 -300 0 0 {name=l66 lab=PRESETB}
C {lab_pin.sym} 2020 -270 0 0 {name=l67 lab=GA}
C {lab_pin.sym} 2020 -300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -150 0 0 {name=MG2 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1980 -150 0 0 {name=l70 lab=PRESET}
C {lab_pin.sym} 2020 -120 0 0 {name=l71 lab=GA}
C {lab_pin.sym} 2020 -150 0 0 {name=l72 lab=VDD}
T {lvt: passes OUT at ss} 2060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=VREF}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=PRESET}
C {lab_pin.sym} 2020 30 0 0 {name=l75 lab=GA}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 150 0 0 {name=MG4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l77 lab=VREF}
C {lab_pin.sym} 1980 150 0 0 {name=l78 lab=PRESETB}
C {lab_pin.sym} 2020 180 0 0 {name=l79 lab=GA}
C {lab_pin.sym} 2020 150 0 0 {name=l80 lab=VDD}
T {lvt passes VREF at ss, L = 1 stops leakage from OUT into VREF} 2060 140 0 0 0.2 0.2 {}
T {MA gate is held at VREF during PRESET. With OUT overloaded, MA would otherwise pull MIR below VG through the preset switches.} 1980 240 0 0 0.2 0.2 {}
T {INVERTERS} 380 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l53 lab=PRESETB}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=PRESET}
C {lab_pin.sym} 820 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=PRESET}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=PRESETB}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=VDD}
