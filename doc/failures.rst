Design failures
========

Each failure met on the way, with its cause and the fix that was made. The notes are in the
order met, so the early ones describe the first generation (eight Q1 units, an ideal ground in
the fixture) in the past tense, and a later note may have replaced their fix. Figures are from the
schematic, from the runs named, unless a note says they are from the extracted core.

DAC out of headroom at slow_hot
-------------------------------
With Rb at 5.2 kohm, the rf bench at slow_hot put X at 1.028 V against 1.078 V of supply. The
HBT's beta falls to about 260 when hot, so the base current dropped 166 mV across Rb and as much
across the replica's 8 Rb. The DAC units were left 50 mV and fell out of saturation, the core
ran at 8.3 mA where the PTAT reference asked for about 10.5 mA, and S21 at 4.5 GHz was 10.8 dB.
Rb went to 2.0 kohm (8 Rb 16 kohm), which put X at 0.97 V there and left the units about 110 mV.
The price was Rb's noise current, 2.5% of the source's instead of 1%, and the reference resistor
was re-centred because the replica node moved. Rb later went down to 1.1 kohm (see "DAC out
of headroom at 85 C and 1.08 V").

Stability at code 31
--------------------
With the real DAC in place of an ideal current source, K fell to 0.98 near 13 GHz at code 31
at tt, where an ideal 1.5 mA source had given 1.03 at fast_cold. Cst was raised and then sized
against code 31 at fast_cold, the worst case for K. K came to 1.09 at tt and 1.06 at fast_cold.

Gain centre below 13 dB
-----------------------
Once Cst was large enough for code 31, S21 at 4.5 GHz at tt fell to 12.4 to 12.5 dB with Rf at
281 ohm. Rf went to 294 ohm, above the 255 to 285 ohm first planned, with Lf at 3 nH. Rs stayed
positive at 1.4 ohm, so the reason for the window still held, and S11 was -10.7 dB at tt with
the centre at 12.88 dB. Rf was trimmed to 290 ohm once the core was extracted.

Noise figure at slow_hot
------------------------
With Cst at 11 um, NF at 6 GHz was 5.08 dB at slow_hot, over the 5 dB limit. Rst's share at
6 GHz was 0.23 of F - 1. Cst went to 10 um (0.15 pF), which gave NF 4.89 dB there with K at
code 31, fast_cold at 1.06. With the roll-off ladder of the second generation Cst went to 7 um.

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

S21 spread from one Nx = 8 device
---------------------------------
Q1 was one npn13G2 with Nx = 8. The kit draws one emitter-area factor of 10% sigma for each
instance, whatever its Nx, so the whole core moved with one draw and S21 at 4.5 GHz after trim
spread by 0.28 dB sigma at slow_hot (11.11 to 11.96 dB over 10 samples). Q1 became unit Nx = 1
instances (eight in the first generation, nine in the second) in the order they are drawn, and
the benches sum their collector currents.

Trim out of codes at slow MOS with high rppd
--------------------------------------------
With 48 fixed units and the typical part at code 16, ss MOS with high rppd read 8.0 to 9.6 mA
at the tester, and 3 of 10 samples needed codes 31.6 to 34.2. The replica's single HBT moves
the core by about 6.5% sigma against it, and the range was centred on the typical part where
process and mismatch ask for it asymmetrically. The DAC now has 42 fixed units and the typical
part reads its core at 9.8 mA at code 16, so it trims to about code 13. The fixed-unit count in
the trim constants is measured from codes 0 and 31 (44.0), not typed.

DAC out of headroom at 85 C and 1.08 V
--------------------------------------
At ss MOS with high rppd, 85 C and 1.08 V, X sat 100 to 110 mV below the supply at the codes
that parts trim to. Every unit sags as X rises, so each code step came out 14 to 24% short of
the first one. The base-current drop across Rb was 90 mV of it. Rb went down to 1.1 kohm (8 Rb
8.8 kohm in the first generation, 9 Rb 9.9 kohm in the second), which left the units at least 134 mV at every trimmed sample there (extracted core,
``signoff run signoff/lna_project.toml``). The price is 0.05
dB of NF at slow_hot.

Lf resonance with the spiral's capacitance
------------------------------------------
Once the inductor model carried its substrate capacitance (9.2 fF per nH at each end), Lf became
a series resonator at 15 to 20 GHz that turned the feedback positive, and K fell to -0.84 at
fast_cold, code 31. Rlf (242 ohm rppd across Lf) damps it, and Rsnub with Csnub (50 ohm, 75 fF)
loads the collector from about 20 GHz. Both are needed. With the ground ideal, K then held above
1.1 from 0.1 to 100 GHz at half, once and twice the capacitance (first generation, extracted
core, ``signoff run signoff/lna_project.toml``). The ground model of the fixture takes it below 1
again (see "Stability above 20 GHz with a real ground").

Repeated pulse times
--------------------
The pulse source wrote its PWL times with seven digits, so 400 of its 802 steps had zero length
and the 5 ps pulse became a 10 ps staircase. The generator now writes 13 digits and refuses a
time that does not increase.

HBT NaN message in the logs
---------------------------
ngspice prints "temperature limiting function received NaN" from the HBT self-heating model
when the first Newton step of an operating point diverges, and gmin stepping then recovers. The
benches passed it unexamined. It is now fatal except after the settled transient's operating
point (whose result is compared with the transient) and at a transient's start from 0 V where
every node solves to zero.

Rsil shorter than the kit allows
--------------------------------
Rs and Rse were rsil of 0.3 um length, which the kit's DRC deck refuses (Rsil.a, Rsil.f, 0.5 um
least). Both are now 0.5 um long and wider, and sized with the drawn emitter straps and ground
returns present (0.17 ohm for the core, 1.27 ohm for the replica).

Extracted DAC of 2300 devices
-----------------------------
Magic extracts every finger of the DAC array as its own MOS. A settled transient of the
extracted core took about 3 minutes. The extraction post-process now joins fingers on the same
four nets into one device of the schematic's form, and drops the dummies whose terminals all sit
on one net. The dummy HBTs with floating inner nodes had also left the operating point with a
singular matrix.

Mismatch draws follow the netlist
---------------------------------
The fixed seeds give each device its draw in netlist order, so the extracted core met other
draws than the schematic (``signoff run signoff/lna_project.toml``). Sample 1 at ss MOS with high rppd read 0.77 of the typical supply
current and trimmed to code 31. The reference resistor was shortened from 55.4 to 53.4 um to
give both ends of the range their two codes on the extracted core.

Trim register floorplan too small for the grid
----------------------------------------------
At 30% core utilisation the stock flow gave lna_trim a core 40 um wide, and the platform's power
grid stopped with PDN-0185, since its TopMetal1 straps need about 54 um. The flow now sets the
die (100 by 100 um) and core (65 by 65 um) itself. In ``make flow`` the 28 cells take 628 um^2
of the 3890 um^2 core.

Reset tied low in RTL simulation
--------------------------------
A register with an asynchronous reset is written as a process that waits for the reset's falling
edge. With RST_N tied to 0 from time 0 by a constant, Icarus never sees that edge, and TRIM stays
unknown in RTL simulation while the gates would reset. The reset testbench drives RST_N from a
nonblocking assignment at time 0, so the registers see the x-to-0 edge of a reset pin at power-up.
Icarus 13 also reads ``$isunknown`` wrongly on one bit of an unpacked array element, so the reset
testbench compares each bit with 0 and 1.

Straight host edges stopped the load transient
----------------------------------------------
The first trim-load bench drove SCK, SDI and LE with straight 2 ns ramps. At tt the transient
stopped at the first SCK edge of the second load (26.03 us) with "timestep too small" at the
replica, after the HBT self-heating model had printed "temperature limiting function received
NaN". It stopped likewise with 5 ns ramps, with a 2 ns maximum step, with KLU and with trap, and
each change only moved the edge where it happened. The host lines now have raised-cosine edges of
the same 2 ns in eight segments, and the bench runs through at all six corners of the project's
configuration (``signoff sim signoff/lna_project.toml load``, extracted core, gate-level lna_trim).

Start-up kick on a renamed net
------------------------------
The start-up bench's kick went to ``xdut.xcore.xiref.gp``, the schematic's name of the
reference's PMOS gate line. The extraction is flat and calls that net ``xiref_gp``, so on the
drawn core ngspice made a new lone node for the kick and the forced run was not forced. The core
still started on its own, so the figures held. The kick first went to both spellings, so one of
them drove a lone node in each view. It now drives a net that both views share (see the startup
deck).

Model band shape fitted code by code
------------------------------------
Between 2.5 and 9 GHz the gain has a broad hump, so a fit of one code alone can trade its
high-pass pole against the resonance and still match. Fitted code by code, the poles jumped from
one such set to another, and laws in core current through those values put the model 2.8 dB
above the transistors at every compared code (``signoff sim signoff/lna.toml model --corner tt``,
extracted core). The model bench now fits one law in core current for each parameter to every
fitting code at once, and the miss is 0.08 dB there.

Tone runs after the settled bias
--------------------------------
A second transient in the same ngspice run starts from the supply's PWL value at time zero, which is
0 V, and a tone present during the 20 us settling run is followed cycle by cycle. The model bench
sets the supply PWL to its settled value and raises the tones only after settling, and checks
that each tone run starts at the settled core current.

Straight RST_N edge stopped the pulse and startup runs at slow_cold
-------------------------------------------------------------------
With the pulse and startup decks on kobuwb_lna, RST_N was released with a straight 10 ns ramp.
In the whole ``signoff run signoff/lna.toml`` both decks stopped at slow_cold at 11.003 us, in
that edge, with "timestep too small" at the replica QR after the HBT self-heating model had
printed its NaN message. The other four corners ran. The edge is now a raised cosine of the same
10 ns in eight segments, as the trim-load bench's host lines are, and both decks run at slow_cold
(``signoff sim signoff/lna.toml pulse startup --corner slow_cold``).

Stability above 20 GHz with a real ground
-----------------------------------------
With the fixture's ground model (0.1 nH from the IP's VSS to the ground of the source and load),
the first generation's least K from 0.1 to 100 GHz fell to 0.727 at fast_hot and its K to 20 GHz
to 0.957 at fast_cold (extracted core, ``signoff sim`` of the wide and rf benches). On the
nine-unit schematic the least K to 100 GHz was 0.795 at fast_cold near 33 GHz, code 31, twice
the inductor capacitance, and 0.80 at 22 GHz with 0.2 nH (what-if copy, ``signoff sim``). The
load and source currents return through the same inductance as the emitter. Damping at one
node, stoppers and a collector capacitor did not lift it above 0.87
(``doc/attempts/second_generation.rst``). The locked row to 20 GHz holds, and the wide-band row
stays open with its attempts.

Output ladder unstable through the ground return
------------------------------------------------
A low-pass ladder from Cout to RFOUT with a third lumped inductor took the wide-band noise excess
from 6.0 to 3.7 to 4.2 dB, but S22 rose above 0 dB from 10 to 15 GHz and K fell below 0 (schematic,
``signoff sim`` on a what-if copy). The ladder's shunt capacitors return through the ground model
that the emitter shares. The ladder is not in the design, and the roll-off row stays open.

Trim codes fell with nine units
-------------------------------
With nine Q1 units on the replica of one, the same DAC current put the core at 10.97 mA at the
reset code, and the typical part trimmed to code 6 and slow_hot to code 2 (schematic, what-if
copy). R1 of the reference went from 53.4 to 60.1 um, which takes the DAC current down by the
ratio 8/9 and puts the typical part back at code 12.
R1 then went to 0.965 um wide (at 60.1 um), because one sample at fast_lowres_hot still trimmed to
code 1. The typical part now trims to code 14 and both crossings to codes 2 to 28 (extracted
core, ``signoff run signoff/lna_project.toml``). A longer R1 shorted the reference's gate line to
VDD in the layout, so the width was the handle.

K below 1 at 20 GHz on the extracted core
-----------------------------------------
The nine-unit stage held K at 1.053 on the schematic with the ground model, but the extraction
read 0.948 at fast_hot and 0.962 at fast_cold, least at 20 GHz, the low skirt of the dip that the
ground return puts near 30 GHz (``signoff sim signoff/lna.toml rf``). Rlf from 242 to 139 ohm
damps Lf's series resonance further and takes K to 1.07 or more at every corner. It cost 0.1 dB of
gain, which Rf at 327 ohm gives back.

Model fault no longer caught
----------------------------
The planted slip of the inductor's B-end capacitance, ten times too large, missed the model by at
most 0.39 dB on the second generation, since the lower Rlf damps the dip that it made. The
planted slip is now the same line with the exponent slipped by two, which misses by 0.62 to 0.77
dB at all five corners.

NaN message after a wide-band reset
-----------------------------------
The wide bench solves the operating point again after each ``reset`` with a new ground and
inductor capacitance, and at tt the HBT model printed its NaN message there. The error filter
accepted it only before ``idd_op``. It now also accepts it before the ``core_op_*`` print that the
bench compares with the settled transient, and a test keeps both cases.

Model decks with a floating ground
----------------------------------
With the ground model in the fixture, the model bench took ``Cdet rfout vss`` into its Verilog-A
decks, which have no vss, and ngspice left that node floating. The model decks then mapped vss
to their own ground, since the model is fitted to transistor runs through the ground model. They
now take the whole fixture with its ground set to zero (see "Model decks through the ground
model").

Rs straps paired in extraction order
------------------------------------
With nine units the two Rs pieces differ in width (4 and 6 um), and the extraction listed them in
the other order, so each took the other's return. The strap file now gives each piece's width and
``layout/straps.py`` pairs them by width.

Resistor bodies taken for floating metal
----------------------------------------
The extraction held 19 nets that reach no device, one of 11.6 fF, and they were read as
floating metal. Each is the body of one of the 19 poly resistors, which Magic extracts as a
net of its own; the scripts draw no metal that touches nothing. ``make layout-extract`` now
fails on a net that reaches no device unless it lies on a resistor's PolyRes, and a planted
piece of Metal2 is caught (fault ``floating_metal`` of ``signoff/lna_core.toml``).

Rs split by whole numbers
-------------------------
The Rs pieces under the two halves of the row were 4 and 6 um for nine units, where their
shares are 4.44 and 5.56 um: the script divided whole numbers, so the split depended on whether
the values file wrote Rs's width as 10 or 10.0. It now divides in floating point.

Rst's stack against a larger Cst
--------------------------------
With Cst at 11.85 um a side (40% more), its top plate came 0.9 um from the TopMetal1 riser of
Rst's lower end (TM1.b wants 1.64 um). The riser now stands left of Cst and of the snubber's
Metal5 strip for any size, and the X trunk moves right when a larger Cout's RFOUT pad would
reach it.

Terminations that a deck could not choose
-----------------------------------------
The first cut of the application's fixture held its terminations as ``.lib`` sections, and
signoff refused the pulse and startup decks, since a deck may hold no ``.lib`` of its own. The
fixture now writes the four terminations as ``.if`` branches on a ``termination`` parameter that
each deck sets, and ngspice stops on an undefined parameter if a deck sets none.

Model decks through the ground model
------------------------------------
With the model's ground on vss and vss through the 0.1 nH ground model, the model's two-tone
transient stopped at its first time point ("trouble with node vss"). The model is fitted to
transistor runs through that ground, so it already stands for the IP with its ground, and its
decks now set the ground model to zero.

Two-pole model against the ladder
---------------------------------
With the roll-off ladder the stage's S21 falls with a third-order slope above 6 GHz, and the
model's one resonant low-pass missed it: the band fit left 1.7 to 1.9 dB rms, and the model
missed the transistors at 4.5 GHz by 2.3 to 3.7 dB (tt, slow_hot, fast_cold). A second resonant
section (f1, q1) takes the ladder, and the agreement is 0.013 to 0.061 dB at the five corners.

Model fault no longer caught, again
-----------------------------------
With the second section the model follows an inductor whose substrate capacitance is typed a
hundred times too large (0.16 to 0.21 dB at four corners, against 0.5 dB). The trim bus joined
in reverse order moved the model by 0.63 to 0.66 dB at the slow corners, but at tt and the fast
corners the procedure rejected the reading at code 16, and a run that gives no value does not
count as the row failing. The same capacitance typed ten times too large, which puts L2's
self-resonance near 4.7 GHz inside the part of the band that the fit leaves out, missed by 0.69
dB at slow_hot on one trim range, but by less than 0.5 dB at every corner once the DAC had 24
fixed units. The fault is now the two top bits of the trim bus crossed in lna_rf: the reading at
code 16 stays in range, and the model misses by 0.56 dB at fast_hot and fast_cold and by 0.42 to
0.49 dB elsewhere, so two corners catch it.

Ladder on the application's fixture
-----------------------------------
The ladder of "Output ladder unstable through the ground return" returned its shunts and the
load through the ground model with the source. With the output and the ladder's shunts on the
chip's VSS it holds K to 100 GHz at 1.14 or more at fast_cold and takes the noise excess to 3.2
to 3.6 dB. A test chip with both ports on the board still sees K below zero from 0.02 nH of
common ground, so the datasheet asks a test fixture to land the ports' grounds on the chip.

Trim range short of the replica's draw
--------------------------------------
With 42 fixed DAC units, codes 2 to 29 spanned 1.59 to 1 in core current, while the nominal parts of
the two trim crossings alone read 0.882 and 1.142 of the typical part. The replica's single
npn13G2 spreads the reading by about 6% sigma on top. Over 200 fixed-seed samples at each crossing
(``make trim-yield``, extracted core) 4 parts were rejected and 10 more trimmed outside 2 to 29.
Neither the replica's draw nor the reference's rppd dependence gives way to a size (Crossings of
the ranges, "Trim under mismatch"), so the range was widened with a coarser step. The DAC has 24
fixed units of 504u/1u, which keeps the units' inversion level, and codes 2 to 29 now span 2.0 to
1, about 2.5% a code. The same run then has no part rejected and none outside 2 to 29.

Reference resistor longer than its place
----------------------------------------
R1 at 61.6 um, to re-centre the range, shorted the reference's gate line to VDD again: its VDD strap
at the top runs over the top row of MPB, whose GP line sits there. R1 stays at 60.1 um, MN3 sets the
unit current and R1's width (1.02 um) trims the centre.

Output mirror with other fingers than its reference
---------------------------------------------------
MN3 first took 105.2 um as eight fingers of 13.15 um against MNB's one finger of 10 um. It mirrored
12% more than the width ratio, and the ratio moved with temperature, so at slow_hot the replica
current rose 2% less from the tester to 85 C and 1.08 V. S21 at 4.5 GHz at slow_hot then read
11.507 dB least over 30 samples (``signoff sim signoff/lna.toml rf --corner slow_hot,fast_cold
--samples 30``, extracted core). MN3 and MN3C are now eleven fingers of 10 um.

DAC rows of 25 um fingers
-------------------------
With 24 fixed units the DAC grid has seven rows. At a finger width of 25 um the array came out
shorter than the reference beside it, whose output pair then had 14.6 um fingers, and the reference
reached the DAC's output bus, so the layout script stopped. The unit is drawn at 28 um fingers (504
um a unit), and the outline grew from 158,517 to 165,436 um2. With MN3's fingers at 10 um the
script now also draws 25 um units (152,463 um2), which has not been extracted or compared yet.

Operating point lost for some draws
-----------------------------------
The operating point that the benches solve after the settled transient failed for one of 30
samples at slow_hot (sample 13 at code 16, ``signoff sim signoff/lna.toml rf --corner
slow_hot,fast_cold --samples 30``), and while the range was being set it landed on the reference's
dead state for one of 400 tester readings at slow_highres_hot (sample 50 at code 22, ``make
trim-yield``). The plain Newton attempt that ngspice makes first sent gmin and source stepping
astray. The op now starts from gmin stepping (``option noopiter``), which solves the first case to
the settled transient, and the trim-yield and share readings take the settled transient alone,
since they feed no small-signal run.


Output ladder where the specification names a DC block
------------------------------------------------------
The second generation put a roll-off ladder (C1 on LO_A, a 2.1 nH Lo, C2 on RFOUT) between Cout
and the port for the project's own noise-excess row, and raised Rf to 339 ohm against the
ladder's in-band loss. The specification has the collector drive the 50 ohm port through its DC
block alone and Rf at about 270 ohm, and no test read the structure, so every figure passed.
``tests/test_output_block.py`` now flattens lna_rf and fails on any device but one cap_cmim
between Q1's collector and RFOUT, and on an Rf more than a tenth from 270 ohm. The ladder is
out and Rf is 274 ohm. That left the least S21 at slow_hot at 11.29 dB, set by the 3.1 GHz edge
(extracted, ``signoff sim signoff/lna.toml rf``), and L2 went from 3.5 to 4 nH, whose shunt
reactance sets that edge, for 11.44 dB. Without the ladder the output noise from 0.1 to 20 GHz
is 6.3 dB over its in-band part at slow_hot, and that row is open again.


Middle of MN3 out of reach of a substrate tie
---------------------------------------------
The kit's latch-up rule LU.b asks every part of N+ Activ outside NWell to lie within 20 um of a
substrate tie. The output pair of the reference had ties only between and beside its devices,
and MN3's eleven 4 um fingers span 48.5 um, so a 10.5 um wide middle part of it was up to 24 um
from the nearest tie (distances read off the drawn layout, build/layout/lna_core.gds, with the
klayout module). The kit's deck, which signoff runs, flags only an N+ Activ shape that
touches no sized tie at all, and passed it. A substrate strip now runs under the output pair's
Metal2 lines, joined to the ties' Metal1, and brings the farthest part of MN3 within 14 um of a
tie; DRC and LVS of lna_core still pass (``signoff run signoff/lna_core.toml --only drc,lvs``).
