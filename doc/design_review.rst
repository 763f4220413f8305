Design review of the channel plan
=================================

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand: headroom,
range, stability and start-up at the worst corner with real loads, the sequencer's frames, and the CPU time of
the longest run. The figures in the table are those hand calculations, not simulations. The findings and their fixes are below. The last column names the bench or run that covers each
one, or says that it is not built yet. No limit of the specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the 0.5 pF hold on OUT during the last 400 ns of reset, the preamplifier's closed-loop pole
       (16 to 30 Mrad/s) lands on the reset loop's crossover (26 to 37 Mrad/s). Phase margin is 38 to 42
       degrees at ff, and a 3000 e- frame leaves 3 to 10 mV at reset-off.
     - breaks the reset stability row at ff, endangers recovery
     - SAMPLE is high only in cycles 11 to 19, so the hold is rewritten in acquisition and the reset loop sees
       only OUT's own capacitance.
     - recovery bench (pedestal_shift_mv), stability bench (pm_reset_deg with the reset-phase load,
       pm_acq_deg with the hold on).
   * - R2
     - With Z and the mirror gate parked at VDD, only the 10 nA tail pulls them down when RST rises, a dead
       time of 0.3 to 0.8 us. A 30,000 e- hit is not cleared in a 1 us reset.
     - breaks the frame after an overload, endangers recovery
     - PRESET in cycle 0 connects Z to VZ and the mirror gate to VG, replica levels from the bias block.
     - recovery bench: reset_settle_ns after 3000 e- and overload_shift_mv after 30,000 e-.
   * - R3
     - A regular pfet_01v8 input needs 1.1 to 1.4 V of VSG at ss and -20 C, which puts the pad sink in
       triode and the gain at ss near 76 mV/fC.
     - breaks gain, gain spread, INL and function at ss
     - pfet_01v8_lvt input, VREF at about 0.54 VDD (filtered), nfet_01v8_lvt follower with L of 1 um, lvt
       pfets in the transmission gates and the return mirror.
     - gain bench prints pad_nohit, sink_vds and input_vsg at every corner.
   * - R4
     - With the bus precharged from VREF, the precharges after a 3000 e- hit put 4 fC on VREF and shift every
       pixel's pedestal by 7.4 mV at ff.
     - breaks recovery, couples into every pixel
     - The bus precharges to VPRE, a separately filtered copy of the pedestal level. VREF only drives the MB
       gates.
     - recovery bench reads the hit column during the next reset and measures all four pedestals.
   * - R5
     - Each mux connection shares the hold with the precharged bus. Alternating COL_SEL between two columns
       reads column 0 a fourth time at 116 mV/fC at ss.
     - breaks function for an allowed tester pattern
     - Each column is connected at most once in a readout window. A return to a column already read leaves the
       bus at VPRE.
     - Icarus testbench of the sequencer (alternating and repeated COL_SEL). channel bench reads each column
       once.
   * - R6
     - MIM capacitors over devices break rule capm.10, which the KLayout deck checks and Magic's deck does not.
     - breaks DRC of the drawn core
     - Each MIM gets its own area with only m2 and above beneath.
     - signoff drc of pixel_core. The kit's KLayout deck turned out to have no capm.10 rule, so
       ``make capm-check`` checks it on the GDS.
   * - R7
     - The injection row takes its charge from Cinj at typical, so at a corner it measures Cinj there against
       Cinj at tt: +30.7 % at cap high and -25.1 % at cap low for the minimum 1 um plate.
     - the row cannot be met at ss and ff while the specified minimum MIM and the typical-Cinj definition stand
     - None within the specification. The row stays binding and is measured at every corner.
     - injection bench at every corner.
   * - R8
     - Leakage above the specification drifts OUT by I/Cf. At 1 nA that is 227 mV/us at ff, so OUT clips
       before the sample.
     - degrades a figure outside the specification
     - The model's leakage sweep stops where drift plus full scale reaches the cascode ceiling.
     - Model bench and ``make model-sweeps``. The largest usable leakage is 0.80, 1.30 and 0.27 nA at tt, ss and
       ff (datasheet).
   * - R9
     - The CPU estimate left out the faults, which rerun their rows at every corner.
     - none against the 30 minute aim
     - Estimate corrected, faults aimed at short benches.
     - CI wall time, recorded in the README.

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, sequencer and benches and by short simulations of the
schematic, by running the whole channel through mode changes and bad inputs, and by running the shortest benches
at the crossings of the ranges. The figures in the second column are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The test charge for 600 e- is only 96 aC, so 5 aF from TP_HI or TP_LO to IN, stepped by the full logic
       swing, takes the whole 10 % of the injection row (9.38 % at tt with 5 aF added to the schematic).
     - takes away the one corner where the injection row is met, once extracted
     - The layout keeps IN away from TP_HI, TP_LO and the inverters behind a VSS shield (the extraction has no
       capacitance from IN to any of them). The injection bench also prints the mismatch at 3000 e-.
     - injection bench on the extracted core at every corner (gain_mismatch_pct, gain_mismatch_3000_pct).
   * - R11
     - The start-up bench read only VBN and VBRST. VG, lifted to VDD by its MIM on the ramp, took 21.3 us to
       settle at ss.
     - the start-up row was met only on its fastest line
     - startup.time_us is the latest of the reference current within 10 % and every bias line within 10 mV.
       VG and VBRST get start-up devices on the start-up node, and the divider runs at twice its current.
     - startup bench at every corner.
   * - R12
     - Every pixel of the channel bench got 600 e-, so crossed HOLD lines or a mux that reads the wrong column
       met both main-function rows.
     - the function rows did not prove column selection
     - Pixels 0 to 3 get 600, 1200, 1800 and 2400 e-. min_signal_mv is the smallest of column 0's signal and
       the three successive steps, and settling is taken against the level at the end of the column's slot.
     - channel bench at every corner; pytest cases with crossed and repeated columns.
   * - R13
     - The reset slews at 10 nA, so a 100,000 e- hit is not cleared within one frame.
     - none against a row
     - None in the circuit. The datasheet gives the largest hit cleared within a frame.
     - recovery bench's 30,000 e- case (overload_recovery row). Model bench: 45,000, 31,000 and 65,000 e- at
       tt, ss and ff (datasheet).
   * - R14
     - The reset margin taken at OUT shows the Cf loop near 70 MHz and hardly the soft-reset loop near 4 MHz.
     - the reset stability row would not show the soft-reset loop
     - pm_reset_deg is the lower of the margin at OUT and that of the soft-reset path alone, opened at MA's
       gate with Cf closed.
     - stability bench at every corner; the run with twice the Z and MIR wiring is in the design notes.
   * - R15
     - The gain at ss left about 1 fF for IN-OUT and IN-HOLD coupling beyond the 0.8 fF estimate.
     - the gain row on the extracted core at ss
     - IN is kept away from OUT and HOLD. The extraction has 0.35 fF from IN to OUT and none to HOLD, so Cf's
       plate was not reduced.
     - gain row on the extracted core (both configurations).
   * - R16
     - At hot crossings the clamps MC1 and MC2 and the lvt pfets MG4 and the mux's column pfets leak
       nanoamperes, and the frame after a 30,000 e- hit moved 5.46 mV (ff, res/cap high) and 3.7 mV (fs, 85 C,
       1.62 V).
     - an overload shifts its own and the other pixels' pedestals at hot corners
     - MC1 and MC2 at L = 0.5, MG4 and the mux pfets at L = 1. The overload shift is a row of the project's
       configuration, at most 5 mV at every corner.
     - recovery bench (overload_recovery) at every corner and in ``make crossings``.

Second review of the plan
-------------------------

Two more cases were found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the same charge in every pixel, a channel whose HOLD lines are crossed, or whose mux reads column 0
       for every code, still reads about 15.5 or 13.6 mV at tt against the 11.53 mV function limit.
     - the function rows did not check that the mux delivers the selected pixel
     - The same as R12: unequal charges and the smallest step.
     - channel bench at every corner; pytest cases with crossed and repeated columns.
   * - 2
     - In reset the loop opened at OUT crosses near 70 MHz, where the soft-reset path carries about 5 % of the
       current through Cf, so a soft-reset loop with 10 degrees of margin would still read above 45.
     - the reset stability row would not show the soft-reset loop
     - The same as R14: the soft-reset path is also opened alone at MA's gate, and the lower margin is the
       figure.
     - stability bench at every corner.

Review of the drawn release
---------------------------

The drawn release was run with mismatch and mode changes on the extracted core. The findings that needed work
on the soft reset are below, with the case, the fix and what covers it now. Figures of the fixes are in the
design notes (Soft reset over mismatch), each with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - At ff, 6 of 30 mismatch samples of the stability bench had less than 45 degrees of soft-reset margin
       (42.9 at worst). M8 (0.42/0.5) returned 5.8 to 20.8 nA for 10 nA, and the tail spread by 15.5 %.
     - the soft-reset loop misses its row in about one pixel in five at ff
     - The mirror is 0.84/2 and the tail 2 x 2 units of 0.5/4, so the loop gain spreads far less. The pair is
       0.42/0.5, and the layout puts the pair and the mirror each on one diffusion without dummies on MIR.
       The tail comes within 15 % of 10 nA at every corner, which lowers the crossover at ff.
     - stability_reset_spread row (30 samples at ff, every one at least 45 degrees); ``make mismatch`` at the
       cap-low crossings, recorded in the design notes.
   * - R18
     - At ss, one of 10 mismatch samples left 121 mV after a 30,000 e- hit.
     - a large hit makes a false hit in the next frame in about one pixel in ten
     - Tail at 10 nA at ss, a clearing current (tail x M8/M7) that spreads by about 15 %, and VCASP driven at low
       impedance (R21), which had slowed the hit pixel's own recovery too.
     - overload_recovery_spread row (30 samples at ss, every one at most 5 mV).
   * - R19
     - The drawn core coupled VG to PRESET, OUT, VREF, PRESETB and RST. Four presets bumped VG by 29 mV at ss,
       and a 3000 e- reset settled in 565 ns.
     - the reset used more than half of its 1 us
     - VG's low track lies between the VSS rail and the static VZ and VBRST tracks, and its jog column sits at
       the far end of the slot from PRESET and RST. VG's line is sized for the larger mirror's gate charge.
     - recovery bench (vg_bump_mv and reset_settle_ns on the extracted core at every corner).
   * - R21
     - A 100,000 e- hit in pixel 0 shifted pixels 1 to 3 by -5.1 mV in the next frame at ff.
     - an overloaded pixel makes false hits in its neighbours
     - The overloaded pixel's cascode dragged the shared VCASP, which recovered too slowly behind its filter.
       VCASP is now also driven directly by a branch of eight replica units (design notes, Recovery after a
       large hit).
     - neighbour_recovery row (large-hit bench, at most 1 mV at every corner).
   * - R22
     - A RST_N pulse in mid-frame moved the next pedestal by 0.42 mV at ff, and 1 nA of leakage moved the signal
       by 1.7 % at ss.
     - minor; both lie outside the specification's conditions
     - None beyond the datasheet's leakage limit.
     - none.
   * - R26
     - Lowering the pair's transconductance by k raises the frozen reset noise as about the square root of k and
       slows the reset, so k of 1.75 or more breaks the ENC and overload rows.
     - breaks the ENC row and the overload row
     - The pair's transconductance was not lowered by degeneration (its resistors would be megohms at 5 nA). The
       margin comes from the flat tail current, the pair's smaller junctions and the layout.
     - noise bench (ENC and its frozen reset term), recovery and stability benches.
   * - R27
     - With the tail at 7.15 nA at ss, the worst of 30 samples could be only about 11 % low before 30,000 e- is
       left uncleared.
     - the 30-sample overload case is out of reach with the old reference
     - A reference for the soft reset's lines that holds the tail within 15 % of 10 nA at every corner, and a
       tail and mirror sized for matching.
     - startup bench (tail current at every corner); overload_recovery_spread row; ``make mismatch`` (clearing
       current over 30 samples at ss and ff), recorded in the design notes.
   * - T
     - 4.6 fF of drawn wiring on the tail node T held Z still in reset: 41.3 degrees at ff.
     - soft-reset row missed at ff
     - An lvt cascode on VBRST between T and Z.
     - stability bench; wire_loads row.
