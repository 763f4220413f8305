* Schematic pixel with its estimated wire loads, for runs that must not take the extracted core

.subckt pixel_wired IN OUT HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS OUT preamp
xreset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
xinject IN VTP TP_HI VDD VSS inject
* Inner nets of the leaves are reached by their flattened names.
xloads IN OUT OUT xpreamp.NP xpreamp.NN xreset.Z xreset.T xreset.TMID xreset.MIR xreset.GA
+ xreset.PRESETB xsample.SAMPLEB xinject.PLATE xinject.TP_LO VSS pixel_loads
.ends pixel_wired

* WIRE LOADS
* Lumped from the extraction of the drawn core, each net's wiring to VSS but for the couplings from IN.
* CF is the net on Cf's plate side of the IN-OUT wiring, which a loop-gain bench opens with Cf.
.subckt pixel_loads IN CF OUT NP NN Z T TMID MIR GA PRESETB SAMPLEB PLATE TP_LO VSS zmir_load=1
Cw_cf IN CF 0.37f
Cw_inject IN PLATE 0.2f
Cw_in IN VSS 6.3f
Cw_out OUT VSS 16.0f
Cw_np NP VSS 8.0f
Cw_nn NN VSS 1.0f
Cw_z Z VSS {2.8f*zmir_load}
Cw_mir MIR VSS {3.5f*zmir_load}
Cw_t T VSS 4.0f
Cw_tmid TMID VSS 0.6f
Cw_ga GA VSS 2.7f
Cw_presetb PRESETB VSS 11.2f
Cw_sampleb SAMPLEB VSS 2.5f
Cw_plate PLATE VSS 2.6f
Cw_tp_lo TP_LO VSS 2.4f
.ends pixel_loads
