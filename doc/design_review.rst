Design review
=============

Each review took the plan or the design as it stood, worked concrete cases through it and kept
only the faults that a case showed. The first took the plan and the requirements from the
documents. A second set of cases came from a reading of the plan and the specification, with
nothing simulated. Then the first whole circuit was read and simulated in the same way, and the
revised plan read once more. The tables keep each finding, what the design does about it and
the run that covers it. Figures are from the extracted core in the runs named in the last
column, unless a row says schematic or first generation. Rows that are still open stand in
``signoff/pending``.

Findings on the plan
--------------------

Figures in the fourth column of this table are the first generation's (eight units, an ideal
ground in the fixture), from its runs, unless a row says otherwise.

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
     - Q1 is eight unit devices at 1.13 mA each, 9.0 mA of core, and the supply takes 10.1 mA
       at tt after trim. Rs is 1.20 ohm drawn plus 0.17 ohm of strap and return, RE 3.6 ohm
       and 1/gm 3.8 ohm at code 16, so the emitter side is 8.7 ohm. Rf is 290 ohm (see R3),
       which asks for 8.6 ohm, and S11 is -11.7 dB.
     - ``make operating-point`` prints the current per emitter and the emitter-side sum
       against 50^2/Rf; rf bench ``core_ma`` and ``idd_ma``.
   * - R3
     - The S21 budget had wrong terms and a centre of 12.1 dB, and the worst crossing of low
       rppd with slow HBT at -20 C was not a CI corner.
     - serious
     - Lf (3 nH) lifts the top of the band and the slow corners pair low rppd with slow HBT.
       Rf is 290 ohm, above the planned 255 to 285 ohm, to make up the stabiliser's and the
       bias's loss. With Q1 as eight units (E1) the row is met: 11.73 to 14.35 dB over five
       corners and 10 samples, 12.91 to 13.17 dB at tt.
     - rf bench ``s21_4g5_db`` at five corners with 10 samples;
       ``doc/attempts/s21_4g5_trimmed.rst``.
   * - R4
     - K falls roughly as 1/gm, so a stage sized at the trimmed code is unstable at codes 16
       and 31 at fast_cold.
     - serious
     - Rst (100 ohm) with Cst (0.17 pF) is sized at code 31, fast_cold. With the wide-band
       damping of E3 the least K there is 1.116 nominal and 1.112 in the worst sample. K and
       delta are taken at codes 0, 16, 31 and the trimmed code, and the bench prints the code
       of the worst.
     - rf bench ``k_min``, ``k_min_code``, ``delta_max`` at five corners.
   * - R5
     - The noise budget left out the (1 + 1/S21)^2 factor and the kit's base resistance, and
       a source at 85 C would hide 0.4 dB.
     - serious
     - The source is held at 290 K with ``dtemp`` and the output termination's noise is taken
       out, both from the per-device ``.noise`` output. Rb is 1.1 kohm, not 5 kohm, because
       the base current's drop across a larger Rb takes the DAC out of saturation at 85 C and
       1.08 V (E6); its share of the added noise is 4.2% at tt (schematic). NF is 3.80 dB at
       tt and 4.93 dB at slow_hot.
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
     - The ratio is printed. The electrothermal error is 1.9% at tt and 5.0% at fast_cold
       without mismatch. Mismatch dominates it (the kit draws a 10% emitter-area spread for
       every HBT instance, and the replica is one): -14% to +9% over 10 samples at tt. The
       tester trim takes it out of the core current, and the DAC's range is spent on it.
     - rf bench ``mirror_error_pct``, 10 samples at five corners.
   * - R8
     - Charge sharing on a code change dips the DAC gate line and the core with it.
     - minor
     - The gate line carries 29 pF of MIM, and every switch is sized with its group so each
       group charges with one time constant.
     - ``make code-step``: 15 to 16 settles within 1% in 0.71 us at tt and 0.76 us at
       slow_cold (``doc/crossings.rst``); ``make le-load`` loads a code through LE on kobuwb_lna
       under a tone.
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
     - The emitter and ground return are drawn wide, and the layout script computes them
       (0.17 ohm for the core, 1.27 ohm for the replica). Rs and Rse are sized with them
       present, and ``layout/straps.py`` puts them in the extracted netlist as series
       elements.
     - ``signoff run signoff/lna.toml`` on the extracted core; ``doc/extracted.rst``.
   * - R12
     - The DAC's VSD(sat) is not under 100 mV at -20 C in moderate inversion.
     - minor
     - The units are in weak inversion (W/L = 360 a unit, inversion coefficient 0.22 at tt
       and 0.30 at slow_cold). With Rb at 1.1 kohm the units keep 128 mV at slow_cold at its
       trimmed code, and at least 134 mV in every sample at 1.08 V (E6).
     - ``make operating-point`` at slow_cold prints ``dac_vsd_mv``; rf bench
       ``dac_vsd_mv`` at every corner and sample.
   * - R13
     - L2's Q = 10 loss drops 70 to 80 mV.
     - minor
     - Restated. L2 is 3.5 nH with 9.9 ohm of series loss, about 90 mV at 9 mA. Q1 keeps
       VCE of 0.99 V at slow_cold.
     - ``make operating-point`` at slow_cold prints ``vce_q1_v``.
   * - R14
     - The trim range was quoted the wrong way round.
     - minor
     - With 44.0 fixed units as measured and the typical part at code 11, code 0 corrects a
       reading 1.26 times the typical one and code 31 one 0.74 times it.
     - ``tests/test_trim.py`` at both ends of the range.

Cases from the second reading
-----------------------------

Figures in the fourth column of this table are the first generation's (eight units, an ideal
ground in the fixture), from its runs, unless a row says otherwise.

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
     - kobuwb_lna joins the gate-level lna_trim (``make gates``, the kit's cells) to lna_rf.
       Its load bench powers up with RST_N held low, loads codes 1, 2, 4, 8 and 16 through
       SCK, SDI and LE from 100 ohm drivers with 2 ns edges, and compares each settled replica
       current with lna_rf at the same code on its TRIM pins. One unit is 2.3% of the replica
       current, and the row allows 0.5%. With TRIM0 and TRIM1 swapped in a copy the bench read
       2.30% at tt.
     - ``trim_load_match`` in ``signoff/lna_project.toml`` at six corners.
   * - C2
     - A start-up row that only times settling passes a reference that never starts, since
       leakage is already at its final value.
     - serious
     - The startup bench first runs with a kick into the reference's PMOS gate line, which
       gives this corner's and sample's conducting-state current. Each ramp (10 us and 1 ms)
       fails unless its final core current is within 5% of that value. The forced run itself
       fails below a quarter of the typical part's core current at the reset code (the trim
       constants), because a reference that cannot conduct leaves all three runs at leakage.
     - startup bench at five corners.
   * - C3
     - Emitter wiring resistance taken out of Rs is never put back in the simulated netlist,
       so extracted S21 reads about 0.2 dB high.
     - minor
     - The layout script computes the strap and return resistance, and ``layout/straps.py``
       inserts it as series elements at each Q1 unit, each half of Rs, QR and Rse in the
       simulated netlist. The kit's ``Rparasitic`` subcircuit is refused there by signoff, so
       they are plain resistors with its temperature coefficient. The schematic view carries
       no straps; Rs and Rse are sized for the drawn core.
     - ``signoff run signoff/lna_core.toml`` and ``signoff/lna.toml``.
   * - C4
     - "Latched on LE" allows register designs that need different host sequences.
     - minor
     - The register samples SDI on the rising edge of SCK, MSB first, and loads the holding
       register on the rising edge of LE with SCK idle low. The least SCK to LE and LE to SCK
       spacings are in the serial timing table of the README and the datasheet. The flow's
       SDC makes LE a clock whose rising edge follows SCK's by the least SCK to LE spacing, so
       the path from the shift register to the holding register is timed for setup and hold.
     - Icarus bench (every code, both host habits, a reset mid-shift, seeded random codes);
       ``flow_setup`` and ``flow_hold``; ``fault_logic``.

Findings on the first whole circuit
-----------------------------------

Figures in the fourth column of this table are the first generation's (eight units, an ideal
ground in the fixture), from its runs, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - E1
     - Q1 as one Nx = 8 device moves with one 10% emitter-area draw, and S21 at 4.5 GHz after
       trim spread by 0.28 dB sigma at slow_hot.
     - serious
     - Q1 is eight Nx = 1 instances, drawn in one row with QR in the middle and a dummy at
       each end. The benches sum the eight collector currents.
     - ``s21_4g5_trimmed`` met at five corners with 10 samples (11.73 to 14.35 dB).
   * - E2
     - Slow MOS with high rppd needs codes 31.6 to 34.2 in 3 of 10 samples.
     - serious
     - 42 fixed units, the typical part set to trim to code 11, and the fixed units in the
       trim constants measured. The crossing is the corner slow_highres_hot of
       ``signoff/lna_project.toml``.
     - ``trim_code_margin`` met: codes 4 to 28 over tt, slow_hot, fast_hot and
       slow_highres_hot with 10 samples.
   * - E3
     - With the spirals' substrate capacitance, K falls below 1 above 10 GHz and to 0.12 at
       40 GHz.
     - serious
     - lna_ind carries 9.2 fF per nH at each end. Rlf (242 ohm across Lf) and Rsnub with
       Csnub (50 ohm, 75 fF at the collector) are kit devices inside the core.
     - ``rollett_k_wide`` and ``rollett_delta_wide`` met at six corners, capacitance at half,
       once and twice (least K 1.113, fast_cold).
   * - E4
     - The gain rises through the band and past it, and the detector integrates the noise to
       20 GHz.
     - serious in use
     - The same damping rolls the gain off. S21 at 10 GHz is 11.57 dB and at 20 GHz 5.83 dB at
       tt; the output noise to 20 GHz is 6.6 dB above its in-band part.
     - rf bench ``s21_10g_db``, ``s21_20g_db``; noise bench ``wideband_noise_excess_db``.
   * - E5
     - Seven-digit PWL times give 400 zero-length steps.
     - minor
     - 13 digits, and the generator refuses a time that does not increase.
     - ``tests/test_stimulus.py``; pulse logs without PWL warnings.
   * - E6
     - The DAC units keep 72 to 102 mV at slow_hot, so steps above code 16 are up to 44% short.
     - serious
     - Rb 1.1 kohm and the range re-centred. The units keep at least 134 mV in every sample at
       slow_hot and slow_highres_hot. On a nominal part driven past its trimmed code the
       steps still fall, to 0.84 of the first at code 28 at slow_highres_hot.
     - rf bench ``dac_vsd_mv``; ``make code-sweep``.
   * - E7
     - A supply step swings the core by about 40% for 0.5 us.
     - minor
     - Recorded: +34% and -30%, back within 5% in 0.47 and 0.54 us, output -0.86 to +0.60 dB.
     - ``make supply-step``; ``doc/crossings.rst``.
   * - E8
     - The HBT model's NaN message passed the benches' error filter.
     - minor
     - It comes from a diverging first Newton step of an operating point, which gmin
       stepping recovers. It is fatal except in the two places where that was shown.
     - ``tests/test_testbench.py`` with logs in ``tests/cases/``.
   * - E9
     - README results written apart from the runs drift from them.
     - minor
     - ``make datasheet`` writes the README's results, project rows, serial timing and bench
       times, and every table of the datasheet, from the runs that each names. A missing run
       or an unread figure stops it.
     - ``make datasheet``; ``tests/test_datasheet.py``.
   * - E10
     - The schematics are grids of labels, with junction values entered as fixed numbers.
     - minor
     - The signal path of lna_gain and the replica loop of lna_bias are wired. The two MOS
       symbols compute as, ad, ps and pd from w and ng (0.34 um end and 0.38 um inner
       diffusions), and no instance types them. lna_dac and lna_iref are still label grids.
       The netlists kept every device and node.
     - ``make netlist``; ``tests/test_schematics.py``; lvs of ``signoff/lna_core.toml``.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - F1
     - Widening the DAC's range alone takes K at code 31, fast_cold below 1.
     - serious
     - K moved less with the current than the plan's I^-0.93 (1.062 to 1.058 for 7% more at
       code 31, schematic before the damping), and the damping of E3 lifted it. The range is 1.25 times the reset current
       at code 31. A second replica unit was tried and dropped: it cut the mirror error only
       by 1/sqrt(2) for 1.1 mA more supply.
     - rf bench ``k_min`` at code 31, fast_cold: 1.116.
   * - F2
     - The trim constants do not follow the DAC.
     - serious
     - ``make trim-constants`` measures the fixed units from the core currents at codes 0 and
       31. A test compares them with the netlisted lna_dac. The row on the core current after
       trim is met in the whole run (-0.80 to +0.81 steps over 50 samples), and 6 of 400 parts
       of ``make trim-yield`` are beyond one step.
     - ``tests/test_trim.py``; ``core_after_trim``; ``doc/attempts/core_after_trim.rst``.
   * - F3
     - A model fitted at the compared points measures only its fit.
     - serious
     - The model bench fits at each corner from points it does not compare. The core current
       is a quadratic law in the code over the other codes, and the compared codes take their
       current from it. Gain and band shape are one joint fit in core current over the other
       codes at 2.5 to 9 GHz, with 4.0 to 5.0 GHz left out. The cubic term comes from a tone
       at two levels and the input noise from ``.noise``. S21 at 4.5 GHz at codes 0, 16, 31
       and the trimmed code is compared only. The worst error is 0.10 dB (fast_hot). The
       planted slip (one end of the inductor's substrate capacitance typed ten times too
       large) puts a dip near 4.5 GHz that the fitted shape cannot follow, and misses by 0.58
       dB at tt and 0.69 to 0.72 dB at the fast corners. A trim pin swapped at lna_rf moves
       S21 only 0.03 to 0.04 dB a code, so it reached 0.40 dB and is caught by the trim-load
       bench instead (C1).
     - ``model_agreement`` at five corners; ``fault_circuit_model``.
   * - F4
     - Stability could pass on loss that no drawn device carries.
     - serious
     - lna_ind keeps a fixed series R for Q = 10 at 4.5 GHz. The loss is Rlf, Rsnub and Csnub
       in lna_gain, drawn in the core. It costs nothing in band: S21 at 4.5 GHz rose 0.22 dB
       and NF at slow_hot fell 0.05 dB (schematic).
     - ``rollett_k_wide`` at half, once and twice the capacitance.
   * - F5
     - Pulse and startup never run with the logic.
     - serious
     - The pulse and startup decks run on kobuwb_lna with the gate-level register. RST_N is
       held low through 100 ohm over the supply ramp and released 1 us after it (for the 1 ms
       ramp too), and SCK, SDI and LE idle low from 100 ohm drivers, so the part powers up at
       code 16 only if the register resets it there. The pulse gain is unchanged (12.01 dB at
       slow_hot) and so is start-up. The start-up kick went to a net name that the flat
       extraction does not have, which this move brought to light; it now reaches the net in
       both views.
     - ``pulse_gain``, ``pulse_gain_typical`` and ``startup`` at five corners.

Findings on the specification as built, and on the second revision
------------------------------------------------------------------

The first generation, with every locked row met on an ideal ground, was read and simulated on
copies with a ground return in the fixture, larger units, 30 seeds and the trim crossings (G1 to
G10). The plan for the second generation was then read once more, with nothing simulated (H1 to
H4). Figures in the fourth column are from the second generation as it landed, before the
application's fixture (whole ``signoff run`` of ``signoff/lna.toml`` and
``signoff/lna_project.toml``, extracted core, output returned through the 0.1 nH ground model),
unless a row names another run. The rows of the next section give today's figures. Rows still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - G1
     - The fixture tied VSS to the ideal ground. With 0.1 nH in the return, K at the fast
       corners fell below 1 and K to 100 GHz to 0.73.
     - serious
     - ``benches/fixture.inc`` returns VSS through 0.1 nH and 0.02 ohm to the ground of the
       source and load, with the detector's 150 fF on the chip side, and every bench and deck
       takes it (the core bench too). Rlf went from 242 to 139 ohm, which damps Lf's resonance
       near 20 GHz that the ground return brought down into the locked range, and K to 20 GHz is
       1.07 or more at every corner. K to 100 GHz is still 0.77 to 0.85 (open, three attempts).
       The datasheet states a ground of 0.1 nH or less.
     - ``rollett_k`` at five corners; ``wide`` bench with the ground at 0, 0.1 and 0.2 nH;
       ``doc/attempts/second_generation.rst``.
   * - G2
     - NF at slow_hot was 4.93 dB against 5 dB, and larger units broke the fT density.
     - serious
     - Nine units at 1.0 mA an emitter (fT 0.874 of the kit's peak at tt), Rs 2.0 ohm of rsil,
       Rf 327 ohm. NF at slow_hot is 4.66 dB. The 4.5 dB margin row stays open with three
       attempts.
     - noise bench at five corners; ``nf_margin``; ``ft_near_peak``.
   * - G3
     - The window at 4.5 GHz kept 0.07 dB over 30 seeds.
     - serious
     - The centre is 13.0 dB at tt, and the window reads 11.76 to 14.26 dB over 50 samples. Over
       30 seeds (``make window-30``) slow_hot reads 11.59 dB least (mean 11.83, sigma 0.08) and
       fast_cold 14.31 dB greatest (mean 14.19, sigma 0.08), so the low edge still keeps only
       0.09 dB. The spread comes from Rf's rppd corner, which more rsil does not take out, so the
       12 to 14 dB margin row stays open with three attempts.
     - ``s21_4g5_trimmed``; ``s21_4g5_margin``; ``make window-30``.
   * - G4
     - The gain did not roll off above the band (noise excess 6.5 dB).
     - serious in use
     - Not fixed. A roll-off ladder into the detector met the row on the application's
       fixture, but the specification has the collector drive the port through its DC block
       alone, so the ladder is out (L1). The excess is 6.27 to 6.51 dB, and the row is open.
     - ``noise_excess_wide`` at five corners.
   * - G5
     - At ff MOS, low rppd and best-case HBT at 85 C and 1.32 V a sample trimmed to code 1.
     - serious
     - The corner is ``fast_lowres_hot`` of the project's configuration, with the trim rows at 10
       samples. R1 was re-centred (60.1 by 0.965 um), so the typical part trims to code 14 and
       both crossings keep two codes at each end.
     - ``trim_code_margin`` at both crossings.
   * - G6
     - DAC steps at the top codes at slow high-rppd shrank below 0.84 of nominal, and half the
       core outline was empty.
     - minor
     - The outline is 158,517 um2 (from 244,956 um2). The step check is not rerun for the second
       generation yet.
     - core area in the README; ``make code-sweep``.
   * - G7
     - S21 had a plateau near 1 GHz from the supply bond.
     - minor
     - ``make bond-sweep`` runs 0.5 to 2 nH at tt and fast_cold. The plateau is there from 1 nH
       up and gone at 0.5 and 0.75 nH, and S11 in band moves by 0.9 dB over the sweep at tt
       (-12.53 to -13.40 dB). L2's local return is not changed, so the plateau stays explained
       rather than removed.
     - ``make bond-sweep``.
   * - G8
     - The mirror error compared medians of different samples in the two views.
     - minor
     - ``make mirror-error`` prints the nominal error at the trimmed code per view and its drift
       at -20 and 85 C.
     - ``make mirror-error``.
   * - G9
     - ``make operating-point`` stopped at slow_hot.
     - minor
     - It runs at tt, slow_hot and slow_cold at each corner's trimmed code and prints VCB and a
       small-signal estimate of the input level at which the collector-base junction reaches
       zero bias (-23.2 dBm at slow_hot).
     - ``make operating-point``.
   * - G10
     - The start-up kick drove a lone node in each view.
     - minor
     - lna_iref brings its PMOS gate line out as GP, and lna_core names it IREF_GATE, so both
       views have the net. The deck fails if the kicked net never rises.
     - ``startup`` at five corners.
   * - H1
     - The shared DAC needs 27 of the 27 codes that leave two at each end.
     - serious
     - Re-centred for nine units, with both crossings as corners. The range is still tight
       (codes 2 to 28 at the crossings) and has no room yet for the upper-band variant.
     - ``trim_code_margin``.
   * - H2
     - Larger units break the peak-fT density.
     - serious
     - The fT bench measures one unit at tt (peak 347 GHz at 2.67 mA, 85% at 0.89 mA). Nine units
       run 1.0 mA each, fT 0.874 of the peak.
     - ``ft_near_peak``; ``make ft``.
   * - H3
     - lna_bias froze N Rs and N Rb at eight.
     - serious
     - Rse and the Rb string follow the gain stage (nine of each), and a test compares them in
       the netlists.
     - ``tests/test_schematics.py``.
   * - H4
     - The per-run budgets did not bound CI.
     - moderate
     - The README gives the wall time and core-minutes of the last whole run. The per-run
       budgets are not yet set from measured times.
     - README.

Findings on the second generation, and on the third revision
-------------------------------------------------------------

The second generation as landed was read and simulated on copies of its netlists and benches,
one bench a run (J1 to J8). The plan as revised after them, with the application's fixture, a
standby mode and the views, was then read once more with nothing simulated (K1 to K4; K1 and K2
belong to the standby mode, which is not built yet). Figures in the fourth column are from the
extracted core after the tester trim, in the runs named in the last column; the whole runs are ``signoff run`` of ``signoff/lna.toml`` and ``signoff/lna_project.toml`` on
this design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 34 18

   * - #
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Test or run
   * - J1
     - The fixture returned the 50 ohm output port and the noise bench's load through the ground
       model, though the detector is on the same chip. Margins and the wide-band K were measured
       on that fixture.
     - serious
     - ``benches/fixture.inc`` holds the supply, the ground model, the detector and four
       terminations (S-parameter ports, both ends terminated, driven from a source node, and both
       ports on the board for a test chip), chosen by a ``termination`` parameter. The output
       port, its load and the detector return on the chip's VSS, and only the source crosses the
       ground model. Every bench takes it. On this fixture the stabiliser was sized again
       (attempts in ``doc/attempts/application_fixture.rst``). K to 100 GHz over the ground and
       inductor-capacitance sweep is 1.086 least (fast_cold). With both ports on the board, K
       falls to 0.62 at 0.01 nH of common ground, so the datasheet asks a test fixture for none.
       The output noise to 20 GHz is 6.27 to 6.51 dB over its in-band part, so that row is open.
     - ``rollett_k_wide``, ``rollett_k_wide_margin``, ``noise_excess_wide``; ``make
       package-sweep``.
   * - J2
     - The attempts on the gain window aimed at the resistor corner, while the HBT corner sets
       the spread.
     - serious
     - ``make sensitivity`` moves one corner parameter at a time at tt. The HBT corner moves S21
       at 4.5 GHz by -0.63/+0.63 dB, and its re factor alone by -0.55/+0.58 dB; junction
       capacitances, base resistance and transit time move it by 0.04 dB or less. So the HBT
       term acts through re, not through the device's speed. The nine units' re adds to about
       3.2 ohm of the 9 ohm emitter side whatever the split, since the emitter count is held by
       9 mA and the fT density. Three attempts aimed at it (more rsil, and a tapped output that
       raises the loop gain) left the spread at 1.98 to 2.29 dB. The 12 to 14 dB row stays
       open; a tighter window needs more loop gain (a cascode or a second stage).
     - ``make sensitivity``; ``s21_4g5_margin``; ``make window-30``.
   * - J3
     - The datasheet and documents described the first generation.
     - serious
     - The datasheet's generator takes the stage from the netlists, the grounds from the fixture
       and the package sweep, the sensitivity table and the crossing rows. ``make datasheet``
       wrote ``doc/datasheet.rst`` and the README's tables from the whole runs and the recorded
       runs of the present design. The stale comments (1/gm
       at 27 C, Cst, Cbx across nine Rb, "eight Q1") are mended, the first table of
       ``doc/extracted.rst`` is named as the first generation's, and the attempt files give
       their figures with their fixture.
     - ``make datasheet``.
   * - J4
     - The extraction held 19 nets that reach no device.
     - moderate
     - Each is the body of one of the 19 poly resistors, which Magic extracts as a net of its
       own, so no metal was floating. ``make layout-extract`` now fails on a net that reaches no
       device unless it lies on a resistor's PolyRes, and the fault ``floating_metal`` of
       ``signoff/lna_core.toml`` plants a piece of Metal2 that it must catch.
     - ``make layout-extract``; ``floating_metal``.
   * - J5
     - The fT bench swept a unit at VCE 1.1 V, not at Q1's own.
     - minor
     - The ft bench runs the tester trim, reads Q1's VCE in the fixture (1.09 V at tt) and
       sweeps one unit there. fT at the trimmed current is 0.876 of the peak.
     - ``ft_near_peak``.
   * - J6
     - The DAC's units had little headroom where parts trim highest, so the core carried a 3%
       supply error that the tester cannot see.
     - moderate
     - Not fixed. The trim range was widened for J8 (24 fixed units, about 2.5% a code), which
       took headroom from the units. ``make code-sweep`` prints each code's unit VSD against its
       saturation voltage: at slow_hot (1.08 V, 85 C) the margin is -6.1 mV at code 18, the
       highest that a part there trims to, and -42.3 mV at code 29; the core falls 4.50% from
       1.32 to 1.08 V at the trimmed code there, which the 1.2 V tester cannot see. The units
       need a lower saturation voltage (longer, weaker-inversion units) or less drop below X,
       chosen together with the range.
     - ``make code-sweep``.
   * - J7
     - The startup check passed with a dead reference.
     - moderate
     - The forced run must end above a quarter of the typical part's core current at the reset
       code (2.32 mA, from the trim constants); the lowest part found there is 6.10 mA, and a
       dead reference leaves 4.5 uA. ``tests/faults/reference_dead.patch`` leaves R1 off VDD and
       removes the start-up pull-down MS3, in the schematic and the layout. On a copy with it,
       ``signoff sim signoff/lna.toml startup --corner tt --samples 0`` read the row not
       measured (forced start at 0.00452 mA, below the floor); unpatched, the row was met at tt
       (0.0045 us) and fast_cold (0.098 us). It is not a signoff fault, to keep CI's time.
     - ``startup`` at five corners; that recorded run.
   * - J8
     - A new mismatch draw left a part that could not be trimmed.
     - serious
     - ``make mismatch-share`` switches the mismatch on one device group at a time: QR's area draw
       gives 82 to 84% of the reading's variance at both crossings, the Q1 array 11% and the
       reference's NMOS mirrors 5 to 6%. The replica could not take a second unit within the
       supply row, and a lower Rb raised its sensitivity, so what the trim must cover was not
       shrunk. The range was widened with a coarser step instead: 24 fixed DAC units of 504/1 um
       (about 2.5% a code), R1 1.02 um wide and MN3 of eleven 10 um fingers, with the trim
       constants made again. ``make trim-yield`` on the present design, 200 fixed-seed samples at
       each crossing: no part rejected and none outside codes 2 to 29 (codes 13 to 26 at
       slow_highres_hot, 4 to 15 at fast_lowres_hot), where the stage before the wider range
       read 4 rejected and 10 outside. After trim, 6 of 400 parts are beyond one step of 9.0 mA
       (-1.05 to +1.18 steps, all at fast_lowres_hot), while ``core_after_trim`` reads -0.80 to
       +0.81 steps over its 50 samples and is met.
     - ``make trim-yield``; ``trim_code_margin`` and ``core_after_trim`` at both crossings.
   * - K3
     - The wide-band row swept only the source's ground, so a lighter stabiliser could lower the
       common ground that a test fixture may have without a row noticing.
     - serious
     - The wide bench adds, at every code and inductor capacitance, a case with both ports on the
       board at the common ground that the datasheet allows a test fixture (0 nH, from ``make
       package-sweep``). A three-port view for a user's package is not built yet.
     - ``rollett_k_wide``.
   * - K4
     - The output return was written as ``rfout 0`` in 13 lines across 11 files.
     - moderate
     - The ports, terminations and detector live in the fixture file only, and a test reads every
       deck and every string of the bench scripts for an element that ties RFOUT to the board or
       writes its own supply, ground, port, source or load.
     - ``tests/test_fixture.py``.
   * - L1
     - The collector reached RFOUT through a roll-off ladder, and Rf was 339 ohm.
     - moderate
     - The ladder is out, Cout drives RFOUT, Rf is 274 ohm, and L2 is 4 nH for the band edge.
     - ``tests/test_output_block.py``.
