* the stand-in written with each cell's pins in alphabetical order (CLK D Q RESET_B), as yosys's
* write_spice gives them when the Liberty is read with -lib
.subckt lna_trim VDD VSS RST_N SCK SDI LE TRIM0 TRIM1
X1 SCK SDI shift_0 RST_N VDD VSS sg13g2_dfrbpq_1
X2 LE shift_0 TRIM0 RST_N VDD VSS sg13g2_dfrbpq_1
X3 LE SDI n9 RST_N VDD VSS sg13g2_dfrbpq_1
X4 n9 TRIM1 VDD VSS sg13g2_inv_1
.ends lna_trim
