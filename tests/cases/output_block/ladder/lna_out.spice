** output leaf with the roll-off ladder, as the second generation drew it
.subckt lna_out COLL RFOUT VSS LO_A
XCout COLL LO_A cap_cmim w=50e-6 l=50e-6 m=1
XC1 VSS LO_A cap_cmim w=15.7e-6 l=15.7e-6 m=1
XC2 VSS RFOUT cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCplate_lo_a LO_A VSS cparasitic C=24f
XCwire_rfout RFOUT VSS cparasitic C=15f
.ends
