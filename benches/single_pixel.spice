* One pixel with the shared blocks, for the gain and linearity benches

.subckt single_pixel VDD VSS CLK RST_N TEST_MODE COL_SEL0 COL_SEL1 VTP IN PAD
xbias VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF VDD VSS bias
xsequencer CLK RST_N TEST_MODE COL_SEL0 COL_SEL1 RST PRESET SAMPLE PRECH COL_EN0 COL_EN1 COL_EN2 COL_EN3
+ TP_HI0 TP_HI1 TP_HI2 TP_HI3 VDD VSS sequencer
xpixel IN OUT HOLD0 VTP TP_HI0 RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS pixel_core
xmux HOLD0 HOLD1 HOLD2 HOLD3 BUS COL_EN0 COL_EN1 COL_EN2 COL_EN3 PRECH VPRE VDD VSS col_mux
xpad BUS PAD VBSF VDD VSS pad_buffer

* The unselected columns are holds parked at the precharge level.
Chold1 HOLD1 VSS 0.5p
Rhold1 HOLD1 VPRE 1G
Chold2 HOLD2 VSS 0.5p
Rhold2 HOLD2 VPRE 1G
Chold3 HOLD3 VSS 0.5p
Rhold3 HOLD3 VPRE 1G
.ends
