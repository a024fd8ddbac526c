* lumped inductor, Q = 10 at 4.5 GHz, with its capacitance to substrate
.param ind_cap_scale=1

.subckt lna_ind A B SUB l=1n
L1 A MID {l}
R1 MID B {6.2831853*4.5e9*l/10}

* Half the spiral's capacitance to substrate at each end, 9.2 fF per nH. A 3.5 nH
* inductor3 (octagon, current-sheet formula) is 4 turns of 6 um TopMetal2 at 2.1 um
* space and 108 um inside, 1.83 mm of trace. The kit's Magic extraction rules give
* TopMetal2 3.23 aF/um2 and 31.2 aF/um edge to substrate, 64 fF with the fringe of the
* inner and outer edges only, since neighbouring turns screen the rest. Area alone is
* 0.55 of that and fringe on every edge 2.3 times, so the rf bench also runs
* ind_cap_scale at 0.5 and 2.
CA A SUB {ind_cap_scale*9.2e-6*l}
CB B SUB {ind_cap_scale*9.2e-6*l}
.ends lna_ind
