* Issapix ENC estimate on the schematic pixel with its wire loads, in reset and in acquisition

* The pixel is built from its leaves under its own name, so that the drawn core is not swapped in.
.include build/netlist/preamp.spice
.include build/netlist/soft_reset.spice
.include build/netlist/sample_hold.spice
.include build/netlist/inject.spice
.include spice/pixel_wired.spice
.include build/netlist/bias.spice
.include benches/noise_fixture.spice

* PIXELS
xreset_pixel in_reset out_reset hold_reset vtp tp_hi rst preset hold_open vbn vcasn vcasp vbrst vref vz vg vdd 0
+ pixel_wired
xacq_pixel in_acq out_acq hold_acq vtp tp_hi rst preset sample vbn vcasn vcasp vbrst_low vref vz vg vdd 0
+ pixel_wired
.end
