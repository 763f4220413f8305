* pixel leaves as the schematic netlists them
.subckt preamp IN OUT VBN VCASN VCASP VDD VSS FB
XC1 IN FB sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1 m=1
.ends
.subckt inject IN VTP TP_HI VDD VSS
XC1 IN PLATE sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
XM1 VTP TP_HI PLATE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends
