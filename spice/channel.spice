* Issapix channel: bias, sequencer, four pixels, column mux and pad buffer

.subckt channel VDD VSS CLK RST_N TEST_MODE COL_SEL0 COL_SEL1 VTP SENSOR0 SENSOR1 SENSOR2 SENSOR3 PAD

xbias VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF VDD VSS bias

xsequencer CLK RST_N TEST_MODE COL_SEL0 COL_SEL1 RST PRESET SAMPLE PRECH COL_EN0 COL_EN1 COL_EN2 COL_EN3
+ TP_HI0 TP_HI1 TP_HI2 TP_HI3 VDD VSS sequencer

* PIXELS
xpixel0 SENSOR0 OUT0 HOLD0 VTP TP_HI0 RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS pixel_core
xpixel1 SENSOR1 OUT1 HOLD1 VTP TP_HI1 RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS pixel_core
xpixel2 SENSOR2 OUT2 HOLD2 VTP TP_HI2 RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS pixel_core
xpixel3 SENSOR3 OUT3 HOLD3 VTP TP_HI3 RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS pixel_core

* READOUT
xmux HOLD0 HOLD1 HOLD2 HOLD3 BUS COL_EN0 COL_EN1 COL_EN2 COL_EN3 PRECH VPRE VDD VSS col_mux
xpad BUS PAD VBSF VDD VSS pad_buffer

* WIRE LOADS
* Lines that cross the four 40 um pixels, about 160 um of m2 at 0.12 fF/um.
Cw_rst RST VSS 20f
Cw_preset PRESET VSS 20f
Cw_sample SAMPLE VSS 20f
Cw_vtp VTP VSS 20f
xbias_wires VBN VCASN VCASP VBRST VREF VZ VG VSS bias_wires
.ends
