* Schematic pixel with its estimated wire loads, for runs that must not take the extracted core

.subckt pixel_wired IN OUT HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
xinject IN VTP TP_HI VDD VSS inject

* WIRE LOADS
* Lumped from the extraction of the drawn core, each net's wiring to VSS but for the couplings from IN.
* Inner nets of the leaves are reached by their flattened names.
Cw_cf IN OUT 0.37f
Cw_inject IN xinject.PLATE 0.2f
Cw_in IN VSS 6.6f
Cw_out OUT VSS 17.5f
Cw_np xpreamp.NP VSS 8.2f
Cw_z xreset.Z VSS 3f
Cw_mir xreset.MIR VSS 3.3f
Cw_ga xreset.GA VSS 3.4f
Cw_rstb xreset.RSTB VSS 4.2f
Cw_presetb xreset.PRESETB VSS 11.7f
Cw_plate xinject.PLATE VSS 2.6f
.ends pixel_wired
