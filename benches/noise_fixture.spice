* Bias, logic levels, inputs and noise analyses around the two pixels of the ENC benches
Vsupply vdd 0 {vdd}
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd 0 bias

* STATIC LOGIC
Vhigh high_source 0 {vdd}
Rrst high_source rst 1k
Rsample high_source sample 1k
Vlow low_source 0 0
Rpreset low_source preset 1k
Rtphi low_source tp_hi 1k
Rhold_open low_source hold_open 1k
Rvtp low_source vtp 1k

* RESET CONFIGURATION
* Tail at its 10 nA from the bias block, hold open. Iin_reset is the noise input.
Cdet_reset in_reset 0 5.5f
Ileak_reset in_reset 0 10p
Iin_reset 0 in_reset dc 0 ac 1

* ACQUISITION CONFIGURATION
* IN has no DC path in acquisition, so this pixel keeps its pair on at 50 pA from a tail-size diode. That is
* enough to return the 10 pA leakage and puts the feedback pole near 20 kHz, far below the gate's 500 kHz corner.
Itail_low vdd vbrst_low 50p
xtail_low vbrst_low vbrst_low 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
Cdet_acq in_acq 0 5.5f
Ileak_acq in_acq 0 10p
Iin_acq 0 in_acq dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo "t_acq = 1e-6"
echo "i_leak = 1e-11"
echo "c_hold = 5e-13"

noise v(out_reset) iin_reset dec 20 1k 10g 1
setplot noise1
wrdata noise_reset.txt all

noise v(out_acq) iin_acq dec 20 1k 10g 1
setplot noise3
wrdata noise_acq.txt all

* charge gain of the integrator in its band
ac lin 1 200k 200k
let zmag = mag(v(out_acq))
let cf = 1/(2*pi*200e3*zmag)
echo "cf_eff = $&cf"

* operating points of the two pixels
op
echo "in_reset = $&v(in_reset)"
echo "out_reset = $&v(out_reset)"
echo "in_acq = $&v(in_acq)"
echo "out_acq = $&v(out_acq)"
.endc
