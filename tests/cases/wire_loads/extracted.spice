* The cells of bench fixture
* pixel_core, extracted by Magic
.subckt pixel_core IN OUT HOLD VDD VSS
X0 OUT xamp_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 IN OUT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 xamp_n xamp_t VDD VDD sky130_fd_pr__pfet_01v8
+ w=1 l=1
X3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 IN OUT 0.5f
Cw1 IN VSS 2e-15
Cw2 OUT VSS 4.0e-15
Cw3 OUT xamp_n 1f
Cw4 xamp_n VSS 3f
Cw5 xamp_t VSS 1.5f
Cw6 HOLD VSS 20f
Cw7 HOLD xamp_t 0.25fF
.ends pixel_core

* bias
.subckt bias VBN VDD VSS
Cw0 VBN VSS 9f
.ends bias
