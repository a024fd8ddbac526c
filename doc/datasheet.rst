kobuwb-lna-trim
===============

.. This file is written by ``make datasheet`` (``python3 -m lna.datasheet``) from
   doc/datasheet.rst.in and the runs that each table names. Edit the template, not this file.

kobuwb-lna-trim is a 3.1 to 6 GHz low-noise amplifier in IHP SG13G2 for the receiver of an
impulse-radio UWB transceiver. It drives the pulse detector (150 fF) directly and runs from
1.08 to 1.32 V over -20 to 85 C.

Design
------

The gain stage is one common-emitter npn13G2 stage, drawn as 9 unit devices, with
shunt-series feedback. Rf (rppd) with the series inductor Lf sets the input match and the gain,
Rs (rsil) sits in the emitter with the drawn straps, and L2 loads the collector. Rlf across Lf
and the collector snubber damp the stage above the band, and Rst with Cst at the input holds it
stable at every code. The collector drives the 50 ohm port and the detector directly through the
DC block Cout, since the feedback sets S22.

The base voltage comes from a diode-connected replica (QR, one Q1 unit) through Rb. The replica's
emitter resistor is 9 Rs and its base reaches X through 9 Rb, so the emitter and base
drops of the core are copied and the core's beta drops out. A PTAT beta-multiplier reference
feeds a 5-bit binary PMOS current DAC with fixed units, and the DAC feeds the replica, so the
code sets the core current and with it the gain's roll-off at the top of the band. The code is
loaded through a serial register (lna_trim) and resets to 16.

A part is trimmed once on the tester. The supply current is read at the reset code at 27 C and
1.2 V, and the production procedure picks the code that brings the core to its target. The
part then keeps that code over supply and temperature, where the PTAT reference moves the
current.

::

                    VDD ──┬── lna_decap (Cbyp, damped bulk decap)
                          └── L2 (lna_ind, off core) ─────────────────┐
    RFIN ── Cin ──┬── BASE ── Q1 ── COLL ─────────────────────────┬───┴── Cout ── RFOUT ── detector
                  │           E                                   │
                  │           Rs                                  ├── Rsnub ── Csnub ── VSS
                  │           VSS                                 │
                  ├── Rst ── Cst ── VSS                           │
                  ├── Rf ── LF_B ── Lf (off core) ── LF_A ── Cf ──┘
                  │           └────── Rlf ─────────────┘
                  └── Rb ── X ── Cdec ── VSS
                            X = QR (one Q1 unit) as a diode, with its emitter resistor and base chain
    lna_iref (PTAT) ── lna_dac (fixed + code units) ── X        TRIM4..TRIM0 ── lna_trim ── SCK, SDI, LE, RST_N

The devices and their values below are read from the leaf netlists (``make netlist``) and from
``spice/lna_rf.spice``. Resistors and capacitors are given at the kit's typical values at 27 C,
worked from their drawn sizes.

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Drawn as
     - Leaf
     - Role
   * - Q1
     - 9 units
     - npn13G2, Nx = 1
     - lna_gain
     - gain stage
   * - QR
     - 1 unit
     - npn13G2, Nx = 1
     - lna_bias
     - replica, with 9 Rs and 9 Rb
   * - Rf
     - 274 ohm
     - rppd, 2 x 1.85 um
     - lna_gain
     - feedback resistor
   * - Rs
     - 2.00 ohm
     - rsil, 10 x 1.57 um
     - lna_gain
     - emitter resistor, before the straps
   * - Cin
     - 6.35 pF
     - cap_cmim, 65 x 65 um
     - lna_gain
     - input DC block
   * - Rst
     - 100 ohm
     - rppd, 2 x 0.5 um
     - lna_gain
     - input stabiliser
   * - Cst
     - 75 fF
     - cap_cmim, 7 x 7 um
     - lna_gain
     - input stabiliser
   * - Rlf
     - 138 ohm
     - rppd, 2 x 0.8 um
     - lna_gain
     - damping across Lf
   * - Cf
     - 2.41 pF
     - cap_cmim, 40 x 40 um
     - lna_gain
     - feedback DC block
   * - Rsnub
     - 50 ohm
     - rppd, 4 x 0.5 um
     - lna_gain
     - collector snubber
   * - Csnub
     - 75 fF
     - cap_cmim, 7 x 7 um
     - lna_gain
     - collector snubber
   * - Cout
     - 3.76 pF
     - cap_cmim, 50 x 50 um
     - lna_out
     - output DC block
   * - Rb
     - 1.10 kohm
     - rppd, 1 x 4 um
     - lna_bias
     - replica to the core's base
   * - Cdec
     - 5.41 pF
     - cap_cmim, 60 x 60 um
     - lna_bias
     - replica node decoupling
   * - L2
     - 4 nH
     - lna_ind, off the core
     - lna_rf
     - collector load
   * - Lf
     - 3 nH
     - lna_ind, off the core
     - lna_rf
     - series feedback

The core (gain stage, replica, DAC, reference, output block and decap) is drawn as one layout.
L2 and Lf (4 and 3 nH) stay outside it as lumped inductors with a Q of
10 at 4.5 GHz and their substrate capacitance.

.. image:: lna_core_layout.png
   :width: 480

Ground and supply
-----------------

The IP needs a ground of 0.1 nH or less between the chip's VSS and the board, and one
VDD pad through a bond wire of about 1 nH. Every bench runs on the application's
fixture (``benches/fixture.inc``). The 50 ohm source is referred to the board, and the output
port and the detector's 150 fF return on the chip's VSS, as the on-chip detector does. The
wide-band stability row sweeps the ground at 0, 0.1 and 0.2 nH. With bond wires of about 1 nH,
that ground takes many VSS pads bonded in parallel, or a grounded paddle with down-bonds.

A test chip with both ports on the board shares the ground between the source and the load.
A test fixture may have no common ground, so the ports' grounds must land on the chip. The allowance is the largest common ground at which K stays at or above
1.05 from 0.1 to 100 GHz at fast_cold, code 31, and
K falls under the margin from 0.01 nH (least K 0.623). From ``make package-sweep`` (extracted core, inductor capacitance at half, once
and twice its estimate):

.. list-table::
   :header-rows: 1

   * - Common ground (nH)
     - K, least
     - \|delta\|, greatest
   * - 0.00
     - 1.094
     - 0.954
   * - 0.01
     - 0.623
     - 0.954
   * - 0.02
     - 0.654
     - 0.954
   * - 0.03
     - 0.669
     - 0.954
   * - 0.04
     - 0.678
     - 0.954
   * - 0.05
     - 0.684
     - 0.967
   * - 0.06
     - 0.688
     - 0.985
   * - 0.07
     - 0.692
     - 0.999
   * - 0.08
     - 0.695
     - 1.010
   * - 0.09
     - 0.698
     - 1.018
   * - 0.10
     - 0.700
     - 1.025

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
     - 11.44
     - 12.55
     - 13.63
     - slow_hot
     - met
     - 11.56
     - 12.70
     - 13.76
   * - S11, greatest from 3.1 to 6 GHz, after trim (``s11_band``)
     - <= -6 dB
     - -15.35
     - -15.01
     - -14.59
     - fast_hot
     - met
     - -16.70
     - -16.27
     - -15.81
   * - Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``rollett_k``)
     - >= 1
     - 1.090
     - 1.113
     - 1.148
     - fast_cold
     - met
     - 1.086
     - 1.108
     - 1.142
   * - Rollett |delta|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``rollett_delta``)
     - <= 1
     - 0.926
     - 0.941
     - 0.953
     - fast_cold
     - met
     - 0.926
     - 0.941
     - 0.953
   * - S21 at 4.5 GHz after trim, every corner under mismatch (``s21_4g5_trimmed``)
     - >= 11.5, <= 14.5 dB
     - 11.80
     - 13.06
     - 14.25
     - fast_cold sample 7
     - met
     - 11.97
     - 13.17
     - 14.37
   * - S21 at 4.5 GHz at the mid code, before trim: the spread that trim removes (``s21_4g5_untrimmed``)
     - >= 11.5, <= 14.5 dB (stretch)
     - 11.88
     - 13.05
     - 14.22
     - fast_cold sample 1
     - met (stretch)
     - 12.14
     - 13.27
     - 14.56
   * - Core current over replica current, error against the drawn ratio (``mirror_ratio``)
     - none (stretch)
     - -11.38
     - 2.30
     - 12.44
     - fast_cold sample 8
     - printed
     - -4.23
     - 2.54
     - 25.96
   * - Supply current after trim, from a settled transient (``supply_current``)
     - <= 12.5 mA
     - 10.11
     - 10.11
     - 10.11
     - tt
     - met
     - 10.16
     - 10.16
     - 10.16
   * - Noise figure from .noise, greatest from 3.1 to 6 GHz, after trim, source at 290 K (``noise_figure``)
     - <= 5 dB
     - 2.44
     - 3.25
     - 4.27
     - slow_hot
     - met
     - 2.35
     - 3.15
     - 4.16
   * - Noise figure from .noise at 3.1 GHz, after trim, source at 290 K (``noise_figure_3g1``)
     - <= 4 dB (stretch)
     - 2.39
     - 3.19
     - 4.19
     - slow_hot
     - missed, 1 of 5 outside (stretch)
     - 2.34
     - 3.13
     - 4.13
   * - Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code (``pulse_gain_typical``)
     - >= 10 dB
     - 13.01
     - 13.01
     - 13.01
     - tt
     - met
     - 13.18
     - 13.18
     - 13.18
   * - Energy gain of a 3.1 to 6 GHz UWB pulse into the detector load, from power-up at the reset code (``pulse_gain``)
     - >= 10 dB
     - 12.01
     - 13.01
     - 13.97
     - slow_hot
     - met
     - 12.19
     - 13.18
     - 14.12
   * - Core current within 5% of final after the end of a supply ramp from 0 V, the slower of 10 us and 1 ms ramps (``startup``)
     - <= 5 us
     - 0.000
     - 0.000
     - 0.051
     - fast_cold
     - met
     - 0.000
     - 0.008
     - 0.093
   * - Verilog-A model against transistors, |S21| difference at 4.5 GHz, worst of codes 0, 16, 31 and the trimmed code (``model_agreement``)
     - <= 0.5 dB
     - 0.03
     - 0.08
     - 0.12
     - fast_hot
     - met
     - not in that run
     - 
     - 
   * - Input third-order intercept at 4.5 GHz, from the model (``iip3``)
     - >= -10 dBm (stretch)
     - 0.00
     - 1.90
     - 3.77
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
HBT and MIM and high rppd. Slow runs at 1.08 V and fast at 1.32 V, each at -20 and 85 C. Every
bench runs on the application's fixture (see Ground and supply). Noise figures are from
``.noise`` with the source at 290 K and the output termination's noise left out.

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
     - 8
     - 14
     - 25
     - slow_highres_hot sample 7
     - met
   * - Core current at 27 C and 1.2 V at the trimmed code, off 9.0 mA in steps of the code (``core_after_trim``)
     - >= -1, <= 1
     - -0.799
     - -0.020
     - 0.806
     - fast_hot sample 1
     - met
   * - Rollett K, least from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 (``rollett_k_wide``)
     - >= 1
     - 1.086
     - 1.109
     - 1.144
     - fast_cold
     - met
   * - Rollett |delta|, greatest from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 (``rollett_delta_wide``)
     - <= 1
     - 0.955
     - 0.958
     - 0.961
     - fast_cold
     - met
   * - Output noise from 0.1 to 20 GHz over its 3.1 to 6 GHz part, after trim (``noise_excess_wide``)
     - <= 4 dB
     - 6.27
     - 6.39
     - 6.51
     - fast_cold
     - missed, 5 of 5 outside
   * - Noise figure from .noise, greatest from 3.1 to 6 GHz, after trim, source at 290 K (``nf_margin``)
     - <= 4.5 dB
     - 2.44
     - 3.25
     - 4.27
     - slow_hot
     - met
   * - S21 at 4.5 GHz after trim, under mismatch (``s21_4g5_margin``)
     - >= 12, <= 14 dB
     - 11.80
     - 13.06
     - 14.25
     - fast_cold sample 7
     - missed, 18 of 50 outside
   * - S21, least from 3.1 to 6 GHz, after trim (``s21_band_margin``)
     - >= 11.5 dB
     - 11.44
     - 12.55
     - 13.63
     - slow_hot
     - missed, 1 of 5 outside
   * - Rollett K, least from 0.1 to 100 GHz, codes 0, 16, 31 and the trimmed code, ground 0, 0.1 and 0.2 nH, inductor capacitance x0.5, 1, 2 (``rollett_k_wide_margin``)
     - >= 1.05
     - 1.086
     - 1.109
     - 1.144
     - fast_cold
     - met
   * - S21, least from 3.1 to 6 GHz, after trim (``crossing_s21_band``)
     - >= 10 dB
     - 11.94
     - 
     - 12.60
     - slow_highres_hot
     - met
   * - S11, greatest from 3.1 to 6 GHz, after trim (``crossing_s11_band``)
     - <= -6 dB
     - -14.74
     - 
     - -13.28
     - slow_highres_hot
     - met
   * - Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_k``)
     - >= 1
     - 1.098
     - 
     - 1.150
     - fast_lowres_hot
     - met
   * - Rollett |delta|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_delta``)
     - <= 1
     - 0.923
     - 
     - 0.951
     - fast_lowres_hot
     - met
   * - S21 at 4.5 GHz after trim, under mismatch (``crossing_s21_4g5_trimmed``)
     - >= 11.5, <= 14.5 dB
     - 12.18
     - 
     - 13.33
     - fast_lowres_hot sample 7
     - met
   * - Replica current with codes 1, 2, 4, 8 and 16 loaded through the trim register against lna_rf at the same code, worst difference (``trim_load_match``)
     - <= 0.5 %
     - 0.00
     - 0.00
     - 0.00
     - tt
     - met
   * - fT at the trimmed core current per emitter over the kit's peak, one npn13G2 unit at Q1's own VCE in the fixture (``ft_near_peak``)
     - >= 0.85
     - 0.876
     - 0.876
     - 0.876
     - tt
     - met

The specification's rf rows at the two trim crossings, from the same whole run of
``signoff/lna_project.toml``, extracted core. At slow_highres_hot (ss MOS, worst-case HBT and
MIM, high rppd, 85 C, 1.08 V) parts trim to the top of the range, and at fast_lowres_hot (ff MOS,
best-case HBT and MIM, low rppd, 85 C, 1.32 V) to the bottom:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10

   * - Row
     - Limit
     - slow_highres_hot
     - fast_lowres_hot
     - Status
   * - S21, least from 3.1 to 6 GHz, after trim (``crossing_s21_band``)
     - >= 10 dB
     - 11.94 dB
     - 12.60 dB
     - met
   * - S11, greatest from 3.1 to 6 GHz, after trim (``crossing_s11_band``)
     - <= -6 dB
     - -13.28 dB
     - -14.74 dB
     - met
   * - Rollett K, least from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_k``)
     - >= 1
     - 1.150
     - 1.098
     - met
   * - Rollett |delta|, greatest from 100 MHz to 20 GHz, at codes 0, 16, 31 and the trimmed code (``crossing_rollett_delta``)
     - <= 1
     - 0.923
     - 0.951
     - met
   * - S21 at 4.5 GHz after trim, under mismatch (``crossing_s21_4g5_trimmed``)
     - >= 11.5, <= 14.5 dB
     - 12.18 to 12.47 dB
     - 13.10 to 13.33 dB
     - met

.. image:: datasheet_curves.png
   :width: 520

S21, S11 and NF against frequency at the trimmed code at the five corners, from the rf and noise
benches of the same whole run of ``signoff/lna.toml``, extracted core. The band is shaded.

Sensitivity
-----------

S21 after trim at tt with one corner parameter moved at a time, from ``make sensitivity``
(extracted core, application's fixture). Each case runs the tester trim with its own process and
is then measured at tt's temperature and supply. The HBT corner acts through the emitter
resistance re, which stands in series with Rs and 1/gm in the stage's gain.

.. list-table::
   :header-rows: 1

   * - Case
     - Code
     - Core (mA)
     - Change at 1 GHz (dB)
     - Change at 4.5 GHz (dB)
     - Change at 10 GHz (dB)
   * - nothing moved
     - 15
     - 9.038
     - 6.89 (S21)
     - 13.02 (S21)
     - 11.42 (S21)
   * - HBT wcs
     - 16
     - 9.070
     - -0.57
     - -0.58
     - -0.83
   * - HBT bcs
     - 14
     - 8.957
     - +0.57
     - +0.58
     - +0.84
   * - resistor wcs
     - 19
     - 8.988
     - +0.31
     - +0.19
     - +0.00
   * - resistor bcs
     - 11
     - 9.097
     - -0.35
     - -0.24
     - -0.03
   * - MIM wcs
     - 15
     - 9.038
     - +0.14
     - -0.03
     - -0.15
   * - MIM bcs
     - 15
     - 9.038
     - -0.12
     - +0.03
     - +0.15
   * - MOS ss
     - 15
     - 8.983
     - -0.01
     - -0.01
     - -0.02
   * - MOS ff
     - 15
     - 9.092
     - +0.01
     - +0.01
     - +0.01
   * - -20 C
     - 15
     - 7.621
     - +0.18
     - +0.17
     - +0.24
   * - 85 C
     - 15
     - 10.769
     - -0.26
     - -0.24
     - -0.34
   * - 1.08 V
     - 15
     - 8.775
     - -0.06
     - -0.05
     - -0.08
   * - 1.32 V
     - 15
     - 9.245
     - +0.04
     - +0.04
     - +0.06
   * - ground 0 nH
     - 15
     - 9.038
     - +0.68
     - -0.06
     - -0.15
   * - ground 0.2 nH
     - 15
     - 9.038
     - -0.51
     - +0.05
     - +0.11

Collector-base margin
---------------------

L2's series loss lowers the collector's rest voltage, so Q1's collector-base junction is nearest
to forward bias at the low-supply corners. At slow_cold (code 12) VCB is 65 mV at
rest, and an input of about -26.6 dBm at 4.5 GHz swings the collector far enough to
forward-bias the junction on its peaks. This level is a small-signal estimate that takes the
collector swing as linear up to that point. It is the least of tt, slow_hot and slow_cold from
``make operating-point`` (extracted core, application's fixture).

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
   * - Q1
     - 62.0%
     - 63.3%
     - 65.6%
     - 67.0%
   * - Rf
     - 22.3%
     - 17.2%
     - 20.1%
     - 15.3%
   * - Rs
     - 6.4%
     - 6.4%
     - 5.8%
     - 5.8%
   * - Rb
     - 4.4%
     - 4.2%
     - 3.8%
     - 3.7%
   * - Rlf
     - 1.6%
     - 3.4%
     - 1.6%
     - 3.4%
   * - Rst
     - 1.2%
     - 4.0%
     - 1.0%
     - 3.5%
   * - emitter straps and returns
     - 0.6%
     - 0.7%
     - 0.6%
     - 0.7%
   * - L2 loss
     - 0.6%
     - 0.1%
     - 0.6%
     - 0.2%
   * - Lf loss
     - 0.5%
     - 0.3%
     - 0.5%
     - 0.3%
   * - all others
     - 0.4%
     - 0.3%
     - 0.3%
     - 0.3%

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
     - 10.356 mA
   * - Core current at the reset code, typical part
     - 9.262 mA
   * - Target core current
     - 9.00 mA
   * - Fixed DAC units, measured from codes 0 and 31
     - 25.13
   * - Reset code
     - 16
   * - Typical part's code
     - 15

Core and supply current against the code at tt, 27 C and 1.2 V, from ``make code-sweep``
(settled transients, extracted core):

.. list-table::
   :header-rows: 1

   * - Code
     - Replica (mA)
     - Core (mA)
     - Supply (mA)
   * - 0
     - 0.613
     - 5.631
     - 6.315
   * - 4
     - 0.714
     - 6.549
     - 7.336
   * - 8
     - 0.815
     - 7.460
     - 8.349
   * - 12
     - 0.915
     - 8.364
     - 9.356
   * - 16
     - 1.016
     - 9.262
     - 10.356
   * - 20
     - 1.116
     - 10.153
     - 11.350
   * - 24
     - 1.215
     - 11.039
     - 12.337
   * - 28
     - 1.314
     - 11.919
     - 13.319
   * - 31
     - 1.389
     - 12.576
     - 14.051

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
(y = a1 x - a3 x^3), a high-pass pole at fhp and a resonant low-pass at f0 with quality factor q, all on
internal nodes in continuous time, and a 50 ohm source drives the output. One card is made for
each code at each corner from the transistors there. Gain and band shape follow one law in core
current, fitted over codes spread over the range (other than 0, 16, 31 and the trimmed code) at
2.5 to 9 GHz with 4.0 to 5.0 GHz left out, and the core current of each code follows a quadratic
law in the code fitted over the same codes. The cubic term comes from a 4.5 GHz tone at two
levels, and the input noise from ``.noise`` over the band. The model holds from 2.5 to 9 GHz, at
inputs about 10 dB or more below the intercept, and only at the corner its cards were made at.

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
     - 15
     - 11.005
     - 94.520
     - 2.323
     - 18.292
     - 0.462
     - 0.469
     - 0.084
     - 1.90
     - 3.22
   * - slow_hot
     - 12
     - 9.649
     - 53.991
     - 2.258
     - 16.618
     - 0.477
     - 0.575
     - 0.031
     - 3.77
     - 4.23
   * - slow_cold
     - 12
     - 9.904
     - 110.282
     - 2.225
     - 17.299
     - 0.483
     - 0.477
     - 0.051
     - 0.77
     - 3.30
   * - fast_hot
     - 18
     - 169.359
     - 1061.954
     - 34.663
     - 5.237
     - 0.386
     - 0.471
     - 0.122
     - 3.27
     - 3.24
   * - fast_cold
     - 18
     - 12.598
     - 167.358
     - 2.421
     - 20.422
     - 0.440
     - 0.386
     - 0.119
     - 0.00
     - 2.42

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
     - 15
     - 2.29
     - 1.82
     - -0.47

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
     - 12
     - 11.86
     - 12.35
     - -15.41
     - 1.123
     - 3.32
     - 12.47
     - 0.01
     - 371
   * - ff, res wcs, cap bcs, hbt bcs, 85 C, 1.08 V
     - 18
     - 13.07
     - 13.52
     - -14.50
     - 1.099
     - 3.27
     - 13.37
     - 0.00
     - 208
   * - ff, res bcs, cap bcs, hbt bcs, -20 C, 1.32 V
     - 10
     - 13.02
     - 13.62
     - -14.28
     - 1.083
     - 2.54
     - 13.89
     - 0.00
     - 409
   * - ff, res bcs, cap bcs, hbt bcs, 85 C, 1.08 V
     - 10
     - 12.52
     - 13.09
     - -14.79
     - 1.096
     - 3.39
     - 13.36
     - 0.00
     - 214
   * - ss, res wcs, cap wcs, hbt wcs, 85 C, 1.08 V
     - 20
     - 11.94
     - 12.27
     - -13.28
     - 1.144
     - 4.15
     - 12.03
     - 0.00
     - 138
   * - ss, res wcs, cap wcs, hbt wcs, 85 C, 1.32 V
     - 20
     - 12.00
     - 12.34
     - -13.52
     - 1.143
     - 4.15
     - 12.10
     - 0.00
     - 372
   * - tt, res bcs, cap typ, hbt typ, 40 C, 1.15 V
     - 11
     - 12.19
     - 12.72
     - -15.21
     - 1.110
     - 3.43
     - 12.91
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
     - -87.8%
     - -94.4%
   * - Code step 15 to 16, settled within 1%
     - 0.70 us
     - 1.11 us
   * - Supply step 1.08 to 1.32 V, core overshoot
     - 33.1%
     - 
   * - Supply step up, back within 5%
     - 0.47 us
     - 
   * - Supply step 1.32 to 1.08 V, core dip
     - -29.6%
     - 
   * - Supply step down, back within 5%
     - 0.55 us
     - 
   * - Output tone change during the steps
     - -0.79 to +0.58 dB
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
     - 6.76 and 7.03 dB
   * - Largest dip of the tone
     - -8.63 dB
   * - Largest rise of the tone
     - +0.00 dB
   * - Back within 0.1 dB after LE
     - 0.52 us
   * - Change while the bits are shifted in
     - 0.013 dB

Open items
----------

Rows and parts still open, as ``signoff/pending`` lists them:

.. list-table::
   :header-rows: 1

   * - Item
     - Figure or reason
   * - ``lna_project:spec:s21_4g5_margin``
     - 14.25 dB at fast_cold sample 7 and 11.80 dB at slow_hot sample 6; 18 of 50 samples outside 12.0 to 14.0 dB. The spread is set by the HBT corner through re (make sensitivity); three attempts in doc/attempts/application_fixture.rst and three aimed at re in doc/attempts/second_generation.rst
   * - ``lna_project:spec:s21_band_margin``
     - 11.44 dB at slow_hot, set by the 3.1 GHz band edge (12.55 dB at tt); four attempts in doc/attempts/application_fixture.rst, the fourth on L2, whose shunt reactance sets that edge
   * - ``lna_project:spec:noise_excess_wide``
     - 6.27 to 6.51 dB at the five corners against 4 dB. It was met only through a roll-off ladder between Cout and RFOUT, which the specification's output block (the collector drives the port through its DC block alone) leaves out; above the band the gain now falls only as the stage does
   * - ``upper_band_variant``
     - the 6 to 10 GHz variant sharing the trim procedure (lna_gain_upper, lna_core_upper, lna_rf_upper, kobuwb_lna_upper, signoff/lna_upper.toml) is not built
   * - ``noise_figure_3g1``
     - 4.19 dB at slow_hot against 4 dB at 3.1 GHz; Rf at 274 ohm (the specification's about 270 ohm) adds more noise current at the input than the 339 ohm of the ladder stage, which read 3.99 dB; Rf gives 20.1% of the added noise there
