Second-generation gain stage
============================

These attempts were made on the fixture that returned the output port and its load through the
package ground, with the source. That fixture is gone: the output returns on the chip's VSS in
every bench now, and the attempts made since are in "The second generation on the application's
fixture". The figures below belong to the shared return and to the stage before those attempts.

The second generation carries Q1 as nine npn13G2 units at 1.0 mA an emitter, Rs as 2.0 ohm of
rsil and the replica leg at N = 9 (Rse and nine Rb). Its first cut kept Rf at 290 ohm and Rlf at
242 ohm, with R1 of the reference at 60.1 um. On the extraction K to 20 GHz then read 0.948 at
fast_hot, so Rlf went to 139 ohm, which lifted it to 1.07 or more, and Rf to 327 ohm to centre
the window. R1 then went to 0.965 um wide to put both trim crossings inside codes 2 to 29. The fixture returns VSS through
0.1 nH. These notes keep the attempts on the rows of the project's own configuration that the
stage does not meet yet, with the rows that they were aimed at.

Every figure here is from the schematic leaves with their estimated wire loads, run with
``signoff sim`` on a what-if copy of the project (its leaves written as SPICE, the tester trim and
the trim constants made on that copy), at the corner named, without mismatch. None of the what-if
circuits is in the design. The schematic reads about 0.2 dB lower in NF than the extraction did in
the first generation, so a schematic figure must clear a margin row by about that much.

Figures of the first cut, schematic
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 least, dB
     - S21 at 4.5 GHz, dB
     - NF greatest, dB
     - K to 20 GHz
     - K to 100 GHz
     - Noise excess, dB
   * - tt
     - 12.49
     - 12.83
     - 3.55
     - 1.070
     - 0.814
     - 6.02
   * - slow_hot
     - 11.35
     - 11.70
     - 4.62
     - 1.073
     - 0.843
     - 5.97
   * - slow_cold
     - 11.68
     - 12.00
     - 3.66
     - 1.093
     - 0.838
     - 5.98
   * - fast_hot
     - 13.16
     - 13.52
     - 3.53
     - 1.053
     - 0.797
     - 6.04
   * - fast_cold
     - 13.66
     - 14.00
     - 2.67
     - 1.063
     - 0.795
     - 6.04

The first generation on the same fixture read NF 4.73 dB at slow_hot, K 1.043 at fast_cold and
K to 100 GHz 0.779.

Noise figure margin (at most 4.5 dB)
------------------------------------

Q1 is about 69% of the added noise at slow_hot, nearly all of it base and emitter resistance, so
the levers are the emitter count, Rf and the stabiliser.

1. Nine units instead of eight, Rs from 1.2 to 2.0 ohm (the first cut). NF at slow_hot
   4.62 dB, 0.11 dB better. The stage as built (Rf 327 ohm, Rlf 139 ohm) reads 4.66 dB on the
   extraction in the whole run. The fT bound (within 15% of the kit's peak at the trimmed current at
   tt) allows at most ten emitters at 9.0 mA.
2. Rf from 290 to 334 ohm and Cst from 10 to 8 um. NF 4.14 dB at slow_hot, but S21 at 4.5 GHz
   reads 14.67 dB at fast_cold, over the specification's 14.5 dB, and K falls to 0.957. With Rf
   at 317 ohm and Cst at 8 or 7 um, NF is 4.04 to 4.20 dB and K 0.91 to 0.98. The stabiliser
   cannot shrink without a new source of loss, and Rf is held by the gain window.
3. Ten units (0.90 mA an emitter), Rs 1.8 ohm, R1 66.8 um. NF 4.43 dB at slow_hot, K 1.054,
   S21 at 4.5 GHz 12.05 to 14.31 dB. fT at the trimmed current then sits at 0.851 of the peak,
   on the bound, and the extraction adds about 0.2 dB, so the row would still be missed.

The row stays open at 4.66 dB (extracted, slow_hot).

Gain window margin (12.0 to 14.0 dB at 4.5 GHz)
-----------------------------------------------

The matched shunt-series stage has a gain near (Rf - 50)/50, so Rf's rppd corner (10%) moves the
window by about +0.5 and -0.6 dB whatever the emitter side holds.

1. The first cut: 11.70 dB at slow_hot, 14.00 dB at fast_cold, a spread of 2.30 dB. The stage as
   built reads 11.76 to 14.26 dB over 50 samples on the extraction.
2. Rs at 2.7 ohm and Rf at 327 ohm, more of the emitter side in rsil: 11.47 to 13.71 dB, a
   spread of 2.24 dB.
3. Rs at 3.6 ohm and Rf at 360 ohm: 11.62 to 13.89 dB, a spread of 2.27 dB.

More rsil takes the HBT's re corners out but not Rf's, so the spread stays above the 2.0 dB that
the row allows before mismatch. Over 30 seeds (``make window-30``, extracted core) the stage as
built reads 11.59 to 11.96 dB at slow_hot and 13.91 to 14.31 dB at fast_cold. The row stays open.

What sets the spread
~~~~~~~~~~~~~~~~~~~~

``make sensitivity`` moves one corner parameter at a time at tt on the extracted core, each case
trimmed at the tester condition with its own process. S21 at 4.5 GHz moves by -0.63/+0.63 dB
for the HBT corner (wcs/bcs), -0.21/+0.17 dB for the resistor corner, +0.17/-0.25 dB for -20
and 85 C, -0.08/+0.08 dB for the MIM corner and -0.06/+0.04 dB for 1.08 and 1.32 V. The HBT
corner moves S21 at 1 GHz by -0.60/+0.60 dB as well, so most of it does not depend on frequency.

We then applied the kit's HBT corner factors one at a time on a scratch model header (extracted
core, tt, tester trim in every case). The emitter resistance alone (re x1.27 and x0.73) gives
-0.55/+0.58 dB at 4.5 GHz and -0.66/+0.71 dB at 10 GHz, about 90% of the whole corner. The
collector junction (cjc x1.13 and x0.87) adds -0.02/+0.02 dB at 4.5 GHz and -0.09/+0.09 dB at
10 GHz, which is the part that grows with frequency. Base resistance, cje, cjcp, tf, is, ibei and
rcx each move S21 by 0.04 dB or less. At the operating point of one Q1 unit, the corner moves Cbe
from 8.77 to 9.90 and 7.62 fF and the internal base resistance from 50.8 to 56.8 and 44.7 ohm,
while gm stays at 28.3 mS, and none of that reaches the gain. The device's speed is not the
mechanism.

The stage's gain follows the emitter side RE (Rs, the straps, re of the nine units and 1/gm)
roughly as RE to the power -0.6. RE is held near 9 ohm by the gain and the input match. The re
of the nine units is 3.2 ohm whatever the split into units, since the emitter count is fixed by
the core current and the fT density. The corner's 27% of re is thus about 9% of RE. More rsil
in RE with Rf raised keeps the gain only by lowering the match, so it cannot remove this term.

Three attempts aimed at it, made on the application's fixture on the stage before the roll-off
ladder, on the schematic with its estimated loads (scratch configuration
from ``benches/schematic.toml``, ``signoff sim ... rf noise --corner slow_hot,tt,fast_cold
--samples 0``). The HBT term is from scratch runs at tt on the same netlists. The unchanged
schematic gives 12.26, 13.44 and 14.62 dB at 4.5 GHz (spread 2.36 dB), S21 least 11.86 dB at
slow_hot, S11 greatest -11.34 dB, NF 4.59 dB at slow_hot and K 1.113 at fast_cold, code 31.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21 at 4.5 GHz, slow_hot / tt / fast_cold (dB)
     - HBT term at tt (dB)
     - S21 least, slow_hot (dB)
     - S11 greatest (dB)
     - NF, slow_hot (dB)
     - K, fast_cold, code 31
   * - 1. Rs body doubled (l 3.14 um), the replica's Rse with it, Rf l 2.5 um
     - 11.88 / 13.04 / 14.17
     - -0.60 / +0.60
     - 11.45
     - -10.50
     - 4.65
     - 1.127
   * - 2. Output tap: Cout 20 x 20 um, L2 4.0 nH, Rf l 2.6 um
     - 12.16 / 13.24 / 14.21
     - -0.57 / +0.56
     - 11.36
     - -8.02
     - 4.50
     - 1.105
   * - 3. Stronger tap: Cout 18 x 18 um, L2 4.5 nH, Rf l 2.8 um
     - 11.97 / 13.02 / 13.96
     - -0.58 / +0.57
     - 11.18
     - -7.42
     - 4.46
     - 1.099

The first attempt without the replica's Rse gave a -8.0% mirror error and trimmed at 1.5 steps
off at fast_cold, because the replica's emitter resistor must follow Rs. The tap raises the
collector's load and with it the loop gain, which takes 0.3 dB off the spread, mostly from the
resistor and temperature terms, but the HBT term stays near 0.57 dB and the band's low edge and
the match pay for it. No attempt meets 12.0 to 14.0 dB before mismatch, and the stage is left
as built. The row stays open.

Least S21 margin (at least 11.5 dB from 3.1 to 6 GHz)
-----------------------------------------------------

The first cut gives 11.35 dB at slow_hot, and the stage as built 11.20 dB on the extraction. Raising the gain to meet it moves fast_cold over the
window (attempt 2 above), and ten units (attempt 3 above) meet it at 11.69 dB on the fT bound. The
row stays open with the window row.

Stability to 100 GHz with the ground model (K at least 1.05)
------------------------------------------------------------

With the ground at 0 the stage holds K at 1.11 to 100 GHz at fast_cold. With 0.05, 0.1 and 0.2 nH
the least K is 0.77 at 41 GHz, 0.82 at 33 GHz and 0.80 at 22 GHz, at code 31 and twice the
inductor capacitance. The return through the ground model carries the load and source currents,
so the emitter and the detector's 150 fF share it. At 0.2 nH K is also 0.97 at 5 GHz, so the IP
needs a ground of 0.1 nH or less.

1. Stronger collector damping: Rsnub 25 ohm with Csnub 150 fF, 0.839. Csnub at 40 fF, 0.748.
2. An ideal 50 ohm and 100 fF shunt tried at RFIN, COLL, RFOUT, LF_A and LF_B in turn: 0.81 to
   0.87. Rlf at 87 ohm, 0.84. Ideal 15 to 60 ohm with 50 or 100 fF from the base, 0.73 to 0.79.
3. Stopper resistors: 3 and 10 ohm in the base, 0.78 and 0.76; 5 and 15 ohm in the collector,
   0.77 and 0.73. A 200 to 400 fF collector capacitor with L2 shortened to keep the band, 0.73 to
   0.75.

No kit device at one node lifts K above 0.87. The lower Rlf of the stage as built lifts the
locked row to 20 GHz to 1.07 or more on the extraction, but K to 100 GHz stays at 0.774 to 0.851,
and the row stays open.

Wide-band noise excess (at most 4 dB)
-------------------------------------

The first cut has 5.97 to 6.04 dB and the stage as built 5.59 to 5.66 dB. A low-pass ladder between Cout and RFOUT, with a third
lumped inductor Lo off the core, was tried.

1. A Butterworth ladder near 7.5 GHz (0.38 pF, Lo 2.1 nH, 0.27 pF with the detector): 3.73 to
   4.21 dB, but S22 rises above 0 dB from 10 to 15 GHz and K falls to -0.39. The ladder's return
   runs through the ground model, which the emitter shares.
2. Lo 1.6 nH with a 40 ohm resistor under the first shunt capacitor, or the shunt moved onto the
   collector snubber: 4.29 to 4.98 dB, K -0.41 to -0.69.
3. Lo 1.6 nH damped by 60 or 100 ohm across it: 5.39 to 6.15 dB, K 0.44 to 1.17.

The row stays open at 5.66 dB (extracted, slow_cold).
