v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=BUS}
C {opin.sym} -600 -370 0 0 {name=p2 lab=PAD}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=VBSF}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
T {FOLLOWER} -80 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M1 L=1 W=16 nf=4 mult=1 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=BUS}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=SRC}
C {lab_pin.sym} 20 -150 2 0 {name=l4 lab=SRC}
T {16 um: bus share >= 0.958 at tt} 70 -160 0 0 0.2 0.2 {}
T {SINK} -80 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=1 W=48 nf=12 mult=1 ad=6.96 pd=51.48 as=8.12 ps=60.06 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 lab=SRC}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VBSF}
C {lab_pin.sym} 20 130 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
T {wide: saturated from 0.15 V at ss} 70 90 0 0 0.2 0.2 {}
T {SERIES RESISTOR AND ESD} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=R1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -180 2 0 {name=l9 lab=SRC}
C {lab_pin.sym} 500 -120 2 0 {name=l10 lab=PAD}
C {lab_pin.sym} 480 -150 0 0 {name=l11 lab=VSS}
T {1 kohm} 550 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 0 0 0 {name=D1 model=diode_pd2nw_05v5_esd area=200 perim=60 spiceprefix=X}
C {lab_pin.sym} 500 30 2 0 {name=l12 lab=PAD}
C {lab_pin.sym} 500 -30 2 0 {name=l13 lab=VDD}
T {esd variant: plain model gives false current} 550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 150 0 0 {name=D2 model=diode_pw2nd_05v5 area=200 perim=60 spiceprefix=X}
C {lab_pin.sym} 500 180 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 500 120 2 0 {name=l15 lab=PAD}
T {10 x 20 um} 550 140 0 0 0.2 0.2 {}
T {WIRE LOADS} -20 290 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 0 370 0 0 {name=lw1p lab=SRC}
C {lab_pin.sym} 0 430 0 0 {name=lw1m lab=VSS}
T {wire} 20 390 0 0 0.2 0.2 {}
C {capa.sym} 160 400 0 0 {name=CW2 m=1 value=100f}
C {lab_pin.sym} 160 370 0 0 {name=lw2p lab=PAD}
C {lab_pin.sym} 160 430 0 0 {name=lw2m lab=VSS}
T {bond pad and its wire} 180 390 0 0 0.2 0.2 {}
