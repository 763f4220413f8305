* pixel_core as the schematic gives it to a run
.subckt pixel_core IN OUT HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
xinject IN VTP TP_HI VDD VSS inject
.ends pixel_core
