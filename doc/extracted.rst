Extracted core against the schematic
====================================

The drawn core is ``layout/lna_core.tcl``. Magic extracts it with capacitance only, and
``layout/straps.py`` puts back the emitter straps and ground returns that the script works out
from the drawn metal (0.19 to 0.23 ohm a Q1 unit, 0.20 ohm drop and 0.13 ohm return for each
half of Rs, 1.07 ohm for QR and 0.20 ohm for Rse's return). It also joins the DAC's parallel
fingers into the schematic's devices. The schematic view is the xschem leaves with their
estimated wire and plate loads and without the straps.

The first table is the first generation's (eight Q1 units, an ideal ground in the fixture): its
extracted figures are from that generation's ``signoff run signoff/lna.toml``, the schematic ones
from ``make schematic-run`` (``signoff sim benches/schematic.toml``), on that design. Both trim each
part as the tester does. The worst corner is over tt, slow_hot, slow_cold, fast_hot and
fast_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, worst
     - Extracted, worst
   * - S21, least over 3.1 to 6 GHz
     - 12.54 dB
     - 12.39 dB
     - 11.39 dB, slow_hot
     - 11.23 dB, slow_hot
   * - S21 at 4.5 GHz, 10 samples a corner
     - 13.03 to 13.25 dB
     - 12.91 to 13.17 dB
     - 11.86 to 14.44 dB
     - 11.73 to 14.35 dB
   * - S11, greatest over 3.1 to 6 GHz
     - -12.26 dB
     - -11.73 dB
     - -11.90 dB, fast_hot
     - -11.43 dB, fast_hot
   * - Noise figure, greatest over 3.1 to 6 GHz
     - 3.69 dB
     - 3.80 dB
     - 4.82 dB, slow_hot
     - 4.93 dB, slow_hot
   * - Rollett K, least to 20 GHz
     - 1.138
     - 1.145
     - 1.109, fast_cold
     - 1.116, fast_cold

The extraction costs 0.15 dB of S21 and adds 0.11 dB of noise figure. Most of both is the 0.17
ohm of emitter strap and return that the schematic does not carry, which degenerates the
stage and adds its own noise. The DAC's wiring (9.7 pF over the whole core) sits on nodes that
RF does not reach. The slow_hot noise figure is left 0.07 dB inside its limit, the tightest
margin of the design. The samples differ between the views, since the fixed seeds give each
device its draw in netlist order.

Magic gives the body of each of the 19 poly resistors a net of its own, which signoff ties to
ground through 1e15 ohm, so the simulation leaves out the body's capacitance: 11.6 fF on R1 under
Cdec's bottom plate, 3.5 fF on Rdamp, 2.8 fF on the two Rs pieces, 0.8 fF on each Rb and under
1 fF on each of the others. Half of it at each end would add 1.0 fF to the base, 1.4 fF to the
emitter, 0.2 fF to the collector and nothing to RFOUT. ``make layout-extract`` fails on any
other net that reaches no device (``layout/floating.py``, which knows a body by its PolyRes in
the GDS), so no piece of floating metal is drawn.

First and second generation
---------------------------

Both generations on the extracted core in the fixture with its 0.1 nH ground return, after the
tester trim. The first generation's figures are from ``signoff sim`` of the rf, wide and noise
benches on its extraction with the new fixture (no mismatch). The second generation's are from
the whole ``signoff run`` of ``signoff/lna.toml`` and ``signoff/lna_project.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - First, tt
     - Second, tt
     - First, fast_cold
     - Second, fast_cold
   * - S21, least over 3.1 to 6 GHz
     - 12.52 dB
     - 12.36 dB
     - 13.76 dB
     - 13.55 dB
   * - S11, greatest over 3.1 to 6 GHz
     - -14.40 dB
     - -13.10 dB
     - -14.28 dB
     - -13.35 dB
   * - NF, greatest over 3.1 to 6 GHz
     - 3.72 dB
     - 3.58 dB
     - 2.80 dB
     - 2.70 dB
   * - K, least to 20 GHz
     - 1.005
     - 1.124
     - 0.957
     - 1.091
   * - K, least to 100 GHz over the ground sweep
     - 0.767
     - 0.807
     - 0.727
     - 0.774
   * - Output noise 0.1 to 20 GHz over its in-band part
     - 6.00 dB
     - 5.64 dB
     - 5.98 dB
     - 5.59 dB

At slow_hot NF went from 4.83 to 4.66 dB and the least S21 from 11.34 to 11.20 dB. S21 at 10 GHz
at tt is 9.8 dB (11.6 dB in the first generation's run with the ideal ground), since the lower
Rlf weakens Lf's lift above the band.
