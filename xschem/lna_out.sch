v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=COLL}
C {opin.sym} -400 -120 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=VSS}
T {DC BLOCK} -20 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=Cout
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 0 -90 0 0 {name=l2 sig_type=std_logic lab=RFOUT}
T {3.76 pF, 13.7 ohm at 3.1 GHz in series
with the 50 ohm port, under 15 ohm} -20 -60 0 0 0.25 0.25 {}
T {WIRE AND PLATE LOADS} -20 20 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 120 0 0 {name=Cplate_rfout
model=cparasitic
C=24f
spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l3 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 0 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Cout bottom plate, Metal5 51.2 um square
7.1 aF/um2 and 27.5 aF/um edge} -20 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 120 0 0 {name=Cwire_rfout
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l5 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 300 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {150 um to the core edge} 280 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 120 0 0 {name=Cwire_coll
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l7 sig_type=std_logic lab=COLL}
C {lab_pin.sym} 600 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {50 um strap to the collector bus,
which lna_gain loads} 580 180 0 0 0.25 0.25 {}
T {Wire loads 0.1 fF/um. Plate loads from the kit's
Magic extraction rules, nominal, with the 0.6 um
Metal5 enclosure of MIM.} -420 300 0 0 0.25 0.25 {}
