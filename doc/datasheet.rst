Issapix datasheet
=================

Issapix is a four-pixel readout channel in SKY130 for a thin-film-on-ASIC tracking sensor. Each pixel integrates
the sensor's charge on the 5.4 fF MIM feedback capacitor of an unbuffered PMOS-input cascode preamplifier, is
cleared by a constant-current soft reset of 10 nA, and samples its output onto a 0.5 pF hold. A 4:1
transmission-gate column mux puts one hold at a time on an nfet_01v8_lvt source follower, which drives an
ESD-protected pad and the tester's 10 pF through 1 kohm of res_high_po. A SystemVerilog sequencer derives every
phase from the tester's 10 MHz clock. In test mode it steps a minimum MIM injection capacitor by the tester's
VTP level in one pixel per frame. The channel works from 1.62 to 1.98 V and from -20 to 85 C, and gives at least
120 mV/fC at the pad.

Block diagram
-------------

::

   SENSOR[k] --+-- IN --+--[preamp]-- OUT --[sample_hold]-- HOLD[k] --+           four pixels (pixel_core)
   5.5 fF      |        +--[soft_reset]-+                            |
   10 pA       +--[inject]-- VTP, TP_HI[k]                     [col_mux 4:1]-- BUS --[pad_buffer]-- PAD
                                                                     |                            10 pF
   CLK RST_N TEST_MODE COL_SEL[1:0] --[sequencer]-- RST PRESET SAMPLE PRECH COL_EN[3:0] TP_HI[3:0]
   [bias] -- VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF

Pins
----

========================  =========  ===========================================================================
pin                       direction  function
========================  =========  ===========================================================================
VDD, VSS                  supply     1.62 to 1.98 V
CLK                       input      10 MHz bench clock, rising edges start the cycles
RST_N                     input      asynchronous reset, low active, released on a falling clock edge
TEST_MODE                 input      taken at cycle 0 of each frame, high for the injection mode
COL_SEL1, COL_SEL0        input      column read in the readout window, held over two rising edges
VTP                       input      test-pulse amplitude, 36 mV for 600 e- and 181 mV for 3000 e-
SENSOR0 to SENSOR3        analog     sensor electrodes (5.5 fF, 10 pA each)
PAD                       output     held level of the selected pixel through the follower, 10 pF load
========================  =========  ===========================================================================

Frame timing
------------

A frame is 30 cycles of 100 ns. Cycle 0 starts on the first rising clock edge after RST_N is released.

==========  ==========================================================================================
cycles      activity
==========  ==========================================================================================
0           RST high, PRESET parks the soft reset's Z at VZ, its mirror gate at VG and MA's gate at VREF
1 to 9      RST high, the soft reset returns IN so that OUT settles at VREF
2           in a test frame every TP_HI rises, which connects each injection plate to VTP
10 to 19    acquisition: RST low, charge is integrated on Cf
11 to 19    SAMPLE high, the hold tracks OUT
12          in a test frame TP_HI of column (frame number mod 4) falls and injects Cinj times VTP
20 to 29    readout window, continuing over cycles 0 to 9 of the next frame
==========  ==========================================================================================

In the readout window the column that COL_SEL selects is connected from the second cycle that the code is stable
until the code changes or the window ends, and the bus is precharged to VPRE at every other time. A column is
connected at most once in a window, so a return to a column already read leaves the bus at VPRE. The pad settles
within 250 ns of a column switch between held levels within the 3000 e- range (the settling stretch row).

The figures are for a charge that arrives early in the acquisition, at the start of cycle 13 in the benches. A
charge that arrives later is integrated only in part before the hold opens at the end of cycle 19.

.. image:: pad_settling.png

Results
-------

The table below is generated from the run that it names. Rows with samples give the worst of their 30
mismatch samples.

.. include:: datasheet_results.rst

The stretch row for the ENC (50 e-) gates nothing and is not reached. The frozen reset noise alone is about
54 e- in the model and 64 e- in the noise bench at tt. It is set by the soft reset's pair and mirror against
Cf, close to 2nkT·Cf, and cannot be lowered below 50 e- with the specified Cf near 6 fF.

At tt the channel draws 152.6 uW averaged over the hit frame (channel bench). At their DC operating points the
bias block draws 40.7 uW, the pad buffer 90.2 uW and each pixel 5.4 uW (model bench at tt). The pad buffer's
sink takes three fifths of the total, because it must hold the follower's bandwidth against the tester's 10 pF.
Both runs are those of the results table.

.. image:: gain_corners.png

Overload and leakage
--------------------

The soft reset returns charge at its tail current, 10.0, 10.5 and 11.2 nA at ss, tt and ff (startup bench,
schematic, in the run of the results table), so a hit larger than a few tens of thousands of electrons is not
cleared within one 1 us reset phase. A 100,000 e- hit in one pixel leaves that pixel's next pedestal 742, 700 and
765 mV off at tt, ss and ff, and the one after that 0.61, 6.07 and 0.97 mV off (large-hit bench, extracted core,
the same run). Over mismatch the clearing current spreads by 14.4 % (sigma over mean) at ss (``make mismatch``,
schematic, on the circuits of commit b6c6556), so the hit that one pixel in a thousand clears within a frame is
smaller than the nominal figures below. A column read after one that holds a hit of some tens of thousands of
electrons reads low in the same readout window, because the follower cannot pull the 10 pF pad down within the
precharge cycle. The neighbour figures are held pedestals at the holds, not pad readings. Leakage above the
specification's 10 pA drifts OUT upward during acquisition at a rate of I/Cf. The model gives both limits at each
corner from its block parameters: the largest hit that the reset clears before the next sample (the slew current
times the 0.9 us after PRESET, less the settling to the recovery limit), and the largest leakage at which the
drift and a 3000 e- full-scale hit together stay below the cascode ceiling. The ceiling is the OUT level where the
incremental charge gain has fallen by 1 %. The model's table above gives the figures. The recovery bench's 30,000
e- case is cleared at every corner (overload_recovery row), which agrees with the model's limit of 47,300 e- at
ss.

Model sweeps
------------

``make model-sweeps`` runs the model bench at tt, ss and ff and then the model's sweeps into
``doc/model_sweeps.rst``, which names its commit, and ``make datasheet`` draws the plots below from them and from
the signoff run above (transistor points at tt). The ENC changes little with the acquisition time, because the
frozen reset noise (about 52 to 57 e- in the model) sets it. The series term and the leakage term both grow with
a longer acquisition, the series term because the gate then passes more of the flicker noise. The transfer curve
is linear well beyond the 3000 e- range and bends as OUT nears the cascode ceiling. The model's OUT stops 50 mV
below VDD, where its OUT sweep ends.

.. image:: enc_vs_acquisition.png

.. image:: enc_vs_leakage.png

.. image:: transfer.png

Layout
------

The pixel core (preamplifier, soft reset, sample switch and injection capacitor) is drawn by
``layout/pixel_core.tcl`` at 39.85 x 40.28 um (1605.2 um²), for a 40 um pixel pitch. Each MIM has its own area
with only m2 and above beneath it. It has zero DRC errors in Magic and in the kit's KLayout deck, and matches its
schematic in netgen (``signoff run signoff/pixel_core.toml``, the run of the results table). The column mux, pad
buffer, bias block and sequencer are not drawn.

.. image:: pixel_core_layout.png

What is not met
---------------

- Injection at ss and ff. The row takes the injected charge from the extracted Cinj at typical, so at a cap
  corner it measures the minimum 1 x 1 um cap_mim_m3_1 against its typical value, which the kit moves by -25 %
  and +31 %. The design notes record the analysis and three attempts. The row stays in ``signoff/pending``, and
  so does the same row at the crossings ss_rc_low and ff_rc_high (23.12 and 29.12 %, ``make crossings``).
- The 30,000 e- case at the crossing ff_rc_high: 9.64 mV against 5 mV (``make crossings``, extracted core, on the
  circuits of commit b6c6556). With cap high the soft reset has the most charge to return and has not finished
  its slew when RST falls.
- The other pixels after a 100,000 e- hit at the crossing ff_rc_high: 1.20 mV against 1 mV (the same run). The
  hit pixel's gate select dumps MA's gate charge into VREF at PRESET, and VREF is still 0.76 mV high when RST
  falls.
