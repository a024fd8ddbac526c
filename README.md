# kobuwb-lna-trim

A bias-trimmed 3.1 to 6 GHz low-noise amplifier in IHP SG13G2 for the receiver of an
impulse-radio UWB transceiver. It sits directly in front of the pulse detector (150 fF) and
runs from 1.08 to 1.32 V over -20 to 85 C.

The gain stage is one npn13G2 common emitter (eight unit devices, 9 mA) with shunt-series
feedback. Its base voltage comes from a diode-connected replica fed by a 5-bit current DAC,
which a PTAT reference feeds. A tester reads the supply current once at the reset code (16) at
27 C and 1.2 V, and the production trim procedure picks the code that brings the core to
9.0 mA.

```
                 VDD ──┬── lna_decap (Cbyp, damped bulk decap)
                       └── L2 3.5 nH (lna_ind, off core) ─────────────┐ COLL
 RFIN ── Cin ──┬── BASE ── Q1 8 x npn13G2 Nx=1 ── COLL ── lna_out (Cout) ┴── RFOUT ── 50 ohm || 150 fF
               │           E ── Rs 1.2 ohm + straps ── VSS   │    └── Rsnub 50 ohm ── Csnub 75 fF ── VSS
               ├── Rst ── Cst ── VSS                          │
               ├── Rf 290 ohm ── LF_B ── Lf 3 nH (off core) ── LF_A ── Cf ──┘
               │                   └────── Rlf 242 ohm ───────┘
               └── Rb 1.1 kohm ── X ── Cdec ── VSS
                                  X = QR npn13G2 Nx=1 as a diode, 8 Rs, 8 Rb
 lna_iref (PTAT) ── lna_dac (42 + code units, sg13_lv PMOS) ── X      TRIM4..TRIM0
```

The core (gain stage, replica, DAC, reference, output block and decap) is drawn by one Magic
script from the kit's devices, and every locked row is judged on its extraction. The inductors
stay outside it as lumped models with their substrate capacitance.

![lna_core layout](doc/lna_core_layout.png)

## Results

The extracted figures are from one whole `signoff run signoff/lna.toml` on the present design
(extracted core with its emitter straps, `make layout-extract`). The schematic figures are from
`make schematic-run` on the same design, whose core is the xschem leaves with their estimated
wire and plate loads and without the drawn straps. Both are after the tester trim. The worst
corner is the worst of tt, slow_hot, slow_cold, fast_hot and fast_cold; rows with samples take
10 fixed-seed mismatch samples at each.

| Figure | Limit | Extracted, tt | Extracted, worst corner | Schematic, worst corner | Bench |
|---|---|---|---|---|---|
| S21, least over 3.1 to 6 GHz | >= 10 dB | 12.39 dB | 11.23 dB, slow_hot | 11.39 dB, slow_hot | rf |
| S11, greatest over 3.1 to 6 GHz | <= -6 dB | -11.73 dB | -11.43 dB, fast_hot | -11.90 dB, fast_hot | rf |
| Rollett K, least, 0.1 to 20 GHz, codes 0, 16, 31, trimmed | > 1 | 1.145 | 1.116, fast_cold | 1.109, fast_cold | rf |
| Rollett delta, greatest | < 1 | 0.956 | 0.966, fast_cold | 0.966, fast_cold | rf |
| S21 at 4.5 GHz after trim, 10 samples | 11.5 to 14.5 dB | 12.91 to 13.17 dB | 11.73 to 14.35 dB over all | 11.86 to 14.44 dB over all | rf |
| S21 at 4.5 GHz at code 16, before trim (stretch) | 11.5 to 14.5 dB | 12.77 to 13.39 dB | 11.79 to 14.43 dB over all | 12.00 to 14.62 dB over all | rf |
| Core over 8 times replica, error (printed) | none | -13.8 to +8.9% | -16.0 to +13.0% over all | -10.1 to +21.3% over all | rf |
| Supply current after trim | <= 12.5 mA at tt | 10.11 mA | | 10.14 mA | rf |
| Noise figure, greatest over 3.1 to 6 GHz | <= 5 dB | 3.80 dB | 4.93 dB, slow_hot | 4.82 dB, slow_hot | noise |
| Noise figure at 3.1 GHz (stretch) | <= 4 dB | 3.47 dB | 4.55 dB, slow_hot | 4.48 dB, slow_hot | noise |
| Pulse energy gain from power-up at code 16 | >= 10 dB | 13.09 dB | 12.01 dB, slow_hot | 12.19 dB, slow_hot | pulse |
| Start-up, slower of 10 us and 1 ms ramps | <= 5 us | 0.00 us | 0.05 us, fast_cold | 0.10 us, fast_cold | startup |

The mismatch draws follow the netlist's device order, so the extracted and the schematic runs
meet different samples under the same seeds. The drawn core alone (`signoff run
signoff/lna_core.toml`: zero DRC errors, LVS match, 244,956 um2) gives S21 of at least 11.50 dB
from 3.1 to 6 GHz at the reset code at slow_hot and 12.56 dB at tt. `doc/extracted.rst`
compares the two views.

The project's own configuration, `signoff/lna_project.toml`, holds the rows that the
specification does not lock: the trim code with two codes left at each end of 0..31, the core
current at the tester condition after trim, and K and delta from 0.1 to 100 GHz with the
inductors' substrate capacitance at half, once and twice its estimate. It also runs the rf rows
at one more corner, slow_highres_hot (ss MOS, worst-case HBT and MIM, high rppd, 85 C, 1.08 V).
That crossing is there because its reference runs lowest at the tester, so its parts trim to the
top of the range and leave the DAC units the least headroom at high temperature and low supply.
In the whole run of that configuration every sample trimmed to codes 4 to 28, the DAC units kept
at least 134 mV, and the least wide-band K was 1.113 (fast_cold). The core current after trim
misses its one-step window in 3 of 40 samples (`doc/attempts/core_after_trim.rst`).

Rows still open, with their best figures, are in `signoff/pending`.

### Trim code sweep

Core current and VBE of Q1 against the code at tt (27 C, 1.2 V), from a settled transient at
each code on the extracted core (`make code-sweep`, which also runs slow_hot and
slow_highres_hot). A typical part reads 11.02 mA at the reset code and trims to code 11.

| Code | Replica (mA) | Core (mA) | Supply (mA) | VBE of Q1 (mV) | X (mV) |
|---:|---:|---:|---:|---:|---:|
| 0 | 0.872 | 7.133 | 8.071 | 869.7 | 891.7 |
| 4 | 0.954 | 7.793 | 8.814 | 874.3 | 898.8 |
| 8 | 1.036 | 8.450 | 9.554 | 878.8 | 905.7 |
| 12 | 1.117 | 9.102 | 10.290 | 883.0 | 912.4 |
| 16 | 1.199 | 9.751 | 11.022 | 887.1 | 919.1 |
| 20 | 1.280 | 10.397 | 11.751 | 891.1 | 925.6 |
| 24 | 1.361 | 11.039 | 12.476 | 895.0 | 932.1 |
| 28 | 1.442 | 11.678 | 13.197 | 898.7 | 938.5 |
| 31 | 1.502 | 12.155 | 13.737 | 901.4 | 943.3 |

### Noise contributions

Shares of the amplifier's own output noise at 3.1 GHz at tt, from the per-device `.noise`
output of the noise bench in `make schematic-run` (schematic, where the devices keep their
names). The source is held at 290 K and the output termination's noise is left out.

| Device | Share |
|---|---:|
| Q1, eight units | 65.7% |
| Rf | 20.3% |
| Rb | 4.2% |
| Rst | 3.8% |
| Rs | 3.7% |
| Rlf | 0.9% |
| L2 and Lf loss | 1.1% |
| all others | 0.3% |

### Bench times

One run of each bench at tt on one thread, extracted core, from the file times of the whole run.

| Bench | Time | Budget |
|---|---:|---:|
| rf (tester trim and check, then four codes of S-parameters, three capacitances wide-band) | about 18 s | 40 s |
| noise (tester trim, then `.noise` in band and to 20 GHz) | about 7 s | 20 s |
| pulse (power-up, then the pulse) | 3.5 s | 120 s |
| startup (forced start, 10 us and 1 ms ramps) | 6.8 s | 60 s |

## Use

Set up and run the main job, the pulse bench at tt through the whole amplifier:

    make sim

Run the tests and the whole sign-off of every configuration, then print the open items (this
is what CI runs):

    make check

Both build the leaf netlists from the xschem schematics, draw and extract the core, and make a
Python environment under `build/` with numpy and pytest. The machine must have ngspice, xschem,
Magic, KLayout with its Python module in `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff`.

`signoff` is the project's sign-off tool and the project needs it. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the
verdict is at best `SIGNOFF OPEN`.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists the six leaves to `build/netlist/` |
| `make layout` | draws `build/layout/lna_core.gds` with `layout/lna_core.tcl` |
| `make layout-extract` | extracts the core and puts back the emitter straps (`build/layout/lna_core.strapped.spice`) |
| `make layout-picture` | rewrites `doc/lna_core_layout.png` |
| `make trim-constants` | reruns the typical-corner simulation behind `trim/constants.json` |
| `make stimulus` | rewrites the pulse source `benches/uwb_pulse.inc` |
| `make code-sweep` | the code sweep above, and at slow_hot and slow_highres_hot |
| `make operating-point` | operating point at tt (code 16) and slow_cold (code 7) |
| `make code-step` | a code step from 15 to 16 on lna_rf at tt and slow_cold |
| `make supply-step` | a supply step from 1.08 to 1.32 V and back at tt, with a 4.5 GHz tone |
| `make schematic-run` | the benches on the schematic at the five corners, for the tables above |
| `make crossings` | the benches once at the crossings of the ranges, for `doc/crossings.rst` |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf schematics: lna_gain, lna_bias, lna_dac, lna_iref, lna_out, lna_decap |
| `spice/` | lna_ind, lna_core and lna_rf, the SPICE levels above the leaves |
| `layout/` | the Magic script of lna_core, its device, strap and picture helpers |
| `benches/` | the pulse, startup and core decks, the generated pulse source, and the configurations of the schematic and crossing runs |
| `lna/` | the trim procedure, the measurements, the command benches and the step runs |
| `trim/constants.json` | generated by `make trim-constants` |
| `signoff/` | the configurations, the locked limits and the open items |
| `doc/` | design review, design failures, recorded attempts, crossings and the extracted comparison |
| `tests/` | tests of the trim procedure, the measurements and the benches' helpers, with their own cases and the planted faults |
