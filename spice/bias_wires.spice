* Wire loads of the bias lines, which cross the four 40 um pixels: about 160 um of m2 at 0.12 fF/um

.subckt bias_wires VBN VCASN VCASP VBRST VREF VZ VG VSS
Cw_vbn VBN VSS 20f
Cw_vcasn VCASN VSS 20f
Cw_vcasp VCASP VSS 20f
Cw_vbrst VBRST VSS 20f
Cw_vref VREF VSS 20f
Cw_vz VZ VSS 20f
Cw_vg VG VSS 20f
.ends bias_wires
