** output leaf with the DC block alone
.subckt lna_out COLL RFOUT VSS
XCout COLL RFOUT cap_cmim w=50e-6 l=50e-6 m=1
XCplate_rfout RFOUT VSS cparasitic C=24f
XCwire_rfout RFOUT VSS cparasitic C=15f
.ends
