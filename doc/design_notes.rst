Design notes
============

Each failure met while building the channel is kept here with its cause and its fix, block by block. Every figure
is from the schematic unless it is called an extraction (the drawn pixel core, extracted by signoff) or a hand
estimate. Figures that name a bench come from that bench in ``benches/`` run with ``signoff sim`` at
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
- The drawn core put 18 fF of wiring on OUT, 3.0 to 3.4 fF on each of the soft reset's inner nets (Z, MIR and
  MA's gate) and 8.2 fF on the cascode's source NP, against the first estimates of 3 fF on OUT and 1 fF on Z
  and MIR. With these loads in the stability bench the soft-reset path had 46.4, 51.7 and 39.4 degrees at tt, ss
  and ff. Each load cost a few degrees at ff (Z 4.2, OUT 3.9, IN 2.0, MA's gate 0.9). The 20 fF MIM on OUT was
  removed, because the OUT wiring now does its job against the cascode's source pole and its load sat inside
  the soft-reset loop (43.8 degrees at ff without it), and Cf's plate went from 1.4 to 1.5 um (5.4 fF), which
  lowers the soft-reset loop's crossover by about 10 % (47.6 degrees at ff, 52.9 at tt, 57.0 at ss, stability
  bench with the loads of the drawn core). The gain at ss pays about 10 % for the larger Cf. A shorter mirror
  (M7 and M8 at L = 0.35, without the OUT MIM) was also tried at ff and gave only 44.6 degrees, at the cost of
  more leakage into IN, so the mirror stays at L = 0.5.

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
- The off clamps MC1 and MC2 (pfet_01v8 0.42/0.15) leaked 3.1 nA each with VSG = 0 at ff and 85 C, so after a
  30,000 e- hit at ff with res/cap high M8 had about 4 nA of the 10 nA tail left and pixel 0's next pedestal was
  5.46 mV off. At L = 0.5 a clamp leaks under 2 pA and the shift is 0.11 mV (recovery bench, ff with res/cap
  high).
- MG4, the lvt pfet that holds MA's gate at VREF during PRESET, leaked 32 nA into VREF at fs, 85 C and 1.62 V
  with OUT 0.15 V below VDD (L = 0.35). At L = 1 it leaks 0.1 nA and still passes VREF at ss, -20 C, 1.62 V
  (482 kohm), so GA settles within a few ns.
- The plan's 150 ns clearing of a 3000 e- hit is not reached. The 100 ns preset is open loop, then comes the
  10 nA slew and the linear tail, so 3000 e- settles to 1 mV in 280 to 382 ns over the corners (recovery bench). This is well inside the 1 us
  reset.

Soft reset over mismatch
------------------------

The drawn release met its rows at the nominal corners, but mismatch and the layout took most of the soft
reset's room (design review R17 to R19). The devices are now sized for matching, the tail has its own
reference, and the cluster was redrawn.

- M8 (0.42/0.5) returned 5.8 to 20.8 nA for 10 nA into M7, and the 0.5/4 tail spread by 15.5 %. The mirror is
  now 0.84/2 and the tail 2 x 2 units of 0.5/4 (two in parallel over two in parallel, the W/L and current of one
  unit). The clearing current, tail x M8/M7, spreads by 15.2 % at ss (6.99 to 13.05 nA) and 11.9 % at ff over
  30 samples (``make mismatch``, clearing bench, schematic), against about 38 % at ss before. The larger mirror costs about 0.7 degrees of margin with
  3 fF on MIR and 2.4 degrees with 1 fF, because its gates then dominate MIR.
- The margin of the soft-reset loop is set by the ratio of the node capacitances on Z and MIR to Cf, not by the
  tail current, because the loop's crossover and the poles of Z and the mirror gate all scale with the current.
  Bringing the tail from 13.5 to 10 nA at ff gained only 1.5 to 2 degrees. Removing the wiring of Z and MIR
  (stability bench, ``zmir_load`` near 0) gained 7.7 degrees at ff.
- The pair is 0.42/0.5, because its junctions sit on Z and MIR: 0.42/0.5 gave 2.6 degrees more than 1/0.5 at ff.
  At 0.42/0.3 it gave one more degree, but OUT's reset offset then spread by about 45 mV and two of 30 samples
  were more than 0.1 V from VREF, so L stays 0.5.
- We did not lower the pair's transconductance by degeneration (design review R26): at 5 nA a useful source
  resistor is about 2 Mohm, over 6,000 squares of res_high_po.
- With the redrawn core (extracted wire loads: Z 2.7, MIR 3.3, MA's gate 2.7 fF) and the new reference, the
  soft-reset margin is 50.85, 53.16 and 54.74 degrees at ff, tt and ss, and 47.21, 49.25, 54.46 and 51.86 at
  ss_rc_low, tt_rc_low, ff_hot_low and ss_cold_high (stability bench, schematic pixel with the extracted loads,
  ``signoff sim ... stability --samples 0``). The plan's nominal target of 52 degrees is therefore missed at ff
  by 1.2 degrees and at the cap-low crossings by 2.8 and 4.8 degrees. The rows hold: over 30 samples at ff the
  margin is at least 47.74 degrees (stability_reset_spread, run with the old reference; sigma 0.86 against 3.5
  before). At the cap-low crossings, 30 samples each (``make mismatch``, outside CI), the margin is 47.38 to
  52.45 degrees at tt_rc_low (sigma 1.12) and 45.07 to 51.01 degrees at ss_rc_low (sigma 1.31), so every sample
  holds 45 degrees there, with almost no room at ss_rc_low.
- On the extracted core a 3000 e- hit settles to 1 mV in 566, 466 and 546 ns at tt, ss and ff (recovery bench,
  before the VCASP drive below), against 428, 565 and 534 ns on the drawn release, so the plan's 450 ns at ss is
  just missed. The settling rings: at ss OUT undershoots by about 5 mV 300 ns after RST rises, and in mismatch
  samples with a strong mirror by up to 17 mV.
- The overload row over 30 samples at ss (overload_recovery_spread) first failed in one sample: OUT of the hit
  pixel still rang when RST fell and left 9.96 mV after 30,000 e- (recovery bench, extracted core, all 30
  samples, before the VCASP drive). Two smaller mirrors were tried against it, each on the extracted core with
  the VCASP drive: 0.6/2 and 0.42/2 both kept that sample under 1.1 mV, but the clearing current then spread by
  22.9 % and 27.3 % at ss (``make mismatch``), against the 15 % that the matching needs, so both were rejected.
  With the 0.84/2 mirror and the VCASP drive of the next section every one of the 30 samples holds: the worst
  is 2.84 mV, and the settling of a 3000 e- hit spreads from 445 to 786 ns (``signoff sim signoff/issapix.toml
  recovery --corner ss --samples 30``). The VCASP disturbance had slowed the hit pixel's own recovery as well.
- VG's low track sits between the VSS rail and the static VZ and VBRST tracks, and its jog column at the far end
  of the slot from PRESET and RST. The extraction now couples VG to PRESET by 0.58 fF and to RST by 0.48 fF,
  against 1.59 fF to PRESET before. Four presets bump VG by 10.98, 11.35 and 10.19 mV at tt, ss and ff on the
  extracted core (29.0 mV at ss before), just over the plan's 10 mV. Its coupling of 1.0 fF to OUT remains.
- On the extracted core the ENC at tt is 74.7 e-, of which the frozen reset term is 69.7 e- and the series term
  25.5 e- (noise bench, against 70.1 and 64.9 e- before). The smaller pair and the larger mirror raise the reset
  term, and the row (80 e-) still holds.

Recovery after a large hit
--------------------------

A 100,000 e- hit in pixel 0 must not move the other pixels' next pedestals by more than 1 mV (neighbour_recovery,
a row of the project's own, design review R21). The hit pixel itself needs two frames, because the soft reset
returns charge at 10 nA: in the next frame it is 565, 634 and 541 mV off at tt, ss and ff, and one frame later
1.00, 1.01 and 0.70 mV (recovery bench, extracted core, before the fix below).

- The first run gave 1.88, 0.17 and 3.59 mV at tt, ss and ff on the extracted core (4.60 mV at ff in a later
  run with the saves below), and only 0.29 mV at ff with the schematic core, so the cause lies in the wiring.
- With the shared lines saved, frame 7 against frame 1 at ff showed VCASP as the main path. As pixel 0's OUT
  leaves its 1.88 V ceiling during the reset, its cascode's gate charge pulls VCASP down, and behind R20, the
  replica diode and R21 (about 280 and 100 kohm) VCASP recovers with a time constant of about 420 ns. It was
  still 10.5 mV low when RST fell. Every neighbour's NP follows it, and NP couples into IN through the input
  device's gate-drain capacitance, about 0.5 mV at OUT for every mV of NP, so OUT1 ended 4.79 mV low.
- A smaller term of the opposite sign comes through the divider: the bus holds pixel 0's overloaded level, and
  VREF sat 0.67 mV high during the reset (about +0.7 mV at OUT). VZ, VG, VBRST, VBN and VCASN stayed within
  1.5 mV and do not reach IN once RST has fallen.
- VCASP is now also driven directly by a branch of eight replica units (R90 at one eighth of R20, the lvt diode
  M90 at eight times M23, and eight M24 units as M91), which draws 8 uA and brings the line's source impedance to
  about 32 kohm. Four units onto VCASP gave 1.32 mV at ff, and eight units behind R21 2.41 mV, both too much.
- With the drive branch the neighbours move by 0.045, 0.367 and 0.470 mV at tt, ss and ff (recovery bench,
  extracted core, on the reference of the drawn release). With the new reference the large-hit bench gives
  0.41, 0.18 and 0.17 mV at tt, ss and ff (extracted core), against 1 mV.
- The drive branch made VG settle later at start-up, because its gates load NG and the start-up kick then ended
  with VG still high, where only the 160 nA replica sink could bring it down. At ff_rc_high every line was within
  10 mV only after 13.8 us. MSTARTG, which pulls VG off VDD during the kick, went from L = 2 to L = 0.5, so VG is
  pulled below its level and its diode brings it back quickly. The start-up time is now 4.18, 5.55 and 3.54 us at
  tt, ss and ff and at most 5.71 us at the crossings (ff_rc_high). The ENC at tt did not move (74.67 e-).

Layout of the resized soft reset
--------------------------------

- MA and MB at 0.42 um cannot form the old ABBA row of half-width fingers, so they share one diffusion with
  contacts IN, Z and MIR and no dummies, so MIR carries MA's drain alone. M8 and M7 share one diffusion with
  contacts IN, VDD and MIR, and both gate pads face the MIR bar. Their MIR contacts sit one over the other, so
  one short column joins them.
- The tail (four units of L = 4) did not fit the NMOS row. It lies below the rows between the small MIMs and
  C_hold, with its gate pads facing each other across one VBRST plate, and T and VBRST come down on columns west
  of C_hold.
- The rows were placed by hand in order, so the wider mirror broke the alignment of the cluster PMOS over their
  NMOS partners. Every row device now gets its x in a placement pass before anything is drawn. A cluster PMOS
  that must sit over its partner grows the partner's gap, and the rows are placed again, so a size change is one
  line in the device table. Row c (the cluster) and row p keep their own x, so the mirror sits under M1.
- The wiring of Z and MIR stayed at 2.7 and 3.5 fF (3.0 and 3.3 before). Most of MIR's is to VDD (1.55 fF), where
  its bar runs under the cluster's n-well and beside the mirror's VDD contact.
- DRC (Magic and KLayout) and LVS pass, the capm check finds no edge under a capm, and the gain at ss on the
  extracted core is 129.5 mV/fC (130.3 before).

Tail cascode
------------

The RST switch MS1 joined the tail node T to the pair's common source Z in reset. The drawn core put 4.6 fF of
wiring on T (1.9 fF to VSS, 1.25 fF to VBRST, the rest to VDD, OUT and RSTB), because T runs from the tail below
the rows up to the cluster. Above about 2gm/C that capacitance holds Z still, MB's direct half of the pair current
into IN fades, and the whole signal passes the mirror pole at MIR. The stability bench's wire loads had nothing on
T, TMID, NN, SAMPLEB or TP_LO, so it overstated the margin. With the extraction's T wiring in
``spice/pixel_wired.spice`` the soft-reset margin was 45.23, 48.32 and 41.32 degrees at tt, ss and ff, and 39.14
degrees for the worst of 30 samples at ff (stability bench, commit 9a6d34b). The wire_loads row now compares
every inner net of the extraction, IN and OUT with the lumped loads, so a net that the loads miss fails it.

- MS1 is now a cascode: nfet_01v8_lvt of 1/0.5 with its gate on VBRST. It holds T at 107, 122 and 139 mV at ss,
  tt and ff, so the tail stays saturated, and Z sees T through the cascode's gain. MC1 already
  clamps Z to VDD out of reset, and it now also carries the tail current there, so the steering device MS2 and
  the RSTB inverter are gone and T stays at its level in both phases. The plan's steering pair (architecture,
  section Soft reset) joins T to Z in reset, which holds the margin only while T's wiring is small against Z's,
  and a tail drawn away from the pair does not allow that.
- MS1 as an lvt device of 0.42/0.15 on VBRST held T at only 16 mV at ss, and a regular one of 2/0.5 at 55 mV,
  because such a short device is hardly stronger than the long tail at the same gate voltage, so the tail's top
  units left saturation. At 2/1 (lvt) T was 140 mV at
  ss and the margin at ff 53.9 degrees, against 54.9 at 1/0.5, because the wider drain loads Z.
- The cascode kept the pixel's tail at T = 0.1 V while the bias replica's stack sat at VBRST, so the tail fell
  by about 4 % (9.18 to 8.86 nA at ss). Each of the replica's eight stacks now has its own copy of MS1, and the
  startup bench's tail probe has one too.
- The overload row over 30 samples at ss then failed in one sample (5.46 mV, three more samples above 4.8 mV).
  Before the cascode, Z and T together carried about 8 fF, and when MA's gate returned from VREF to an overloaded
  OUT at the end of PRESET, MA charged them from MIR and M8 pumped that charge into IN. After a 100,000 e- hit M8
  peaked at 29 nA before the cascode and at 14 nA with it (large-hit bench at tt, extracted core, currents saved
  in a copy of the deck outside CI). The tail's drain also sat near 0.9 V then, which gave about 3.5 % more
  current than at the replica's level. The soft reset reference's ladder went from 8 x 80 um to 8 x 76 um, which
  brings the tail to 9.99, 10.54 and 11.22 nA at ss, tt and ff (startup bench), within 12 % of 10 nA, and the
  worst of the 30 samples to 3.37 mV (``signoff sim signoff/issapix.toml recovery --corner ss``, all 30 samples).
- The soft-reset margin is now 56.10, 57.19 and 54.26 degrees at tt, ss and ff, and at least 52.95 degrees over
  30 samples at ff (stability bench with the extraction's loads, in the CI run of commit 7163ed9, which gave
  every figure of this and the next two items). The plan's nominal target of 52 degrees at ff
  is met.
- On the extracted core the ENC at tt is 69.1 e- (frozen reset term 63.9 e-, series term 24.9 e-), against
  74.7 e- before. A 3000 e- hit settles to 1 mV in 523, 537 and 506 ns at tt, ss and ff (466.9 ns at ss before),
  so the plan's 450 ns at ss is missed by more than before, because the charge pumped from Z's wiring no longer
  helps the first slew. Four presets bump VG by 11.76, 11.95 and 11.48 mV (11.35 mV at ss before).
- A 100,000 e- hit leaves its own pixel 742, 700 and 765 mV off in the next frame, and 0.61, 6.07 and 0.97 mV
  off one frame later at tt, ss and ff (large-hit bench). Before the cascode the second figure was at most
  1.51 mV. No row covers it, and the datasheet gives it.
- Injection is 28.81 % at ss and 23.12 % at ff (28.80 and 23.26 % before), so the listed miss did not grow.
- In the layout MS1 takes MS2's place beside MP1, its gate drops to VBRST on the low track that RSTB left, and
  its source to T's middle track. The cell keeps its 39.85 x 40.28 um, and T's wiring is 4.0 fF, Z's 2.8 fF.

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
- VG took 21.3 us to come within 10 mV at ss (13.0 at tt, 7.8 at ff). Its 1.1 pF MIM lifts it to VDD on the
  supply ramp, and its 60 nA sink waits for VBRST, which itself charges about 0.8 pF from 83 nA. Two start-up
  devices on the start-up node KICK fix it: MSTARTG (nfet 0.42/2) pulls VG off VDD and the follower MSTARTB
  (nfet 0.42/1) lifts VBRST while the reference starts. Every bias line is now within 10 mV of its final level
  after 6.08, 4.48 and 3.70 us at ss, tt and ff (startup bench), and the levels did not move (VG within 3 uV).
- VREF and VPRE then took 8.0 us at ss through the divider. Its units went from L = 100 to L = 50 (2.8 uA), which
  gives 4.3 us and about 2.5 uW more at tt.
- With 1 pF on each line, four presets still bump VZ by 16 to 21 mV and VG by 8 to 17 mV. Both recover within the
  frame and the pedestals do not move, so the lines were left as they are.
- The bias block's 99 repeated units are drawn as 15 xschem instance arrays (for example M60[7:0] for the VZ
  sink), which netlist as separate devices with their own mismatch draws. The divider is two arrays, one for
  each leg, so that its 7/13 ratio shows. The new netlist holds the same devices with the same sizes and
  connections as the one before, in the same order, and only the units' names changed. The startup and gain
  benches at tt gave the same figures before and after (4.4841 us, 160.081 mV/fC). Note that a chain label that
  xschem cannot read as a bus (TAP1:5) is taken as one net name, and a label with fewer nets than the array is
  reused around it, both without an error, so each chain's nets are written out in full.

- The beta multiplier's PTAT/R current gave the soft-reset tails 7.76, 10.34 and 14.19 nA at ss, tt and ff
  (startup bench with a 2 x 2 tail probe). VBRST now has its own reference: the VGS of an nfet (W = 1, L = 4 at
  0.5 uA) is held across eight res_high_po units by an lvt follower, and two lvt diode units mirror the resulting
  1 uA into the six-unit stack. The tails are now 9.43, 10.02 and 10.73 nA at ss, tt and ff (startup bench,
  schematic).
- The VGS device runs in moderate inversion, so the current falls only slightly with temperature. A device in
  weak inversion (W = 8, L = 1) cancelled the res corner at ss and ff to within 1.3 %, but doubled the error at
  the crossings where temperature and the res corner go the other way (13.5 nA at ss_rc_low, 7.2 nA at
  ff_rc_high). With the chosen device the crossings give 7.65 to 12.89 nA, and the res corner alone accounts
  for about 14 % of that, which no resistor-based reference removes.
- The follower is an lvt nfet so that the 0.5 uA source stays out of triode at ss. A 10 x 10 um MIM on its gate
  is needed because the loop rings at ff without it.
- The VBRST diode is eight copies of the pixel's 2 x 2 tail with its cascode, because a single unit and the
  2 x 2 tail differ by 4 to 8 % over the corners.
- The VZ replica now repeats MB (0.42/0.5) and the VG replica M7 (0.84/2), so VG spans 0.69 to 1.29 V over
  the corners instead of the plan's 0.80 to 1.46 V. The larger mirror takes about eight
  times the gate charge at every preset, so VG's MIM is two 29 x 29 um plates and its replica 32 units on a
  160 nA sink. On the schematic four presets bump VG by 8.98 mV at ss (25.9 before). With 16 units the bump was
  9.13 mV, but VG then set the start-up time at 6.79 us at ss and left 0.43 mV of residue.
- The stacked tail probe read a drifting, wrong current with trapezoidal integration, so the startup bench uses
  gear. Every line is within 10 mV after 5.74, 4.28 and 3.72 us at ss, tt and ff, and after at most 6.78 us at
  the crossings (ff_rc_high). The bias block takes about 3 uW more at tt.

Pad buffer and column mux
-------------------------

- A 20 um follower made the bus too large: the hold share was 0.9568 at tt against 0.958. At 16 um the share is
  at least 0.9597, for 0.4 % of follower gain at ss.
- The column pfets and the precharge pfet (lvt, L = 0.35) leaked into VPRE from a hold at the ceiling at fs,
  85 C and 1.62 V. At L = 1 the overload shift there is 1.84 mV on pixel 0 and 0.55 mV on the others (recovery
  bench), and the gain at ss moved from 155.70 to 155.48 mV/fC.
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

- The sequencer bench now also changes TEST_MODE at every cycle of a frame, puts a new COL_SEL code on every
  cycle (every ordered pair of codes in each phase) and asserts and releases RST_N at every cycle position, each
  against the reference model. The bench fails if one of these new sections did not run. A slip that takes TEST_MODE one edge
  late (``tests/faults/sequencer_test_mode_taken_late.patch``) fails 300 checks, 215 of them in the new
  TEST_MODE section. The earlier bench caught it only by chance, in its random section.
- ``flow/run.sh`` takes the sequencer through the stock ORFS flow on sky130hd with the slang front end, repairs
  timing at the slow and fast Liberty corners from the POST_CTS hook, and times both with a 5 % derate. It gives
  122 cells and 27 flops, 46.9 ns of setup slack (the RST_N recovery check at the slow corner), 0.23 ns of hold
  slack and no route violation, in about 85 s. The flow's ``make lvs`` fails as installed, so the run stops
  before it and the routed sequencer has no LVS.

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

- The noise post told the preamplifier's generators from the soft reset's by the instance names in their
  paths (xpreamp, xreset). The extraction is flat and renumbers its devices, so the post now reads the pixel
  netlist that the run simulated and places each device by the inner nets that it touches, which the extraction
  names after the schematic (xpreamp_np, xreset_z).
- An ngspice ``meas`` named ``vtp`` became a vector of that name, so a second ``find v(vtp)`` read the one-point
  measure and failed as out of interval. The injection bench's measures are named ``vtp_low`` and ``vtp_high``.
- The first planted circuit fault doubles Cf in the preamp's schematic and was caught by the gain row. With the
  pixel core drawn, the gain row simulates the extraction and no longer sees a schematic change, so the fault now
  names the schematic ENC row, which it fails at 127.9 e-.
- The noise_schematic bench shares the noise bench's fixture, and builds its pixel from the leaf netlists with
  the wire loads of ``spice/pixel_wired.spice`` under the name pixel_wired, so that signoff does not put the
  extraction in its place. Those loads are lumped from the extraction of the drawn core.

- The large-hit bench puts a 100,000 e- hit into pixel 0 in frame 2 and reads frames 3 and 4. The soft reset
  slews at 10 nA and needs two frames to clear a hit that large from its own pixel. neighbour_shift_mv is the
  largest shift of pixels 1 to 3 in frame 3, and hit_pixel_shift_mv and hit_pixel_shift2_mv are pixel 0's shifts
  in frames 3 and 4, all against the no-hit frame 1. It shares its channel and tester with the recovery bench
  (``benches/recovery_fixture.spice``). The case first ran as frames 6 to 8 of the recovery bench, which then
  took 26.4 us of simulated time, and the 30 mismatch samples of the overload row at ss paid for it too.
- ``make channel`` prints the charge of each column and the figures with their units from the run's own logs,
  and stops unless the run simulated the pixel core as extracted.

Model
-----

``model/equations.py`` holds the model, one function a quantity. The charge gain at the pad is
A_sf·C_hold/(C_hold + C_read)/Cf_eff with Cf_eff = Cf + (C_in + Cf)/A0 and A0 = g_m1/g_out. The pedestal is OUT at
the end of reset, plus the reset turn-off step, the leakage drift I_leak·t_acq/Cf_eff and the sample turn-off step,
shared with the precharged bus and passed through the follower's DC transfer. The gated series ENC is
(C_in + Cf)·sqrt(∫S_v(f)·``|K_acq(f)|²`` df)/q, with ``|K_acq|²`` from formula (1) of "Low noise, low power front end
electronics for pixelized TFA sensors" (section II.A) and tau_i = (C_in·C_out + Cf·(C_in + C_out))/(Cf·g_m1 +
g_out·(C_in + Cf)), which follows from the nodal equations of IN and OUT. The reference prints formula (2) with
the opposite sign on its Cf and g_ds3 terms. The frozen reset noise is sqrt(S_i·Cf_eff/(4·Gm_r))/q, the noise of
a first-order loop whose band is Gm_r/(4·Cf_eff), with S_i = 2q·I for each pair and mirror device weighted by its
path to IN and Gm_r = (1 + k)·g_mA·g_mB/(g_mA + g_mB) for a mirror ratio k. The leakage term is sqrt(I·t_acq/q)
and the hold's kT/C is referred to IN through Cf_eff.

The model bench (``model/bench.py``, a command bench of signoff/issapix.toml) writes one block deck on the run's
own header and netlist, so the pixel core is the extraction. It includes the circuit and operating point of
``benches/model_blocks.spice``, the device queries that the bench writes for the roles it finds in the netlist, and
the analyses of ``benches/model_analyses.spice``. The deck holds the following.

- A pixel in reset sets the levels. Copies of its IN and OUT (through 1 ohm and 1 F, so that none of its signal
  or noise passes) hold the IN and OUT of three pixels in acquisition, one driven at IN, one at OUT (with the hold
  on OUT) and one at HOLD. Their port currents at 100 kHz give g_m1, g_out, C_in, C_out, Cf, C_hold and, at the
  read path with column 0 connected, C_read.
- The pair, mirror, tail, input device and load are found in the netlist by what they connect to, summed over
  fingers, and read at the operating point. The tail is a stack of units in series and in parallel on VBRST, so
  its current is the sum of the units that touch the stack's top node T (the only stack node that the steering
  switches also meet), and only their drain current is read.
- The held IN and OUT levels were first copied through 1 F. In the step transient ngspice lost those levels to
  rounding, and at ss the run did not finish in 30 minutes. The copies are set to 1 pF before the transient,
  which only the step pixel uses. This moved the tt steps by less than 15 uV.
- The input-referred series noise S_v(f) is the ``.noise`` of the IN-driven pixel with its OUT current as output,
  from 1 kHz to 100 MHz.
- DC sweeps give the follower's transfer and OUT's current from the reset level to 50 mV below VDD, which gives
  A0 along OUT, the ceiling where the incremental gain has fallen by 1 %, and the transfer curve.
- A short transient of a fourth pixel gives the reset and sample turn-off steps.

The same bench then runs the gain bench's frames (``benches/gain_frames.spice``) on the same netlist and compares.
``make model-sweeps`` runs the bench at the three corners and the sweeps of ``model/sweeps.py``, and ``make
datasheet`` runs ``doc/plots.py``, which draws the datasheet's five plots from the sweeps and a signoff run.

- The first series-noise model was a white floor plus a 1/f term fitted to S_v. The spectrum is neither. It falls
  as about f^-0.7 from 1 kHz to 100 kHz, has a shoulder up to 1 MHz and a floor of 33 nV/√Hz above 10 MHz. The
  model now integrates the tabulated spectrum. One ``.noise`` of the block deck at tt that lists every generator
  (outside CI) shows why. At 1 MHz the bias block gives 64 % of the noise at OUT, the load transistor (W/L = 1/2,
  g_m 24 uS against the input's 43 uS) 28 % and the input devices 7 %, and at 30 MHz the load gives 68 % and the
  input devices 28 %. The white floor is 2.5 times 4kT over the cascode's port transconductance (37.8 uS), so the
  load and the bias lines, not the input device, are the first things to cut for a lower series noise.
- C_out was first taken from OUT's port with IN at AC ground, which counts Cf a second time. A test of tau_i
  against the nodal determinant found it, and the model now subtracts Cf.
- The pedestal came out 16 mV high at tt until the reset turn-off step (-16.6 mV at OUT) was added from the
  transient pixel. That pixel first started from an operating point with PRESET high, where the loop is open, and
  sat at OUT = 1.73 V for the whole run. PRESET now stays low, so the run starts from the settled loop.
- Under signoff's ngspice settings (HSPICE compatibility) every point of a DC sweep in the block deck needed gmin
  stepping, even with the bias block alone. With 5 mV steps the bench took over 4 minutes at ss. The sweeps now
  take 25 mV steps and the model reads them through cubic splines.
- A control block left in ``benches/model_blocks.spice`` from its first draft ran its own fine sweeps on every
  call, which cost minutes at ss until it was removed.
- In this ngspice a ``dc`` sweep whose range came from a ``$&`` vector, or from a ``set`` variable, inside an
  included control block was parsed before the operating point and failed. The sweeps now run a fixed range of a
  scale factor into a behavioural source that spans the reset level to 50 mV below VDD.
- The first block deck drove its four ports with AC at once. The pixels share the bias lines, so the drive on
  one pixel's IN reached another's OUT current. g_out read 25 instead of 35 nS at tt (A0 1508 instead of 1081),
  and C_out came out below C_hold, which cannot be with the hold on OUT. A reading of the deck against single-port
  runs found it. Each port is now driven alone, in its own AC run.
- ngspice numbers a noise analysis's plots after the analyses before it, so after four AC runs the spectrum was
  not noise1, and a noise input source without an AC magnitude gives no noise analysis at all. A DC sweep after
  the transient left the pad at a wrong level (0.68 V). The order is now operating point, noise (its input at 1),
  the AC runs, the DC sweeps and the transient.

The second planted circuit fault (``tests/faults/pad_follower_regular_vt.patch``) draws the pad follower with
nfet_01v8 instead of nfet_01v8_lvt. At ss the pedestal at the pad falls from 0.220 to 0.114 V, so the sink
leaves saturation, and the gain spread over 30 mismatch samples rises from 0.0047 to 0.056 against 0.04, which
signoff catches. The gain at ss itself stays at 123.2 mV/fC, above its row, so the fault names the spread. The
model reads the follower from the faulty netlist. Its follower gain at ss falls from 0.970 to 0.911 and its gain
from 129.7 to 121.1 mV/fC, 1.7 % from the transistors (one run of the model bench at ss on a patched copy of commit
8241020, outside CI). CI checks that the spread row fails, not that the model moves.

The model against the transistors, from the model bench's figures in CI:

- The gain agrees within 0.41 to 0.73 % over the corners and the pedestal within 1 to 2 mV. Most of the
  pedestal is read from transistor runs of the blocks (the reset level, the two switching steps and the
  follower's DC transfer), so its agreement checks only the bus share and the leakage drift.
- The ENC at tt is 56.4 e- against the noise bench's 70.1 e-. The reset term is 52.5 against 64.9 e-. The
  first-order loop leaves out the mirror's pole, which lets the tail's noise through. In the noise bench's
  reset run at tt the tail gives about 12 % of the frozen variance, which the model counts as zero. The series
  term is 18.6 against 25.0 e-. We have not traced that difference. The single pole of formula (1) and the
  spectrum taken with IN held are the two places where the model and the bench differ.
- The model's INL from 0 to 3000 e- is 0.003 to 0.031 %, against 0.04 to 0.20 % from the linearity bench. The
  model holds only the cascode's and the follower's DC curves, and we have not traced the rest of the bench's
  nonlinearity, so the model does not stand in for the linearity bench.

Pixel core layout
-----------------

``layout/pixel_core.tcl`` draws the pixel core in Magic with the kit's device generators and explicit wires. The
core is 39.85 x 40.28 um (1605 um², 40 um pitch). An NMOS row on a VSS tap rail and a PMOS row under a VDD tap
rail hold the preamplifier, the sample switch and the inverters, with one m3 track per control net between
them. The soft reset is one cluster between the input device and the inverters, with its own rows, tap strips and
VSS and VDD shields, so that Z, MIR and MA's gate are short local wires that never run beside RST, PRESET or
their complements. MA and MB form one ABBA row of 0.5 um fingers with dummies at both ends whose terminals all
sit on MIR, M7 and M8 sit side by side in one orientation, and the input device is four 2.5 um fingers. The MIMs
sit below the rows, each with only m2 and above beneath it: C_hold on the right, Cf and Cinj on the left next to
IN's m4 spine, and the injection switches in a small row of their own behind a grounded m2 line.

- The kit's MIM generator does not go below 2 um, so Cf and Cinj are drawn with ``wmin`` and ``lmin`` of 1 um.
- The kit's KLayout deck has no rule capm.10 (the deck's capm section stops at capm.5 and capm.11), although the
  plan counted on it. ``layout/capm_check.py`` (``make capm-check``, run by ``make test``) checks that no
  nwell, diff, tap, poly, li or m1 edge lies under a capm.
- The first extraction put 1.32 fF between IN and the mirror gate, 0.23 fF each to Z and MA's gate and 1.18 fF
  to NP. The steps of MIR and Z at the end of reset then lowered the held pedestal by 150 mV (0.833 against
  0.983 V at tt), which left the pad sink 0.139 V of VDS at ss, and the ENC estimate read 79.3 e-. IN lost its
  channel track: MB's drain, M1's gate, M8's drain and the MIMs now meet on an m4 spine at the left edge behind
  a VSS wall, and the pair's IN contacts have no m1 stripes. IN now couples 0.07, 0.06 and 0.02 fF to MIR, Z and
  MA's gate.
- The same layout had 14.7, 12.6 and 10.7 fF of wiring on MIR, MA's gate and Z, with 2.6 fF from Z to RST, because
  every net ran on a full-width channel track. A 3000 e- hit took 840 to 950 ns to settle and the frame after a
  30,000 e- hit was 16 to 232 mV off at the crossings. The soft-reset cluster brought the three nets to 3.0 to
  3.4 fF with under 0.1 fF to any control net, and the overload shift to 0.37, 1.35 and 0.32 mV at tt, ss and ff
  (CI run of this revision, with Cf at 1.5 um).
- Stacked m3 tracks coupled 100 to 220 aF/um, so Z runs on m3 and MA's gate on m4. Via offsets on the short
  switch gates ran along the local m1 straps and coupled 0.11 to 0.15 fF to RST and PRESET; the leaving terminal
  now steps aside on m1.
- Magic exits 0 when the script stops on a Tcl error, which left a stale GDS in place. The make rule removes
  the GDS first and fails on any error in Magic's log.
- With Cf at 1.5 um, IN couples 0.37 fF to OUT beyond the MIM, 0.30 fF of it from Cf's own top plate.

Stability
---------

The stability bench opens the loops of a schematic pixel built from its leaves with the wire loads of
``spice/pixel_wired.spice``, and takes the loop gain by Middlebrook's double injection (a voltage and a current
run at each break, combined as (Tv·Ti - 1)/(Tv + Ti + 2)). The preamplifier's Cf plate has its own port (FB), so
the bench can open the Cf loop at OUT, and the soft reset's OUT port only drives the gate-select switches into
MA's gate, so opening that port with FB still on OUT opens the soft-reset path alone.

- In acquisition the 0.5 pF hold sets the crossover near 2 MHz, not the tens of MHz that the preamplifier
  alone would reach. The reset loop opened at OUT crosses near 30 MHz and the soft-reset path alone at 2 to
  4 MHz, and the latter sets pm_reset_deg at every corner.
- The acquisition pixel first took its operating point from its own soft reset, with the tail on a tail-size
  diode at 50 pA. At ff with the first clamps (L = 0.15) their 2 nA of leakage starved the pair and the pixel
  latched with OUT at 1.90 V, and a 5 nA tail put the soft-reset loop on the Cf loop's crossover (44 degrees at
  tt). With the tail cascode, one of 30 samples put OUT 0.106 V from VREF through the 50 pA pair's offset, which
  the bench refuses as a lost operating point. The acquisition pixel now sits in its acquisition state (RST low)
  and a DC servo on IN (1 uS behind a 1e6 s low-pass) sets OUT to VREF. It adds under 1e-5 to the loop gain at
  1 kHz, and the acquisition margin is 92.30, 99.22 and 90.22 degrees at tt, ss and ff (92.42, 98.43 and 90.34
  with the old fixture).
- With the first estimates (1 fF on Z and on MIR) the soft-reset path had 57.3, 60.8 and 53.5 degrees at tt, ss
  and ff, and with twice them 54.9, 58.5 and 51.0 degrees. The first-cut notes gave 60 to 63 degrees for this
  loop from a single-injection run without the wire loads.
- On the drawn release the bench's wire loads came from its extraction (3.0 fF on Z, 3.3 fF on MIR, 3.4 fF on
  MA's gate, 17.5 fF on OUT, 8.2 fF on NP), and the soft-reset path had 53.0, 57.1 and 47.9 degrees at tt, ss and
  ff. With twice the Z and MIR wiring (``--at zmir_load=2``, run once outside CI) it had 48.7, 52.8 and 43.3
  degrees, so at ff the loop did not keep 45 degrees against a doubling of that wiring. The loop works on
  10 nA, so its internal poles (the mirror gate and Z at a few femtofarads) sit within a factor of two or three
  of its crossover, and the layout keeps those nets short for that reason. Those loads missed the tail node T
  (section Tail cascode), and the wire_loads row now holds every inner net to the extraction.

Injection row
-------------

The row takes the injected charge from Cinj at typical, read from the pixel_core netlist that the run simulates
(the extracted MIM and its wiring between IN and the plate). Both paths then go through the same Cf and the same
readout, so for a linear channel the figure measures Cinj at the corner against Cinj at typical and nothing else.

In the kit's model as signoff loads it, a cap_mim_m3_1 is ca·(w + dw)(l + dw), with ca of 2.00, 2.23 and 1.78
fF/um² and dw of 0.150, 0.245 and 0.055 um at typical, cap high and cap low. (The kit's other model set adds a
perimeter term, camimc·(w + dw)(l + dw) + cpmimc·2(w + l + 2dw), with the same trend.) The move at each cap
corner follows, as hand arithmetic from those parameters:

.. list-table::
   :header-rows: 1

   * - square plate (um)
     - C at typical (fF)
     - cap high
     - cap low
   * - 1 (minimum)
     - 2.645
     - +30.7 %
     - -25.1 %
   * - 2
     - 9.245
     - +21.6 %
     - -18.7 %
   * - 4
     - 34.4
     - +16.7 %
     - -15.0 %
   * - 10
     - 206
     - +13.6 %
     - -12.7 %
   * - unbounded
     -
     - +11.5 %
     - -11.0 %

The area density alone moves by 11.5 % and -11 %, so no plate of any size stays within the 10 % of the row at
ss and ff, and the specified minimum plate moves by +30.7 % and -25.1 %. Three attempts that keep a minimum
cap_mim_m3_1 were run (injection bench, ``--samples 0``):

.. list-table::
   :header-rows: 1

   * - attempt
     - netlist
     - tt
     - ss
     - ff
   * - 1: Cinj a 1 x 1 um plate, the design
     - schematic
     - 0.14 %
     - 30.60 %
     - 25.16 %
   * - 2: the 1 x 1 um plate in series with a 10 x 10 um plate, so that the larger plate's smaller move dilutes
       the charge's move (each corner's gain ratio against the ratio at tt, 1.14 % low, because the bench then
       counts the small plate alone)
     - schematic
     - reference
     - 29.8 %
     - 25.0 %
   * - 3: the 1 x 1 um plate as drawn in the first layout, with 0.21 fF of extracted wiring between IN and the
       plate
     - extraction
     - 2.84 %
     - 28.07 %
     - 22.21 %

The third is the best figure. Its wiring share carries no cap corner in the extraction, which is why it moves
less; a metal capacitor built on purpose to dilute the MIM further would pass only for that reason, so it was not
tried. The final layout gives 0.22, 28.80 and 23.26 % at tt, ss and ff (CI run of this revision, Cinj at typical
2.850 fF). The row stays binding, measured at every corner, and pending with these figures.

The bench also takes a 3000 e- step: column 0 is injected in frame 4 while column 3 takes a 3000 e- sensor hit.
On the first layout the mismatch at tt was 0.13 % at 3000 e- against 2.84 % at 600 e-, so about 17 e- of the
600 e- injection was a fixed charge rather than a gain error. On the final layout the two are 0.007 % and 0.22 %.

Crossings
---------

``make crossings`` runs the shortest benches once at ten crossings of the ranges, from
``crossings/crossings.toml`` (kept out of ``signoff/``, so CI does not run it), with the pixel core extracted.
Passives are typical unless the name says otherwise. Its table is ``crossings/results.md``, from the run of the
cascoded soft reset (circuits of commit b6c6556, 11 minutes on 8 cores with another run beside it). Every row
is met at every crossing except these:

- Injection at the two cap corners (23.12 % at ss_rc_low, 29.12 % at ff_rc_high), which is design review R7.
- The 30,000 e- case at ff_rc_high (9.64 mV against 5 mV; 14.75 mV before the cascode). At ff, 85 C and 1.98 V
  with cap high, Cf is 31 % large, so the soft reset has the most charge to return, and it has not finished the
  slew when RST falls. The next worst crossing is ff_hot_low at 2.48 mV. No attempt at this case was
  made in this revision.
- The other pixels after 100,000 e- at ff_rc_high (1.20 mV against 1 mV; 0.86 mV before the cascode). With the
  shared lines saved at ff, VREF sits 0.76 mV high at the end of the reset after the hit, because the hit pixel's
  gate select dumps MA's gate charge from the overloaded OUT into VREF at PRESET and VREF recovers through its
  290 kohm and 1.8 pF filter. The neighbours follow VREF. Before the cascode the VCASP disturbance (-1.47 mV at
  the end of the reset, -0.85 mV now) pulled them the other way, so the two terms partly cancelled. The fix
  belongs to VREF's filter in the bias block and was not made.

The three misses stand in ``signoff/pending`` under the configuration's name, crossings.

The lowest soft-reset margin is 51.29 degrees at ss_rc_low, where the small Cf raises the loop's crossover (45.77
on the drawn release). Over 30 samples at each of ss_rc_low and tt_rc_low (``make mismatch``) the margin is at
least 49.37 degrees (45.07 before the cascode), and the clearing current spreads by 14.4 % at ss (7.51 to
12.71 nA) and 11.2 % at ff. The start-up takes at most 5.63 us (ff_rc_high), the gain is at least 131.3 mV/fC
(tt_rc_high) and the INL at most 0.82 % (ss_rc_low, 0.62 % before the cascode, whose pad pedestal sat 7 mV
higher there). The start-up bench and the stability bench do not use the
extracted core.
