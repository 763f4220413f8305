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
     - recovery bench (pedestal_shift_mv). The stability bench (pm_reset_deg, pm_acq_deg) is not built yet.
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
     - not built yet: pixel_core is not drawn.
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
     - not built yet: the model.
   * - R9
     - The CPU estimate left out the faults, which rerun their rows at every corner.
     - none against the 30 minute aim
     - Estimate corrected, faults aimed at short benches.
     - CI wall time, recorded in the README.
