v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 160 -700 0 0 0.4 0.4 {}
C {ipin.sym} 300 70 0 0 {name=p1 lab=RFIN}
C {iopin.sym} 300 -60 0 1 {name=p2 lab=BASE}
C {iopin.sym} 2700 -120 0 0 {name=p3 lab=COLL}
C {iopin.sym} 1400 -600 3 0 {name=p4 lab=LF_A}
C {iopin.sym} 900 -600 3 0 {name=p5 lab=LF_B}
C {iopin.sym} 300 -620 0 1 {name=p6 lab=VSS}
T {GAIN DEVICE} 1300 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1_1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 820 0 2 0 {name=l1003 sig_type=std_logic lab=VSS}
N 820 -30 820 -120 {}
N 820 30 820 120 {}
N 780 0 780 70 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1_2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1020 0 2 0 {name=l1007 sig_type=std_logic lab=VSS}
N 1020 -30 1020 -120 {}
N 1020 30 1020 120 {}
N 980 0 980 70 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1_3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 0 2 0 {name=l1011 sig_type=std_logic lab=VSS}
N 1220 -30 1220 -120 {}
N 1220 30 1220 120 {}
N 1180 0 1180 70 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q1_4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1420 0 2 0 {name=l1015 sig_type=std_logic lab=VSS}
N 1420 -30 1420 -120 {}
N 1420 30 1420 120 {}
N 1380 0 1380 70 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q1_5
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1620 0 2 0 {name=l1019 sig_type=std_logic lab=VSS}
N 1620 -30 1620 -120 {}
N 1620 30 1620 120 {}
N 1580 0 1580 70 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1_6
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1820 0 2 0 {name=l1023 sig_type=std_logic lab=VSS}
N 1820 -30 1820 -120 {}
N 1820 30 1820 120 {}
N 1780 0 1780 70 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q1_7
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2020 0 2 0 {name=l1027 sig_type=std_logic lab=VSS}
N 2020 -30 2020 -120 {}
N 2020 30 2020 120 {}
N 1980 0 1980 70 {}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Q1_8
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2220 0 2 0 {name=l1031 sig_type=std_logic lab=VSS}
N 2220 -30 2220 -120 {}
N 2220 30 2220 120 {}
N 2180 0 2180 70 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q1_9
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2420 0 2 0 {name=l1035 sig_type=std_logic lab=VSS}
N 2420 -30 2420 -120 {}
N 2420 30 2420 120 {}
N 2380 0 2380 70 {}
N 2220 -120 2420 -120 {}
N 2220 120 2420 120 {}
N 2180 70 2380 70 {}
N 820 -120 1020 -120 {}
N 820 120 1020 120 {}
N 780 70 980 70 {}
N 1020 -120 1220 -120 {}
N 1020 120 1220 120 {}
N 980 70 1180 70 {}
N 1220 -120 1420 -120 {}
N 1220 120 1420 120 {}
N 1180 70 1380 70 {}
N 1420 -120 1620 -120 {}
N 1420 120 1620 120 {}
N 1380 70 1580 70 {}
N 1620 -120 1820 -120 {}
N 1620 120 1820 120 {}
N 1580 70 1780 70 {}
N 1820 -120 2020 -120 {}
N 1820 120 2020 120 {}
N 1780 70 1980 70 {}
N 2020 -120 2220 -120 {}
N 2020 120 2220 120 {}
N 1980 70 2180 70 {}
T {Nine unit devices, in the order they are drawn.
The kit draws one emitter-area factor per instance,
so nine units average it. 9 mA, 1.0 mA an emitter,
fT 12% under its peak (make ft)} 1300 -290 0 0 0.25 0.25 {}
N 2420 120 2500 120 {}
N 2500 120 2500 160 {}
C {lab_pin.sym} 2500 120 2 0 {name=l5 sig_type=std_logic lab=EMIT}
C {sg13g2_pr/rsil.sym} 2500 190 0 0 {name=Rs
w=10e-6
l=1.57e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2500 220 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {2.0 ohm, over half of it body. More of the
emitter side in rsil than in RE (3.2 ohm), whose
corners move 27%. With 1/gm 2.9 ohm (27 C, 9 mA)
Rf (Rs + RE + 1/gm) is 47^2, and S11 is -15 dB at tt} 2640 180 0 0 0.25 0.25 {}
N 700 -270 700 -60 {}
N 700 -60 700 70 {}
N 700 70 700 220 {}
N 700 70 780 70 {}
N 300 -60 700 -60 {}
T {INPUT} 300 10 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 520 70 3 0 {name=Cin
model=cap_cmim
w=65e-6
l=65e-6
m=1
spiceprefix=X}
N 300 70 490 70 {}
N 550 70 700 70 {}
T {6.3 pF, 8 ohm at 3.1 GHz against the 50 ohm
source, for the match at the low band edge} 320 130 0 0 0.25 0.25 {}
T {STABILIZER} 300 190 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=Rst
w=2e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 700 280 700 340 {}
C {lab_pin.sym} 700 280 0 0 {name=l14 sig_type=std_logic lab=ST}
C {sg13g2_pr/cap_cmim.sym} 700 370 0 0 {name=Cst
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {100 ohm. Twice that leaves K where it is
and costs 0.1 dB of NF at slow_hot} 840 230 0 0 0.25 0.25 {}
T {75 fF, small for gain and noise. K at code 31,
fast_cold is 1.090, and 1.113 at 10 um, which costs
0.26 dB of S21 at 4.5 GHz. The layout takes no
less than 6.4 um. Bottom plate on VSS} 840 350 0 0 0.25 0.25 {}
T {FEEDBACK} 300 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 -300 2 0 {name=Rf
w=2e-6
l=1.85e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {274 ohm, about 270. With Lf and the trimmed
core it gives 13.0 dB at 4.5 GHz at tt} 840 -330 0 0 0.25 0.25 {}
N 700 -330 700 -460 {}
N 700 -460 900 -460 {}
N 900 -460 1070 -460 {}
N 900 -600 900 -460 {}
C {sg13g2_pr/rppd.sym} 1100 -460 1 0 {name=Rlf
w=2e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1130 -460 1400 -460 {}
N 1400 -460 2300 -460 {}
N 2300 -460 2300 -330 {}
N 1400 -600 1400 -460 {}
T {Lf, off core} 1060 -580 0 0 0.25 0.25 {}
T {WIDE-BAND DAMPING} 1500 -700 0 0 0.4 0.4 {}
T {139 ohm across Lf. The spiral's substrate
capacitance makes Lf a series resonator at
15 to 20 GHz that turns the feedback positive,
and with the ground return the extracted core
needs the lower value to hold K at 20 GHz} 1500 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -300 0 0 {name=Cf
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X}
N 2300 -270 2300 -120 {}
T {2.4 pF DC block, 21 ohm at
3.1 GHz beside Rf} 2440 -330 0 0 0.25 0.25 {}
N 2220 -120 2300 -120 {}
N 2300 -120 2500 -120 {}
N 2500 -120 2700 -120 {}
N 2500 -120 2500 -80 {}
C {sg13g2_pr/rppd.sym} 2500 -50 0 0 {name=Rsnub
w=4e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 2500 -20 2500 40 {}
C {lab_pin.sym} 2500 -20 0 0 {name=l38 sig_type=std_logic lab=SNUB}
C {sg13g2_pr/cap_cmim.sym} 2500 70 0 0 {name=Csnub
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2500 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {50 ohm with Csnub loads the collector
from about 20 GHz, where Q1 still has
gain into the open inductors} 2640 -70 0 0 0.25 0.25 {}
T {75 fF, 470 ohm at 4.5 GHz.
Bottom plate on VSS} 2640 50 0 0 0.25 0.25 {}
T {WIRE AND PLATE LOADS} 300 600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 320 700 0 0 {name=Cwire_rfin
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l17 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 320 730 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {150 um from the core edge} 300 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 620 700 0 0 {name=Cwire_base
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l19 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 620 730 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {100 um to Cin, Rf, Rst, Rb} 600 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 920 700 0 0 {name=Cwire_coll
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l21 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 920 730 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {collector bus to L2 and Cout, 150 um} 900 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1220 700 0 0 {name=Cwire_emit
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l23 sig_type=std_logic lab=EMIT}
C {lab_pin.sym} 1220 730 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {short strap to Rs} 1200 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1520 700 0 0 {name=Cwire_lf_a
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l25 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 1520 730 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {100 um to the Lf port} 1500 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1820 700 0 0 {name=Cwire_lf_b
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l27 sig_type=std_logic lab=LF_B}
C {lab_pin.sym} 1820 730 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {100 um to the Lf port} 1800 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2120 700 0 0 {name=Cwire_st
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l29 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2120 730 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {short link Rst to Cst} 2100 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2420 700 0 0 {name=Cwire_rlf_a
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l41 sig_type=std_logic lab=LF_A}
C {lab_pin.sym} 2420 730 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {20 um stub to Rlf} 2400 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2720 700 0 0 {name=Cwire_rlf_b
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l43 sig_type=std_logic lab=LF_B}
C {lab_pin.sym} 2720 730 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20 um stub to Rlf} 2700 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3020 700 0 0 {name=Cwire_snub
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l45 sig_type=std_logic lab=SNUB}
C {lab_pin.sym} 3020 730 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {short link Rsnub to Csnub} 3000 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3320 700 0 0 {name=Cwire_coll_snub
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 3320 670 0 0 {name=l47 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 3320 730 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {30 um of collector bus to Rsnub} 3300 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 320 900 0 0 {name=Cplate_cin
model=cparasitic
C=29f
spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l31 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 320 930 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {Cin bottom plate, Metal5 56.2 um square} 300 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 620 900 0 0 {name=Cplate_cf
model=cparasitic
C=17f
spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l33 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 620 930 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Cf bottom plate, Metal5 41.2 um square} 600 960 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. Plate loads from the kit's
Magic extraction rules, nominal, 7.1 aF/um2 and
27.5 aF/um edge, with the 0.6 um Metal5 enclosure
of MIM.} 300 1060 0 0 0.25 0.25 {}
