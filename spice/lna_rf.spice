* LNA with its off-core inductors
.subckt lna_rf VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xcore VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B lna_core

* L2 resonates with Q1 (14 fF at tt) and the detector's 150 fF at 6.2 GHz. It is as large as
* that allows, because its shunt reactance sets the gain at the 3.1 GHz band edge.
XL2 VDD COLL VSS lna_ind l=4n

* Lf takes back the feedback at the top of the band
XLf LF_A LF_B VSS lna_ind l=3n
.ends lna_rf
