The second generation on the application's fixture
==================================================

The fixture now returns the output port and the detector's load on the chip's VSS, and only the
source's return crosses the 0.1 nH ground model. The attempts in "Second-generation gain stage"
were made with the shared return and stay there as such. These are the attempts on the
application's fixture, aimed at the rows that the stage missed there: the noise excess to
20 GHz, the noise figure margin, the least S21 margin and the gain window margin.

Every figure is from the extracted core, nominal (no mismatch), after the tester trim, from
``signoff sim signoff/lna.toml rf`` and ``noise`` and ``signoff sim signoff/lna_project.toml wide``
at the corners named. In attempts 1 to 3 the ladder's shunt capacitors stood as kit cap_cmim
instances in ``spice/lna_rf.spice`` beside Lo, outside the drawn core. Attempt 4 takes the ladder
out again, since the specification has the collector drive the port through its DC block alone.

The stage as landed
-------------------

Rf 327 ohm (2 x 2.25 um), Cst 10 um, Cin 55 um, no ladder.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S11 greatest, dB
     - NF greatest, dB
     - Noise excess, dB
     - K to 20 GHz
   * - tt
     - 13.23
     - 12.82
     - -10.85
     - 3.61
     - 6.13
     - 1.146
   * - slow_hot
     - 12.08
     - 11.70
     - -11.03
     - 4.70
     - 6.04
     - 1.186
   * - fast_cold
     - 14.41
     - 13.96
     - -10.73
     - 2.72
     - 6.22
     - 1.117

K to 100 GHz over the ground and inductor-capacitance sweep read 1.109 at fast_cold, at 4.5 GHz
and code 31. The noise that the detector integrates came from above the band: 6 to 20 GHz held
2.6 times the in-band output noise at tt, 0.1 to 3.1 GHz 0.46 times. So the roll-off was aimed
at 6 to 20 GHz, and the stabiliser, which set K in band with margin, at the noise figure.

Attempt 1: a ladder into the detector
-------------------------------------

A third-order Butterworth low-pass near 7.5 GHz in 50 ohm between Cout and RFOUT: C1 0.37 pF
(15.7 um) on the Cout side, Lo 2.1 nH as lna_ind off the core, C2 0.25 pF (12.9 um) beside the
detector. Both shunts return on the chip's VSS.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S21 at 10 GHz, dB
     - S11 greatest, dB
     - NF greatest, dB
     - Noise excess, dB
     - K to 20 GHz
   * - tt
     - 12.50
     - 11.99
     - 1.62
     - -9.22
     - 3.63
     - 3.41
     - 1.220
   * - slow_hot
     - 11.41
     - 10.93
     - -0.87
     - -9.75
     - 4.72
     - 3.22
     - 1.270
   * - fast_cold
     - 13.59
     - 13.06
     - 4.19
     - -8.71
     - 2.74
     - 3.61
     - 1.184

The noise excess is met at every corner run, and K to 100 GHz reads 1.169 at fast_cold and 1.255
at slow_hot. The ladder costs 0.7 dB at 4.5 GHz (Lo's series loss and the mismatch at the band
edges), so the gain rows fall. With both ports on the board (``make package-sweep``) K falls
to 0.13 at 0.01 nH of common ground and below zero from 0.02 nH. That is the failure of the
earlier ladder, and it belongs to a test chip in a package, not to the IP on its own chip.

Attempt 2: Rf for the centre, a lighter stabiliser for noise
-------------------------------------------------------------

Rf 2 x 2.6 um (about 375 ohm) and Cst 8 um, with the ladder of attempt 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S11 greatest, dB
     - NF greatest, dB
     - Noise excess, dB
     - K to 20 GHz
   * - tt
     - 13.25
     - 12.67
     - -9.02
     -
     -
     - 1.192
   * - slow_hot
     - 12.17
     - 11.62
     - -9.59
     - 4.24
     - 3.16
     - 1.237
   * - fast_cold
     - 14.33
     - 13.74
     - -8.54
     - 2.40
     - 3.53
     - 1.160

NF at slow_hot falls by 0.48 dB, since Rst's noise current is held off the base over more of the
band, and NF at 3.1 GHz reads 4.00 dB there. The least S21 sits at 3.1 GHz at every corner,
0.5 to 0.6 dB under its value at 4.5 GHz, and S11 is worst there too.

Attempt 3: the low band edge and the centre
-------------------------------------------

Cin 65 um (6.3 pF) for the match at 3.1 GHz, Cst 7 um, and Rf 2 x 2.35 um (about 345 ohm) to
centre S21 at 4.5 GHz on 13.0 dB at tt. This was the stage as built until attempt 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S11 greatest, dB
     - NF greatest, dB
     - Noise excess, dB
     - K to 20 GHz
   * - tt
     - 13.00
     - 12.44
     - -10.24
     - 3.11
     - 3.39
     - 1.188
   * - slow_hot
     - 11.94
     - 11.39
     - -10.86
     - 4.11
     - 3.21
     - 1.233
   * - fast_cold
     - 14.07
     - 13.52
     - -9.72
     - 2.31
     - 3.58
     - 1.158

NF and noise excess are from Rf 2 x 2.45 um, one run before the last step of Rf (S21 at 4.5 GHz
13.16 dB at tt there). K to 100 GHz reads 1.142 at fast_cold with Rf 2 x 2.45 um. Cin moved S11
by 0.5 to 0.7 dB and left the droop at 3.1 GHz, which comes from Lf. Lf lets more of Rf's
feedback through at the bottom of the band, so the gain rises from 3.1 to 5 GHz by design.

Attempt 4: the specification's output block, and L2 for the low edge
--------------------------------------------------------------------

The ladder is out, so Cout drives RFOUT, and Rf is 2 x 1.85 um (274 ohm, the specification's
about 270 ohm). With L2 at 3.5 nH the stage read:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S11 greatest, dB
     - K to 20 GHz
   * - tt
     - 13.00
     - 12.39
     - -13.52
     - 1.116
   * - slow_hot
     - 11.89
     - 11.29
     - -13.76
     - 1.152
   * - fast_cold
     - 14.09
     - 13.47
     - -13.24
     - 1.092

The centre needed no change, but the least S21 at slow_hot fell 0.11 dB under the ladder stage's
11.40 dB, at the 3.1 GHz edge. Before changing anything, one term of that edge was moved at a time
at slow_hot: L2 at 3.8, 4.0 and 4.2 nH read 11.39, 11.44 and 11.49 dB, Cout at 4.4 pF (60 um)
11.26 dB and Cf at 3.7 pF (50 um) 11.29 dB. L2's shunt reactance sets the edge, and the DC blocks
do not. L2 went to 4 nH, the largest step that keeps its resonance with Q1 (14 fF at tt) and the
detector's 150 fF above 6 GHz (6.2 GHz). This is the stage as built.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4.5 GHz, dB
     - S21 least, dB
     - S11 greatest, dB
     - NF greatest, dB
     - Noise excess, dB
     - K to 20 GHz
   * - tt
     - 13.02
     - 12.55
     - -15.01
     - 3.25
     - 6.39
     - 1.113
   * - slow_hot
     - 11.90
     - 11.44
     - -15.16
     - 4.27
     - 6.27
     - 1.148
   * - fast_cold
     - 14.12
     - 13.63
     - -14.77
     - 2.44
     - 6.51
     - 1.090

K to 100 GHz over the ground and inductor-capacitance sweep reads 1.086 at fast_cold. NF rises
0.14 dB at slow_hot against attempt 3, since Rf's noise current grows as Rf falls, and NF at
3.1 GHz reads 4.19 dB there. Without the ladder the gain above the band falls only as the stage
does (S21 at 10 GHz 11.4 dB at tt), so the noise excess is back above 6 dB.

Where the rows stand
--------------------

The whole ``signoff run signoff/lna_project.toml`` on the stage as built (attempt 4, with the trim
range of 24 fixed DAC units, extracted core, 10 samples where the row asks) gives:

- noise excess 6.27 to 6.51 dB at the five corners against 4 dB, missed, since the ladder that
  held it is out;
- NF greatest 4.27 dB at slow_hot against the 4.5 dB margin, met;
- K to 100 GHz over the ground and inductor-capacitance sweep 1.086 least (fast_cold), and
  |delta| 0.961 greatest, both met with the 1.05 margin;
- S21 at 4.5 GHz 11.80 to 14.25 dB over 50 samples, 18 of them outside 12.0 to 14.0 dB, so the
  window margin stays open. Three attempts aimed at the HBT corner's mechanism (re) are in
  "Second-generation gain stage", made on this fixture, and none brings the spread under 2 dB;
- S21 least 11.44 dB at slow_hot against 11.5 dB, set by the 3.1 GHz edge, so that margin stays
  open too.

Over 30 fixed-seed samples (``signoff sim signoff/lna.toml rf --corner slow_hot,fast_cold
--samples 30``, the corners and seeds of ``make window-30``) S21 at 4.5 GHz reads 11.62 to 12.06
dB at slow_hot and 13.90 to 14.26 dB at fast_cold, so the specification's window keeps 0.12 dB at
the low edge and 0.24 dB at the high one.
