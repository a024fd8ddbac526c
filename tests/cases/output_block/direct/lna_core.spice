** stand-in core with the signal path alone
.subckt lna_core VDD VSS RFIN RFOUT COLL LF_A LF_B
Xgain RFIN BASE COLL LF_A LF_B VSS lna_gain
Xout COLL RFOUT VSS lna_out
.ends lna_core
