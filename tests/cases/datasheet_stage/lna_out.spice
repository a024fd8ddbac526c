** stand-in output leaf
.subckt lna_out COLL RFOUT VSS
XCout COLL RFOUT cap_cmim w=50e-6 l=50e-6 m=1
.ends
