Extracted core against the schematic
====================================

The drawn core is ``layout/lna_core.tcl``. Magic extracts it with capacitance only, and
``layout/straps.py`` puts back the emitter straps and ground returns that the script works out
from the drawn metal (0.19 to 0.23 ohm a Q1 unit, 0.20 ohm drop and 0.13 ohm return for each
half of Rs, 1.07 ohm for QR and 0.20 ohm for Rse's return). It also joins the DAC's parallel
fingers into the schematic's devices. The schematic view is the xschem leaves with their
estimated wire and plate loads and without the straps.

The extracted figures are from the whole ``signoff run signoff/lna.toml`` of the present design,
the schematic ones from ``make schematic-run`` (``signoff sim benches/schematic.toml``) on the same
design. Both trim each part as the tester does. The worst corner is over tt, slow_hot, slow_cold,
fast_hot and fast_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Schematic, worst
     - Extracted, worst
   * - S21, least over 3.1 to 6 GHz
     - 12.70 dB
     - 12.55 dB
     - 11.56 dB, slow_hot
     - 11.44 dB, slow_hot
   * - S21 at 4.5 GHz, 10 samples a corner
     - 13.07 to 13.23 dB
     - 12.92 to 13.16 dB
     - 11.97 to 14.37 dB
     - 11.80 to 14.25 dB
   * - S11, greatest over 3.1 to 6 GHz
     - -16.27 dB
     - -15.01 dB
     - -15.81 dB, fast_hot
     - -14.59 dB, fast_hot
   * - Noise figure, greatest over 3.1 to 6 GHz
     - 3.15 dB
     - 3.25 dB
     - 4.16 dB, slow_hot
     - 4.27 dB, slow_hot
   * - Rollett K, least to 20 GHz
     - 1.108
     - 1.113
     - 1.086, fast_cold
     - 1.090, fast_cold

The extraction costs 0.12 to 0.15 dB of S21 and adds 0.10 to 0.11 dB of noise figure. The
schematic carries none of the emitter straps and returns that the extraction puts back, which
degenerate the stage and add their own noise, and its estimated wire loads differ from the drawn
ones. The DAC's wiring (9.7 pF over the whole core) sits on nodes that RF does not reach. The
samples differ between the views, since the fixed seeds give each device its draw in netlist
order.

Magic gives the body of each of the 19 poly resistors a net of its own, which signoff ties to
ground through 1e15 ohm, so the simulation leaves out the body's capacitance: 11.6 fF on R1 under
Cdec's bottom plate, 3.5 fF on Rdamp, 2.8 fF on the two Rs pieces, 0.8 fF on each Rb and under
1 fF on each of the others. Half of it at each end would add 1.0 fF to the base, 1.4 fF to the
emitter, 0.2 fF to the collector and nothing to RFOUT. ``make layout-extract`` fails on any
other net that reaches no device (``layout/floating.py``, which knows a body by its PolyRes in
the GDS), so no piece of floating metal is drawn.
