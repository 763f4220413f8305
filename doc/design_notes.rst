Design notes
============

Each failure met while building the channel is kept here with its cause and its fix, block by block. Every figure
is from the schematic unless it is called a hand estimate. Figures that name a bench come from that bench in ``benches/`` run with ``signoff sim`` at
the corner named. The others come from block decks run the same way while the block was designed, which are not
kept in the repository.

Preamplifier
------------

- The open-loop gain was 48 dB with the pfet cascode at W/L 4/0.5 and the input at 0.18 V of VSD, because the
  input's gds was 4.7 uS and the cascode's gm times ro only 23. The cascode went to L = 2 and the input's VSD to
  0.22 to 0.24 V, which gives 61 to 62 dB at every corner. The OUT ceiling is therefore about VDD - 0.3 V instead of
  the plan's VDD - 0.2 V. Full scale at OUT stays at least 0.3 V below it.
- With the longer cascode the loop had 32 degrees of margin, because the cascode's source pole came near the
  loop's unity-gain frequency with only about 10 fF on OUT in reset. A 20 fF MIM (3 x 3 um) on OUT brings the margin
  to 60 to 64 degrees.

Soft reset
----------

- The plan's lvt return mirror (pfet_01v8_lvt 0.5/4) leaks 258 pA into IN at ff with its gate at VDD, against the
  2 pA the plan assumed, and its gate capacitance put the mirror pole at 3.7 Mrad/s (25 % undershoot). A regular
  pfet_01v8 of 0.42/0.5 leaks 29 fA and gives 60 to 63 degrees of reset-loop margin.
- RST falling dumped about 1100 e- into IN (a 31 mV step at OUT), because MA and MB at 0.5/2 sit in moderate
  inversion with a large channel charge. At 1/0.5 the step is 4.5 mV (about 160 e-), which is pedestal.
- An overloaded pixel broke the preset. With OUT at the ceiling and Z forced to VZ, MA drew 20 to 35 uA from VG to
  VZ and pulled the mirror gate below VG, so M8 dumped charge into IN, and the frame after a 30,000 e- hit was
  959 mV off at ss, 1.98 V, -20 C. MA's gate is now switched to VREF during PRESET, so the preset charge is that of
  a no-hit frame at every corner.
- A single preset switch could not pass VG at both ends of the range (0.80 V at ss, 1.46 V at ff). The switch from
  the mirror gate to VG is a transmission gate.
- An operating point taken with PRESET high has the loop open and left IN at 0.4 V for several frames. Benches
  start with RST high and PRESET low, which is what RST_N gives.
- The plan's 150 ns clearing of a 3000 e- hit is not reached. The 100 ns preset is open loop, then comes the
  10 nA slew and the linear tail, so 3000 e- settles to 1 mV in 280 to 382 ns over the corners (recovery bench). This is well inside the 1 us
  reset.

Bias
----

- The plain diode_pd2nw_05v5 model, loaded as signoff loads the kit, shows 14 uA of reverse current through 1 kohm
  that does not come from the supply. The cause is its series-resistance term. The ESD diode to VDD is
  diode_pd2nw_05v5_esd, which passes rs_int = 0 and shows 1 pA.
- Multi-finger and wider devices do not track their unit over corners in this kit: an 8-finger pfet against one
  finger gave ratios of 8.0 at tt, 9.6 at ss and 7.7 at ff. Every mirror ratio is built from repeated identical
  instances, and the tail-to-reference ratio holds within 1 %.
- The first VBSF filter (98 kohm) was too slow. The sink's gate-drain coupling from a 100 mV pad step left 0.5 mV
  at 250 ns. A 20 kohm filter and a 2 uA diode bring it to 0.03 to 0.11 mV.
- VZ and VG each take about 5 fC and 2 fC from every pixel at every preset, which a single 5 nA replica cannot
  return within a frame. Both replicas are 16 units in parallel, each unit at 5 nA, with a large MIM on the line.
- The beta multiplier's resistor and mobility move its current the same way at each corner, so the pixels get
  2.3, 3.0 and 4.1 uA and the tails 7.5, 9.8 and 13.3 nA at ss, tt and ff. The pixel benches run with these
  currents.
- The VCASP replica was first sized for a pfet cascode of L = 0.5, so with the cascode at L = 2 it left no room for
  the cascode's VSG and the pixel stuck with OUT near VSS. The replica is now an lvt pfet of W = 1.333, L = 2 at
  1 uA (the cascode's current density) under a res_high_po drop, which gives the input 0.20, 0.24 and 0.30 V of VSD
  at ss, tt and ff. The drop resistor makes the input's VSD grow with temperature, so it cannot stay inside 0.2 to
  0.25 V at every corner. At ff the OUT ceiling is 0.6 V below VDD, which still leaves room for full scale.
- The VZ and VG replicas were first sized for the plan's pair (0.5/2) and lvt mirror (0.5/4), and gave levels
  0.1 to 0.3 V away from what the pixel needs. They now repeat the pixel's MB (nfet 1/0.5) and M7 (pfet 0.42/0.5).
- With 1 pF on each line, four presets still bump VZ by 16 to 21 mV and VG by 8 to 17 mV. Both recover within the
  frame and the pedestals do not move, so the lines were left as they are.

Pad buffer and column mux
-------------------------

- A 20 um follower made the bus too large: the hold share was 0.9568 at tt against 0.958. At 16 um the share is
  at least 0.9597, for 0.4 % of follower gain at ss.
- The nfet half of a regular-threshold transmission gate is off above about 0.85 V at ss. The mux gates use
  nfet_01v8_lvt, and even so the lvt pfet half carries the level at ss (up to 128 kohm).

Sequencer
---------

- Icarus 13 built a vvp that could not run ("unresolved functor reference") from an increment of an array element
  inside an expression in the testbench. The increment was split into its own statement.
- A d_cosim run in which RST_N is never pulsed leaves every flop unknown, and the dac_bridge then drives every
  output at out_undef (half the supply), so every switch is half on. Every bench holds RST_N low from t = 0 and
  releases it on the falling clock edge at 250 ns.
- The clock first passed through the unknown state at the adc_bridge, which Icarus counts as two rising edges.
  The bridge now has a single threshold at half the supply.
- ngspice does not substitute the ``{vdd}`` parameter inside ``.control``, so thresholds there are taken from
  ``v(vdd)``.
- PRECH falls and COL_EN rises on the same clock edge. The two 2 ns ramps cross within a few picoseconds, so the
  bus and the precharge level see each other for about a nanosecond through two half-on gates. A hand estimate
  (not a simulation) puts the disturbance of the hold below 0.2 mV, so no break-before-make delay was added.

Benches and measurements
------------------------

- The d_cosim outputs are held low until the first digital event, so the operating point saw RST low and the
  reset loop open. IN then sat at a leakage level (0.64 V at tt) and the 10 nA loop needed three to four frames
  to bring it back, so the measured frames were wrong (-1551 mV/fC at tt). The cosim wrapper now sends RST and
  PRECH inverted and a d_inverter restores them, so the operating point sees the safe state of RST_N.
- The recovery bench first took OUT's final reset level at the RST falling threshold, but OUT starts its turn-off
  step about 1 ns earlier, on the RST ramp. The final level is now taken 5 ns before the threshold.
- The first ENC estimate was 81.4 e- at tt, against the 80 e- row, because the reset term integrated every
  generator's noise at OUT in the reset configuration (77.8 e-). The preamplifier's own devices gave 48 e- of that.
  Their noise is not charge frozen on IN: at turn-off the charge that the loop held against the input's noise is
  frozen, and after turn-off OUT follows the difference between the input noise at turn-off and at the sample,
  which is the gated series term of the acquisition. The reset term now counts every generator but the
  preamplifier's, and the acquisition term every generator but the soft reset's. The bias lines are counted in
  both terms, which errs on the high side.
- The noise bench first kept the pair on in acquisition by shifting its tail gate 0.25 V down with a controlled
  source between the bias block and the pixel. That is an ideal part between two blocks, and a tail of a few pA
  can fall below the 10 pA leakage that the pair must return. The bench now has a second pixel for the acquisition
  configuration, whose tail gate sits on a tail-size diode fed with 50 pA, which puts the feedback pole near
  20 kHz.
