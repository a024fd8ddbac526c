S21 at 4.5 GHz after trim, every corner under mismatch
======================================================

The row asks for 11.5 to 14.5 dB at 4.5 GHz at every corner with 10 fixed-seed samples, after
the tester trim. The figures of attempts 1 to 3 are from the schematic, rf bench through
``signoff sim`` at one corner at a time.

Attempt 1
---------
Rf 281 ohm, Lf 3.5 nH, Rst 100 ohm with Cst 0.27 pF, Rb 5.2 kohm, DAC centred at code 16.

- tt: 12.49 dB nominal, samples 11.98 to 12.74 dB.
- slow_hot: 10.82 dB nominal, samples 10.19 to 11.16 dB.
- slow_cold: 11.47 dB nominal, samples 10.82 to 11.77 dB.

The slow_hot figure came from the DAC losing its headroom (see ``doc/failures.rst``).

Attempt 2
---------
Rb 2.0 kohm, the reference re-centred, otherwise as attempt 1.

- tt: 12.43 dB nominal, samples 11.91 to 12.70 dB.
- slow_hot: 11.19 dB nominal, samples 10.63 to 11.51 dB.

The core now follows the PTAT reference at slow_hot (10.1 mA), but the centre stayed 0.6 dB low.

Attempt 3
---------
Rf 294 ohm, Lf 3 nH, Cst 0.17 pF, otherwise as attempt 2.

- tt: 12.88 dB nominal, samples 12.37 to 13.14 dB.
- slow_hot: 11.65 dB nominal, samples 11.11 to 11.96 dB.
- slow_cold: 11.86 dB nominal, samples 11.25 to 12.18 dB.
- fast_cold: 14.07 dB nominal, samples 13.63 to 14.31 dB.
- fast_hot: 13.74 dB nominal, samples 13.39 to 13.97 dB.

Attempt 4
---------
Q1 as eight Nx = 1 units, so the kit's emitter-area draw averages over eight instances, with
the wide-band damping (Rlf, Rsnub and Csnub), Rb 1.1 kohm, Rf 1.97 um and the DAC re-centred.
Figures from one whole ``signoff run signoff/lna.toml`` on the extracted core.

- tt: 12.91 to 13.17 dB.
- slow_hot: 11.73 to 11.99 dB.
- slow_cold: 11.82 to 12.19 dB.
- fast_hot: 13.85 to 14.01 dB.
- fast_cold: 14.11 to 14.35 dB.

The row is met at five corners with 10 samples, with 0.23 dB left at slow_hot and 0.15 dB at
fast_cold.

Analysis
--------
In attempts 1 to 3 the nominal corners spanned 11.65 to 14.07 dB, 2.4 dB, and mismatch added
0.25 to 0.55 dB on each side (the kit draws a 10% emitter-area spread for every HBT, whatever its size, and 1.5% for
rppd). The trim holds the core current, so what is left is Rf's process spread (rppd +/-10%,
about +/-0.55 dB), the HBT corners and temperature. The spread of 3.2 dB was larger than
the 3 dB window, so no centre passed every corner with every sample. Most of the mismatch was
the single Nx = 8 device's one draw. With eight units the mismatch adds only 0.1 to 0.25 dB, so
attempt 4 fits the window.
