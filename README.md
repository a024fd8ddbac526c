# kobuwb-lna-trim

A bias-trimmed 3.1 to 6 GHz low-noise amplifier in IHP SG13G2 for the receiver of an
impulse-radio UWB transceiver. It sits directly in front of the pulse detector (150 fF) and
runs from 1.08 to 1.32 V over -20 to 85 C.

The gain stage is one npn13G2 common emitter (nine unit devices, 9 mA, 1.0 mA an emitter) with
shunt-series feedback. Its base voltage comes from a diode-connected replica of one unit fed by
a 5-bit current DAC, which a PTAT reference feeds. A tester reads the supply current once at the
reset code (16) at 27 C and 1.2 V, and the production trim procedure picks the code that brings
the core to 9.0 mA.

```
                 VDD ──┬── lna_decap (Cbyp, damped bulk decap)
                       └── L2 4 nH (lna_ind, off core) ───────────────┐ COLL
 RFIN ── Cin ──┬── BASE ── Q1 9 x npn13G2 Nx=1 ── COLL ── Cout ───────┴── RFOUT ── detector
               │           E ── Rs 2.0 ohm + straps ── VSS   │
               ├── Rst 100 ohm ── Cst 75 fF ── VSS           └── Rsnub 50 ohm ── Csnub 75 fF ── VSS
               ├── Rf 274 ohm ── LF_B ── Lf 3 nH (off core) ── LF_A ── Cf ── COLL
               │                   └────── Rlf 138 ohm ───────┘
               └── Rb 1.1 kohm ── X ── Cdec ── VSS
                                  X = QR npn13G2 Nx=1 as a diode, 9 Rs, 9 Rb
 lna_iref (PTAT) ── lna_dac (24 + code units, sg13_lv PMOS) ── X      TRIM4..TRIM0
```

The core (gain stage, replica, DAC, reference, output block and decap) is drawn by the Magic
scripts under `layout/` from the kit's devices, one file a block, with the sizes of each variant
in its own values file (`layout/values_lower.tcl`). The outline is 480.5 x 344.3 um (165,436
um2, from `make layout`). Every locked row is judged on its extraction. The inductors (L2 and Lf) stay outside it as
lumped models with their substrate capacitance. The collector drives RFOUT through the DC block
Cout alone, since the feedback sets S22.

![lna_core layout](doc/lna_core_layout.png)

### Ground and supply

Every bench takes one fixture, `benches/fixture.inc`. The detector is on the same chip, so the
50 ohm output port (or load) and the detector's 150 fF return on the chip's VSS, and only the
50 ohm source crosses the package ground: a ground model of 0.1 nH (with 0.02 ohm) from the
chip's VSS to the board. VDD comes through a 1 nH, 0.2 ohm bond wire. The fixture file holds the
ports and terminations, and `tests/test_fixture.py` fails when a deck writes its own.

The IP keeps K at 1.05 or more to 100 GHz with this ground at 0, 0.1 and 0.2 nH (the wide-band
row), and its figures are given at 0.1 nH, so it needs a ground of 0.1 nH or less to meet them.
With bond wires of about 1 nH, as the fixture's supply wire, that is ten or more VSS pads bonded
in parallel (more where the wires couple), or a grounded paddle with down-bonds. One VDD pad
with its 1 nH wire is enough.

A test chip with both ports on the board shares the ground between the source and the load, and
there the stage tolerates no common ground: the ports' grounds must land on the chip. The
datasheet states this from `make package-sweep` (K at least 1.05 to 100 GHz at fast_cold, code 31),
and the wide-band row keeps one case with both ports on the board at that common ground.

## Results

The figures below are from one whole `signoff run` of `signoff/lna.toml` and of
`signoff/lna_project.toml` on the present design (extracted core with its emitter straps, `make
layout-extract`, in the application's fixture with its 0.1 nH ground return), after the tester
trim. The worst corner is the worst of tt, slow_hot, slow_cold, fast_hot and fast_cold; rows with
samples take 10 fixed-seed mismatch samples at each. `signoff/lna.toml` ends SIGNOFF PASS, with
its three planted faults caught.

The tables between the markers are written by `make datasheet` from those runs, with the
schematic column from `make schematic-run`.

<!-- results: written by make datasheet -->
| Figure | Limit | Extracted, tt | Extracted, all corners | Schematic, all corners | Status | Bench |
|---|---|---|---|---|---|---|
| S21, least from 3.1 to 6 GHz, after trim | >= 10 dB | 12.55 dB, tt | 11.44 dB, slow_hot | 11.56 dB, slow_hot | met | rf |
| S11, greatest from 3.1 to 6 GHz, after trim | <= -6 dB | -15.01 dB, tt | -14.59 dB, fast_hot | -15.81 dB, fast_hot | met | rf |
| Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code | >= 1 | 1.113, tt | 1.090, fast_cold | 1.086, fast_cold | met | rf |
| Rollett \|delta\|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code | <= 1 | 0.941, tt | 0.953, fast_cold | 0.953, fast_cold | met | rf |
| S21 at 4.5 GHz after trim, every corner under mismatch | >= 11.5, <= 14.5 dB | 12.92 to 13.16 dB over 10 values | 11.80 to 14.25 dB over 50 values | 11.97 to 14.37 dB over 50 values | met | rf |
| S21 at 4.5 GHz at the mid code, before trim: the spread that trim removes | >= 11.5, <= 14.5 dB (stretch) | 12.83 to 13.23 dB over 10 values | 11.88 to 14.22 dB over 50 values | 12.14 to 14.56 dB over 50 values | met (stretch) | rf |
| Core current over replica current, error against the drawn ratio | none (stretch) | -9.38 to 9.08 % over 10 values | -11.38 to 12.44 % over 50 values | -4.23 to 25.96 % over 50 values | printed | rf |
| Supply current after trim, from a settled transient | <= 12.5 mA | 10.11 mA, tt | 10.11 mA, tt | 10.16 mA, tt | met | rf |
| Noise figure from .noise, greatest from 3.1 to 6 GHz, after trim, source at 290 K | <= 5 dB | 3.25 dB, tt | 4.27 dB, slow_hot | 4.16 dB, slow_hot | met | noise |
| Noise figure from .noise at 3.1 GHz, after trim, source at 290 K | <= 4 dB (stretch) | 3.19 dB, tt | 4.19 dB, slow_hot | 4.13 dB, slow_hot | missed, 1 of 5 outside (stretch) | noise |
| Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code | >= 10 dB | 13.01 dB, tt | 13.01 dB, tt | 13.18 dB, tt | met | pulse |
| Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code | >= 10 dB | 13.01 dB, tt | 12.01 dB, slow_hot | 12.19 dB, slow_hot | met | pulse |
| Core current within 5% of final after the end of a supply ramp from 0 V, the slower of 10 us and 1 ms ramps | <= 5 us | 0 us, tt | 0.051 us, fast_cold | 0.093 us, fast_cold | met | startup |
| Verilog-A model against transistors, \|S21\| difference at 4.5 GHz, worst of codes 0, 16, 31 and the trimmed code | <= 0.5 dB | 0.08 dB, tt | 0.12 dB, fast_hot | not in that run | met | model |
| Input third-order intercept at 4.5 GHz, from the model | >= -10 dBm (stretch) | 1.90 dBm, tt | 0.00 dBm, fast_cold | not in that run | met (stretch) | model |
| Failed checks of the self-checking trim register bench in Icarus | <= 0 | 0, tt | 0, tt | not in that run | met | logic |
| Outputs unknown after reset in Icarus | <= 0 | 0, tt | 0, tt | not in that run | met | logic |
| Routing and DRC violations of the trim register after the stock OpenROAD flow | <= 0 | 0, tt | 0, tt | not in that run | met | flow |
| Worst setup slack at the slow and fast corners with a 5% derate | >= 0 ns | 9.97 ns, tt | 9.97 ns, tt | not in that run | met | flow |
| Worst hold slack at the slow and fast corners with a 5% derate | >= 0 ns | 0.13 ns, tt | 0.13 ns, tt | not in that run | met | flow |
<!-- end of results -->

The project's own rows, from the whole run of `signoff/lna_project.toml` (SIGNOFF OPEN, every
row that fails is in `signoff/pending`):

<!-- project results: written by make datasheet -->
| Row | Limit | Result | Status |
|---|---|---|---|
| Code picked by the production procedure, two codes left at each end of 0..31 | >= 2, <= 29 | 8 to 25 over 50 values | met |
| Core current at 27 C and 1.2 V at the trimmed code, off 9.0 mA in steps of the code | >= -1, <= 1 | -0.799 to 0.806 over 50 values | met |
| Rollett K, least from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 | >= 1 | 1.086, fast_cold | met |
| Rollett \|delta\|, greatest from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 | <= 1 | 0.961, fast_cold | met |
| Output noise from 0.1 to 20 GHz over its 3.1 to 6 GHz part, after trim | <= 4 dB | 6.51 dB, fast_cold | missed, 5 of 5 outside |
| Noise figure from .noise, greatest from 3.1 to 6 GHz, after trim, source at 290 K | <= 4.5 dB | 4.27 dB, slow_hot | met |
| S21 at 4.5 GHz after trim, under mismatch | >= 12, <= 14 dB | 11.80 to 14.25 dB over 50 values | missed, 18 of 50 outside |
| S21, least from 3.1 to 6 GHz, after trim | >= 11.5 dB | 11.44 dB, slow_hot | missed, 1 of 5 outside |
| Rollett K, least from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 | >= 1.05 | 1.086, fast_cold | met |
| S21, least from 3.1 to 6 GHz, after trim | >= 10 dB | 11.94 dB, slow_highres_hot | met |
| S11, greatest from 3.1 to 6 GHz, after trim | <= -6 dB | -13.28 dB, slow_highres_hot | met |
| Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code | >= 1 | 1.098, fast_lowres_hot | met |
| Rollett \|delta\|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code | <= 1 | 0.951, fast_lowres_hot | met |
| S21 at 4.5 GHz after trim, under mismatch | >= 11.5, <= 14.5 dB | 12.18 to 13.33 dB over 20 values | met |
| Replica current with codes 1, 2, 4, 8 and 16 loaded through the trim register against lna_rf at the same code, worst difference | <= 0.5 % | 0.00 %, tt | met |
| fT at the trimmed core current per emitter over the kit's peak, one npn13G2 unit at Q1's own VCE in the fixture | >= 0.85 | 0.876, tt | met |
<!-- end of project results -->

The attempts on the missed rows are in `doc/attempts/`.

The mismatch draws follow the netlist's device order, so the extracted and the schematic runs
meet different samples under the same seeds. The drawn core alone has its own configuration,
`signoff/lna_core.toml` (zero DRC errors, LVS match, S21 over the band at the reset code at five
corners), and `doc/extracted.rst` compares the two views.

The project's own configuration, `signoff/lna_project.toml`, holds the rows that the
specification does not lock: the trim code with two codes left at each end of 0..31, the core
current at the tester condition after trim, fT against the kit's peak, K and delta from 0.1 to
100 GHz with the ground at 0, 0.1 and 0.2 nH and the inductors' substrate capacitance at half,
once and twice its estimate (the `wide` bench), the wide-band noise excess, the second
generation's margin rows and the trim load through the register. It also runs the rf rows at the
two trim crossings: slow_highres_hot (ss MOS, worst-case HBT and MIM, high rppd, 85 C, 1.08 V),
whose parts trim to the top of the range and leave the DAC units the least headroom, and
fast_lowres_hot (ff MOS, best-case HBT and MIM, low rppd, 85 C, 1.32 V), whose parts trim to the
bottom.

Rows still open, with their best figures, are in `signoff/pending`.

## Serial interface

The code is loaded through a 5-bit shift register and a 5-bit holding register (lna_trim, in
`rtl/lna_trim.sv`). SDI is sampled on the rising edge of SCK, MSB first. The holding register
drives TRIM4..TRIM0 and loads on the rising edge of LE, which the host raises with SCK idle low.
LE may be pulsed after the last SCK edge, or raised and left high until the next load. RST_N low
resets both registers at once to code 16, with no clock.

The spacings below are the least the host may give. The flow times them at the kit's slow and
fast corners with a 5% derate (`flow/lna_trim.sdc`), and the Icarus testbench runs every load at
these limits.

<!-- serial timing: written by make datasheet -->
| Parameter | Least (ns) | Checked by |
|---|---:|---|
| SCK period | 100 | flow and testbench |
| SCK high | 40 | flow and testbench |
| SCK low | 60 | flow and testbench |
| SDI setup before SCK rising | 10 | flow and testbench |
| SDI hold after SCK rising | 10 | flow and testbench |
| Last SCK rising to LE rising | 50 | flow and testbench |
| LE rising to next SCK rising | 50 | flow and testbench |
| LE high | 40 | flow and testbench |
| LE low | 40 | testbench only |
| RST_N low | 20 | testbench only |
| RST_N release to next SCK or LE rising (recovery) | 25 | flow and testbench |
| Last SCK or LE rising to RST_N release (removal) | 10 | flow and testbench |
<!-- end of serial timing -->

### Bench times

The last whole `.ci/run` on a clean clone with an empty HOME (commit 959d3e4, the design as it
stands), with the builds, the tests and the three configurations, took 14.5 minutes of wall time
and 70 core-minutes on 8 cores, with nothing else running. The table below gives each bench's
run at tt in that sign-off (the span of its files' times), with the budgets of the plan.

<!-- bench times: written by make datasheet -->
| Bench | Time | Budget |
|---|---:|---:|
| rf | 17.4 s | 40 s |
| noise | 4.7 s | 20 s |
| pulse | 41.2 s | 120 s |
| startup | 55.3 s | 60 s |
| model | 44.3 s | 300 s |
| logic | 0.1 s | 60 s |
| flow | 57.4 s | 600 s |
<!-- end of bench times -->

## Use

Set up and run the main job, the pulse bench at tt through the whole IP (kobuwb_lna, with the
gate-level trim register):

    make sim

It prints the pulse row (energy gain into the detector load, 13.01 dB at tt on the extracted
core) and leaves its run folder under `build/sim/`. signoff's line reads "on the schematic"
because the trim register is a gate-level netlist with no layout; the core in that run is the
extraction.

Run the quick tests (pytest on the trim procedure, the measurements, the model fit and the
benches' helpers, about 40 seconds once the netlists are built):

    make test

Run the tests and the whole sign-off of every configuration, then print the open items (this
is what CI runs, about 15 minutes on 8 cores):

    make check

Both build the leaf netlists from the xschem schematics, draw and extract the core, synthesise
the trim register, and make a Python environment under `build/` with numpy, pytest and
matplotlib. The machine must have ngspice, xschem, Magic, KLayout with its Python module in
`$PYTHON_EXE`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`.

`signoff` is the project's sign-off tool and the project needs it. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the
verdict is at best `SIGNOFF OPEN`.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists the six leaves to `build/netlist/` |
| `make layout` | draws `build/layout/lna_core.gds` with `layout/lna_core.tcl`, its block files and `layout/values_lower.tcl` |
| `make layout-extract` | extracts the core, fails where a net of the extraction reaches no device (`layout/floating.py`), and puts back the emitter straps (`build/layout/lna_core.strapped.spice`) |
| `make layout-picture` | rewrites `doc/lna_core_layout.png` |
| `make trim-constants` | reruns the typical-corner simulation behind `trim/constants.json` |
| `make stimulus` | rewrites the pulse source `benches/uwb_pulse.inc` |
| `make code-sweep` | core and supply current at every code at tt, slow_hot and slow_highres_hot, with each code's DAC unit headroom and the core's change from 1.32 to 1.08 V at the trimmed code |
| `make operating-point` | operating point at tt, slow_hot and slow_cold at each corner's trimmed code, with VCB and the input level that forward-biases Q1's collector-base junction |
| `make ft` | fT of one npn13G2 unit against current at tt, and at the trimmed current per emitter |
| `make mirror-error` | nominal mirror error at the trimmed code per view, and its drift at -20 and 85 C |
| `make bond-sweep` | the rf bench at tt and fast_cold with the supply bond from 0.5 to 2 nH |
| `make package-sweep` | K and \|delta\| at fast_cold, code 31, with both ports on the board and the common ground from 0 to 0.1 nH |
| `make sensitivity` | S21 after trim at tt with one corner parameter moved at a time |
| `make window-30` | S21 at 4.5 GHz over 30 fixed-seed samples at slow_hot and fast_cold |
| `make trim-yield` | the tester trim at both trim crossings over 200 fixed-seed samples each: parts rejected, parts that trim outside codes 2 to 29, and the error after trim |
| `make mismatch-share` | the share of each device group's mismatch in the tester reading at both crossings |
| `make host-lines` | rewrites `benches/host.inc`, the RST_N, SCK, SDI and LE drivers of the decks |
| `make code-step` | a code step from 15 to 16 on lna_rf at tt and slow_cold |
| `make supply-step` | a supply step from 1.08 to 1.32 V and back at tt, with a 4.5 GHz tone |
| `make schematic-run` | the benches on the schematic at the five corners, for the tables above |
| `make crossings` | the benches once at the crossings of the ranges, for `doc/crossings.rst` |
| `make gates` | synthesises lna_trim onto the kit's standard cells for the transistor-level runs (`build/netlist/lna_trim_gates.spice`) |
| `make logic` | the Icarus testbench and reset test of lna_trim |
| `make flow` | the stock OpenROAD flow on lna_trim into `build/flow/` |
| `make model` | compiles `model/lna.va` with OpenVAF |
| `make iip3-transistor` | two tones through the transistors at tt against the model made there |
| `make le-load` | a code loaded through LE on kobuwb_lna under a 4.5 GHz tone (about 50 minutes) |
| `make datasheet-runs` | every recorded run that the datasheet reads, after `make check` |
| `make datasheet` | writes `doc/datasheet.rst`, its plots and the README's tables from those runs |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf schematics: lna_gain, lna_bias, lna_dac, lna_iref, lna_out, lna_decap |
| `spice/` | lna_ind, lna_core, lna_rf and kobuwb_lna, the SPICE levels above the leaves |
| `rtl/` | lna_trim, the trim register |
| `synth/` | the Yosys script that maps lna_trim onto the kit's cells for the SPICE runs |
| `flow/` | the OpenROAD flow script of lna_trim, its configuration and SDC |
| `model/` | the Verilog-A model `lna.va` |
| `layout/` | the Magic scripts of lna_core, one file a block, the values of each variant, and the device, strap, outline and picture helpers |
| `benches/` | the fixture with its ground model, the host lines, the pulse, startup and core decks, the generated pulse source, the Icarus testbench and DAC model of lna_trim, and the configurations of the schematic and crossing runs |
| `lna/` | the trim procedure, the measurements, the command benches and the step runs |
| `trim/constants.json` | generated by `make trim-constants` |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | the datasheet (generated from `doc/datasheet.rst.in`) with its plots, design review, design failures, recorded attempts, crossings and the extracted comparison |
| `tests/` | tests of the trim procedure, the measurements and the benches' helpers, with their own cases and the planted faults |
