Crossings of the ranges
=======================

The locked corners pair slow MOS with worst-case HBT and MIM and best-case rppd, and fast the
other way, each at one supply. These runs take the crossings that those corners leave out, on
the extracted core, once and outside CI, with ``make crossings`` (``signoff sim
benches/crossings.toml rf noise pulse startup --samples 0``). Every part is trimmed as the
tester does, at 27 C and 1.2 V with the crossing's process, then measured at the crossing.

The figures of each crossing are in the datasheet (``doc/datasheet.rst``, "Recorded runs"),
where ``make datasheet`` writes them from the folders of this run.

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

The figures are in the same part of the datasheet, written from the printouts that the two
targets keep under ``build/code_step/`` and ``build/supply_step/``.

The core collapses for some tens of nanoseconds while the pass switch shares the gate line's
charge with the MSB group, and it is back within 1% well inside the 2 us that a code change is given.
Codes are therefore loaded while the receiver is idle.
