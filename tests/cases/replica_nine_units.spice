* A gain stage of nine Q1 units with its replica leg, the sizes worked out by hand
.subckt lna_gain RFIN BASE COLL LF_A LF_B VSS
XQ1_1 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_2 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_3 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_4 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_5 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_6 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_7 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_8 COLL BASE EMIT VSS npn13G2 Nx=1
XQ1_9 COLL BASE EMIT VSS npn13G2 Nx=1
XRs EMIT VSS VSS rsil w=10.4e-6 l=0.5e-6 m=1 b=0
XRf BASE LF_B VSS rppd w=2e-6 l=1.97e-6 m=1 b=0
XCwire_emit EMIT VSS cparasitic C=2f
.ends
.subckt lna_bias X BASE VSS
XRb1 X N1 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb2 N1 N2 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb3 N2 N3 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb4 N3 N4 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb5 N4 N5 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb6 N5 N6 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb7 N6 N7 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb8 N7 N8 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XRb9 N8 QB VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XCbx QB X cap_cmim w=20e-6 l=20e-6 m=1
XQR X QB QE VSS npn13G2 Nx=1
XRse QE VSS VSS rsil w=1.15e-6 l=0.5e-6 m=1 b=0
XRb X BASE VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
XCwire_n8 N8 VSS cparasitic C=1f
.ends
