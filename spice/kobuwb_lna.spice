* UWB LNA with its serial trim register, the IP
.subckt kobuwb_lna VDD VSS RFIN RFOUT RST_N SCK SDI LE

* TRIM REGISTER, GATE LEVEL ON THE KIT'S CELLS
Xtrim VDD VSS RST_N SCK SDI LE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lna_trim

* AMPLIFIER, TRIM4 THE MSB
Xrf VDD VSS RFIN RFOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lna_rf
.ends kobuwb_lna
