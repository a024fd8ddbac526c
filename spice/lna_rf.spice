* LNA with its off-core inductors
.subckt lna_rf VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xcore VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B LO_A lna_core

* L2 resonates with the collector node and the 150 fF detector near 6 GHz
XL2 VDD COLL VSS lna_ind l=3.5n

* Lf takes back the feedback at the top of the band
XLf LF_A LF_B VSS lna_ind l=3n

* Lo is the series arm of the roll-off ladder into the detector
XLo LO_A RFOUT VSS lna_ind l=2.1n
.ends lna_rf
