* stand-in for the extracted core, with its net names and one device of each kind
.subckt lna_core VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B
X1 xiref_nc iref_gate xiref_nr xiref_nr sg13_lv_pmos w=1280u l=2u ng=128
X2 VDD iref_gate iref_gate VDD sg13_lv_pmos w=160u l=2u ng=16
X3 VSS xiref_nb xiref_nb VSS sg13_lv_nmos w=10u l=4u ng=1
X4 VSS xiref_nb xiref_su VSS sg13_lv_nmos w=2.5u l=4u ng=1
X5 VDD xiref_nr VSS rppd l=60.1u w=0.965u b=0
X6 VDD iref x VDD sg13_lv_pmos w=15120u l=1u ng=756
X7 VDD iref iref VDD sg13_lv_pmos w=720u l=1u ng=36
X8 x xdac_g0 VDD VDD sg13_lv_pmos w=360u l=1u ng=18
X9 VDD xdac_g1 x VDD sg13_lv_pmos w=720u l=1u ng=36
X10 VDD xdac_g2 x VDD sg13_lv_pmos w=1440u l=1u ng=72
X11 VDD xdac_g3 x VDD sg13_lv_pmos w=2880u l=1u ng=144
X12 VDD xdac_g4 x VDD sg13_lv_pmos w=5760u l=1u ng=288
X13 iref xdac_tb0 xdac_g0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
X14 x net_1 VSS rppd l=4u w=1u b=0
X15 net_1 xbias_qb VSS rppd l=4u w=1u b=0
X16 x base VSS rppd l=4u w=1u b=0
X17 base LF_B VSS rppd l=2.25u w=2u b=0
X18 xbias_qe xbias_rse_return VSS rsil l=1.57u w=1.08u
X19 xgain_emit_drop1 xgain_rs_return1 VSS rsil l=1.57u w=4u
X20 xbias_qb x cap_cmim l=20u w=20u
Xbias_XQR x xbias_qb xbias_qe_strap1 VSS npn13g2 nx=1
Xgain_XQ1_1 COLL base xgain_emit_strap1 VSS npn13g2 nx=1
Xgain_XQ1_2 COLL base xgain_emit_strap2 VSS npn13g2 nx=1
Xgain_XQ1_3 COLL base xgain_emit_strap3 VSS npn13g2 nx=1
Xgain_XQ1_4 COLL base xgain_emit_strap4 VSS npn13g2 nx=1
Xgain_XQ1_5 COLL base xgain_emit_strap5 VSS npn13g2 nx=1
Xgain_XQ1_6 COLL base xgain_emit_strap6 VSS npn13g2 nx=1
Xgain_XQ1_7 COLL base xgain_emit_strap7 VSS npn13g2 nx=1
Xgain_XQ1_8 COLL base xgain_emit_strap8 VSS npn13g2 nx=1
Xgain_XQ1_9 COLL base xgain_emit_strap9 VSS npn13g2 nx=1
Cw0 COLL VSS 1f
.ends
