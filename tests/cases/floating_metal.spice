* lna_core, extracted by Magic
* Stand-in for the floating-net check: a piece of Metal2 and a piece of Metal5 that touch nothing,
* beside a resistor body that passes where its box is given.
.subckt lna_core VDD VSS COLL
X0 COLL base xgain_emit VSS npn13g2 nx=1
X1 xgain_emit VSS VSS rsil l=1.57u w=4u
X2 x xdac_g4 VDD VDD sg13_lv_pmos w=20u l=1u ng=18
Cw0 COLL VSS 49.9f
Cw1 net_n20_200_m2 VSS 1.16e-15
Cw2 net_n20_200_m2 xdac_g4 3.54e-16
Cw3 net_n20_210_m5 VSS 9.79e-16
Cw4 net_n20_200_m2 net_n20_210_m5 1e-17
Cw5 net_343_24_21_66 VSS 9.4244e-16
Rfloat0 net_343_24_21_66 0 1e15
Rfloat1 net_n20_200_m2 0 1e15
Rfloat2 net_n20_210_m5 0 1e15
.ends lna_core
