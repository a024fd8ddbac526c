kobuwb-lna-trim
===============

.. This file is written by ``make datasheet`` (``python3 -m lna.datasheet``) from
   doc/datasheet.rst.in and the runs that each table names. Edit the template, not this file.

kobuwb-lna-trim is a 3.1 to 6 GHz low-noise amplifier in IHP SG13G2 for the receiver of an
impulse-radio UWB transceiver. It drives the pulse detector (150 fF) directly and runs from
1.08 to 1.32 V over -20 to 85 C.

Design
------

The gain stage is one common-emitter npn13G2 stage, drawn as eight unit devices, with
shunt-series feedback. Rf (rppd) and the series inductor Lf set the input match and the gain,
Rs sits in the emitter, and L2 loads the collector, which drives the 50 ohm output through a
MIM DC block. Rst with Cst at the input holds the stage stable at every code.

The base voltage comes from a diode-connected replica (one npn13G2 unit) through Rb. A PTAT
beta-multiplier reference feeds a 5-bit binary PMOS current DAC with fixed units, and the DAC
feeds the replica, so the code sets the core current and with it the gain's roll-off at the top
of the band. The code is loaded through a serial register (lna_trim) and resets to 16.

A part is trimmed once on the tester. The supply current is read at the reset code at 27 C and
1.2 V, and the production procedure picks the code that brings the core to its target. The
part then keeps that code over supply and temperature, where the PTAT reference moves the
current.

::

                 VDD ──┬── lna_decap (Cbyp, damped bulk decap)
                       └── L2 (lna_ind, off core) ──────────────────────┐ COLL
 RFIN ── Cin ──┬── BASE ── Q1 8 x npn13G2 Nx=1 ── COLL ── lna_out (Cout) ┴── RFOUT
               │           E ── Rs ── VSS                │    └── Rsnub ── Csnub ── VSS
               ├── Rst ── Cst ── VSS                     │
               ├── Rf ── LF_B ── Lf (off core) ── LF_A ── Cf ──┘
               │            └─────── Rlf ──────────┘
               └── Rb ── X ── Cdec ── VSS
                         X = QR npn13G2 Nx=1 as a diode
 lna_iref (PTAT) ── lna_dac (fixed + code units) ── X        TRIM4..TRIM0 ── lna_trim ── SCK, SDI, LE, RST_N

The core (gain stage, replica, DAC, reference, output block and decap) is drawn as one layout.
L2 and Lf stay outside it as lumped inductors with a Q of 10 at 4.5 GHz.

.. image:: lna_core_layout.png
   :width: 480

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, 50 ohm, AC coupled on chip
   * - RFOUT
     - output
     - RF output to the detector, AC coupled on chip
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, shared by the amplifier and the trim register
   * - RST_N
     - input
     - asynchronous reset, active low, loads code 16
   * - SCK
     - input
     - serial clock, idle low
   * - SDI
     - input
     - serial data, MSB first, sampled on the rising edge of SCK
   * - LE
     - input
     - load enable, the holding register loads on its rising edge

Electrical characteristics
--------------------------

Every figure is after trim unless the row says otherwise. The extracted columns are from one
whole ``signoff run signoff/lna.toml`` (the drawn core as extracted, with its emitter straps,
the inductors as lumped models). The schematic columns are from ``make schematic-run`` (the
xschem leaves with their estimated wire and plate loads). In both, the pulse and startup rows run on
kobuwb_lna, whose trim register is its Yosys mapping onto the kit's standard cells (``make gates``)
simulated on the cells' transistors without layout. Least and greatest are over the five
corners, and over 10 fixed-seed mismatch samples at each where the row takes samples. Typical is
the tt figure, or the median of its samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 12 10 8 8 8

   * - Row
     - Limit
     - Extracted: least
     - typical (tt)
     - greatest
     - worst at
     - status
     - Schematic: least
     - typical (tt)
     - greatest
   * - S21, least from 3.1 to 6 GHz, after trim (``s21_band``)
     - >= 10 dB
     - 11.23
     - 12.39
     - 13.58
     - slow_hot
     - met
     - 11.39
     - 12.53
     - 13.71
   * - S11, greatest from 3.1 to 6 GHz, after trim (``s11_band``)
     - <= -6 dB
     - -11.99
     - -11.73
     - -11.43
     - fast_hot
     - met
     - -12.57
     - -12.26
     - -11.90
   * - Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``rollett_k``)
     - >= 1
     - 1.116
     - 1.145
     - 1.188
     - fast_cold
     - met
     - 1.109
     - 1.138
     - 1.179
   * - Rollett |delta|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``rollett_delta``)
     - <= 1
     - 0.944
     - 0.956
     - 0.966
     - fast_cold
     - met
     - 0.944
     - 0.956
     - 0.966
   * - S21 at 4.5 GHz after trim, every corner under mismatch (``s21_4g5_trimmed``)
     - >= 11.5, <= 14.5 dB
     - 11.73
     - 13.01
     - 14.35
     - fast_cold sample 7
     - met
     - 11.78
     - 13.09
     - 14.39
   * - S21 at 4.5 GHz at the mid code, before trim: the spread that trim removes (``s21_4g5_untrimmed``)
     - >= 11.5, <= 14.5 dB (stretch)
     - 11.79
     - 13.25
     - 14.43
     - fast_cold sample 7
     - met (stretch)
     - 12.06
     - 13.23
     - 14.45
   * - Core current over replica current, error against the drawn ratio (``mirror_ratio``)
     - none (stretch)
     - -15.96
     - 4.11
     - 12.97
     - fast_cold sample 8
     - printed
     - -6.74
     - 0.05
     - 11.12
   * - Supply current after trim, from a settled transient (``supply_current``)
     - <= 12.5 mA
     - 10.11
     - 10.11
     - 10.11
     - tt
     - met
     - 10.14
     - 10.14
     - 10.14
   * - Noise figure from .noise, greatest from 3.1 to 6 GHz, after trim, source at 290 K (``noise_figure``)
     - <= 5 dB
     - 2.86
     - 3.80
     - 4.93
     - slow_hot
     - met
     - 2.77
     - 3.69
     - 4.82
   * - Noise figure from .noise at 3.1 GHz, after trim, source at 290 K (``noise_figure_3g1``)
     - <= 4 dB (stretch)
     - 2.60
     - 3.47
     - 4.55
     - slow_hot
     - missed, 1 of 5 outside (stretch)
     - 2.54
     - 3.41
     - 4.48
   * - Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code (``pulse_gain_typical``)
     - >= 10 dB
     - 13.09
     - 13.09
     - 13.09
     - tt
     - met
     - 13.25
     - 13.25
     - 13.25
   * - Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code (``pulse_gain``)
     - >= 10 dB
     - 12.02
     - 13.09
     - 14.14
     - slow_hot
     - met
     - 12.19
     - 13.25
     - 14.29
   * - Core current within 5% of final after the end of a supply ramp from 0 V, the slower of 10 us and 1 ms ramps (``startup``)
     - <= 5 us
     - 0.000
     - 0.000
     - 0.052
     - fast_cold
     - met
     - 0.000
     - 0.008
     - 0.096
   * - Verilog-A model against transistors, |S21| difference at 4.5 GHz, worst of codes 0, 16, 31 and the trimmed code (``model_agreement``)
     - <= 0.5 dB
     - 0.04
     - 0.08
     - 0.10
     - fast_hot
     - met
     - not in that run
     - 
     - 
   * - Input third-order intercept at 4.5 GHz, from the model (``iip3``)
     - >= -10 dBm (stretch)
     - 0.30
     - 2.19
     - 4.09
     - fast_cold
     - met (stretch)
     - not in that run
     - 
     - 
   * - Failed checks of the self-checking trim register bench in Icarus (``logic_bench``)
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - met
     - not in that run
     - 
     - 
   * - Outputs unknown after reset in Icarus (``logic_reset``)
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - met
     - not in that run
     - 
     - 
   * - Routing and DRC violations of the trim register after the stock OpenROAD flow (``flow_route``)
     - <= 0
     - 0
     - 0
     - 0
     - tt
     - met
     - not in that run
     - 
     - 
   * - Worst setup slack at the slow and fast corners with a 5% derate (``flow_setup``)
     - >= 0 ns
     - 9.97
     - 9.97
     - 9.97
     - tt
     - met
     - not in that run
     - 
     - 
   * - Worst hold slack at the slow and fast corners with a 5% derate (``flow_hold``)
     - >= 0 ns
     - 0.13
     - 0.13
     - 0.13
     - tt
     - met
     - not in that run
     - 
     - 

The corners pair slow MOS with worst-case HBT and MIM and low rppd, and fast MOS with best-case
HBT and MIM and high rppd. Slow runs at 1.08 V and fast at 1.32 V, each at -20 and 85 C. The
source is 50 ohm, and RFOUT is loaded with 50 ohm and 150 fF. Noise figures are from ``.noise``
with the source at 290 K and the output termination's noise left out.

The project's own rows, from one whole ``signoff run signoff/lna_project.toml``, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 36 12 8 8 8 14 10

   * - Row
     - Limit
     - Least
     - Typical (tt)
     - Greatest
     - Worst at
     - Status
   * - Code picked by the production procedure, two codes left at each end of 0..31 (``trim_code_margin``)
     - >= 2, <= 29
     - 4
     - 10
     - 28
     - slow_highres_hot sample 1
     - met
   * - Core current at 27 C and 1.2 V at the trimmed code, off 9.0 mA in steps of the code (``core_after_trim``)
     - >= -1, <= 1
     - -1.728
     - 0.235
     - 0.979
     - fast_hot sample 10
     - missed, 3 of 40 outside
   * - Rollett K, least from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, inductor capacitance x0.5, 1, 2 (``rollett_k_wide``)
     - >= 1
     - 1.113
     - 1.143
     - 1.197
     - fast_cold
     - met
   * - Rollett |delta|, greatest from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, inductor capacitance x0.5, 1, 2 (``rollett_delta_wide``)
     - <= 1
     - 0.941
     - 0.956
     - 0.966
     - fast_cold
     - met
   * - S21, least from 3.1 to 6 GHz, after trim (``crossing_s21_band``)
     - >= 10 dB
     - 11.84
     - 
     - 11.84
     - slow_highres_hot
     - met
   * - S11, greatest from 3.1 to 6 GHz, after trim (``crossing_s11_band``)
     - <= -6 dB
     - -11.08
     - 
     - -11.08
     - slow_highres_hot
     - met
   * - Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_k``)
     - >= 1
     - 1.198
     - 
     - 1.198
     - slow_highres_hot
     - met
   * - Rollett |delta|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_delta``)
     - <= 1
     - 0.941
     - 
     - 0.941
     - slow_highres_hot
     - met
   * - S21 at 4.5 GHz after trim, under mismatch (``crossing_s21_4g5_trimmed``)
     - >= 11.5, <= 14.5 dB
     - 12.21
     - 
     - 12.44
     - slow_highres_hot sample 7
     - met
   * - Replica current with codes 1, 2, 4, 8 and 16 loaded through the trim register against lna_rf at the same code, worst difference (``trim_load_match``)
     - <= 0.5 %
     - 0.00
     - 0.00
     - 0.00
     - slow_cold
     - met

.. image:: datasheet_curves.png
   :width: 520

S21, S11 and NF against frequency at the trimmed code at the five corners, from the rf and noise
benches of the same whole run of ``signoff/lna.toml``, extracted core. The band is shaded.

Noise contributions
-------------------

Shares of the amplifier's own output noise at the band edges, at tt and at slow_hot (the
corner of the greatest NF), from the per-device ``.noise`` output of the noise bench in the
whole run of ``signoff/lna.toml``, extracted core, at the trimmed code. The source is held at
290 K and the output termination is left out. Extracted devices are named after the schematic
device that their nets show.

.. list-table::
   :header-rows: 1

   * - Device
     - tt, 3.1 GHz
     - tt, 6.0 GHz
     - slow_hot, 3.1 GHz
     - slow_hot, 6.0 GHz
   * - Q1, eight units
     - 65.5%
     - 65.6%
     - 68.9%
     - 69.2%
   * - Rf
     - 19.9%
     - 13.8%
     - 17.8%
     - 12.2%
   * - Rb
     - 4.0%
     - 3.4%
     - 3.5%
     - 3.0%
   * - Rst
     - 3.9%
     - 10.0%
     - 3.4%
     - 8.7%
   * - Rs
     - 3.7%
     - 3.6%
     - 3.4%
     - 3.5%
   * - Rlf
     - 0.9%
     - 2.2%
     - 0.9%
     - 2.2%
   * - emitter straps and returns
     - 0.6%
     - 0.6%
     - 0.6%
     - 0.6%
   * - L2 loss
     - 0.6%
     - 0.2%
     - 0.6%
     - 0.2%
   * - Lf loss
     - 0.5%
     - 0.3%
     - 0.5%
     - 0.3%
   * - all others
     - 0.3%
     - 0.2%
     - 0.3%
     - 0.2%

Trim
----

The tester powers the part at 1.2 V and 27 C with RST_N held low through the ramp, releases
RST_N, and reads the DC supply current with RFIN terminated and no signal. The reading, in mA,
goes to the production procedure::

    python3 -m lna.trim READING [READING ...]

It prints the code, or fails on a reading that is not a finite positive number or whose code
would fall outside 0 to 31. Several readings of one part are averaged, and give the same code in
any order. The code is then loaded through SCK, SDI and LE (see the serial interface), and the
part keeps it from then on. A part that was reset must be loaded again.

The procedure's constants come from ``make trim-constants`` (typical corner, extracted core):

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - Supply current at the reset code, typical part
     - 11.022 mA
   * - Core current at the reset code, typical part
     - 9.751 mA
   * - Target core current
     - 9.00 mA
   * - Fixed DAC units, measured from codes 0 and 31
     - 44.03
   * - Reset code
     - 16
   * - Typical part's code
     - 11

Core and supply current against the code at tt, 27 C and 1.2 V, from ``make code-sweep``
(settled transients, extracted core):

.. list-table::
   :header-rows: 1

   * - Code
     - Replica (mA)
     - Core (mA)
     - Supply (mA)
   * - 0
     - 0.872
     - 7.133
     - 8.071
   * - 4
     - 0.954
     - 7.793
     - 8.814
   * - 8
     - 1.036
     - 8.450
     - 9.554
   * - 12
     - 1.117
     - 9.102
     - 10.290
   * - 16
     - 1.199
     - 9.751
     - 11.022
   * - 20
     - 1.280
     - 10.397
     - 11.751
   * - 24
     - 1.361
     - 11.039
     - 12.476
   * - 28
     - 1.442
     - 11.678
     - 13.197
   * - 31
     - 1.502
     - 12.155
     - 13.737

.. image:: datasheet_code_sweep.png
   :width: 480

Serial interface
----------------

The trim register (lna_trim) is a 5-bit shift register followed by a 5-bit holding register on
the kit's standard cells. SDI is sampled on the rising edge of SCK, MSB first. The holding
register drives TRIM4..TRIM0 and loads on the rising edge of LE, which the host raises with SCK
idle low. LE may be pulsed once SCK has stopped, or raised with no further SCK edge and left
high until the next load. RST_N low sets both registers to 10000 (code 16) at once.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Reset
   * - shift
     - 5, SDI enters at bit 0 and bit 4 is shifted in first
     - SCK rising
     - 10000
   * - holding (TRIM4..TRIM0)
     - 5
     - LE rising
     - 10000

The host must keep these spacings. The flow times them at the kit's slow and fast corners with a
5% derate, and the Icarus testbench runs every load at these limits.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least (ns)
     - Checked by
   * - SCK period
     - 100
     - flow (slow and fast, 5% derate) and testbench
   * - SCK high
     - 40
     - flow (slow and fast, 5% derate) and testbench
   * - SCK low
     - 60
     - flow (slow and fast, 5% derate) and testbench
   * - SDI setup before SCK rising
     - 10
     - flow (slow and fast, 5% derate) and testbench
   * - SDI hold after SCK rising
     - 10
     - flow (slow and fast, 5% derate) and testbench
   * - Last SCK rising to LE rising
     - 50
     - flow (slow and fast, 5% derate) and testbench
   * - LE rising to next SCK rising
     - 50
     - flow (slow and fast, 5% derate) and testbench
   * - LE high
     - 40
     - flow (slow and fast, 5% derate) and testbench
   * - LE low
     - 40
     - testbench only
   * - RST_N low
     - 20
     - testbench only
   * - RST_N release to next SCK or LE rising (recovery)
     - 25
     - flow (slow and fast, 5% derate) and testbench
   * - Last SCK or LE rising to RST_N release (removal)
     - 10
     - flow (slow and fast, 5% derate) and testbench

Model
-----

``model/lna.va`` is a Verilog-A model of the trimmed amplifier between 50 ohm ports, compiled
with OpenVAF. An input resistance and a white input noise source feed a cubic stage
(y = a1 x - a3 x^3), a high-pass pole at fhp and a resonant low-pass at f0 with quality factor
q, all on internal nodes in continuous time, and a 50 ohm source drives the output. One card is
made for each code at each corner from the transistors there. Gain and band shape follow one
law in core current, fitted over codes other than 0, 16, 31 and the trimmed code at 2.5 to 9 GHz
with 4.0 to 5.0 GHz left out, and the core current of each code follows a quadratic law in the
code fitted over the same codes. The cubic term comes from a 4.5 GHz tone at two levels, and the
input noise from ``.noise`` over the band. The model holds from 2.5 to 9 GHz, at inputs about
10 dB or more below the intercept, and only at the corner its cards were made at.

The cards of the trimmed code at each corner, with the model's worst S21 error at 4.5 GHz over
codes 0, 16, 31 and the trimmed code, its IIP3 from a two-tone run of the model, and its NF, from
the model bench in the whole run of ``signoff/lna.toml`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - a1
     - a3 (1/V2)
     - fhp (GHz)
     - f0 (GHz)
     - Q
     - vnoise (nV/rtHz)
     - S21 error (dB)
     - IIP3 (dBm)
     - NF (dB)
   * - tt
     - 11
     - 11.409
     - 91.737
     - 2.659
     - 25.398
     - 0.355
     - 0.512
     - 0.077
     - 2.19
     - 3.63
   * - slow_hot
     - 7
     - 9.999
     - 51.962
     - 2.614
     - 21.847
     - 0.379
     - 0.628
     - 0.042
     - 4.09
     - 4.73
   * - slow_cold
     - 7
     - 10.057
     - 97.906
     - 2.566
     - 23.236
     - 0.375
     - 0.527
     - 0.049
     - 1.35
     - 3.78
   * - fast_hot
     - 16
     - 12.929
     - 79.355
     - 2.810
     - 29.056
     - 0.316
     - 0.505
     - 0.104
     - 3.36
     - 3.57
   * - fast_cold
     - 16
     - 13.165
     - 163.199
     - 2.745
     - 30.553
     - 0.323
     - 0.418
     - 0.103
     - 0.30
     - 2.73

Two tones at 4.45 and 4.55 GHz through the transistors at tt, against the model made there,
from ``make iip3-transistor`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
     - Model less transistors (dB)
   * - tt
     - 11
     - 2.33
     - 2.11
     - -0.22

Recorded runs
-------------

These runs are outside CI. Each was made once by the make target named, on the extracted core.

Crossings of the ranges, nominal parts, from ``make crossings`` (the part trimmed at the
tester condition with the crossing's process, then measured at the crossing):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - S21 min (dB)
     - S21 4.5 GHz (dB)
     - S11 max (dB)
     - K min to 100 GHz
     - NF max (dB)
     - Pulse gain (dB)
     - Start-up (us)
     - DAC VSD (mV)
   * - ss, res bcs, cap wcs, hbt wcs, -20 C, 1.32 V
     - 7
     - 11.49
     - 12.08
     - -12.04
     - 1.166
     - 3.94
     - 12.31
     - 0.00
     - 370
   * - ff, res wcs, cap bcs, hbt bcs, 85 C, 1.08 V
     - 16
     - 13.20
     - 13.78
     - -11.39
     - 1.126
     - 3.74
     - 13.73
     - 0.00
     - 212
   * - ff, res bcs, cap bcs, hbt bcs, -20 C, 1.32 V
     - 4
     - 12.85
     - 13.60
     - -11.52
     - 1.098
     - 2.96
     - 14.02
     - 0.01
     - 410
   * - ff, res bcs, cap bcs, hbt bcs, 85 C, 1.08 V
     - 4
     - 12.49
     - 13.21
     - -11.62
     - 1.111
     - 3.85
     - 13.65
     - 0.00
     - 217
   * - ss, res wcs, cap wcs, hbt wcs, 85 C, 1.08 V
     - 19
     - 11.84
     - 12.26
     - -11.08
     - 1.197
     - 4.80
     - 12.09
     - 0.00
     - 138
   * - ss, res wcs, cap wcs, hbt wcs, 85 C, 1.32 V
     - 19
     - 11.91
     - 12.34
     - -11.17
     - 1.195
     - 4.80
     - 12.17
     - 0.00
     - 371
   * - tt, res bcs, cap typ, hbt typ, 40 C, 1.15 V
     - 6
     - 12.02
     - 12.68
     - -11.92
     - 1.139
     - 3.97
     - 12.99
     - 0.00
     - 242

Code step and supply step on lna_rf, from ``make code-step`` and ``make supply-step``. The code
step is loaded while no signal is present, as codes are in use. During the supply step a small
4.5 GHz tone runs through the amplifier.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow_cold
   * - Code step 15 to 16, core dip
     - -69.2%
     - -80.9%
   * - Code step 15 to 16, settled within 1%
     - 0.71 us
     - 0.76 us
   * - Supply step 1.08 to 1.32 V, core overshoot
     - 33.5%
     - 
   * - Supply step up, back within 5%
     - 0.47 us
     - 
   * - Supply step 1.32 to 1.08 V, core dip
     - -30.1%
     - 
   * - Supply step down, back within 5%
     - 0.54 us
     - 
   * - Output tone change during the steps
     - -0.86 to +0.60 dB
     - 

A code load through SCK, SDI and LE on kobuwb_lna (codes 11 to 16) while a
-30 dBm tone at 4.5 GHz runs through it, from ``make le-load`` (extracted core,
gate-level trim register). Codes are loaded while the receiver is idle, and this shows what a
load does to a signal that is present. The gains are RFOUT over the source's open-circuit
voltage, which reads about 6 dB below S21:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Output gain before and after the load
     - 6.92 and 7.11 dB
   * - Largest dip of the tone
     - -3.64 dB
   * - Largest rise of the tone
     - +0.01 dB
   * - Back within 0.1 dB after LE
     - 0.49 us
   * - Change while the bits are shifted in
     - 0.021 dB

Open items
----------

Rows and parts still open, as ``signoff/pending`` lists them:

.. list-table::
   :header-rows: 1

   * - Item
     - Figure or reason
   * - ``lna_project:spec:core_after_trim``
     - -1.73 steps at slow_hot sample 1 (3 of 40 samples outside one step of 9.0 mA); one supply reading cannot tell the replica's mismatch from process, three attempts in doc/attempts/core_after_trim.rst
   * - ``noise_figure_3g1``
     - 4.55 dB at slow_hot against 4 dB (3.47 dB at tt), extracted core; three attempts in doc/attempts/noise_figure_3g1.rst, the third (Nx = 2 units) meets it but breaks s21_4g5_trimmed and wide-band K at fast_cold
