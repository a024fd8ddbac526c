Design failures
===============

Each failure met on the way, with its cause and the fix that is now in the design. Figures are
from the schematic, from the runs named.

DAC out of headroom at slow_hot
-------------------------------
With Rb at 5.2 kohm, the rf bench at slow_hot put X at 1.028 V against 1.078 V of supply. The
HBT's beta falls to about 260 when hot, so the base current dropped 166 mV across Rb and as much
across the replica's 8 Rb. The DAC units were left 50 mV and fell out of saturation, the core
ran at 8.3 mA where the PTAT reference asked for about 10.5 mA, and S21 at 4.5 GHz was 10.8 dB.
Rb is now 2.0 kohm (8 Rb 16 kohm). X sits at 0.97 V there and the units keep about 110 mV.
The price is Rb's noise current, 2.5% of the source's instead of 1%. The reference resistor
was re-centred (63.6 um) because the replica node moved.

Stability at code 31
--------------------
With the real DAC in place of an ideal current source, K fell to 0.98 near 13 GHz at code 31
at tt, where an ideal 1.5 mA source had given 1.03 at fast_cold. Cst was raised and then sized
against code 31 at fast_cold, the worst case for K. K is now 1.09 at tt and 1.06 at fast_cold.

Gain centre below 13 dB
-----------------------
Once Cst was large enough for code 31, S21 at 4.5 GHz at tt fell to 12.4 to 12.5 dB with Rf at
281 ohm. Rf is now 294 ohm, above the 255 to 285 ohm first planned, and Lf is 3 nH. Rs stays
positive at 1.4 ohm, so the reason for the window still holds, and S11 is -10.7 dB at tt. The
centre is 12.88 dB.

Noise figure at slow_hot
------------------------
With Cst at 11 um, NF at 6 GHz was 5.08 dB at slow_hot, over the 5 dB limit. Rst's share at
6 GHz was 0.23 of F - 1. Cst is now 10 um (0.17 pF) and NF is 4.89 dB there, while K at code 31,
fast_cold stays at 1.06.

Reference without cascodes
--------------------------
The first beta multiplier came out twice its design current and far from PTAT, because the lv
NMOS's drain current rises 13 to 25% from 0.25 to 0.8 V even at 8 um. The NMOS mirrors are now
cascoded.

MOS decap on the DAC gate line
------------------------------
A MOS decap on the gate line raised the unit current by up to 20% at fast_hot through its gate
leakage at 85 C. The line is decoupled by four MIM capacitors (29 pF) instead.

Slow MSB gate on a code change
------------------------------
With every gate switch at 2 um, the MSB group's gate settled in 1.4 us at slow_cold. The pass
switches now scale with their group's weight, so every group charges with one time constant.

Replica loop without Cbx
------------------------
Without a capacitor across 8 Rb, the replica's loop against Cdec peaks near 130 MHz. Cbx
(0.6 pF) bypasses 8 Rb above 17 MHz, so the replica stays a plain diode at RF.

Source temperature in the noise bench
-------------------------------------
An instance ``temp=16.85`` on the source resistor made it noisy at 317 K in ngspice 45, not
at 290 K. The noise bench now holds the source at 290 K with ``dtemp``, relative to the
corner's temperature, and takes the source's and the termination's shares from the per-device
``.noise`` output.

Pulse run of eight minutes
--------------------------
The first pulse run took 8 minutes, because ngspice caps the time step at the ``tran`` step
argument (5 ps here) over the whole 20 us. The step argument is now 10 ns, and the PWL pulse's
breakpoints force short steps only over its 4 ns record. The run takes 3.7 s.

Start-up ramp from 1 V
----------------------
The 1 ms ramp of the startup bench first started at 1 V, because ``vector(4)`` fills its
elements with 0, 1, 2 and 3 and only two of them were overwritten. The first time value is now
set to 0 as well.
