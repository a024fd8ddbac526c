v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=X}
C {iopin.sym} 2500 -100 0 0 {name=p2 lab=BASE}
C {iopin.sym} 0 -480 0 1 {name=p3 lab=VSS}
T {REPLICA} 300 -560 0 0 0.4 0.4 {}
N 0 -300 200 -300 {}
N 200 -300 1400 -300 {}
N 1400 -300 1720 -300 {}
N 1720 -300 2000 -300 {}
N 2000 -300 2300 -300 {}
N 200 -300 200 -150 {}
N 200 -150 270 -150 {}
C {sg13g2_pr/rppd.sym} 300 -150 3 0 {name=Rb1
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 330 -150 410 -150 {}
C {lab_pin.sym} 330 -150 3 0 {name=l8 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 440 -150 3 0 {name=Rb2
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 470 -150 550 -150 {}
C {lab_pin.sym} 470 -150 3 0 {name=l10 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 580 -150 3 0 {name=Rb3
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 610 -150 690 -150 {}
C {lab_pin.sym} 610 -150 3 0 {name=l12 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 720 -150 3 0 {name=Rb4
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 750 -150 830 -150 {}
C {lab_pin.sym} 750 -150 3 0 {name=l14 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 860 -150 3 0 {name=Rb5
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 890 -150 970 -150 {}
C {lab_pin.sym} 890 -150 3 0 {name=l16 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 1000 -150 3 0 {name=Rb6
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1030 -150 1110 -150 {}
C {lab_pin.sym} 1030 -150 3 0 {name=l18 sig_type=std_logic lab=N6}
C {sg13g2_pr/rppd.sym} 1140 -150 3 0 {name=Rb7
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1170 -150 1250 -150 {}
C {lab_pin.sym} 1170 -150 3 0 {name=l20 sig_type=std_logic lab=N7}
C {sg13g2_pr/rppd.sym} 1280 -150 3 0 {name=Rb8
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {1.1 kohm each, 9.9 kohm in all. Nine copies of the Rb unit
in series give N = 9 times Rb, so the base-current drops
cancel and beta drops out} 300 -90 0 0 0.25 0.25 {}
C {lab_pin.sym} 1310 -150 3 0 {name=l23 sig_type=std_logic lab=N8}
C {sg13g2_pr/rppd.sym} 1340 -150 3 0 {name=Rb9
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 1370 -150 1400 -150 {}
N 1400 -150 1560 -150 {}
N 1560 -150 1560 0 {}
N 1560 0 1680 0 {}
C {lab_pin.sym} 1560 -150 2 0 {name=l22 sig_type=std_logic lab=QB}
C {sg13g2_pr/cap_cmim.sym} 1400 -220 2 0 {name=Cbx
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 1400 -190 1400 -150 {}
N 1400 -250 1400 -300 {}
T {0.60 pF bypasses the nine Rb above 27 MHz,
so the replica stays a plain diode
against Cdec and its loop cannot ring.
Bottom plate on X} 1300 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
N 1720 -30 1720 -300 {}
C {lab_pin.sym} 1720 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {One emitter at the core's current
density, so the core runs at
N = 9 times the replica current} 1840 -60 0 0 0.25 0.25 {}
N 1720 30 1720 70 {}
C {lab_pin.sym} 1720 70 0 0 {name=l5 sig_type=std_logic lab=QE}
C {sg13g2_pr/rsil.sym} 1720 100 0 0 {name=Rse
w=1.08e-6
l=1.57e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1720 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {18.3 ohm, Rs's length at a ninth of its width
and a little narrower for the core's straps, so
the emitter drops of QR and Q1 cancel} 1840 80 0 0 0.25 0.25 {}
T {DECOUPLING} 2000 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=Cdec
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
N 2000 -230 2000 -300 {}
C {lab_pin.sym} 2000 -170 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {5.4 pF holds X quiet and takes
the DAC's noise. Bottom plate
on VSS needs no plate load} 2000 -500 0 0 0.25 0.25 {}
T {BASE FEED} 2300 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=Rb
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
N 2300 -230 2300 -300 {}
N 2300 -170 2300 -100 {}
N 2300 -100 2500 -100 {}
T {1.1 kohm. Holds the base-current drop near
55 mV, so the DAC units keep 4VT at 1.08 V and
85 C with high rppd. Its noise current is
4.5% of the source's} 2300 -500 0 0 0.25 0.25 {}
T {WIRE AND PLATE LOADS} 280 500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=Cwire_x
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 630 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {100 um from the DAC
to Rb1, Rb and Cdec} 280 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cwire_base
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l31 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 600 630 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {50 um strap to the core
base, which lna_gain loads} 580 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cwire_qb
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} 900 630 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {30 um joining Rb8,
Cbx and the QR base} 880 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cwire_qe
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l35 sig_type=std_logic lab=QE}
C {lab_pin.sym} 1200 630 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {short strap to Rse} 1180 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Cwire_n4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l37 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1500 630 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {fold of the Rb chain} 1480 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=Cwire_n1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l100 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2100 630 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=Cwire_n2
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l102 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2400 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 600 0 0 {name=Cwire_n3
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l104 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2700 630 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=Cwire_n5
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l106 sig_type=std_logic lab=N5}
C {lab_pin.sym} 3000 630 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 600 0 0 {name=Cwire_n6
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l108 sig_type=std_logic lab=N6}
C {lab_pin.sym} 3300 630 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 600 0 0 {name=Cwire_n7
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l110 sig_type=std_logic lab=N7}
C {lab_pin.sym} 3600 630 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 600 0 0 {name=Cwire_n8
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3900 570 0 0 {name=l112 sig_type=std_logic lab=N8}
C {lab_pin.sym} 3900 630 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {links between the Rb units} 2080 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cplate_cbx
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1800 630 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Cbx bottom plate, Metal5
21.2 um square} 1780 660 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. Plate loads from the kit's
Magic extraction rules, nominal, 7.1 aF/um2 and
27.5 aF/um edge, with the 0.6 um Metal5 enclosure
of MIM.} 280 800 0 0 0.25 0.25 {}
