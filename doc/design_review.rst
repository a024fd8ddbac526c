Design review
=============

The plan was given, with the requirements, to reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second set of
cases came later from a reading of the plan and the specification, with nothing simulated.
The table keeps each finding, what the design does about it and the run that covers it.
Figures are from the schematic, from the runs named in the last column. Rows
that are still open stand in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - R1
     - Trimming at each corner's own temperature asks for code 35 at slow_cold, because the
       PTAT reference gives 0.77 of nominal there, and it removes the PTAT slope.
     - serious
     - Every after-trim bench takes the reset-code supply current at 27 C and 1.2 V with the
       corner's process and the sample's mismatch, runs the production procedure on it, and
       measures at the corner with that code. The procedure rejects a code outside 0..31.
     - ``tests/test_trim.py``; the rf and noise benches print ``tester_idd_ma``,
       ``trim_code`` and ``core_ma`` at every corner and sample.
   * - R2
     - About 7 mA at 1 to 2 mA an emitter cannot meet Rf (Rs + RE + 1/gm) = 50^2.
     - serious
     - Q1 has 8 emitters at 1.13 mA each, 9.0 mA of core, and the supply takes 10.2 mA at
       tt. Rs is 1.4 ohm, most of it contact, RE 3.6 ohm and 1/gm 4.0 ohm, so the emitter
       side is 9.0 ohm. Rf is 294 ohm (see R3), which asks for 8.5 ohm, and S11 is -10.7 dB.
     - ``make operating-point`` prints the current per emitter and the emitter-side sum
       against 50^2/Rf; rf bench ``core_ma`` and ``idd_ma``.
   * - R3
     - The S21 budget had wrong terms and a centre of 12.1 dB, and the worst crossing of low
       rppd with slow HBT at -20 C was not a CI corner.
     - serious
     - Lf (3 nH) lifts the top of the band and the slow corners pair low rppd with slow HBT.
       Rf is 294 ohm, above the planned 255 to 285 ohm, to make up the stabiliser's and the
       bias's loss. The centre at tt is 12.88 dB. The row still misses at slow_hot and
       slow_cold under mismatch (worst 11.11 dB), because the corner and mismatch spread is
       3.2 dB against a 3 dB window.
     - rf bench ``s21_4g5_db`` at five corners with 10 samples;
       ``doc/attempts/s21_4g5_trimmed.rst``.
   * - R4
     - K falls roughly as 1/gm, so a stage sized at the trimmed code is unstable at codes 16
       and 31 at fast_cold.
     - serious
     - Rst (100 ohm) with Cst (0.17 pF) is sized at code 31, fast_cold, where K is 1.06
       nominal and 1.014 in the worst sample. K and delta are taken at codes 0, 16, 31 and
       the trimmed code, and the bench prints the code of the worst.
     - rf bench ``k_min``, ``k_min_code``, ``delta_max`` at five corners.
   * - R5
     - The noise budget left out the (1 + 1/S21)^2 factor and the kit's base resistance, and
       a source at 85 C would hide 0.4 dB.
     - serious
     - The source is held at 290 K with ``dtemp`` and the output termination's noise is taken
       out, both from the per-device ``.noise`` output. Rb is 2.0 kohm, not 5 kohm, because
       the base current's drop across a larger Rb takes the DAC out of saturation at
       slow_hot; its share of the added noise is 2.3% at tt. NF is 3.75 dB at tt and
       4.89 dB at slow_hot.
     - noise bench at five corners; it writes ``noise_table.csv`` with each device's share.
   * - R6
     - A pulse run from power-up at a 5 ps maximum step over 15 us takes hours.
     - serious
     - No bench fixes a small maximum step over settling. The pulse source is a PWL, whose
       breakpoints force short steps only over the 4 ns record.
     - README table of bench times; CI log of ``signoff run``.
   * - R7
     - Self-heating puts the core about 6% above N times the replica.
     - minor
     - The ratio is printed. The electrothermal error is 2.9% at tt and 8.1% at fast_cold
       without mismatch. Mismatch dominates it (the kit draws a 10% emitter-area spread for
       every HBT): -10% to +16% over 10 samples at tt. The tester trim takes it out of the
       core current, and the DAC's range is spent on it.
     - rf bench ``mirror_error_pct``, 10 samples at five corners.
   * - R8
     - Charge sharing on a code change dips the DAC gate line and the core with it.
     - minor
     - The gate line carries 29 pF of MIM, and every switch is sized with its group so each
       group charges with one time constant.
     - Code-step transient from the DAC design runs; the LE load through kobuwb_lna is not
       built yet.
   * - R9
     - A failed operating point silently becomes a transient one in S-parameter and noise runs.
     - minor
     - Every small-signal run compares the supply, core and replica currents of its operating
       point with a settled transient and fails beyond 1%. The transient must have stopped
       moving (0.1% over its last 2 us).
     - rf and noise benches; startup bench.
   * - R10
     - A damped decap in L2's return drops L2's Q from 10 to about 4.
     - minor
     - L2 returns to the undamped Cbyp (5.4 pF). The bulk decap (22 pF) sits behind a 5 ohm
       rppd.
     - rf bench S21 at 6 GHz; K from 0.1 GHz.
   * - R11
     - Rs is the size of the emitter strap, which capacitance-only extraction does not see.
     - minor
     - Not built yet: the layout is later work.
     - Extracted rf run, later.
   * - R12
     - The DAC's VSD(sat) is not under 100 mV at -20 C in moderate inversion.
     - minor
     - The units are in weak inversion (W/L = 360 a unit, inversion coefficient 0.22 at tt
       and 0.30 at slow_cold). Lowering Rb to 2 kohm keeps X at 0.95 V at slow_cold, which
       leaves the units 124 mV at the slow corner's trimmed code.
     - ``make operating-point`` at slow_cold prints ``dac_vsd_mv``; rf bench at slow_cold.
   * - R13
     - L2's Q = 10 loss drops 70 to 80 mV.
     - minor
     - Restated. L2 is 3.5 nH with 9.9 ohm of series loss, about 90 mV at 9 mA. Q1 keeps
       VCE of 1.0 V at slow_cold.
     - ``make operating-point`` at slow_cold prints ``vce_q1_v``.
   * - R14
     - The trim range was quoted the wrong way round.
     - minor
     - Code 0 corrects a reading 1.33 times high and code 31 one 0.81 times low.
     - ``tests/test_trim.py`` at both ends of the range.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - C1
     - Trim pins swapped where kobuwb_lna joins lna_trim to lna_rf pass every row, because
       only the reset code reaches the DAC through the register.
     - serious
     - Not built yet. The kobuwb_lna bench will load codes 1, 2, 4, 8 and 16 through SCK,
       SDI and LE and fail unless each replica current matches lna_rf at the same code on its
       TRIM pins.
     - Pending with kobuwb_lna.
   * - C2
     - A start-up row that only times settling passes a reference that never starts, since
       leakage is already at its final value.
     - serious
     - The startup bench first runs with a kick into the reference's PMOS gate line, which
       gives this corner's and sample's conducting-state current. Each ramp (10 us and 1 ms)
       fails unless its final core current is within 5% of that value.
     - startup bench at five corners.
   * - C3
     - Emitter wiring resistance taken out of Rs is never put back in the simulated netlist,
       so extracted S21 reads about 0.2 dB high.
     - minor
     - Not built yet. The layout script will insert the computed strap and return resistance
       as series elements at Q1's and QR's emitters in the extracted and schematic netlists.
     - Pending with the layout.
   * - C4
     - "Latched on LE" allows register designs that need different host sequences.
     - minor
     - Not built yet. The register will sample SDI on the rising edge of SCK and load the
       holding register on the rising edge of LE with SCK idle low, with minimum SCK to LE
       spacings in its description and both clocks constrained in the flow.
     - Pending with lna_trim.
