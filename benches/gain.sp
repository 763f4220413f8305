* Issapix charge gain at the pad: one pixel, the column mux and the pad buffer, 600 e- against a no-hit frame

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include build/netlist/bias.spice
.include build/netlist/col_mux.spice
.include build/netlist/pad_buffer.spice
.include benches/single_pixel.spice
.include benches/tester.spice

.include benches/gain_frames.spice
