# kobuwb-lna-trim

A bias-trimmed 3.1 to 6 GHz low-noise amplifier in IHP SG13G2 for the receiver of an
impulse-radio UWB transceiver. It sits directly in front of the pulse detector (150 fF) and
runs from 1.08 to 1.32 V over -20 to 85 C.

The gain stage is one npn13G2 common emitter (8 emitters, 9 mA) with shunt-series feedback.
Its base voltage comes from a diode-connected replica fed by a 5-bit current DAC, which a PTAT
reference feeds. A tester reads the supply current once at the reset code (16) at 27 C and
1.2 V, and the production trim procedure picks the code that brings the core to 9.0 mA.

```
                 VDD ──┬── lna_decap (Cbyp, damped bulk decap)
                       └── L2 3.5 nH (lna_ind, off core) ──────────┐ COLL
 RFIN ── Cin ──┬── BASE ── Q1 npn13G2 Nx=8 ── COLL ── lna_out (Cout) ┴── RFOUT ── 50 ohm || 150 fF
               │           E ── Rs 1.4 ohm ── VSS                   │
               ├── Rst ── Cst ── VSS                                │
               ├── Rf 294 ohm ── LF_B ── Lf 3 nH (off core) ── LF_A ── Cf ──┘
               └── Rb 2 kohm ── X ── Cdec ── VSS
                                X = QR npn13G2 Nx=1 as a diode, 8 Rs, 8 Rb
 lna_iref (PTAT) ── lna_dac (48 + code units, sg13_lv PMOS) ── X      TRIM4..TRIM0
```

## Results

All figures are from the schematic (netlists of the xschem leaves, with estimated wire and
plate loads), after the tester trim, from one whole `signoff run signoff/lna.toml` on the
present design. Worst corner is the worst of tt, slow_hot, slow_cold, fast_hot and fast_cold;
rows with samples take 10 fixed-seed mismatch samples at each. Nothing is extracted yet.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| S21, least over 3.1 to 6 GHz | >= 10 dB | 12.21 dB | 10.99 dB, slow_hot | rf |
| S11, greatest over 3.1 to 6 GHz | <= -6 dB | -10.74 dB | -10.39 dB, fast_hot | rf |
| Rollett K, least, 0.1 to 20 GHz, codes 0, 16, 31, trimmed | > 1 | 1.092 | 1.064, fast_cold | rf |
| Rollett delta, greatest | < 1 | 0.963 | 0.972, fast_cold | rf |
| S21 at 4.5 GHz after trim, 10 samples | 11.5 to 14.5 dB | 12.37 to 13.14 dB | 11.11 dB, slow_hot (7 of 50 outside) | rf |
| S21 at 4.5 GHz at code 16, before trim (stretch) | 11.5 to 14.5 dB | 12.20 to 13.08 dB | 11.09 dB, slow_hot | rf |
| Core over 8 times replica, error (printed) | none | -10.2 to +16.0% | -12.1 to +23.9% over all | rf |
| Supply current after trim | <= 12.5 mA at tt | 10.17 mA | | rf |
| Noise figure, greatest over 3.1 to 6 GHz | <= 5 dB | 3.75 dB | 4.89 dB, slow_hot | noise |
| Noise figure at 3.1 GHz (stretch) | <= 4 dB | 3.43 dB | 4.52 dB, slow_hot | noise |
| Pulse energy gain from power-up at code 16 | >= 10 dB | 12.85 dB | 11.74 dB, slow_hot | pulse |
| Start-up, slower of 10 us and 1 ms ramps | <= 5 us | 0.07 us | 0.17 us, fast_cold | startup |

The rows still open, with their best figures, are in `signoff/pending`. S21 at 4.5 GHz after
trim misses at the slow corners under mismatch; `doc/attempts/s21_4g5_trimmed.rst` keeps the
three attempts and the analysis.

### Trim code sweep

Core current and VBE of Q1 against the code at tt (27 C, 1.2 V), from a settled transient at
each code (`make code-sweep`, schematic). Every step adds about 0.135 mA of core current.

| Code | Replica (mA) | Core (mA) | Supply (mA) | VBE of Q1 (mV) | X (mV) |
|---:|---:|---:|---:|---:|---:|
| 0 | 0.824 | 6.838 | 7.718 | 865.3 | 896.4 |
| 4 | 0.892 | 7.387 | 8.336 | 869.2 | 903.3 |
| 8 | 0.960 | 7.932 | 8.951 | 872.8 | 910.0 |
| 12 | 1.027 | 8.474 | 9.561 | 876.3 | 916.7 |
| 16 | 1.095 | 9.013 | 10.169 | 879.7 | 923.3 |
| 20 | 1.162 | 9.548 | 10.772 | 883.0 | 929.9 |
| 24 | 1.229 | 10.080 | 11.373 | 886.2 | 936.4 |
| 28 | 1.296 | 10.609 | 11.971 | 889.2 | 943.0 |
| 31 | 1.346 | 11.004 | 12.417 | 891.5 | 947.8 |

### Noise contributions

Shares of the amplifier's own output noise at 3.1 GHz at tt, from the per-device `.noise`
output of the noise bench (schematic). The source is held at 290 K and the output
termination's noise is left out.

| Device | Share |
|---|---:|
| Q1 | 66.9% |
| Rf | 21.5% |
| Rs | 4.1% |
| Rst | 3.7% |
| Rb | 2.3% |
| Lf loss | 0.6% |
| L2 loss | 0.6% |
| all others | 0.3% |

### Bench times

One run of each bench at tt on one thread, against its budget.

| Bench | Time | Budget |
|---|---:|---:|
| rf (tester trim, then four codes of S-parameters) | 9.7 s | 40 s |
| noise (tester trim, then `.noise`) | 5.1 s | 20 s |
| pulse (power-up, then the pulse) | 3.7 s | 120 s |
| startup (forced start, 10 us and 1 ms ramps) | 8.0 s | 60 s |

## Use

Set up and run the main job, the pulse bench at tt through the whole amplifier:

    make sim

Run the tests and the whole sign-off, then print the open items (this is what CI runs):

    make check

Both build the leaf netlists from the xschem schematics first (`make netlist`) and make a
Python environment under `build/` with numpy and pytest. The machine must have ngspice,
xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`.

`signoff` is the project's sign-off tool and the project needs it. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the
verdict is at best `SIGNOFF OPEN`.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists the six leaves to `build/netlist/` |
| `make trim-constants` | reruns the typical-corner simulation behind `trim/constants.json` |
| `make stimulus` | rewrites the pulse source `benches/uwb_pulse.inc` |
| `make code-sweep` | the code sweep above |
| `make operating-point` | operating point at tt (code 16) and slow_cold (code 11) |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf schematics: lna_gain, lna_bias, lna_dac, lna_iref, lna_out, lna_decap |
| `spice/` | lna_ind, lna_core and lna_rf, the SPICE levels above the leaves |
| `benches/` | the pulse and startup decks and the generated pulse source |
| `lna/` | the trim procedure, the measurements and the command benches |
| `trim/constants.json` | generated by `make trim-constants` |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design failures and recorded attempts |
| `tests/` | tests of the trim procedure and the measurements, with their own cases |
