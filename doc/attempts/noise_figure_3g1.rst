Noise figure at 3.1 GHz (stretch)
=================================

The stretch row asks for at most 4 dB at 3.1 GHz after trim at every corner. These attempts were
made on the first generation (eight Q1 units, an ideal ground in the fixture), whose extracted
core gave 4.55 dB at slow_hot and 3.47 dB at tt (its whole ``signoff run signoff/lna.toml``). At slow_hot
Q1 gives 69% of the added noise at 3.1 GHz and Rf 18% (per-device ``.noise`` of the same run), so
the levers are Q1's base and emitter resistance and its current, and Rf.

Each attempt below was a what-if on a copy of the project, with the extracted core netlist and the
LVS schematic edited alike, run with ``signoff sim signoff/lna.toml noise rf --samples 0`` at
slow_hot (and fast_cold where it says). Nothing of them is in the design.

Attempt 1: Rf 14% higher
------------------------

Rf from l = 1.97 um to 2.25 um (about 330 ohm). Its noise current falls as 1/Rf and it loads the
input less.

- slow_hot: NF 4.43 dB at 3.1 GHz, 4.85 dB greatest in band, S21 11.70 dB least, S11 -11.36 dB.
- The row is still missed by 0.43 dB. The step that would take the rest (Rf near 450 ohm) leaves
  the 50 ohm match, since Rf (Rs + 1/gm) = 50^2 then asks for 5.6 ohm on the emitter side, which
  the eight units cannot give at 9 mA.

Attempt 2: core target 10.5 mA
------------------------------

The trim target raised from 9.0 to 10.5 mA, which lowers 1/gm and the shot-noise share of Q1.

- slow_hot: NF 4.52 dB at 3.1 GHz, 4.90 dB greatest, supply current 13.47 mA there (trimmed
  code 15), DAC headroom down to 125 mV.
- The gain is 0.03 dB less. At this density the base resistance, not the current, sets Q1's
  noise, so current buys almost nothing and costs supply current and headroom.

Attempt 3: Q1 and QR as Nx = 2 units
------------------------------------

Each of the eight Q1 units and the replica as npn13G2 with Nx = 2, which halves the base and
emitter resistance at the same current and keeps the replica ratio.

- slow_hot: NF 3.54 dB at 3.1 GHz and 3.91 dB greatest, so the stretch row is met there. S21 is
  12.82 dB least and S11 -10.45 dB.
- fast_cold: S21 at 4.5 GHz is 15.37 dB, above the 14.5 dB bound of ``s21_4g5_trimmed``, S11
  -9.90 dB, and K from 0.1 to 100 GHz falls to 0.61 with twice the inductors' substrate
  capacitance (``rollett_k_wide`` needs more than 1).
- So the larger device gives the noise but breaks two binding rows at the fast corner. A design
  on Nx = 2 units would need Rf, Lf, Rst and the wide-band damping chosen again for the gain
  window and K at fast_cold, and a new HBT row in the layout.

Result
------

The row stayed unmet on the first generation, at 4.55 dB at slow_hot. The second generation took
the emitter count instead (nine Nx = 1 units), and on the application's fixture, with the roll-off
ladder, Rf at 339 ohm and a lighter Cst, read 3.99 dB at slow_hot. The present design has the
specification's output block and Rf at 274 ohm (attempt 4 of "The second generation on the
application's fixture"), and reads 4.19 dB at slow_hot in the whole run of ``signoff/lna.toml``,
so the stretch row is missed again. Rf's noise current at the base grows as Rf falls: Rf gives
20.1% of the added noise at 3.1 GHz at slow_hot (the datasheet's noise table, same run).
