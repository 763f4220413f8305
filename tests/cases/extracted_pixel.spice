* flat pixel_core in the form of an extraction
.subckt pixel_core IN OUT HOLD VTP TP_HI VDD VSS
X0 IN OUT sky130_fd_pr__cap_mim_m3_1 l=1.4 w=1.4
X1 IN xinject_PLATE sky130_fd_pr__cap_mim_m3_1 l=1
+ w=1
X2 VTP TP_HI xinject_PLATE VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
C0 IN xinject_PLATE 0.08f
C1 xinject_PLATE IN 0.02fF
C2 IN VSS 1.3f
C3 OUT xinject_PLATE 0.05f
.ends
