# CF AND COUT
# Above the row: Cf from the collector to LF_A, Cout from the collector to RFOUT
cap cf $cf_side $cf_x 20.0
cap cout $cout_side $cout_x 20.0
lrect m4 [expr {$cf_x + 10.0}] 10.0 [expr {$cf_x + 34.0}] 16.0
lrect via4 [expr {$cf_x + 10.5}] 12.5 [expr {$cf_x + 33.5}] 15.5
lrect m5 [expr {$cf_x + 10.0}] 12.0 [expr {$cf_x + 34.0}] 20.0
set lf_a_top [expr {20.0 + $cf_side + 6}]
lrect m6 [expr {$cf_x + 9}] [expr {20.0 + $cf_side / 2}] [expr {$cf_x + 29}] $lf_a_top
lpin LF_A m6 [expr {$cf_x + 15}] [expr {$lf_a_top - 2}] [expr {$cf_x + 16}] [expr {$lf_a_top - 1}]
lrect m4 [expr {$cout_x + 4.0}] 10.0 [expr {$cout_x + 28.0}] 15.0
lstack 4 6 [expr {$cout_x + 4.0}] 10.5 [expr {$cout_x + 28.0}] 15.0
lrect m6 [expr {$cout_x + 10.0}] 10.5 [expr {$cout_x + 22.0}] [expr {20.0 + $cout_side / 2}]
set cout_right [expr {$cout_x + $cout_side + 0.6}]
set cout_mid [expr {20.0 + $cout_side / 2.0}]
lrect m5 [expr {$cout_right - 1.0}] [expr {$cout_mid - 5.0}] [expr {$cout_right + 6.0}] [expr {$cout_mid + 5.0}]
lpin RFOUT m5 [expr {$cout_right + 4.0}] [expr {$cout_mid - 1.0}] [expr {$cout_right + 5.0}] $cout_mid
lpin COLL m4 [expr {$cout_x + 20.0}] 6.5 [expr {$cout_x + 21.0}] 7.5

# RST, CST AND RF
# Both resistors hang from the base bus; Rst's lower end rises on TopMetal1 to Cst
set rst_cell [device rst rppd w=${rst_w}u l=${rst_l}u b=0]
set rf_cell [device rf rppd w=${rf_w}u l=${rf_l}u b=0]
foreach cell [list $rst_cell $rf_cell] w [list $rst_w $rf_w] l [list $rst_l $rf_l] x [list $rst_x $rf_x] y [list $rst_y $rp_y] {
    lplace $cell $x $y
    lrect m1 [expr {$x + 0.02}] [expr {$y + $l + 0.13}] [expr {$x + $w - 0.02}] -12.5
}
lrect m1 [expr {$rf_x + 0.02}] [expr {$rp_y - 1.0}] [expr {$rf_x + $rf_w - 0.02}] [expr {$rp_y - 0.13}]
lpin LF_B m1 [expr {$rf_x + 0.5}] [expr {$rp_y - 0.9}] [expr {$rf_x + 1.0}] [expr {$rp_y - 0.5}]
lrect m1 $rst_via [expr {$rst_y - 0.8}] [expr {$rst_x + $rst_w - 0.02}] [expr {$rst_y - 0.13}]
lrect m1 $rst_via [expr {$rst_y - 0.8}] [expr {$rst_via + 2.0}] -15.5
lstack 1 6 $rst_via -17.5 [expr {$rst_via + 2.0}] -15.5

# Cst's bottom plate meets the snubber's VSS strip on Metal5
cap cst $cst_side $cst_x $cst_y
lrect m6 $rst_via -17.5 [expr {$rst_via + 2.0}] [expr {$cst_y + $cst_side / 2.0}]
lrect m6 $rst_via [expr {$cst_y + $cst_side / 2.0 - 2.0}] [expr {$cst_x + $cst_side / 2.0}] [expr {$cst_y + $cst_side / 2.0}]

# RLF
# Across Lf, under the VSS bus: LF_A comes down on TopMetal1 from Cf, LF_B on Metal1 from Rf
set rlf_cell [device rlf rppd w=${rlf_w}u l=${rlf_l}u b=0]
lplace $rlf_cell $rlf_x $rlf_y
lrect m1 [expr {$rlf_x + 0.02}] $rlf_top [expr {$rlf_x + $rlf_w - 0.02}] -27.0
lstack 1 6 -4.5 [expr {$rlf_top + 0.4}] 0.5 -26.0
lrect m6 -4.5 [expr {$rlf_top + 0.4}] 0.5 [expr {20.0 + $cf_side / 2}]
lrect m1 [expr {$rf_x + 0.5}] [expr {$rlf_y - 1.0}] [expr {$rf_x + 1.5}] [expr {$rp_y - 0.5}]
lrect m1 [expr {$rf_x + 0.5}] [expr {$rlf_y - 1.0}] [expr {$rlf_x + $rlf_w - 0.02}] [expr {$rlf_y - 0.13}]

# SNUBBER
# On the collector, left of Cf: COLL runs out on Metal3
lassign $rsnub_wl rsn_w rsn_l
set rsnub_cell [device rsnub rppd w=${rsn_w}u l=${rsn_l}u b=0]
set rsn_x -16.0
set rsn_y 10.0
lrect m3 $rsn_x 4.0 [expr {$first_q - 2.9}] 8.0
lplace $rsnub_cell $rsn_x $rsn_y
lrect m1 [expr {$rsn_x + 0.02}] 7.0 [expr {$rsn_x + $rsn_w - 0.02}] [expr {$rsn_y - 0.13}]
lstack 1 3 [expr {$rsn_x + 0.02}] 7.0 [expr {$rsn_x + $rsn_w - 0.02}] 8.0
set rsn_top [expr {$rsn_y + $rsn_l + 0.13}]
lrect m1 [expr {$rsn_x + 0.02}] $rsn_top -7.5 [expr {$rsn_top + 0.6}]
lstack 1 6 -11.5 $rsn_top -7.5 [expr {$rsn_top + 3.0}]
set csn_y [expr {max(15.0, $rsn_top + 4.0)}]
if {$cst_y + $cst_side + 0.6 > 6.5 || $csn_x + 6.0 < $cst_x - 0.6} { error "Cst does not fit between the base bus and the snubber" }
if {$csn_y + $csnub_side + 2.0 > $cin_y} { error "Csnub reaches Cin" }
cap csnub $csnub_side $csn_x $csn_y
lrect m6 [expr {$csn_x + 1.0}] [expr {$rsn_top + 0.5}] -7.5 [expr {$csn_y + $csnub_side / 2.0}]
lrect m5 [expr {$csn_x + 2.0}] -24.5 [expr {$csn_x + 6.0}] [expr {$csn_y + 0.5}]
lrect via4 [expr {$csn_x + 2.5}] -24.5 [expr {$csn_x + 5.5}] -19.0

# CIN
# Above Cf and Cout; BASE rises to its bottom plate on a narrow Metal5 strip at the left
cap cin $cin_side $cin_x $cin_y
lrect m1 $base_via -13.0 $base_left -11.5
lstack 1 5 $base_via -13.0 [expr {$base_via + 4.0}] -11.5
lrect m5 [expr {$base_via + 1.0}] -13.0 [expr {$base_via + 3.0}] [expr {$cin_y + 1.0}]
set cin_mid [expr {$cin_side / 2.0}]
lrect m6 [expr {$cin_x + $cin_mid - 5.0}] [expr {$cin_y + $cin_mid - 5.0}] [expr {$cin_x + $cin_mid + 5.0}] [expr {$cin_y + $cin_mid + 5.0}]
lpin RFIN m6 [expr {$cin_x + $cin_mid - 0.5}] [expr {$cin_y + $cin_mid - 0.5}] [expr {$cin_x + $cin_mid + 0.5}] [expr {$cin_y + $cin_mid + 0.5}]
