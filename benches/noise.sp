* Issapix ENC estimate: .noise of a pixel in reset and of a pixel in acquisition

.include spice/pixel_core.spice
.include build/netlist/bias.spice
.include benches/noise_fixture.spice

* PIXELS
xreset_pixel in_reset out_reset hold_reset vtp tp_hi rst preset hold_open vbn vcasn vcasp vbrst vref vz vg vdd 0
+ pixel_core
xacq_pixel in_acq out_acq hold_acq vtp tp_hi rst preset sample vbn vcasn vcasp vbrst_low vref vz vg vdd 0
+ pixel_core
.end
