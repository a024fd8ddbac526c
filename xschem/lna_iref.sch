v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -80 0 0 {name=p3 lab=IOUT}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=GP}
T {PTAT CORE} -20 -220 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 0 -120 0 0 {name=MPA
l=2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -150 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -90 2 0 {name=l3 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -120 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {IC near 0.25 at 4.75 uA,
keeps Irep close to 1/R} -20 -40 0 0 0.25 0.25 {}
C {sg13_lv_pmos_junction.sym} 300 -120 0 0 {name=MPB
l=2u
w=1280u
ng=128
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -150 2 0 {name=l5 sig_type=std_logic lab=NR}
C {lab_pin.sym} 280 -120 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 -90 2 0 {name=l7 sig_type=std_logic lab=NC}
C {lab_pin.sym} 320 -120 2 0 {name=l8 sig_type=std_logic lab=NR}
T {K = 8 copies of MPA,
own well at NR} 280 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=R1
w=1.02u
l=60.1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -90 0 0 {name=l10 sig_type=std_logic lab=NR}
T {Irep goes as R^-1.05, 0.91 and
1.11 of typical at high and low
rppd. 60.1 um is the longest that
its place beside MPB takes, so
the width trims the range's centre} 580 -40 0 0 0.25 0.25 {}
T {NMOS CASCODE MIRROR} 980 -220 0 0 0.4 0.4 {}
C {sg13_lv_nmos_junction.sym} 1000 -120 0 0 {name=MNBC
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -150 2 0 {name=l11 sig_type=std_logic lab=NC}
C {lab_pin.sym} 980 -120 0 0 {name=l12 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1020 -90 2 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 -120 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {Cascode diode, short
since MNB sets the current} 980 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 1300 -120 0 0 {name=MNB
l=4u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -150 2 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 -120 0 0 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 -90 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -120 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {Moderate inversion,
L = 4u for matching} 1280 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 1600 -120 0 0 {name=MNAC
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -150 2 0 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1580 -120 0 0 {name=l20 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1620 -90 2 0 {name=l21 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1620 -120 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {Holds NA near NB, since
lv nmos DIBL is strong
even at L = 4u} 1580 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 1900 -120 0 0 {name=MNA
l=4u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 -150 2 0 {name=l23 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1880 -120 0 0 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1920 -90 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -120 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {Copy of MNB} 1880 -40 0 0 0.25 0.25 {}
T {OUTPUT SINK} 2280 -220 0 0 0.4 0.4 {}
C {sg13_lv_nmos_junction.sym} 2300 -120 0 0 {name=MN3C
l=1u
w=110u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -150 2 0 {name=l27 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 2280 -120 0 0 {name=l28 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2320 -90 2 0 {name=l29 sig_type=std_logic lab=NO}
C {lab_pin.sym} 2320 -120 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {11 MNBC, keeps NO at NB
whatever the DAC diode
sits at} 2280 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 2600 -120 0 0 {name=MN3
l=4u
w=110u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2620 -150 2 0 {name=l31 sig_type=std_logic lab=NO}
C {lab_pin.sym} 2580 -120 0 0 {name=l32 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 -90 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -120 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {11 MNB, 52 uA for the two-unit
DAC diode, so the typical part
trims to code 15 and both trim
crossings keep two codes spare
over 200 samples. Fingers of
MNB's 10 um: 13 um fingers
mirrored 12% high and drifted
2% with temperature} 2580 -40 0 0 0.25 0.25 {}
T {START-UP} 2980 -220 0 0 0.4 0.4 {}
C {sg13_lv_pmos_junction.sym} 3000 -120 0 0 {name=MS1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3020 -150 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -120 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -90 2 0 {name=l37 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3020 -120 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {Weakest pull-up, 0.1 to
0.25 uA once running} 2980 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 3300 -120 0 0 {name=MS2
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3320 -150 2 0 {name=l39 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3280 -120 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3320 -90 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -120 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {Quarter of MNB, lets go of
the kick at 0.6 to 1 uA of
core current} 3280 -40 0 0 0.25 0.25 {}
C {sg13_lv_nmos_junction.sym} 3600 -120 0 0 {name=MS3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3620 -150 2 0 {name=l43 sig_type=std_logic lab=GP}
C {lab_pin.sym} 3580 -120 0 0 {name=l44 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3620 -90 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -120 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {Pulls GP down from the
zero-current state} 3580 -40 0 0 0.25 0.25 {}
T {WIRE LOADS} -20 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Cwire_gp
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l47 sig_type=std_logic lab=GP}
C {lab_pin.sym} 0 230 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {gates of MPA and the
128 fingers of MPB, 100 um} -20 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=Cwire_nc
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l49 sig_type=std_logic lab=NC}
C {lab_pin.sym} 300 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {MPB drain strap to the
cascode gates, 80 um} 280 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=Cwire_nr
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l51 sig_type=std_logic lab=NR}
C {lab_pin.sym} 600 230 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MPB source strap and
well to R1, 80 um} 580 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=Cwire_nb
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l53 sig_type=std_logic lab=NB}
C {lab_pin.sym} 900 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {mirror gates, MN3
and MS2, 50 um} 880 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cwire_na
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l55 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1200 230 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {short link MNAC to MNA} 1180 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cwire_no
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l57 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1500 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {MN3C to MN3, 30 um} 1480 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwire_su
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l59 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1800 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {short start-up node} 1780 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=Cwire_iout
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l61 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 2100 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {50 um to the DAC, whose
gate line lna_dac loads} 2080 260 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um.} -420 400 0 0 0.25 0.25 {}
