v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=BASE}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=VSS}
T {REPLICA} -20 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -150 2 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -90 2 0 {name=l3 sig_type=std_logic lab=QE}
C {lab_pin.sym} 20 -120 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {One emitter at the core's current
density, so the core runs at
N = 8 times the replica current} -20 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 300 -120 0 0 {name=Rse
w=1.26e-6
l=0.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -150 0 0 {name=l5 sig_type=std_logic lab=QE}
C {lab_pin.sym} 300 -90 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {9.9 ohm. With QR's 1.3 ohm of drawn strap
and return it is 8 times the core's emitter
side with its straps, so the emitter drops cancel} 280 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=Rb1
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 -90 0 0 {name=l8 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 720 -120 0 0 {name=Rb2
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -150 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 720 -90 0 0 {name=l10 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 840 -120 0 0 {name=Rb3
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 -150 0 0 {name=l11 sig_type=std_logic lab=N2}
C {lab_pin.sym} 840 -90 0 0 {name=l12 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 960 -120 0 0 {name=Rb4
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 -150 0 0 {name=l13 sig_type=std_logic lab=N3}
C {lab_pin.sym} 960 -90 0 0 {name=l14 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 1080 -120 0 0 {name=Rb5
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1080 -150 0 0 {name=l15 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1080 -90 0 0 {name=l16 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 1200 -120 0 0 {name=Rb6
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -150 0 0 {name=l17 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1200 -90 0 0 {name=l18 sig_type=std_logic lab=N6}
C {sg13g2_pr/rppd.sym} 1320 -120 0 0 {name=Rb7
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 -150 0 0 {name=l19 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1320 -90 0 0 {name=l20 sig_type=std_logic lab=N7}
C {sg13g2_pr/rppd.sym} 1440 -120 0 0 {name=Rb8
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 -150 0 0 {name=l21 sig_type=std_logic lab=N7}
C {lab_pin.sym} 1440 -90 0 0 {name=l22 sig_type=std_logic lab=QB}
T {1.1 kohm each, 8.8 kohm in all. Eight copies of the Rb unit
in series give 8 times Rb, so the base-current drops
cancel and beta drops out} 580 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -120 0 0 {name=Cbx
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1620 -90 0 0 {name=l24 sig_type=std_logic lab=X}
T {0.60 pF bypasses 8 Rb above 17 MHz,
so the replica stays a plain diode
against Cdec and its loop cannot ring.
Bottom plate on X} 1600 -40 0 0 0.25 0.25 {}
T {BASE FEED} 1980 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2000 -120 0 0 {name=Rb
w=1e-6
l=4.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2000 -150 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 2000 -90 0 0 {name=l26 sig_type=std_logic lab=BASE}
T {1.1 kohm. Holds the base-current drop near
55 mV, so the DAC units keep 4VT at 1.08 V and
85 C with high rppd. Its noise current is
4.5% of the source's} 1980 -40 0 0 0.25 0.25 {}
T {DECOUPLING} 2380 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -120 0 0 {name=Cdec
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 -150 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 2400 -90 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {5.4 pF holds X quiet and takes
the DAC's noise. Bottom plate
on VSS needs no plate load} 2380 -40 0 0 0.25 0.25 {}
T {WIRE AND PLATE LOADS} -20 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Cwire_x
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {100 um from the DAC
to Rb1, Rb and Cdec} -20 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwire_base
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l31 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 300 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {50 um strap to the core
base, which lna_gain loads} 280 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cwire_qb
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l33 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {30 um joining Rb8,
Cbx and the QR base} 580 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=Cwire_qe
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l35 sig_type=std_logic lab=QE}
C {lab_pin.sym} 900 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {short strap to Rse} 880 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cwire_n4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l37 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1200 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {fold of the Rb chain} 1180 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwire_n1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l100 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1800 230 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=Cwire_n2
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l102 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2100 230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=Cwire_n3
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l104 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2400 230 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 200 0 0 {name=Cwire_n5
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 2700 170 0 0 {name=l106 sig_type=std_logic lab=N5}
C {lab_pin.sym} 2700 230 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=Cwire_n6
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l108 sig_type=std_logic lab=N6}
C {lab_pin.sym} 3000 230 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 200 0 0 {name=Cwire_n7
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 3300 170 0 0 {name=l110 sig_type=std_logic lab=N7}
C {lab_pin.sym} 3300 230 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {links between the Rb units} 1780 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cplate_cbx
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1500 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Cbx bottom plate, Metal5
21.2 um square} 1480 260 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. Plate loads from the kit's
Magic extraction rules, nominal, 7.1 aF/um2 and
27.5 aF/um edge, with the 0.6 um Metal5 enclosure
of MIM.} -420 400 0 0 0.25 0.25 {}
