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
+ [%vd(tp3 VSS) %vd(tp2 VSS) %vd(tp1 VSS) %vd(tp0 VSS) %vd(en3 VSS) %vd(en2 VSS) %vd(en1 VSS)
+ %vd(en0 VSS) %vd(prech VSS) %vd(sample VSS) %vd(preset VSS) %vd(rst VSS)] sequencer_out

* OUTPUT RESISTANCE
rtp3 tp3 TP_HI3 500
rtp2 tp2 TP_HI2 500
rtp1 tp1 TP_HI1 500
rtp0 tp0 TP_HI0 500
ren3 en3 COL_EN3 500
ren2 en2 COL_EN2 500
ren1 en1 COL_EN1 500
ren0 en0 COL_EN0 500
rprech prech PRECH 500
rsample sample SAMPLE 500
rpreset preset PRESET 500
rrst rst RST 500

* A single threshold at half supply keeps the clock from passing through the unknown state, which
* Icarus would count as two rising edges.
.model sequencer_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.5n
.model sequencer_invert d_inverter rise_delay=0.1n fall_delay=0.1n input_load=1f
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=2n t_fall=2n
.ends
