** stand-in top with the collector load and the feedback inductor
.subckt lna_rf VDD VSS RFIN RFOUT
Xcore VDD VSS RFIN RFOUT COLL LF_A LF_B lna_core
XL2 VDD COLL VSS lna_ind l=3.5n
XLf LF_A LF_B VSS lna_ind l=3n
.ends lna_rf
