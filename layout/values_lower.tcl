# CELL
set cell_name lna_core

# GAIN STAGE
set q1_units 9                     ;# npn13G2 Nx=1 units of Q1
set rs_wl {10 1.57}                ;# drawn as one piece a half row, w split by units
set rst_wl {2 0.5}
set cst_side 7
set rf_wl {2 1.85}
set rlf_wl {2 0.8}                 ;# loss across Lf
set cf_side 40
set cin_side 65
set rsnub_wl {4 0.5}               ;# collector snubber
set csnub_side 7

# OUTPUT
set cout_side 50

# BIAS
set replica_units 1
set rse_wl {1.08 1.57}             ;# N Rs
set rb_wl {1 4.0}                  ;# each of the N to QB, and the one to the base
set cbx_side 20
set cdec_side 60

# DAC
set dac_fixed 24                   ;# fixed units of the DAC
set dac_bits {1 2 4 8 16}          ;# units of MU0..MU4
set dac_diode 2                    ;# units of the diode MD
set dac_unit_w 28                  ;# finger width, um
set dac_unit_l 1
set dac_unit_ng 18
set cdac_side 70                   ;# C1..C4
set cdac_count 4
set mt_sizes {{1 1} {2 1} {4 1} {8 2} {16 4}}     ;# MT0..MT4 w ng
set mh_sizes {{0.5 1} {1 1} {2 1} {4 1} {8 2}}    ;# MH0..MH4 w ng
set inverter_p 0.5
set inverter_n 0.3
set switch_l 0.13

# REFERENCE
set iref_r1_wl {1.02 60.1}
set mpa_half {80 2 8}              ;# w l ng; MPA is two of them
set mpb_halves 16
set mn_mirror {10 4}               ;# MNB, MNA
set mn_cascode {10 1}              ;# MNBC, MNAC
set mn3 {110 4 11}
set mn3c {110 1 11}
set ms1_wl {0.15 40}
set ms2_wl {2.5 4}
set ms3_wl {1 0.5}

# SUPPLY DECOUPLING
set cbyp_side 60
set cbulk_side 60
set cbulk_count 4
set rdamp_wl {40 0.5}
