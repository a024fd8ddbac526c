Core current after trim, within one LSB of 9.0 mA
=================================================

The project's row ``core_after_trim`` asks that the core current at 27 C and 1.2 V, at the code
that the production procedure picks, lies within one code step of 9.0 mA in every sample. The
step is the part's own (its core current over fixed units plus code). The figure is
``rf.trim_error_lsb``. The row is judged at tt, slow_hot, fast_hot and slow_highres_hot with 10
fixed-seed samples each, 40 samples and 4 nominal parts in all.

All figures are from the schematic (Rb 1.1 kohm, Rf 1.97 um, 42 fixed DAC units). Attempt 1 is
the rf bench itself (``signoff sim signoff/lna_project.toml rf``). Attempts 2 and 3 ran the same
command in a scratch copy of the project, where the rf command ran only the bench's two tester
transients (the reading at the reset code, then the trimmed code), and where ``lna/trim.py``
carried the change under test. The product procedure is still that of attempt 1.

Attempt 1
---------
The procedure scales the typical reset-code core current by the reading over the typical supply
current, and counts fixed units as measured from the core currents at codes 0 and 31 (43.95).

- Errors from -1.18 to +1.06 steps, 4 of 40 samples outside. The nominal parts land at -0.24
  (fast_hot) to +0.30 (slow_highres_hot).

Attempt 2
---------
Part of the supply current that is not the core (replica, reference, DAC mirror: 1.22 mA at tt)
was taken as fixed instead of scaling with the reading, by a share beta.

- beta 0.5: -1.09 to +1.06 steps, 3 of 40 outside.
- beta 1 (all of it fixed): -1.09 to +1.35 steps, 13 of 40 outside.

Attempt 3
---------
The straight-line law of current against code was replaced by a parabola through the typical
core currents at codes 0, 16 and 31 (6.858, 9.379 and 11.695 mA).

- With beta 0 and 0.5 every sample picked the same code as in attempts 1 and 2, so the figures
  did not move (4 and 3 of 40 outside).

On the drawn core
-----------------
The whole ``signoff run signoff/lna_project.toml`` on the extracted core, with the procedure of
attempt 1 and the reference re-centred for the extracted draws, gave -1.73 to +0.98 steps, 3 of
40 samples outside. The worst is slow_hot sample 1, whose core sits 13% below 8 times its
replica.

Attempt 4
---------
The step was made coarser with the product's procedure unchanged: 24 fixed DAC units of 504u/1u in
place of 42 of 360u/1u, with the range re-centred (Crossings of the ranges, "Trim under
mismatch"). A step is then about 2.5% of the core current in place of 1.7%, so the
same misjudgment in mA is a smaller share of a step.

- Over 200 fixed-seed samples at each trim crossing (``make trim-yield``, extracted core), -1.11 to
  +1.14 steps, 5 of 400 samples outside. With 42 fixed units the same run gave -1.21 to +1.74
  steps, 21 of the 396 trimmed parts outside.

Analysis
--------
The misses are the samples with the largest mirror error (the kit draws a 10% emitter area for
every HBT instance, so the single replica moves the core by about 6.5% sigma against it). Such
a part changes the core current but not the replica's 1.2 mA, so one supply reading
misjudges the core by about 0.12 times the mirror error, up to 1.5% (0.9 of a step) at the
extremes. Rounding to a whole code adds up to half a step. A second replica unit halves the draw's
share only by 1/sqrt(2) while it doubles the replica current in the reading, so it makes the
error larger. The tester takes one reading, so the two causes cannot be told apart. The row
stays unmet and stands in ``signoff/pending``. On the schematic the product's procedure gave -1.18
steps at worst (4 of 40 outside), on the extracted core -1.73 (3 of 40). The best of the attempts, beta 0.5, gave -1.09 (3 of 40) and was not taken
in, since its share was chosen on the same samples that judge it.

Where the row stands
--------------------
On the present design (the collector on RFOUT through Cout alone, L2 at 4 nH, and the trim
constants made again for it) the whole ``signoff run signoff/lna_project.toml`` reads -0.80 to
+0.81 steps over the row's 50 samples, so the row is met and binding. ``make trim-yield`` (200
fixed-seed samples at each trim crossing, extracted core) still finds 6 of 400 parts beyond one
step, -1.05 to +1.18, all at fast_lowres_hot.
