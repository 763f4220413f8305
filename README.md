# Issapix

Issapix is a SKY130 analog readout channel for a thin-film-on-ASIC tracking sensor. Four pixels each integrate
the sensor's charge on a 5.4 fF MIM feedback capacitor of an unbuffered PMOS-input cascode preamplifier, are
cleared by a constant-current soft reset of 10 nA, and track their output onto a 0.5 pF hold in acquisition. A
4:1 transmission-gate mux then puts one hold at a time on an nfet_01v8_lvt source follower, which drives an
ESD-protected pad and the tester's 10 pF through 1 kohm of res_high_po. A SystemVerilog sequencer makes every phase
from the tester's 10 MHz clock and, in test mode, steps a minimum MIM injection capacitor in one pixel per frame.
The supply is 1.62 to 1.98 V, and the temperature -20 to 85 C. The pixel core (preamplifier, soft reset, sample
switch and injection capacitor) is drawn by a Magic script at a 40 um pitch, and is simulated as extracted.

```
 SENSOR[k] --+-- IN --+--[preamp]-- OUT --[sample_hold]-- HOLD[k] --+            (x4, pixel_core)
 5.5 fF      |        +--[soft_reset]-+                             |
 10 pA       +--[inject]-- VTP, TP_HI[k]                      [col_mux 4:1]-- BUS --[pad_buffer]-- PAD (10 pF)
                 RST PRESET VREF VZ VG      SAMPLE             COL_EN[3:0] PRECH VPRE   VBSF
 CLK RST_N TEST_MODE COL_SEL[1:0] --[sequencer]-- RST PRESET SAMPLE PRECH COL_EN[3:0] TP_HI[3:0]
 [bias] -- VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF
```

## Results

The figures below come from two runs of this revision's circuits, benches and layout. The extraction columns are
from the `signoff run` of each configuration in `signoff/` in CI runs (`.ci/run` on a clean clone with an empty
HOME), which gave the same figures on the last three commits of this revision that change circuits, benches or
layout. In them every bench simulates the pixel core as extracted by Magic from `layout/pixel_core.tcl`. The schematic columns are from `signoff sim ... --schematic
--samples 0` of the same revision, in which the pixel core is its four leaf schematics without wire loads. Rows
whose benches do not use the pixel core (stability, start-up, the schematic ENC and the sequencer) have one
figure, from the CI run: the stability bench opens the pixel's loops in a schematic pixel whose wire loads are
lumped from the extraction, and noise_schematic uses the same loads. The corners are tt (1.8 V, 27 C), ss
(1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and cap low). The verdict of `signoff run
signoff/issapix.toml` is `SIGNOFF OPEN`, with every open item in `signoff/pending`, and that of `signoff run
signoff/pixel_core.toml` is `SIGNOFF PASS`. Note that signoff's table says "on the schematic" for every row of
the models configuration; each run's netlist (`cells.spice` in its folder) holds pixel_core as extracted by Magic.

| row | figure | limit | schematic tt / ss / ff | extraction tt / ss / ff | status |
|---|---|---|---|---|---|
| gain | gain.gain_mv_per_fc | at least 120 mV/fC | 172.1 / 138.4 / 216.5 | 160.1 / 130.3 / 197.9 | met |
| gain_spread | the same, 30 mismatch samples at ss | sigma/mean at most 0.04 | | 0.0047 | met |
| inl | linearity.inl_pct | at most 2 % | 0.022 / 0.026 / 0.199 | 0.137 / 0.038 / 0.204 | met |
| recovery | recovery.pedestal_shift_mv | at most 5 mV | 0.113 / 0.026 / 0.051 | 0.135 / 0.041 / 0.047 | met |
| overload_recovery | recovery.overload_shift_mv (30,000 e-) | at most 5 mV | 0.346 / 0.110 / 0.251 | 0.366 / 1.348 / 0.321 | met |
| injection | injection.gain_mismatch_pct | at most 10 % | 0.13 / 30.55 / 25.21 | 0.22 / 28.80 / 23.26 | open at ss and ff (design review R7) |
| enc | noise.enc_e | at most 80 e- at tt | 65.7 | 70.1 | met |
| enc_schematic | noise_schematic.enc_e | at most 80 e- at tt | 68.5 | | met |
| power | channel.power_uw | at most 200 uW at tt | 134.9 | 134.8 | met |
| function_tt, function | channel.min_signal_mv | at least 11.53 mV | 16.33 / 13.04 / 20.55 | 15.18 / 12.29 / 18.76 | met |
| stability_acquisition | stability.pm_acq_deg | at least 45 degrees | 92.4 / 98.4 / 90.3 | | met |
| stability_reset | stability.pm_reset_deg | at least 45 degrees | 53.0 / 57.1 / 47.9 | | met |
| startup | startup.time_us | at most 10 us | 4.48 / 6.08 / 3.70 | | met |
| sequencer_bench, sequencer_reset | sequencer.failures, unknown_outputs | 0 | 0, 0 | | met (RTL in Icarus) |
| enc_stretch | noise.enc_e | at most 50 e- | 65.7 | 70.1 | missed (stretch) |
| settling_stretch | channel.settle_error_mv | at most 1 mV | 0.057 / 0.038 / 0.047 | 0.044 / 0.026 / 0.031 | met (stretch) |
| model, flow rows | | | | | not built yet |

The power row is set at tt; the extracted channel draws 96.6 uW at ss and 197.4 uW at ff. The benches print more
than their rows. From the CI run, on the extracted core:

| figure | tt | ss | ff |
|---|---|---|---|
| pad level at pedestal, the pad sink's VDS (V) | 0.343 | 0.220 | 0.457 |
| input VSG at pedestal (V) | 0.418 | 0.592 | 0.236 |
| reset settling to 1 mV after 3000 e- (ns) | 428 | 565 | 534 |
| injection mismatch at 3000 e- (%) | 0.007 | 28.9 | 23.2 |
| Cinj at typical, read from the extracted netlist (fF) | 2.850 | | |
| soft-reset path alone: margin (degrees), crossover (MHz) | 53.0, 2.69 | 57.1, 1.92 | 47.9, 3.88 |
| ENC terms: frozen reset, gated series, leakage, hold (e-) | 64.9, 25.0, 7.9, 3.3 | | |

The ENC is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in
a transient. The acquisition term weights the output noise with the gate of formula (1) in section II.A of "Low
noise, low power front end electronics for pixelized TFA sensors", and the frozen reset noise, the leakage shot
noise and the hold's kT/C are added in quadrature.

The drawn pixel core is 39.85 x 40.28 um (1605.2 um² in signoff's figure), for a 40 um pitch. It has zero DRC
errors in Magic's full rules and in the kit's KLayout deck, and matches its schematic in netgen (35 devices, 17
ports). The kit's KLayout deck has no rule capm.10, so `make capm-check` checks that no device, li or m1 edge
lies under a MIM. `doc/pixel_core_layout.png` shows it. `make crossings` runs the shortest benches at ten
crossings of the ranges outside CI; its table is in the design notes.

## Setting up and running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, the sky130A PDK under `PDK_ROOT`, Python 3 with
the klayout module, and
`signoff`, the sign-off command of this machine, which runs every bench at every corner and holds each figure to
the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then its verdict is
`SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.

The whole channel at typical, printing the held levels, the pad levels and the gain (about a minute):

    python3 -m pip install -r requirements.txt && make channel

The tests (pytest of the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then runs `make test`. On a clean clone with an empty HOME it
took 137 to 150 s of wall time on 8 cores for this revision.

The layout is built by `make layout` (into `build/gds/`), its picture by `make layout-picture` (KLayout's Python
module in `$PYTHON_EXE`), and the crossings by `make crossings`, which took 10 minutes on 8 cores for this revision.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf schematics: preamp, soft_reset, sample_hold, inject, col_mux, pad_buffer, bias |
| `spice/` | pixel_core and channel above the leaves, the schematic pixel and the bias lines with their wire loads, and the sequencer's d_cosim hook |
| `layout/` | Magic script of the pixel core, its make rules, the capm.10 check and the picture's renderer |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, shared tester parts and the post scripts that make the figures |
| `signoff/` | configurations, the specification's locked limits and the pending list |
| `crossings/` | configuration and make target of the crossings run, kept out of CI, and its table |
| `tests/` | pytest of the measurement code, the sequencer's testbench, test cases and planted faults |
| `doc/` | design review, design notes, layout picture |
