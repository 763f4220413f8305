* Issapix bias start-up: reference current after a 1 us supply ramp

Vsupply vdd 0 pwl(0 0 1u {vdd})
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd 0 bias

* LINE PROBES
* A preamp load and a reset tail of the pixel's sizes read the reference through its mirrors.
Vload load 0 0.3
xload load vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Vtail tail 0 0.5
xtail tail vbrst 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(vdd) i(vload) i(vtail)
tran 10n 40u
meas tran load_final find i(vload) at=39u
meas tran tail_final find i(vtail) at=39u
let load_error = abs(i(vload)/load_final - 1)
let tail_error = abs(i(vtail)/tail_final - 1)
meas tran t_load when load_error=0.1 to=39u cross=last
meas tran t_tail when tail_error=0.1 to=39u cross=last
let time_us = t_load*1e6
let tail_us = t_tail*1e6
let load_ua = -load_final*1e6
let tail_na = -tail_final*1e9
echo "time_us = $&time_us"
echo "tail_us = $&tail_us"
echo "load_ua = $&load_ua"
echo "tail_na = $&tail_na"
.endc
.end
