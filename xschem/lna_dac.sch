v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=IIN}
C {opin.sym} -400 -40 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 0 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 40 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 80 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 120 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 160 0 0 {name=p9 lab=TRIM4}
T {GATE LINE} -20 -220 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 0 -120 0 0 {name=MD
l=1u
w=1008u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -150 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 20 -90 2 0 {name=l3 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 20 -120 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {Two units, so Iu
is half of IIN} -20 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=C1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -150 0 0 {name=l5 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 300 -90 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 420 -120 0 0 {name=C2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l7 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 420 -90 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 540 -120 0 0 {name=C3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 540 -150 0 0 {name=l9 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 540 -90 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 660 -120 0 0 {name=C4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
C {lab_pin.sym} 660 -150 0 0 {name=l11 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 660 -90 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {7.35 pF a plate. MIM, since a MOS decap's
gate leakage at 85 C adds to IIN. One plate
stays under the 5625 um2 MIM area rule.
Bottom plates on VDD need no plate load} 280 -40 0 0 0.25 0.25 {}
T {FIXED UNITS} 980 -220 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 1000 -120 0 0 {name=MF
l=1u
w=12096u
ng=432
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -150 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -120 0 0 {name=l14 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1020 -90 2 0 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -120 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {24 units of 504u/1u. The range (codes 2 to 29
over 2.0 to 1) covers the reference's rppd
corner and the replica's area draw at both
trim crossings, about 2.5% a code} 980 -40 0 0 0.25 0.25 {}
T {WEIGHTED UNITS} 1280 -220 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 1300 -120 0 0 {name=MU0
l=1u
w=504u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -150 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -120 0 0 {name=l18 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1320 -90 2 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 -120 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {One unit, W/L = 504 keeps
IC under 0.3 down to
slow_cold} 1280 -40 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 1600 -120 0 0 {name=MU1
l=1u
w=1008u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -150 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -120 0 0 {name=l22 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1620 -90 2 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 -120 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Two units} 1580 -40 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 1900 -120 0 0 {name=MU2
l=1u
w=2016u
ng=72
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -150 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -120 0 0 {name=l26 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1920 -90 2 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 -120 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {Four units} 1880 -40 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 2200 -120 0 0 {name=MU3
l=1u
w=4032u
ng=144
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2220 -150 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -120 0 0 {name=l30 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2220 -90 2 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 -120 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {Eight units} 2180 -40 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 2500 -120 0 0 {name=MU4
l=1u
w=8064u
ng=288
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 -150 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -120 0 0 {name=l34 sig_type=std_logic lab=G4}
C {lab_pin.sym} 2520 -90 2 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2520 -120 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {Sixteen units} 2480 -40 0 0 0.25 0.25 {}
T {GATE SWITCHES} -20 180 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 0 280 0 0 {name=MT0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l37 sig_type=std_logic lab=IIN}
C {lab_pin.sym} -20 280 0 0 {name=l38 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 310 2 0 {name=l39 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 280 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 300 280 0 0 {name=MT1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 250 2 0 {name=l41 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 280 280 0 0 {name=l42 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 320 310 2 0 {name=l43 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 280 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 600 280 0 0 {name=MT2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 250 2 0 {name=l45 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 580 280 0 0 {name=l46 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 620 310 2 0 {name=l47 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 280 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 900 280 0 0 {name=MT3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 250 2 0 {name=l49 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 880 280 0 0 {name=l50 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 920 310 2 0 {name=l51 sig_type=std_logic lab=G3}
C {lab_pin.sym} 920 280 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 1200 280 0 0 {name=MT4
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 250 2 0 {name=l53 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1180 280 0 0 {name=l54 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1220 310 2 0 {name=l55 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1220 280 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {Pass width follows the weight, so every group
charges with one time constant} -20 360 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 0 520 0 0 {name=MH0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l58 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 20 550 2 0 {name=l59 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 520 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 300 520 0 0 {name=MH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 490 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l62 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 320 550 2 0 {name=l63 sig_type=std_logic lab=G1}
C {lab_pin.sym} 320 520 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 600 520 0 0 {name=MH2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 490 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 520 0 0 {name=l66 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 550 2 0 {name=l67 sig_type=std_logic lab=G2}
C {lab_pin.sym} 620 520 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 900 520 0 0 {name=MH3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 490 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 520 0 0 {name=l70 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 920 550 2 0 {name=l71 sig_type=std_logic lab=G3}
C {lab_pin.sym} 920 520 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13_lv_pmos_junction.sym} 1200 520 0 0 {name=MH4
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 490 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 520 0 0 {name=l74 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1220 550 2 0 {name=l75 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1220 520 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {Pull-ups at half the pass width,
turn-off speed is not critical} -20 600 0 0 0.25 0.25 {}
T {BIT INVERTERS} 1480 180 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 1500 280 0 0 {name=MIP0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 250 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 280 0 0 {name=l78 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1520 310 2 0 {name=l79 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1520 280 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13_lv_nmos_junction.sym} 1500 520 0 0 {name=MIN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 490 2 0 {name=l81 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1480 520 0 0 {name=l82 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1520 550 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 520 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13_lv_pmos_junction.sym} 1800 280 0 0 {name=MIP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1820 250 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 280 0 0 {name=l86 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1820 310 2 0 {name=l87 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1820 280 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13_lv_nmos_junction.sym} 1800 520 0 0 {name=MIN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 490 2 0 {name=l89 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1780 520 0 0 {name=l90 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1820 550 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13_lv_pmos_junction.sym} 2100 280 0 0 {name=MIP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 250 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 280 0 0 {name=l94 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2120 310 2 0 {name=l95 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2120 280 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13_lv_nmos_junction.sym} 2100 520 0 0 {name=MIN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 2 0 {name=l97 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2080 520 0 0 {name=l98 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 2120 550 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 520 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13_lv_pmos_junction.sym} 2400 280 0 0 {name=MIP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 250 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 280 0 0 {name=l102 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2420 310 2 0 {name=l103 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2420 280 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13_lv_nmos_junction.sym} 2400 520 0 0 {name=MIN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 490 2 0 {name=l105 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2380 520 0 0 {name=l106 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2420 550 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 520 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13_lv_pmos_junction.sym} 2700 280 0 0 {name=MIP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2720 250 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 280 0 0 {name=l110 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2720 310 2 0 {name=l111 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 2720 280 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13_lv_nmos_junction.sym} 2700 520 0 0 {name=MIN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2720 490 2 0 {name=l113 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 2680 520 0 0 {name=l114 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 2720 550 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 520 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {Minimum logic, drives
only a switch gate} 1480 600 0 0 0.25 0.25 {}
T {WIRE LOADS} -20 780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=Cwire_iin
model=cparasitic
C=40f
spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l117 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 0 910 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {MD, the 24 fixed units,
four plates and the
switches, 400 um} -20 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 880 0 0 {name=Cwire_out
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 300 850 0 0 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 910 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {drains of 55 units,
across the array, 300 um} 280 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=Cwire_g4
model=cparasitic
C=25f
spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l121 sig_type=std_logic lab=G4}
C {lab_pin.sym} 600 910 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {16 units, 250 um} 580 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=Cwire_g3
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 900 850 0 0 {name=l123 sig_type=std_logic lab=G3}
C {lab_pin.sym} 900 910 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {8 units, 150 um} 880 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=Cwire_g2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l125 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1200 910 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {4 units, 100 um} 1180 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 880 0 0 {name=Cwire_g1
model=cparasitic
C=7f
spiceprefix=X}
C {lab_pin.sym} 1500 850 0 0 {name=l127 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1500 910 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {2 units, 70 um} 1480 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 880 0 0 {name=Cwire_g0
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1800 850 0 0 {name=l129 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1800 910 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {1 unit, 50 um} 1780 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 880 0 0 {name=Cwire_tb0
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2100 850 0 0 {name=l131 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2100 910 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {inverter to the
pass gate} 2080 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1180 0 0 {name=Cwire_tb1
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l133 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 0 1210 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {inverter to the
pass gate} -20 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 1180 0 0 {name=Cwire_tb2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 300 1150 0 0 {name=l135 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 300 1210 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {inverter to the
pass gate} 280 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 1180 0 0 {name=Cwire_tb3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 600 1150 0 0 {name=l137 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 600 1210 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {inverter to the
pass gate} 580 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 1180 0 0 {name=Cwire_tb4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 900 1150 0 0 {name=l139 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 900 1210 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {inverter to the
pass gate} 880 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1180 0 0 {name=Cwire_trim0
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 1150 0 0 {name=l141 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1200 1210 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {local piece to the
inverter and pull-up} 1180 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1180 0 0 {name=Cwire_trim1
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1500 1150 0 0 {name=l143 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1500 1210 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {local piece to the
inverter and pull-up} 1480 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1180 0 0 {name=Cwire_trim2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1800 1150 0 0 {name=l145 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1800 1210 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {local piece to the
inverter and pull-up} 1780 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1180 0 0 {name=Cwire_trim3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2100 1150 0 0 {name=l147 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 2100 1210 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {local piece to the
inverter and pull-up} 2080 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1480 0 0 {name=Cwire_trim4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l149 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 0 1510 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {local piece to the
inverter and pull-up} -20 1540 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. The unit array holds about
29,000 um2 of gate, so the gate lines and OUT run
a few hundred um. Group lines scale with the units
they reach.} -420 1900 0 0 0.25 0.25 {}
