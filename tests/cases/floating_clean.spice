* lna_core, extracted by Magic
* Stand-in for the floating-net check: every net reaches a device or a port, or is a resistor's body.
.subckt lna_core VDD VSS RFIN COLL
X0 COLL base xgain_emit VSS npn13g2 nx=1
X1 xgain_emit VSS VSS rsil l=1.57u w=4u
X2 VDD xiref_nr VSS rppd l=60.1u w=0.965u b=0
X3 base
+ RFIN VSS cap_cmim l=55u w=55u
Rw0 net_12_5_30_m3 COLL 0.42
Cw0 COLL VSS 49.9f
Cw1 COLL net_12_5_30_m3 1.2e-16
Cw2 net_12_5_30_m3 VSS 3.5e-16
Cw3 net_343_24_21_66 VSS 9.4244e-16
Cw4 net_343_24_21_66 xgain_emit 2.1615e-16
Cw5 net_n43_16_6 VSS 1.78953e-15
Cw6 net_n43_16_6 VDD 7.6498e-16
Cw7 RFIN VSS 1.5e-15
Rfloat0 net_343_24_21_66 0 1e15
Rfloat1 net_n43_16_6 0 1e15
.ends lna_core
