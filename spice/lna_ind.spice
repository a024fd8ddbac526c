* lumped inductor, Q = 10 at 4.5 GHz
.subckt lna_ind A B l=1n
L1 A MID {l}
R1 MID B {6.2831853*4.5e9*l/10}
.ends lna_ind
