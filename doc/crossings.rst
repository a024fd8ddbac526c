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
benches/crossings.toml rf --corner fast_lowres_cold --samples 10``) the codes ran from 8 to 14,
inside the two codes that the row keeps at each end.

Trim under mismatch
-------------------

A part is trimmed from one supply reading at the reset code, so codes 2 to 29 must cover the
process spread of the reading and its mismatch together. ``make trim-yield`` runs the production
procedure on 200 fixed-seed samples at each trim crossing (``signoff sim benches/trim_yield.toml
trim``, extracted core) and writes ``build/trim_yield/table.md``. A rejected reading is counted
with the code it would have needed.

What spreads the reading
~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch-share`` takes the reset-code reading on copies of the extracted cells with one
device group's mismatch draws alone (the kit's ``mm_ok=0`` on every other device), 40 samples a
group and crossing. A device with ``mm_ok=0`` takes no draw and moves the draws of the devices
after it, so each group is run alone rather than left out of the whole. With 40 samples a sigma is
known to about 11%, and the root sum square of the groups (5.34 and 5.79%) sits within that of the
200-sample sigmas below (5.92 and 6.43%). The figures are from the design before the change below.
On this design the same run gives QR 82.5 and 84.0% of the variance, Q1 11.3 and 11.1%, the
mirrors 5.7 and 4.4% and the DAC 0.1%.

.. list-table::
   :header-rows: 1

   * - Group
     - slow_highres_hot, sigma
     - share
     - fast_lowres_hot, sigma
     - share
   * - QR, the replica
     - 4.84%
     - 82.1%
     - 5.30%
     - 83.7%
   * - Q1, nine units
     - 1.79%
     - 11.2%
     - 1.92%
     - 11.0%
   * - reference NMOS mirrors (MNA, MNB, MN3 and their cascodes)
     - 1.30%
     - 6.0%
     - 1.25%
     - 4.7%
   * - DAC units and diode
     - 0.26%
     - 0.2%
     - 0.26%
     - 0.2%
   * - reference resistor R1
     - 0.24%
     - 0.2%
     - 0.24%
     - 0.2%
   * - reference pair MPA, MPB
     - 0.21%
     - 0.2%
     - 0.21%
     - 0.1%
   * - Rb, the replica's Rb string and Rse
     - 0.18%
     - 0.1%
     - 0.14%
     - 0.1%
   * - every other device
     - 0.03%
     - 0.0%
     - 0.04%
     - 0.0%

The kit draws one 10% emitter area for every npn13G2 instance. On QR it moves the base-emitter
voltage and the drop on the internal emitter resistance (28.5 ohm at 1 mA) together, about 5.5 mV
sigma, and the reading follows at 0.88% a millivolt (a source in series with QR's base on a
what-if copy of the extracted core before the change, tt, nominal, run by hand). That slope is set by the core's own
degeneration, Rs with its straps and Rb through the base current. Neither term gives way to a size:

- Rb at half its length raised the slope to 0.98% a millivolt and took 0.14 to 0.15 dB off S21 at
  4.5 GHz at tt and slow_hot (same what-if copy), which the window's low edge does not have.
- A larger Rb takes its extra drop out of the DAC's headroom at 85 C and 1.08 V, which is already
  short (below), and Rs belongs to the gain stage.
- A second replica unit at the core's density would double the replica current, which the 12.5
  mA supply row does not leave at slow_hot.

The process part of the reading comes from the reference's rppd resistor. ``python3 -m
lna.mismatch_share --process``, the last step of ``make mismatch-share``, runs the nominal reading
with one corner library changed at a time (tester condition, extracted core, this design):

.. list-table::
   :header-rows: 1

   * - Models
     - Reading (mA)
     - Over typical
   * - typical
     - 10.356
     - 1
   * - rppd low (res bcs)
     - 11.573
     - 1.118
   * - rppd high (res wcs)
     - 9.369
     - 0.905
   * - MOS ss, ff
     - 10.294, 10.418
     - 0.994, 1.006
   * - HBT wcs, bcs
     - 10.161, 10.511
     - 0.981, 1.015
   * - slow_highres_hot
     - 9.140
     - 0.883
   * - fast_lowres_hot
     - 11.819
     - 1.141

The reading goes as R1 to the power -1.05, as a weak-inversion beta multiplier's current does at
best, and every resistor of the kit moves the same way at a corner, so no mix of them takes the
rppd corner out.

Range
~~~~~

The range was widened instead, with a coarser step. The DAC has 24 fixed units of 504u/1u in place
of 42 of 360u/1u, so each unit keeps its inversion level, and MN3 of the reference (eleven fingers
of MNB's 10 um) gives the DAC diode 52 uA. R1 keeps its 60.1 um length and is 1.02 um wide, which
puts the typical part at code 15. Codes 2 to 29 now span 2.0 to 1 in core current (1.59 to 1
before), and a code moves the core by about 2.5% (1.7% before).

.. list-table::
   :header-rows: 1

   * - Crossing, 200 samples
     - Rejected
     - Trimmed outside 2 to 29
     - Codes
     - Reading (mA), sigma
     - After trim (steps)
     - Beyond one step
   * - slow_highres_hot, 42 fixed units
     - 2
     - 2
     - 10 to 31
     - 7.912 to 11.144, 5.92%
     - -1.15 to +1.09
     - 5
   * - fast_lowres_hot, 42 fixed units
     - 2
     - 8
     - 0 to 15
     - 10.166 to 14.627, 6.43%
     - -1.21 to +1.74
     - 16
   * - slow_highres_hot, 24 fixed units
     - 0
     - 0
     - 13 to 26
     - 8.065 to 10.851, 5.77%
     - -0.93 to +0.90
     - 0
   * - fast_lowres_hot, 24 fixed units
     - 0
     - 0
     - 4 to 15
     - 10.340 to 14.233, 6.28%
     - -1.05 to +1.18
     - 6

Both runs are ``make trim-yield`` on the extracted core, the first on the design before the change
and the second on the present design with its trim constants. The rejected parts needed codes
-2.72 and 32.13 at worst. The after-trim error is beyond one step in 6 of 400 parts, all at
fast_lowres_hot, while the row ``core_after_trim`` (10 samples at each of its five corners) reads
-0.80 to +0.81 steps and is met. Beyond the rounding it follows
the reading almost exactly within a crossing (correlation 0.97), 0.05 of a step for each 1% that
the reading is off its crossing's nominal part, so a part 15% off carries 0.75 of a step before it
is rounded. The procedure takes a high reading for a high reference current, while a core high
against its replica raises the reading by only the core's 89% share of it.

The coarser step moves S21 at 4.5 GHz by 0.049 dB a code at tt and 0.044 dB at slow_hot (the
trimmed code against the reset code in ``signoff sim signoff/lna.toml rf --corner tt,slow_hot``,
extracted core), about 0.035 dB before, so rounding the trim is worth at most 0.025 dB. The rf
rows at tt and slow_hot read as before within 0.03 dB and 0.003 of K.

DAC headroom
~~~~~~~~~~~~

``make code-sweep`` prints each code's unit VSD against the fixed units' saturation voltage (the
model's vdss) at the corner's own supply and temperature, with the fixed units' current against
the diode's, on the extracted core. At 1.08 V and 85 C the units do not keep a margin at every code
that a part trims to:

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal part
     - Margin there
     - Margin runs out at
     - Highest code over 200 samples
     - Margin at a high code, unit against diode
   * - slow_highres_hot
     - code 20
     - 9.5 mV
     - code 23
     - 26
     - -11.3 mV, -4.8% at code 26
   * - slow_hot
     - code 12
     - 17.9 mV
     - code 17
     - not run
     - -6.1 mV, -4.7% at code 18, the code of a reading 0.85 of nominal

From 1.32 to 1.08 V at the trimmed code and 85 C the core current falls 4.44% at
slow_highres_hot and 4.50% at slow_hot (5.08% at tt and 27 C). At slow_highres_hot the DAC's diode
current falls 0.64%, the fixed units lose 3.2% more against it, and the core 0.77% against its
replica (a what-if run of the same netlist by hand). Most of the units' loss is their output
conductance at L = 1 um rather than the saturation knee: with half of Rb, a what-if copy of the
extracted core before the change kept 33 mV over the saturation voltage at code 22 and its fixed
units still carried 2.2% less than the diode. The headroom is VDD less QR's VBE, Rse's drop and the
base string's drop (about 53 mV at slow_highres_hot), and none of these takes a size: the string
follows Rb, and Rb is held by the S21 window. The margin that the design review asks for is
therefore not met.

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
