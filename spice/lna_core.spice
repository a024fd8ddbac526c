* drawn core of the LNA, inductors outside as ports
.subckt lna_core VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COLL LF_A LF_B

* SIGNAL PATH
Xgain RFIN BASE COLL LF_A LF_B VSS lna_gain
Xout COLL RFOUT VSS lna_out

* BIAS
* The reference's PMOS gate line is named for the startup bench's forced run
Xiref VDD VSS IREF IREF_GATE lna_iref
Xdac VDD VSS IREF X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lna_dac
Xbias X BASE VSS lna_bias

* SUPPLY
Xdecap VDD VSS lna_decap

.ends lna_core
