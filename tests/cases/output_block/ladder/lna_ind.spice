** stand-in lumped inductor
.subckt lna_ind A B SUB l=1n
L1 A MID {l}
R1 MID B 2.8
CA A SUB 10f
CB B SUB 10f
.ends lna_ind
