.subckt sequencer CLK RST_N TEST_MODE COL_SEL0 COL_SEL1 RST PRESET SAMPLE PRECH COL_EN0 COL_EN1
+ COL_EN2 COL_EN3 TP_HI0 TP_HI1 TP_HI2 TP_HI3 VDD VSS

* INPUT BRIDGES
ain [%vd(COL_SEL1 VSS) %vd(COL_SEL0 VSS) %vd(TEST_MODE VSS) %vd(RST_N VSS) %vd(CLK VSS)]
+ [d_sel1 d_sel0 d_test d_rst_n d_clk] sequencer_in

* LOGIC
* The Icarus shim maps the first node of each list onto the most significant bit of digital_in[4:0]
* and digital_out[11:0], so both lists run from the top bit down.
alogic [d_sel1 d_sel0 d_test d_rst_n d_clk]
+ [d_tp3 d_tp2 d_tp1 d_tp0 d_en3 d_en2 d_en1 d_en0 d_prech_low d_sample d_preset d_rst_low] sequencer_logic

* SAFE STATE AT THE OPERATING POINT
* RST and PRECH leave the wrapper inverted, because d_cosim holds its outputs low until the first event.
arst_invert d_rst_low d_rst sequencer_invert
aprech_invert d_prech_low d_prech sequencer_invert

* OUTPUT BRIDGES
* The high level is the vdd parameter of the corner, not the VDD pin, which the bridges cannot follow.
aout [d_tp3 d_tp2 d_tp1 d_tp0 d_en3 d_en2 d_en1 d_en0 d_prech d_sample d_preset d_rst]
+ [%vd(drive_tp3 VSS) %vd(drive_tp2 VSS) %vd(drive_tp1 VSS) %vd(drive_tp0 VSS) %vd(drive_en3 VSS)
+ %vd(drive_en2 VSS) %vd(drive_en1 VSS) %vd(drive_en0 VSS) %vd(drive_prech VSS) %vd(drive_sample VSS)
+ %vd(drive_preset VSS) %vd(drive_rst VSS)] sequencer_out

* OUTPUT RESISTANCE
* ngspice folds node names to one case, so the bridge side is named apart from the pins.
rtp3 drive_tp3 TP_HI3 500
rtp2 drive_tp2 TP_HI2 500
rtp1 drive_tp1 TP_HI1 500
rtp0 drive_tp0 TP_HI0 500
ren3 drive_en3 COL_EN3 500
ren2 drive_en2 COL_EN2 500
ren1 drive_en1 COL_EN1 500
ren0 drive_en0 COL_EN0 500
rprech drive_prech PRECH 500
rsample drive_sample SAMPLE 500
rpreset drive_preset PRESET 500
rrst drive_rst RST 500

* A single threshold at half supply keeps the clock from passing through the unknown state, which
* Icarus would count as two rising edges.
.model sequencer_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.5n
.model sequencer_invert d_inverter rise_delay=0.1n fall_delay=0.1n input_load=1f
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=2n t_fall=2n
.ends
