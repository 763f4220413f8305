# Issapix

Issapix is a SKY130 analog readout channel for a thin-film-on-ASIC tracking sensor. Four pixels each integrate
the sensor's charge on a 4.8 fF MIM feedback capacitor of an unbuffered PMOS-input cascode preamplifier, are
cleared by a constant-current soft reset of 10 nA, and track their output onto a 0.5 pF hold in acquisition. A
4:1 transmission-gate mux then puts one hold at a time on an nfet_01v8_lvt source follower, which drives an
ESD-protected pad and the tester's 10 pF through 1 kohm of res_high_po. A SystemVerilog sequencer makes every phase
from the tester's 10 MHz clock and, in test mode, steps a minimum MIM injection capacitor in one pixel per frame.
The supply is 1.62 to 1.98 V, and the temperature -20 to 85 C.

```
 SENSOR[k] --+-- IN --+--[preamp]-- OUT --[sample_hold]-- HOLD[k] --+            (x4, pixel_core)
 5.5 fF      |        +--[soft_reset]-+                             |
 10 pA       +--[inject]-- VTP, TP_HI[k]                      [col_mux 4:1]-- BUS --[pad_buffer]-- PAD (10 pF)
                 RST PRESET VREF VZ VG      SAMPLE             COL_EN[3:0] PRECH VPRE   VBSF
 CLK RST_N TEST_MODE COL_SEL[1:0] --[sequencer]-- RST PRESET SAMPLE PRECH COL_EN[3:0] TP_HI[3:0]
 [bias] -- VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF
```

## Results

Every figure below is from the schematic netlists (no part of the channel is drawn yet), simulated in ngspice at
the specification's corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and
cap low). They were made by one `signoff run signoff/issapix.toml` of this revision, whose verdict was
`SIGNOFF OPEN`: every row that is not met stands in `signoff/pending`.

| row | bench figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| function_tt, function | channel.min_signal_mv | at least 11.53 mV | 16.05 | 13.10 | 19.68 | met |
| gain | gain.gain_mv_per_fc | at least 120 mV/fC | 167.8 | 137.5 | 205.6 | met on the schematic |
| gain_spread | gain.gain_mv_per_fc, 30 mismatch samples | sigma/mean at most 0.04 | | 0.0044 | | met on the schematic |
| inl | linearity.inl_pct | at most 2 % | 0.024 | 0.025 | 0.039 | met |
| recovery | recovery.pedestal_shift_mv | at most 5 mV | 0.005 | 0.036 | 0.101 | met |
| injection | injection.gain_mismatch_pct | at most 10 % | 0.01 | 30.8 | 24.9 | open at ss and ff (design review R7) |
| enc, enc_schematic | noise.enc_e | at most 80 e- | 64.6 | | | met on the schematic |
| power | channel.power_uw | at most 200 uW | 132.3 | (94.7) | (194.1) | met |
| startup | startup.time_us | at most 10 us | 2.78 | 3.89 | 2.37 | met |
| sequencer_bench, sequencer_reset | sequencer.failures, unknown_outputs | 0 | 0, 0 | | | met (RTL in Icarus) |
| enc_stretch | noise.enc_e | at most 50 e- | 64.6 | | | missed (stretch) |
| settling_stretch | channel.settle_error_mv | at most 1 mV | 0.021 | 0.022 | 0.018 | met (stretch) |
| stability, model, flow rows | | | | | | not built yet |

The power row is set at tt; the ss and ff figures are given for reference. The benches print more than their
rows. From the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| pad level at pedestal, the pad sink's VDS (V) | 0.361 | 0.236 | 0.485 |
| input VSG at pedestal (V) | 0.452 | 0.623 | 0.271 |
| reset settling to 1 mV after 3000 e- (ns) | 322 | 382 | 280 |
| pedestal shift after 30,000 e- (mV) | 0.18 | 0.34 | 1.36 |
| ENC terms at tt: frozen reset, gated series, leakage, hold (e-) | 60.2, 21.7, 7.9, 3.1 | | |
| reference into a preamp load, a reset tail (uA, nA) | 2.99, 9.80 | 2.30, 7.46 | 4.01, 13.3 |

The ENC is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in
a transient. The acquisition term weights the output noise with the gate of formula (1) in section II.A of "Low
noise, low power front end electronics for pixelized TFA sensors", and the frozen reset noise, the leakage shot
noise and the hold's kT/C are added in quadrature.

## Setting up and running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Python 3 and
`signoff`, the sign-off command of this machine, which runs every bench at every corner and holds each figure to
the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then its verdict is
`SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.

The whole channel at typical, printing the held levels, the pad levels and the gain (about a minute):

    python3 -m pip install -r requirements.txt && make channel

The tests (pytest of the measurement code, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then runs `make test`. On a clean clone with an empty HOME it
took 300 s of wall time on 8 cores for this revision.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf schematics: preamp, soft_reset, sample_hold, inject, col_mux, pad_buffer, bias |
| `spice/` | pixel_core and channel above the leaves, and the sequencer's d_cosim hook |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, shared tester parts and the post scripts that make the figures |
| `signoff/` | configuration, the specification's locked limits and the pending list |
| `tests/` | pytest of the measurement code, the sequencer's testbench, test cases and planted faults |
| `doc/` | design review, design notes |
