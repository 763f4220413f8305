* flat pixel_core in the form of an extraction, with a fingered input device and pair
.subckt pixel_core IN OUT HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
X0 xreset_mir xreset_ga xreset_z VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=1 l=0.5
X1 xreset_t RST xreset_z VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 VDD RST xreset_mir VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X3 xpreamp_np VCASP OUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29
+ w=4 l=2
X4 xpreamp_nn VCASN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 xpreamp_np IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.5
X6 VDD IN xpreamp_np VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.5
X7 IN VREF xreset_z VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=0.5
X8 xreset_z VREF IN VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=0.5
X9 VSS VBRST xreset_t VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X10 VSS VBN xpreamp_nn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X11 VDD xreset_mir xreset_mir VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X12 VDD xreset_mir IN VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 VBN VBN VBN VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=2
X14 xreset_mir xreset_mir xreset_mir VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0 ps=0 w=0.5 l=0.5
X15 VDD RST xreset_z VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X16 xreset_ga PRESET VREF VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X17 OUT xreset_presetb xreset_ga VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X18 OUT SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X19 IN OUT sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X20 HOLD VSS sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
C0 IN VSS 1.3f
C1 IN OUT 0.37f
C2 xreset_mir VSS 3.3f
.ends
