* flat pixel_core in the form of an extraction, nets named after the schematic
.subckt pixel_core IN OUT VREF VDD VSS
X0 xpreamp_NP IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 OUT VCASP xpreamp_NP VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X2 IN VREF xreset_Z VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 HOLD SAMPLE OUT VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 IN xreset_Z 0.1f
.ends
