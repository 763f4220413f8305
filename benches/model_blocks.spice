* Block simulations behind the model: operating points, small-signal admittances and noise at one corner

* SUPPLIES
* The bias block, one pixel and the pad buffer each have their own source, for the power by block.
Vsupply vdd 0 {vdd}
Vsupply_bias vdd_bias 0 {vdd}
Vsupply_pixel vdd_pixel 0 {vdd}
Vsupply_pad vdd_pad 0 {vdd}
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd_bias 0 bias

* STATIC LOGIC
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Rhigh high_source high 1k
Rlow low_source low 1k

* RESET-PHASE PIXEL
* The soft reset closes the loop, so this pixel sets the levels that the others are held at.
xreset in_reset out_reset hold_reset low low high low low vbn vcasn vcasp vbrst vref vz vg vdd_pixel 0 pixel_core
Cdet_reset in_reset 0 5.5f
Ileak_reset in_reset 0 10p

* HELD LEVELS
* Copies of the reset pixel's IN and OUT, filtered by 1 ohm and 1 F so that no signal or noise of that
* pixel reaches the pixels below.
Ein_copy in_copy_source 0 in_reset 0 1
Rin_copy in_copy_source in_level 1
Cin_copy in_level 0 1
Eout_copy out_copy_source 0 out_reset 0 1
Rout_copy out_copy_source out_level 1
Cout_copy out_level 0 1

* ACQUISITION PIXEL, IN DRIVEN
* OUT is held, so the current into the OUT source is the cascode's transconductance, and the current into
* IN is its input capacitance. The hold is off OUT.
xdrive_in in_g out_g hold_g low low low low low vbn vcasn vcasp vbrst vref vz vg vdd 0 pixel_core
Vin_g in_g in_level dc 0 ac 0
Vout_g out_g out_level dc 0 ac 0
Hsense_g sense_g 0 Vout_g 1

* ACQUISITION PIXEL, OUT DRIVEN
* SAMPLE is high, as during a hit, so OUT carries the hold.
* Its DC sweep runs the shift from 0 to 1, which takes OUT from the reset level to 50 mV below VDD.
xdrive_out in_o out_o hold_o low low low low high vbn vcasn vcasp vbrst vref vz vg vdd 0 pixel_core
Vin_o in_o in_level dc 0 ac 0
Vout_o out_o out_shifted dc 0 ac 0
Bout_shift out_shifted out_level v = v(out_sweep) * (v(vdd) - 0.05 - v(out_level))
Vout_sweep out_sweep 0 dc 0

* HOLD OF AN ACQUISITION PIXEL
xdrive_hold in_h out_h hold_h low low low low low vbn vcasn vcasp vbrst vref vz vg vdd 0 pixel_core
Vin_h in_h in_level dc 0 ac 0
Vout_h out_h out_level dc 0 ac 0
Vhold_h hold_h out_level dc 0 ac 0

* SWITCHING STEPS
* The end of a reset phase and the sampling with the sequencer's 2 ns edges and 500 ohm outputs, for the steps
* that reset turn-off leaves on OUT and sample turn-off leaves on the hold. PRESET stays low, so the run starts
* from the settled reset loop.
xstep in_s out_s hold_s low low rst_s low sample_s vbn vcasn vcasp vbrst vref vz vg vdd 0 pixel_core
Cdet_s in_s 0 5.5f
Ileak_s in_s 0 10p
Vrst_s rst_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rrst_s rst_source rst_s 500
Vsample_s sample_source 0 pwl(0 0 1.1u 0 1.102u {vdd} 2u {vdd} 2.002u 0)
Rsample_s sample_source sample_s 500

* READ PATH
* Column 0 connected, the other holds parked at the precharge level, the pad loaded by 10 pF. The hold's DC
* sweep runs the same shift as OUT's from -0.3 to 1.
xmux hold_m hold_m1 hold_m2 hold_m3 bus high low low low low vpre vdd 0 col_mux
Vhold_m hold_m hold_shifted dc 0 ac 0
Bhold_shift hold_shifted out_level v = v(hold_sweep) * (v(vdd) - 0.05 - v(out_level))
Vhold_sweep hold_sweep 0 dc 0
Cpark1 hold_m1 0 0.5p
Rpark1 hold_m1 vpre 1G
Cpark2 hold_m2 0 0.5p
Rpark2 hold_m2 vpre 1G
Cpark3 hold_m3 0 0.5p
Rpark3 hold_m3 vpre 1G
xpad bus pad vbsf vdd_pad 0 pad_buffer
Cload pad 0 10p

* OPERATING POINT
.control
set num_threads=1
op
echo "v_in_reset = $&v(in_reset)"
echo "v_out_reset = $&v(out_reset)"
echo "v_vref = $&v(vref)"
echo "v_vpre = $&v(vpre)"
let power_bias = -i(vsupply_bias)*v(vdd)
let power_pixel = -i(vsupply_pixel)*v(vdd)
let power_pad = -i(vsupply_pad)*v(vdd)
echo "power_bias = $&power_bias"
echo "power_pixel = $&power_pixel"
echo "power_pad = $&power_pad"
.endc
