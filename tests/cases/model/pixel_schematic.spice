* pixel_core with its leaves, as the schematic netlists it
.subckt pixel_core IN OUT HOLD RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
.ends pixel_core

.subckt preamp IN OUT VBN VCASN VCASP VDD VSS FB
XM1 NP IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 mult=1 m=1
XM2 OUT VCASP NP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 mult=1 m=1
XM3 OUT VCASN NN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=1 m=1
XM4 NN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XC1 IN FB sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
.ends

.subckt soft_reset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS
XMT T VBRST VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1
XMS1 Z RST T VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMA MIR GA Z VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XMB IN VREF Z VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 mult=1 m=1
XM7 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XM8 IN MIR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMC1 Z RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMC2 MIR RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMP1 Z PRESET VZ VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMP3 MIR PRESET VG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMG1 OUT PRESETB GA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMG3 VREF PRESET GA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMI3 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMI4 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
.ends

.subckt sample_hold OUT HOLD SAMPLE VDD VSS
XM1 OUT SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XC1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1 m=1
.ends
