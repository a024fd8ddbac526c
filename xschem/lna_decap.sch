v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
T {RF RETURN FOR L2} -20 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=Cbyp
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -90 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {5.41 pF undamped, 9.5 ohm at 3.1 GHz.
Bottom plate on VSS needs no plate load.} -20 -60 0 0 0.25 0.25 {}
T {DAMPED BULK DECAP} 380 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 400 -120 0 0 {name=Rdamp
w=40e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -150 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -90 0 0 {name=l4 sig_type=std_logic lab=DAMP}
T {5.0 ohm de-Qs the 1 nH bond wire against the
bulk decap, whose sqrt(L/C) is 6.8 ohm.
Width 40 um because the end contacts
(35e-6/w each) alone give 7 ohm at 10 um.} 380 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -120 0 0 {name=Cbulk1
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -150 0 0 {name=l5 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 800 -90 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -120 0 0 {name=Cbulk2
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 960 -150 0 0 {name=l7 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 960 -90 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 -120 0 0 {name=Cbulk3
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 0 {name=l9 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1120 -90 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 -120 0 0 {name=Cbulk4
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l11 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1280 -90 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {21.6 pF in all, four times Cbyp.
Four instances keep separate mismatch draws.
Bottom plates on VSS need no plate load.} 780 -60 0 0 0.25 0.25 {}
T {WIRE LOADS} -20 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 140 0 0 {name=Cwire_vdd
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 0 110 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {supply rail across the core, 200 um} -20 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 400 140 0 0 {name=Cwire_damp
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=l15 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 400 170 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {joins four plates, 100 um} 380 200 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um.} -420 300 0 0 0.25 0.25 {}
