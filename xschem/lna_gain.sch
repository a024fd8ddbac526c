v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=BASE}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=COLL}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=LF_A}
C {iopin.sym} -400 0 0 0 {name=p5 lab=LF_B}
C {iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
T {GAIN DEVICE} -1620 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -1600 -120 0 0 {name=Q1_1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -1580 -150 2 0 {name=l1000 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -1620 -120 0 0 {name=l1001 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -1580 -90 2 0 {name=l1002 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -1580 -120 2 0 {name=l1003 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1420 -120 0 0 {name=Q1_2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -1400 -150 2 0 {name=l1004 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -1440 -120 0 0 {name=l1005 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -1400 -90 2 0 {name=l1006 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -1400 -120 2 0 {name=l1007 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1240 -120 0 0 {name=Q1_3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -1220 -150 2 0 {name=l1008 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -1260 -120 0 0 {name=l1009 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -1220 -90 2 0 {name=l1010 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -1220 -120 2 0 {name=l1011 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -1060 -120 0 0 {name=Q1_4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -1040 -150 2 0 {name=l1012 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -1080 -120 0 0 {name=l1013 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -1040 -90 2 0 {name=l1014 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -1040 -120 2 0 {name=l1015 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -880 -120 0 0 {name=Q1_5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -860 -150 2 0 {name=l1016 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -900 -120 0 0 {name=l1017 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -860 -90 2 0 {name=l1018 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -860 -120 2 0 {name=l1019 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -700 -120 0 0 {name=Q1_6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -680 -150 2 0 {name=l1020 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -720 -120 0 0 {name=l1021 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -680 -90 2 0 {name=l1022 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -680 -120 2 0 {name=l1023 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -520 -120 0 0 {name=Q1_7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -500 -150 2 0 {name=l1024 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -540 -120 0 0 {name=l1025 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -500 -90 2 0 {name=l1026 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -500 -120 2 0 {name=l1027 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -340 -120 0 0 {name=Q1_8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} -320 -150 2 0 {name=l1028 sig_type=std_logic lab=COLL}
C {lab_pin.sym} -360 -120 0 0 {name=l1029 sig_type=std_logic lab=BASE}
C {lab_pin.sym} -320 -90 2 0 {name=l1030 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} -320 -120 2 0 {name=l1031 sig_type=std_logic lab=VSS}
T {Eight unit devices, in the order they are drawn.
The kit draws one emitter-area factor per instance,
so eight units average it. 9 mA, 1.1 mA an emitter,
fT within 7% of peak} -1620 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 300 -120 0 0 {name=Rs
w=10.4e-6
l=0.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -150 0 0 {name=l5 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 300 -90 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1.20 ohm, mostly contact. The emitter straps and
ground return add 0.17 ohm, drawn, and with RE 3.6
and 1/gm about 3.7 ohm the emitter side comes near
Rf (Rs + RE + 1/gm) = 50^2 at 9 mA} 280 -40 0 0 0.25 0.25 {}
T {FEEDBACK} 580 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=Rf
w=2e-6
l=1.97e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l7 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 600 -90 0 0 {name=l8 sig_type=std_logic lab=LF_B}
T {294 ohm sets 13 dB at 4.5 GHz against the
losses of Rst, Rb and L2. Rs stays positive} 580 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -120 0 0 {name=Cf
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -150 0 0 {name=l9 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 900 -90 0 0 {name=l10 sig_type=std_logic lab=COLL}
T {2.4 pF DC block, 21 ohm at
3.1 GHz beside Rf} 880 -40 0 0 0.25 0.25 {}
T {INPUT} 1180 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -120 0 0 {name=Cin
model=cap_cmim
w=55e-6
l=55e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -150 0 0 {name=l11 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 1200 -90 0 0 {name=l12 sig_type=std_logic lab=BASE}
T {4.5 pF, 11 ohm at 3.1 GHz
against the 50 ohm source} 1180 -40 0 0 0.25 0.25 {}
T {STABILIZER} 1480 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1500 -120 0 0 {name=Rst
w=2e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -150 0 0 {name=l13 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 1500 -90 0 0 {name=l14 sig_type=std_logic lab=ST}
T {100 ohm with Cst, the least shunt that
holds K above 1 at code 31, fast_cold} 1480 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -120 0 0 {name=Cst
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -150 0 0 {name=l15 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1800 -90 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.17 pF. With Rst the least shunt that holds
K above 1 at code 31, fast_cold, where K is least
in band. Bottom plate on VSS} 1780 -40 0 0 0.25 0.25 {}
T {WIDE-BAND DAMPING} 2080 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2100 -120 0 0 {name=Rlf
w=2e-6
l=1.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -150 0 0 {name=l35 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 2100 -90 0 0 {name=l36 sig_type=std_logic lab=LF_B}
T {242 ohm across Lf. The spiral's substrate
capacitance makes Lf a series resonator at
15 to 20 GHz that turns the feedback positive.
In band it adds about 25 ohm to Rf} 2080 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 -120 0 0 {name=Rsnub
w=4e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2400 -150 0 0 {name=l37 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 2400 -90 0 0 {name=l38 sig_type=std_logic lab=SNUB}
T {50 ohm with Csnub loads the collector
from about 20 GHz, where Q1 still has
gain into the open inductors} 2380 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -120 0 0 {name=Csnub
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2700 -150 0 0 {name=l39 sig_type=std_logic lab=SNUB}
C {lab_pin.sym} 2700 -90 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {75 fF, 470 ohm at 4.5 GHz.
Bottom plate on VSS} 2680 -40 0 0 0.25 0.25 {}
T {WIRE AND PLATE LOADS} -20 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Cwire_rfin
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {150 um from the core edge} -20 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwire_base
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l19 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 300 230 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {100 um to Cin, Rf, Rst, Rb} 280 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cwire_coll
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l21 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 600 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {collector bus to L2 and Cout, 150 um} 580 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=Cwire_emit
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l23 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 900 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {short strap to Rs} 880 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cwire_lf_a
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l25 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 1200 230 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {100 um to the Lf port} 1180 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cwire_lf_b
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l27 sig_type=std_logic lab=LF_B}
C {lab_pin.sym} 1500 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {100 um to the Lf port} 1480 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwire_st
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l29 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1800 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {short link Rst to Cst} 1780 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=Cwire_rlf_a
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l41 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 2100 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {20 um stub to Rlf} 2080 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=Cwire_rlf_b
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l43 sig_type=std_logic lab=LF_B}
C {lab_pin.sym} 2400 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20 um stub to Rlf} 2380 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2700 200 0 0 {name=Cwire_snub
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2700 170 0 0 {name=l45 sig_type=std_logic lab=SNUB}
C {lab_pin.sym} 2700 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {short link Rsnub to Csnub} 2680 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=Cwire_coll_snub
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l47 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 3000 230 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {30 um of collector bus to Rsnub} 2980 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cplate_cin
model=cparasitic
C=29f
spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l31 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 0 430 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Cin bottom plate, Metal5 56.2 um square} -20 460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=Cplate_cf
model=cparasitic
C=17f
spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l33 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 300 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Cf bottom plate, Metal5 41.2 um square} 280 460 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. Plate loads from the kit's
Magic extraction rules, nominal, 7.1 aF/um2 and
27.5 aF/um edge, with the 0.6 um Metal5 enclosure
of MIM.} -420 560 0 0 0.25 0.25 {}
