** stand-in gain leaf with two units and the feedback resistor of the ladder stage
.subckt lna_gain RFIN BASE COLL LF_A LF_B VSS
XQ1_1 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1
XRs EMIT VSS VSS rsil w=10e-6 l=1.57e-6 m=1 b=0
XCin RFIN BASE cap_cmim w=65e-6 l=65e-6 m=1
XRf BASE LF_B VSS rppd w=2e-6 l=2.35e-6 m=1 b=0
XCf LF_A COLL cap_cmim w=40e-6 l=40e-6 m=1
XRsnub COLL SNUB VSS rppd w=4e-6 l=0.5e-6 m=1 b=0
XCsnub SNUB VSS cap_cmim w=7e-6 l=7e-6 m=1
XCwire_coll COLL VSS cparasitic C=15f
.ends
