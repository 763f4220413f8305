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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -370 2 0 {name=l3 lab=NG}
C {lab_pin.sym} 20 -400 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M3[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 320 -370 2 0 {name=l11 lab=PG}
C {lab_pin.sym} 320 -400 2 0 {name=l12 lab=VDD}
T {diode, 2 units of 0.5 uA} 370 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MREF L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 2 0 {name=l17 lab=NG}
C {lab_pin.sym} -20 -250 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 20 -220 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -250 2 0 {name=l20 lab=VSS}
T {long L for low DIBL} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M5[3:0] L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -280 2 0 {name=l21 lab=PG}
C {lab_pin.sym} 280 -250 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 320 -220 2 0 {name=l23 lab=RS}
C {lab_pin.sym} 320 -250 2 0 {name=l24 lab=VSS}
T {K = 4} 370 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -130 0 0 {name=R1 W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -160 2 0 {name=l37 lab=RS}
C {lab_pin.sym} 320 -100 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 300 -130 0 0 {name=l39 lab=VSS}
T {IR about 0.09 V} 370 -140 0 0 0.2 0.2 {}
T {START-UP} -80 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M9[3:0] L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l40 lab=VDD,PULL1,PULL2,PULL3}
C {lab_pin.sym} -20 100 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 20 130 2 0 {name=l42 lab=PULL1,PULL2,PULL3,KICK}
C {lab_pin.sym} 20 100 2 0 {name=l43 lab=VDD}
T {weak pull-up, about 0.15 uA} 70 90 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MSTARTG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R2[5:0] W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 2 0 {name=l64 lab=VDD,TAP1,TAP2,TAP3,TAP4,TAP5}
C {lab_pin.sym} 1000 -370 2 0 {name=l65 lab=TAP1,TAP2,TAP3,TAP4,TAP5,DIV}
C {lab_pin.sym} 980 -400 0 0 {name=l66 lab=VSS}
T {13 equal units, 2.8 uA: VREF within 10 mV in 5 us} 1050 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=R8[6:0] W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -280 2 0 {name=l82 lab=DIV,TAP7,TAP8,TAP9,TAP10,TAP11,TAP12}
C {lab_pin.sym} 1000 -220 2 0 {name=l83 lab=TAP7,TAP8,TAP9,TAP10,TAP11,TAP12,VSS}
C {lab_pin.sym} 980 -250 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 2 0 {name=l103 lab=DIV}
C {lab_pin.sym} 1000 -70 2 0 {name=l104 lab=VREF}
C {lab_pin.sym} 980 -100 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 20 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -10 2 0 {name=l106 lab=VREF}
C {lab_pin.sym} 1000 50 2 0 {name=l107 lab=VSS}
T {1.8 pF} 1050 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -100 0 0 {name=R16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -130 2 0 {name=l108 lab=DIV}
C {lab_pin.sym} 1300 -70 2 0 {name=l109 lab=VPRE}
C {lab_pin.sym} 1280 -100 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 20 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -10 2 0 {name=l111 lab=VPRE}
C {lab_pin.sym} 1300 50 2 0 {name=l112 lab=VSS}
T {own filter keeps bus charge off VREF} 1350 10 0 0 0.2 0.2 {}
T {VBN} 1700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M13[5:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 2 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=PG}
C {lab_pin.sym} 1820 -370 2 0 {name=l115 lab=VBN_RAW}
C {lab_pin.sym} 1820 -400 2 0 {name=l116 lab=VDD}
T {3 uA} 1870 -410 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -400 0 0 {name=M20[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -430 2 0 {name=l146 lab=VDD}
C {lab_pin.sym} 2580 -400 0 0 {name=l147 lab=PG}
C {lab_pin.sym} 2620 -370 2 0 {name=l148 lab=VCASN_RAW}
C {lab_pin.sym} 2620 -400 2 0 {name=l149 lab=VDD}
T {1 uA} 2670 -410 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=M25[3:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -430 2 0 {name=l182 lab=VDD}
C {lab_pin.sym} 3780 -400 0 0 {name=l183 lab=PG}
C {lab_pin.sym} 3820 -370 2 0 {name=l184 lab=VBSF_RAW}
C {lab_pin.sym} 3820 -400 2 0 {name=l185 lab=VDD}
T {2 uA, 1:24 to the pad sink} 3870 -410 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -400 0 0 {name=M30[5:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -430 2 0 {name=l207 lab=VDD,STACK1,STACK2,STACK3,STACK4,STACK5}
C {lab_pin.sym} 4580 -400 0 0 {name=l208 lab=PG_RST}
C {lab_pin.sym} 4620 -370 2 0 {name=l209 lab=STACK1,STACK2,STACK3,STACK4,STACK5,VBRST}
C {lab_pin.sym} 4620 -400 2 0 {name=l210 lab=VDD}
T {six units in series, 83 nA} 4670 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -400 0 0 {name=M36[15:0] L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -430 2 0 {name=l231 lab=TOP1,TOP1,TOP2,TOP2,TOP3,TOP3,TOP4,TOP4,TOP5,TOP5,TOP6,TOP6,TOP7,TOP7,TOP8,TOP8}
C {lab_pin.sym} 5180 -400 0 0 {name=l232 lab=VBRST}
C {lab_pin.sym} 5220 -370 2 0 {name=l233 lab=MID1,MID1,MID2,MID2,MID3,MID3,MID4,MID4,MID5,MID5,MID6,MID6,MID7,MID7,MID8,MID8}
C {lab_pin.sym} 5220 -400 2 0 {name=l234 lab=VSS}
T {eight copies of the pixel tail, 10 nA each} 5270 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -400 0 0 {name=M92[15:0] L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -430 2 0 {name=l469 lab=MID1,MID1,MID2,MID2,MID3,MID3,MID4,MID4,MID5,MID5,MID6,MID6,MID7,MID7,MID8,MID8}
C {lab_pin.sym} 5480 -400 0 0 {name=l470 lab=VBRST}
C {lab_pin.sym} 5520 -370 2 0 {name=l471 lab=VSS}
C {lab_pin.sym} 5520 -400 2 0 {name=l472 lab=VSS}
T {two in parallel over two in parallel} 5570 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5220 -250 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 5220 -280 2 0 {name=l263 lab=VBRST}
C {lab_pin.sym} 5220 -220 2 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 -200 0 0 {name=M112[7:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 -230 2 0 {name=l911 lab=VBRST}
C {lab_pin.sym} 5480 -200 0 0 {name=l912 lab=VBRST}
C {lab_pin.sym} 5520 -170 2 0 {name=l913 lab=TOP1,TOP2,TOP3,TOP4,TOP5,TOP6,TOP7,TOP8}
C {lab_pin.sym} 5520 -200 2 0 {name=l914 lab=VSS}
T {copies of the pixel's cascode MS1 on each stack} 5570 -210 0 0 0.2 0.2 {}
T {SOFT RESET REFERENCE} 5900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -400 0 0 {name=M108 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6020 -430 2 0 {name=l473 lab=VDD}
C {lab_pin.sym} 5980 -400 0 0 {name=l474 lab=PG}
C {lab_pin.sym} 6020 -370 2 0 {name=l475 lab=CTAT_GATE}
C {lab_pin.sym} 6020 -400 2 0 {name=l476 lab=VDD}
T {0.5 uA} 6070 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -250 0 0 {name=M109 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -280 2 0 {name=l477 lab=CTAT_GATE}
C {lab_pin.sym} 5980 -250 0 0 {name=l478 lab=CTAT}
C {lab_pin.sym} 6020 -220 2 0 {name=l479 lab=VSS}
C {lab_pin.sym} 6020 -250 2 0 {name=l480 lab=VSS}
T {its VGS across the ladder} 6070 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -250 0 0 {name=M110 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 -280 2 0 {name=l481 lab=PG_RST}
C {lab_pin.sym} 6280 -250 0 0 {name=l482 lab=CTAT_GATE}
C {lab_pin.sym} 6320 -220 2 0 {name=l483 lab=CTAT}
C {lab_pin.sym} 6320 -250 2 0 {name=l484 lab=VSS}
T {lvt follower keeps M108 out of triode at ss} 6370 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -400 0 0 {name=M111[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 -430 2 0 {name=l485 lab=VDD}
C {lab_pin.sym} 6280 -400 0 0 {name=l486 lab=PG_RST}
C {lab_pin.sym} 6320 -370 2 0 {name=l487 lab=PG_RST}
C {lab_pin.sym} 6320 -400 2 0 {name=l488 lab=VDD}
T {diode, 2 units} 6370 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6620 -130 0 0 {name=R23[7:0] W=0.35 L=76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6620 -160 2 0 {name=l489 lab=CTAT,LADDER1,LADDER2,LADDER3,LADDER4,LADDER5,LADDER6,LADDER7}
C {lab_pin.sym} 6620 -100 2 0 {name=l490 lab=LADDER1,LADDER2,LADDER3,LADDER4,LADDER5,LADDER6,LADDER7,VSS}
C {lab_pin.sym} 6600 -130 0 0 {name=l491 lab=VSS}
T {eight units in series, about 1 uA} 6670 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6020 -10 0 0 {name=C10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6020 -40 2 0 {name=l492 lab=CTAT_GATE}
C {lab_pin.sym} 6020 20 2 0 {name=l493 lab=VSS}
T {the loop rings at ff without it} 6070 -20 0 0 0.2 0.2 {}
T {VZ REPLICA} 4500 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 400 0 0 {name=M44[15:0] L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 370 2 0 {name=l265 lab=VDD}
C {lab_pin.sym} 4580 400 0 0 {name=l266 lab=VREF}
C {lab_pin.sym} 4620 430 2 0 {name=l267 lab=VZ}
C {lab_pin.sym} 4620 400 2 0 {name=l268 lab=VSS}
T {16 MB units at 5 nA each} 4670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 550 0 0 {name=M60[7:0] L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 520 2 0 {name=l329 lab=VZ}
C {lab_pin.sym} 4580 550 0 0 {name=l330 lab=VBRST}
C {lab_pin.sym} 4620 580 2 0 {name=l331 lab=VSS}
C {lab_pin.sym} 4620 550 2 0 {name=l332 lab=VSS}
T {80 nA} 4670 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 550 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 520 2 0 {name=l361 lab=VZ}
C {lab_pin.sym} 4900 580 2 0 {name=l362 lab=VSS}
T {holds VZ through the preset} 4950 540 0 0 0.2 0.2 {}
T {VG REPLICA} 4500 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 850 0 0 {name=M68[31:0] L=2 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 820 2 0 {name=l363 lab=VDD}
C {lab_pin.sym} 4580 850 0 0 {name=l364 lab=VG}
C {lab_pin.sym} 4620 880 2 0 {name=l365 lab=VG}
C {lab_pin.sym} 4620 850 2 0 {name=l366 lab=VDD}
T {32 M7 units at 5 nA each} 4670 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1000 0 0 {name=M84[15:0] L=4 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 970 2 0 {name=l427 lab=VG}
C {lab_pin.sym} 4580 1000 0 0 {name=l428 lab=VBRST}
C {lab_pin.sym} 4620 1030 2 0 {name=l429 lab=VSS}
C {lab_pin.sym} 4620 1000 2 0 {name=l430 lab=VSS}
T {160 nA} 4670 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 1000 0 0 {name=C9[1:0] model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 970 2 0 {name=l459 lab=VG}
C {lab_pin.sym} 4900 1030 2 0 {name=l460 lab=VDD}
T {holds VG through the preset} 4950 990 0 0 0.2 0.2 {}
T {VCASP DRIVE} 3100 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3220 100 0 0 {name=R90 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3220 70 2 0 {name=l900 lab=VDD}
C {lab_pin.sym} 3220 130 2 0 {name=l901 lab=VCASP_DRIVE_SRC}
C {lab_pin.sym} 3200 100 0 0 {name=l902 lab=VSS}
T {R20/8 at 8 uA} 3270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 250 0 0 {name=M90 L=2 W=10.664 nf=1 mult=1 ad=3.0926 pd=21.908 as=3.0926 ps=21.908 nrd=0.0272 nrs=0.0272 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 220 2 0 {name=l903 lab=VCASP_DRIVE_SRC}
C {lab_pin.sym} 3180 250 0 0 {name=l904 lab=VCASP}
C {lab_pin.sym} 3220 280 2 0 {name=l905 lab=VCASP}
C {lab_pin.sym} 3220 250 2 0 {name=l906 lab=VDD}
T {M23 scaled by 8, diode straight onto VCASP} 3270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M91[7:0] L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 370 2 0 {name=l907 lab=VCASP}
C {lab_pin.sym} 3180 400 0 0 {name=l908 lab=NG}
C {lab_pin.sym} 3220 430 2 0 {name=l909 lab=VSS}
C {lab_pin.sym} 3220 400 2 0 {name=l910 lab=VSS}
T {8 M24 units} 3270 390 0 0 0.2 0.2 {}
T {An overloaded pixel moves VCASP through the gate charge of its cascode, and behind R20 and R21} 3100 500 0 0 0.2 0.2 {}
T {VCASP was still 10 mV off when RST fell. This branch drives VCASP directly at about 35 kohm.} 3100 520 0 0 0.2 0.2 {}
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
