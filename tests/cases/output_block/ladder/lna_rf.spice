** stand-in top with the ladder's series inductor
.subckt lna_rf VDD VSS RFIN RFOUT
Xcore VDD VSS RFIN RFOUT COLL LF_A LF_B LO_A lna_core
XL2 VDD COLL VSS lna_ind l=3.5n
XLf LF_A LF_B VSS lna_ind l=3n
XLo LO_A RFOUT VSS lna_ind l=2.1n
.ends lna_rf
