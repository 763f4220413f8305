v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=OUT}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=HOLD}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
T {SAMPLE SWITCH} -20 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=HOLD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {passes the level at ss} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=HOLD}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=SAMPLEB}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
T {lvt: passes the level at ff} 60 -160 0 0 0.2 0.2 {}
T {HOLD CAPACITOR} 380 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l9 lab=HOLD}
C {lab_pin.sym} 400 -270 0 0 {name=l10 lab=VSS}
T {0.5 pF at tt} 420 -310 0 0 0.2 0.2 {}
T {INVERTER} 380 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l11 lab=SAMPLEB}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=SAMPLE}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=SAMPLE}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=SAMPLEB}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=VDD}
