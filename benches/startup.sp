* Issapix bias start-up: reference current and every bias line after a 1 us supply ramp

.include spice/bias_wires.spice

Vsupply vdd 0 pwl(0 0 1u {vdd})
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd 0 bias

* LINE PROBES
* A preamp load and a reset tail of the pixel's sizes, with its cascode, read the reference through its mirrors.
Vload load 0 0.3
xload load vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Vtail tail 0 0.5
xcascode tail vbrst tail_top 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29
+ nrs=0.29 sa=0 sb=0 sd=0
xtail1 tail_top vbrst tail_mid 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xtail2 tail_top vbrst tail_mid 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xtail3 tail_mid vbrst 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xtail4 tail_mid vbrst 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

xbias_wires vbn vcasn vcasp vbrst vref vz vg 0 bias_wires

* Trapezoidal steps leave a drifting error in the current of the stacked tail probe.
.option method=gear

.save v(vbn) v(vcasn) v(vcasp) v(vbrst) v(vref) v(vpre) v(vz) v(vg) v(vbsf) i(vload) i(vtail)

.control
set num_threads=1
tran 10n 60u

meas tran load_final find i(vload) at=60u
meas tran tail_final find i(vtail) at=60u
let load_ua = -load_final*1e6
let tail_na = -tail_final*1e9
echo "load_ua = $&load_ua"
echo "tail_na = $&tail_na"

* waveforms for the settling times
let load = -i(vload)
let tail = -i(vtail)
set wr_vecnames
set wr_singlescale
wrdata startup.txt vbn vcasn vcasp vbrst vref vpre vz vg vbsf load tail
.endc
.end
