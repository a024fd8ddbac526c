** stand-in bias leaf with a chain of three
.subckt lna_bias X BASE VSS
XRb1 X N1 VSS rppd w=1e-6 l=4.0e-6 m=1 b=0
XRb2 N1 N2 VSS rppd w=1e-6 l=4.0e-6 m=1 b=0
XRb3 N2 QB VSS rppd w=1e-6 l=4.0e-6 m=1 b=0
XQR X QB QE VSS npn13G2 Nx=1
XRse QE VSS VSS rsil w=1.08e-6 l=1.57e-6 m=1 b=0
XCdec X VSS cap_cmim w=60e-6 l=60e-6 m=1
XRb X BASE VSS rppd w=1e-6 l=4.0e-6 m=1 b=0
.ends
