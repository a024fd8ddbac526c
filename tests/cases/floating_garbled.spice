* lna_core, extracted by Magic
* Stand-in for the floating-net check: a capacitance that cannot be read.
.subckt lna_core VDD VSS COLL
X0 COLL base xgain_emit VSS npn13g2 nx=1
Cw0 COLL VSS 49.9.1f
.ends lna_core
