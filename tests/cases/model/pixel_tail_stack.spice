* pixel_core with a soft reset whose tail is two parallel pairs of units in series, steered at its top node T
.subckt pixel_core IN OUT RST PRESET VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
.ends pixel_core

.subckt preamp IN OUT VBN VCASN VCASP VDD VSS FB
XM1 NP IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 mult=1 m=1
XM2 OUT VCASP NP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 mult=1 m=1
XM3 OUT VCASN NN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM4 NN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XC1 IN FB sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
.ends

.subckt soft_reset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS
XMT3 TMID VBRST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMT1 T VBRST TMID VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMT4 VSS VBRST TMID VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMT2 TMID VBRST T VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMTD VSS VBRST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMS1 Z RST T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMS2 VDD RSTB T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMA MIR GA Z VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMB IN VREF Z VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XM7 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 mult=1 m=1
XM8 IN MIR VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=1 mult=1 m=1
XMC1 Z RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMC2 MIR RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMG1 OUT PRESETB GA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMG3 VREF PRESET GA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMI1 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMI2 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
.ends
