* Schematic pixel with its wire loads

.subckt pixel_wired IN OUT HOLD VDD VSS
xamp IN OUT VDD VSS amp
xloads IN OUT OUT xamp.N
+ xamp.T VSS pixel_loads
.ends pixel_wired

.subckt pixel_loads IN CF OUT N T VSS scale=2
Cw_cf IN CF 0.5f
Cw_in IN VSS 2.1f
Cw_out OUT VSS {2.4f*scale}
Cw_n N VSS 4.4e-15
Cw_t T VSS 1.75fF
.ends pixel_loads
