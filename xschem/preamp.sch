v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VBN}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VCASN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VCASP}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 10 0 0 {name=p8 lab=FB}
T {INPUT AND CASCODES} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -220 0 0 {name=l3 lab=NP}
C {lab_pin.sym} 20 -250 0 0 {name=l4 lab=VDD}
T {wide lvt: low VSG, gm near weak inversion} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=NP}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VCASP}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=VDD}
T {long L: output resistance for 60 dB} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=VCASN}
C {lab_pin.sym} 20 -20 0 0 {name=l11 lab=NN}
C {lab_pin.sym} 20 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=NN}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l16 lab=VSS}
T {long L: high output resistance} 60 40 0 0 0.2 0.2 {}
T {FEEDBACK CAPACITOR} 380 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=C1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 400 -220 0 0 {name=l18 lab=FB}
T {5.4 fF: with 0.37 fF of wiring, keeps the soft-reset loop's margin at ff} 420 -260 0 0 0.2 0.2 {}
