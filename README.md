# Issapix

Issapix is a SKY130 analog readout channel for a thin-film-on-ASIC tracking sensor. Four pixels each integrate
the sensor's charge on a 5.4 fF MIM feedback capacitor of an unbuffered PMOS-input cascode preamplifier, are
cleared by a constant-current soft reset of 10 nA, and track their output onto a 0.5 pF hold in acquisition. The
soft reset's tail has its own reference, which holds it within 8 % of 10 nA at tt, ss and ff, and its tail and
return mirror are sized for matching. A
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

The soft reset was resized after the run behind the table below (commit 8241020), and the whole table has not
been regenerated since. The figures of the resized soft reset are these, each from `signoff sim` on this
revision (commit ff1f536), the pixel core extracted unless called schematic:

| figure | limit | tt / ss / ff | source |
|---|---|---|---|
| soft-reset margin, nominal | at least 45 degrees | 53.16 / 54.74 / 50.85 | stability bench, schematic pixel with the extracted wire loads |
| soft-reset margin, worst of 30 samples at ff (stability_reset_spread) | at least 45 degrees | 47.74 at ff | the same, with the reference of the drawn release |
| 30,000 e- shift, nominal | at most 5 mV | 1.07 / 0.53 / 1.85 | recovery bench |
| 30,000 e- shift, 30 samples at ss (overload_recovery_spread) | at most 5 mV | 9.96 in 1 of the first 5 samples | recovery bench, run stopped after five samples; pending |
| other pixels after 100,000 e- in pixel 0 (neighbour_recovery) | at most 1 mV | 1.88 / 0.17 / 3.59 | recovery bench; pending |
| 3000 e- reset settling | | 565 / 466 / 546 ns | recovery bench |
| VG bump over four presets | | 10.98 / 11.35 / 10.19 mV | recovery bench |
| ENC at tt (frozen reset term) | at most 80 e- | 74.7 (69.7) | noise bench |
| gain at ss | at least 120 mV/fC | 129.5 at ss | gain bench |
| soft-reset tail | | 10.02 / 9.43 / 10.73 nA | startup bench, schematic |

`signoff run signoff/issapix.toml --release` accepts the injection row, which is recorded as out of reach with
three attempts, but not the two rows of the soft reset above that still stand in `signoff/pending`, so this
revision is no release. The release run was not made on this revision.

`doc/datasheet.rst` is the datasheet: pins, frame timing, every figure with its limit, corner, source and run,
power by block, overload and leakage limits, and what is not met. The table below is its summary. The extraction
column is from `signoff run signoff/issapix.toml` in `make test` at commit 8241020 (the datasheet's run, which the
clean-clone CI below repeated with the same figures), in which every bench simulates the pixel core
as extracted by Magic from `layout/pixel_core.tcl` and the shared blocks as schematics. The schematic column is
from `signoff sim ... --schematic --samples 0` of the previous revision (commit dfa5934), whose circuits this
revision keeps, in which the pixel core is its four leaf schematics without wire loads. The bias block's
netlist has since changed only the names of its repeated units. The model column is from the model bench of the
same `signoff run` as the extraction column. It runs the Python model in `model/`, fed by block simulations of the
extracted core at each corner. The datasheet names the commit of each run. Rows whose benches do not use the pixel
core (stability, start-up and the schematic ENC) have one figure, from the schematic. The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff
(1.98 V, 85 C, res and cap low). Note that signoff's table says "on the schematic" for every row of the models
configuration, although each run's netlist (`cells.spice` in its folder) holds pixel_core as extracted.

| row | limit | schematic tt / ss / ff | extraction tt / ss / ff | model tt / ss / ff | status |
|---|---|---|---|---|---|
| gain | at least 120 mV/fC | 172.1 / 138.4 / 216.5 | 160.1 / 130.3 / 197.9 | 159.2 / 129.7 / 196.4 | met |
| gain_spread (30 samples at ss) | sigma/mean at most 0.04 | | 0.0047 | | met |
| inl | at most 2 % | 0.022 / 0.026 / 0.199 | 0.137 / 0.038 / 0.204 | 0.003 / 0.030 / 0.031 | met |
| recovery | at most 5 mV | 0.113 / 0.026 / 0.051 | 0.135 / 0.041 / 0.047 | | met |
| overload_recovery (30,000 e-) | at most 5 mV | 0.346 / 0.110 / 0.251 | 0.366 / 1.348 / 0.321 | | met |
| injection | at most 10 % | 0.13 / 30.55 / 25.21 | 0.22 / 28.80 / 23.26 | | open at ss and ff (design review R7) |
| enc | at most 80 e- at tt | 65.7 | 70.1 | 56.4 | met |
| enc_schematic | at most 80 e- at tt | 68.5 | | | met |
| power | at most 200 uW at tt | 134.9 | 134.8 | | met |
| function_tt, function | at least 11.53 mV | 16.33 / 13.04 / 20.55 | 15.18 / 12.29 / 18.76 | | met |
| stability_acquisition | at least 45 degrees | 92.4 / 98.4 / 90.3 | | | met |
| stability_reset | at least 45 degrees | 53.0 / 57.1 / 47.9 | | | met |
| startup | at most 10 us | 4.48 / 6.08 / 3.70 | | | met |
| model_gain | model against transistors, at most 5 % | | | 0.52 / 0.41 / 0.73 | met |
| enc_stretch | at most 50 e- | 65.7 | 70.1 | 56.4 | missed (stretch) |
| settling_stretch | at most 1 mV | 0.057 / 0.038 / 0.047 | 0.044 / 0.026 / 0.031 | | met (stretch) |

The verdict of `signoff run signoff/issapix.toml` is `SIGNOFF OPEN`, with the injection row in `signoff/pending`,
and its three planted faults (the schematic's Cf, the pad follower's threshold flavour and the sequencer's mode
decode) are caught. In the same run the sequencer's bench gives no failure and no unknown output (RTL in
Icarus), and the sequencer routed on sky130hd has 46.9 ns of setup slack, 0.23 ns of hold slack and no route
violation at the slow and fast corners with a 5 % derate. `signoff run signoff/pixel_core.toml` gives `SIGNOFF
PASS`. The drawn core (39.85 x 40.28 um, 40 um pitch) has zero DRC errors in Magic and in the kit's KLayout deck, matches its schematic in netgen, meets the
gain row as extracted, and its planted layout fault is caught. The ENC is an estimate from `.noise`, because
ngspice has no periodic noise analysis and its devices are silent in a transient.

## Setting up and running

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Magic, the sky130A PDK under `PDK_ROOT`, the
OpenROAD flow scripts under `FLOW_HOME` (with OpenROAD and a Yosys that has read_slang built in), Python 3 with the
packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, klayout), and `signoff`, the sign-off command of
this machine, which runs every bench at every corner and holds each figure to
the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then its verdict is
`SIGNOFF OPEN`, and every open item stands in `signoff/pending` with its reason.

The whole channel at typical, printing the held levels, the pad levels and the gain (about a minute):

    python3 -m pip install -r requirements.txt && make channel

The tests (pytest of the measurement code and the model, the capm check, then `signoff run` on every
configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then runs `make test`. On a clean clone of commit 871b1c9 with
an empty HOME it took 413 s of wall time on 8 cores, and gave the same figures as the datasheet's run. A clone
with no `../shared/lock` beside it reports the lock check as not applicable. `signoff lock` in the project passes.

The layout is built by `make layout` (into `build/gds/`), its picture by `make layout-picture` (KLayout's Python
module in `$PYTHON_EXE`), and the crossings by `make crossings`, which took 10 minutes on 8 cores. `make
model-sweeps` runs the model bench at the three corners and the model's sweeps into `doc/model_sweeps.rst`, and
`make datasheet` then writes the datasheet's results table and plots from the last `make signoff`.

## Repository

| folder | content |
|---|---|
| `xschem/` | leaf schematics: preamp, soft_reset, sample_hold, inject, col_mux, pad_buffer, bias |
| `spice/` | pixel_core and channel above the leaves, the schematic pixel and the bias lines with their wire loads, and the sequencer's d_cosim hook |
| `layout/` | Magic script of the pixel core, its make rules, the capm.10 check and the picture's renderer |
| `rtl/` | sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's run through the stock OpenROAD flow on sky130hd |
| `model/` | Python model of gain, pedestal and ENC, its bench and its sweeps |
| `benches/` | ngspice decks, shared tester parts and the post scripts that make the figures |
| `signoff/` | configurations, the specification's locked limits and the pending list |
| `crossings/` | configuration and make target of the crossings run, kept out of CI, and its table |
| `tests/` | pytest of the measurement code and the model, the sequencer's testbench, test cases and planted faults |
| `doc/` | datasheet and its generators, model sweeps, design review, design notes, plots |
