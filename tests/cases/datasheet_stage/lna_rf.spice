* stand-in top with its inductors
.subckt lna_rf VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xcore VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B lna_core
XL2 VDD COLL VSS lna_ind l=4n
XLf LF_A LF_B VSS lna_ind l=3n
.ends lna_rf
