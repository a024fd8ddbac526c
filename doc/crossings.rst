Crossings of the ranges
=======================

The locked corners pair slow MOS with worst-case HBT and MIM and best-case rppd, and fast the
other way, each at one supply. These runs take the crossings that those corners leave out, on
the extracted core, once and outside CI, with ``make crossings`` (``signoff sim
benches/crossings.toml rf noise pulse startup --samples 0``). Every part is trimmed as the
tester does, at 27 C and 1.2 V with the crossing's process, then measured at the crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - S21 min (dB)
     - S21 4.5 GHz (dB)
     - S11 max (dB)
     - K min, to 100 GHz
     - NF max (dB)
     - Pulse gain (dB)
     - DAC VSD (mV)
   * - ss, slow HBT, low rppd, -20 C, 1.32 V
     - 7
     - 11.49
     - 12.08
     - -12.04
     - 1.166
     - 3.94
     - 12.31
     - 370
   * - ff, fast HBT, high rppd, 85 C, 1.08 V
     - 16
     - 13.20
     - 13.78
     - -11.39
     - 1.126
     - 3.74
     - 13.73
     - 212
   * - ff, fast HBT, low rppd, -20 C, 1.32 V
     - 4
     - 12.85
     - 13.60
     - -11.52
     - 1.098
     - 2.96
     - 14.02
     - 410
   * - ff, fast HBT, low rppd, 85 C, 1.08 V
     - 4
     - 12.49
     - 13.21
     - -11.62
     - 1.112
     - 3.85
     - 13.65
     - 217
   * - ss, slow HBT, high rppd, 85 C, 1.08 V
     - 19
     - 11.84
     - 12.26
     - -11.08
     - 1.197
     - 4.81
     - 12.09
     - 138
   * - ss, slow HBT, high rppd, 85 C, 1.32 V
     - 19
     - 11.92
     - 12.34
     - -11.17
     - 1.195
     - 4.80
     - 12.17
     - 371
   * - tt, low rppd, 40 C, 1.15 V
     - 6
     - 12.02
     - 12.68
     - -11.92
     - 1.139
     - 3.97
     - 12.99
     - 242

Every crossing meets every binding row of the specification that its benches print, and the start-up
settles within 0.01 us of both ramps at each. Slow MOS with high rppd at 85 C and 1.08 V is kept
as the corner slow_highres_hot of ``signoff/lna_project.toml``, with the rf rows and 10 samples,
because its parts trim highest and its DAC units have the least headroom. Fast MOS with low
rppd trims lowest. With 10 samples at -20 C and 1.32 V on the extracted core (``signoff sim
benches/crossings.toml rf --corner fast_lowres_cold --samples 10``) the codes ran from 1 to 12,
so one sample keeps only one code below it. The row that asks for two codes holds the locked
corners and slow_highres_hot, and this crossing is not among them. Widening the range to give it
two codes as well would take the fixed units down to about 36.

Code and supply steps
---------------------

``make code-step`` steps the TRIM pins from code 15 to 16 with 100 ps edges on lna_rf, from a
settled state, and compares the end with a settled run at code 16. ``make supply-step`` steps
VDD through the bond wire from 1.08 to 1.32 V in 100 ns and back at code 16, once without and
once with short 4.5 GHz bursts at RFIN through 50 ohm. Both run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
   * - Core current, code 15 then 16 (mA)
     - 9.589, 9.751
     - 8.464, 8.604
   * - Worst dip after the step
     - 3.01 mA (-69%), 38 ns after
     - 1.64 mA (-81%), 45 ns after
   * - Settled within 1%
     - 0.71 us
     - 0.76 us
   * - Dip of the DAC gate line
     - 48 mV
     - 51 mV

The core collapses for some tens of nanoseconds while the pass switch shares the gate line's
charge with the MSB group, and it is back within 1% well inside the 2 us that the plan allows.
Codes are therefore loaded while the receiver is idle.

.. list-table::
   :header-rows: 1

   * - Supply step at tt, code 16
     - Value
   * - Core current settled at 1.08, 1.32 and again 1.08 V
     - 9.447, 9.989, 9.447 mA
   * - Up step: peak, then within 5%
     - 13.34 mA (+34%), 0.47 us
   * - Down step: dip, then within 5%
     - 6.60 mA (-30%), 0.54 us
   * - Output amplitude during the steps
     - -0.86 to +0.60 dB
   * - Output change settled at 1.32 V
     - +0.10 dB
