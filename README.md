# Issapix

Issapix is a SKY130 analog readout channel for a thin-film-on-ASIC tracking sensor. Four pixels each integrate the
sensor's charge on a 5.4 fF MIM feedback capacitor of an unbuffered PMOS-input cascode preamplifier, are cleared
by a constant-current soft reset of 10 nA, and track their output onto a 0.5 pF hold in acquisition. The soft
reset's tail has its own reference, which holds it within 12 % of 10 nA at tt, ss and ff, and its tail and return
mirror are sized for matching. An lvt cascode between the tail and the feedback pair keeps the tail node's wiring
off the pair's common source. A 4:1 transmission-gate mux then puts one hold at a time on an nfet_01v8_lvt source
follower, which drives an ESD-protected pad and the tester's 10 pF through 1 kohm of res_high_po. A SystemVerilog
sequencer makes every phase from the tester's 10 MHz clock and, in test mode, steps a minimum MIM injection
capacitor in one pixel per frame. The supply is 1.62 to 1.98 V, and the temperature -20 to 85 C. The pixel core
(preamplifier, soft reset, sample switch and injection capacitor) is drawn by a Magic script at a 40 um pitch, and
is simulated as extracted.

```
 SENSOR[k] --+-- IN --+--[preamp]-- OUT --[sample_hold]-- HOLD[k] --+            (x4, pixel_core)
 5.5 fF      |        +--[soft_reset]-+                             |
 10 pA       +--[inject]-- VTP, TP_HI[k]                      [col_mux 4:1]-- BUS --[pad_buffer]-- PAD (10 pF)
                 RST PRESET VREF VZ VG      SAMPLE             COL_EN[3:0] PRECH VPRE   VBSF
 CLK RST_N TEST_MODE COL_SEL[1:0] --[sequencer]-- RST PRESET SAMPLE PRECH COL_EN[3:0] TP_HI[3:0]
 [bias] -- VBN VCASN VCASP VBRST VREF VPRE VZ VG VBSF
```

## Results

`doc/datasheet.rst` is the datasheet: pins, frame timing, every row with its limit, corners, source and run, power
by block, overload and leakage limits, and what is not met. Its results table is generated from the `signoff run`
inside `.ci/run` on a clean clone of commit 7163ed9 (the CI run below), in which every bench simulates the pixel
core as extracted by Magic from `layout/pixel_core.tcl` and the shared blocks (mux, pad buffer, bias) as
schematics. The stability and schematic ENC benches simulate the schematic pixel with the extraction's wire loads
(`spice/pixel_wired.spice`), which the wire_loads row holds to the extraction within 0.3 fF on every inner net, IN
and OUT, and the start-up bench simulates the bias block alone. The datasheet's model figures come from the model
bench of the same run, fed by block simulations of the extracted core. Signoff's table says "on the schematic" for
every row of the models configuration, although each run's netlist (`cells.spice` in its folder) holds pixel_core
as extracted. The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and
cap low).

The main figures of that run, tt / ss / ff, from the extracted core unless the source names the schematic:

| figure | limit | value | source |
|---|---|---|---|
| gain | at least 120 mV/fC | 160.5 / 129.4 / 198.7 | gain bench |
| ENC at tt (frozen reset term) | at most 80 e- | 69.1 (63.9) | noise bench; 69.55 on the schematic pixel |
| soft-reset margin (stability_reset) | at least 45 degrees | 56.10 / 57.19 / 54.26 | stability bench, schematic pixel with the extraction's wire loads |
| soft-reset margin, worst of 30 samples at ff (stability_reset_spread) | at least 45 degrees | 52.95 | the same |
| 30,000 e- shift (overload_recovery) | at most 5 mV | 1.22 / 1.15 / 0.94 | recovery bench |
| 30,000 e- shift, worst of 30 samples at ss (overload_recovery_spread) | at most 5 mV | 3.38 | recovery bench, met |
| other pixels after 100,000 e- in pixel 0 (neighbour_recovery) | at most 1 mV | 0.13 / 0.19 / 0.39 | large-hit bench, met |
| injection | at most 10 % | 0.16 / 28.81 / 23.12 | injection bench; open at ss and ff (design review R7) |
| power at tt | at most 200 uW | 152.6 | channel bench; the bias block draws 40.7 uW of it (model bench, DC) |
| function | at least 11.53 mV | 15.23 / 12.32 / 18.86 | channel bench |
| lumped wire loads against the extraction (wire_loads) | at most 0.3 fF | 0.056 | wire-load bench |
| soft-reset tail | | 10.54 / 9.99 / 11.22 nA | startup bench, schematic |
| 3000 e- reset settling to 1 mV | | 523 / 537 / 506 ns | recovery bench |

`signoff run signoff/issapix.toml` ends `SIGNOFF OPEN`, with the injection row as its only open item, and its
three planted faults (the schematic's Cf, the pad follower's threshold flavour and the sequencer's mode decode)
are caught. `signoff/pending` also lists three rows of the crossings (`make crossings`, outside CI): injection at
the two cap corners, and the 30,000 e- case (9.64 mV) and the neighbours after 100,000 e- (1.20 mV) at ff_rc_high.
The injection row is recorded as out of reach with three attempts. `signoff run signoff/issapix.toml --release` on
the benches of commit d05592f ends `SIGNOFF OPEN` with that row as its only open item, so the release is not
signed off. `signoff run signoff/pixel_core.toml` gives `SIGNOFF PASS`: the drawn core (39.85 x 40.28 um, 40 um
pitch) has zero DRC errors in Magic and in the kit's KLayout deck, matches its schematic in netgen, meets the gain
row as extracted, and its planted layout fault is caught. The ENC is an estimate from `.noise`, because ngspice
has no periodic noise analysis and its devices are silent in a transient.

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

CI runs `.ci/run`, which installs what it uses and then runs `make test`. On a clean clone of commit 2d7d3b6 with
an empty HOME and `../shared` beside it, it took 626 s of wall time on 8 cores: pytest 292 passed, the capm check
found no edge under a capm, `signoff run signoff/issapix.toml` ended `SIGNOFF OPEN` (lock passed, faults 3 of 3,
only the injection row open) and `signoff run signoff/pixel_core.toml` `SIGNOFF PASS`. Its figures equal those of
the datasheet's run (7163ed9) in every row. The later commits change only documents. A clone with no
`../shared/lock` beside it reports the lock check as not applicable. `signoff lock` in the project passes.

The layout is built by `make layout` (into `build/gds/`), its picture by `make layout-picture` (KLayout's Python
module in `$PYTHON_EXE`), and the crossings by `make crossings`, which took 11 minutes on 8 cores. `make mismatch`
runs the soft reset's mismatch records that CI leaves out (clearing current, margin at the cap-low crossings).
`make model-sweeps` runs the model bench at the three corners and the model's sweeps into `doc/model_sweeps.rst`, and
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
