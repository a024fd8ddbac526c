* lna_core, extracted by Magic
.subckt lna_core VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B
X0 VDD VDD VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=0 ps=0 w=20u l=1u pre_layout=0
X3 x xdac_g0 VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X4 x xdac_g0 VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X5 VDD xdac_g0 x VDD sg13_lv_pmos ad=7.6p pd=40.76u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X7 VDD iref iref VDD sg13_lv_pmos ad=3.8p pd=20.38u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
X8 iref iref VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X9 x xdac_g0 VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X10 x xdac_g1 VDD VDD sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X11 VSS VSS VSS VSS npn13g2 nx=1
X12 COLL base xgain_emit VSS npn13g2 nx=1
X13 COLL base xgain_emit VSS npn13g2 nx=1
X14 x xbias_qb xbias_qe VSS npn13g2 nx=1
X15 xgain_emit VSS VSS rsil w=5.2u l=0.5u
X16 xbias_qe VSS VSS rsil w=1.26u l=0.5u
C1 x VSS 12.5f
.ends
