* Schematic pixel with its estimated wire loads, for runs that must not take the extracted core

.subckt pixel_wired IN OUT HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
xinject IN VTP TP_HI VDD VSS inject

* WIRE LOADS
* Inner nets of the leaves are reached by their flattened names.
Cw_cf IN OUT 0.8f
Cw_in IN VSS 1f
Cw_out OUT VSS 3f
Cw_z xreset.Z VSS 1f
Cw_mir xreset.MIR VSS 1f
Cw_rstb xreset.RSTB VSS 2f
Cw_presetb xreset.PRESETB VSS 2f
Cw_plate xinject.PLATE VSS 0.5f
.ends pixel_wired
