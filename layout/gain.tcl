# GAIN STAGE AND REPLICA
# One row of npn13G2 units: dummy, Q1 units, QR in the middle, Q1 units, dummy. An odd count
# puts the extra unit on the right. The pitch leaves 0.7 um between the devices' pSD (pSD.b).
# The collector bar is on top, the base bar below and the emitter in the middle on Metal2.
# Coordinates are local to the row, with the first dummy at x = 0.
set pitch 7.4
set half [expr {$q1_units / 2}]
set row {D}
for {set i 0} {$i < $half} {incr i} { lappend row Q }
for {set i 0} {$i < $replica_units} {incr i} { lappend row R }
for {set i $half} {$i < $q1_units} {incr i} { lappend row Q }
lappend row D
set row_end [expr {([llength $row] - 1) * $pitch}]
set q1_x {}
set qr_x {}
for {set j 0} {$j < [llength $row]} {incr j} {
    switch [lindex $row $j] {
        Q { lappend q1_x [expr {$j * $pitch}] }
        R { lappend qr_x [expr {$j * $pitch}] }
    }
}
set first_q [lindex $q1_x 0]
set last_q [lindex $q1_x end]
set groups [list [lrange $q1_x 0 [expr {$half - 1}]] [lrange $q1_x $half end]]
set qr_first [lindex $qr_x 0]
set qr_last [lindex $qr_x end]
set qx [expr {($qr_first + $qr_last) / 2.0}]
set qb_x [expr {$qr_last + 2.0}]

# PLACES
# Buses and pads keep their heights for any size; resistors grow downwards from fixed tops.
set ebus {-9.5 -4.0}
set vss_bus {-25.0 -18.0}
set base_left -17.0
set base_right [expr {$row_end + 8.0}]
set vss_right [expr {$row_end + 10.0}]
set pad_top -13.3
set pad_bottom -21.0
lassign $rs_wl rs_w rs_l
lassign $rse_wl rse_w rse_l
set rs_y [expr {-15.5 - max($rs_l, $rse_l)}]
if {$rs_y - 0.2 < $pad_bottom + 1.1} { error "Rs or Rse is too long for its pads" }

lassign $rf_wl rf_w rf_l
lassign $rst_wl rst_w rst_l
set rp_y [expr {min(-16.5, -14.53 - $rf_l)}]
set rst_y [expr {min(-16.5, -14.53 - $rst_l)}]
set rf_x -9.0
set rst_x [expr {$rf_x - 3.0 - $rst_w}]
set cst_x [expr {-7.0 - $cst_side}]                        ;# Cst sits between the base bus and the snubber
set cst_y -10.0
set csn_x [expr {-13.0 - $csnub_side}]
# Rst's lower end rises on a stack to TopMetal1 left of Cst's top plate (TM1.b) and of the
# snubber's Metal5 strip
set rst_via [expr {min($rst_x - 7.5, $cst_x - 4.5, $csn_x - 1.5)}]
set vss_left [expr {min($rst_via, $csn_x) - 1.0}]
set base_via [expr {min($rst_via, $csn_x - 0.6) - 4.5}]     ;# BASE rises to Cin here
foreach side [list $cf_side $cout_side] {
    if {$side < 30} { error "Cf and Cout are drawn from 30 um up" }
}
set cf_x -4.0
set cout_x [expr {max(40.0, $cf_x + $cf_side + 4.0)}]
set trunk_x [expr {max($row_end + 26.0, $cout_x + $cout_side + 8.6)}]   ;# X on Metal4, up to the DAC, clear of RFOUT's pad
set cin_x $base_via
set cin_y [expr {max(20.0 + $cf_side + 6.0, 20.0 + $cout_side) + 4.0}]

lassign $rb_wl rb_w rb_l
set rb_pitch [expr {$rb_w + 1.0}]
set rb_top -35.87
set rb_y [expr {$rb_top - 0.13 - $rb_l}]
set rb_bottom [expr {$rb_y - 0.43}]
set rb_x0 [expr {$qb_x + ($q1_units % 2 ? 1.0 : 0.0)}]     ;# room for QB to reach an odd string's lower end
set rb1_x [expr {$rb_x0 + $rb_pitch * ($q1_units - 1)}]
set rbase_x [expr {$rb1_x + $rb_pitch + 1.0}]
set cbx_x [expr {$rbase_x + $rb_w + 3.0}]
set cbx_y [expr {-20.0 - $cbx_side}]
if {$rbase_x + $rb_w > $base_right - 1.5 || $cbx_x + $cbx_side > $trunk_x - 2.0} { error "the bias string does not fit under the row" }

lassign $rlf_wl rlf_w rlf_l
set rlf_x -4.0
set rlf_top -31.27
set rlf_y [expr {$rlf_top - 0.13 - $rlf_l}]

# The block's lower left, and its frame beside the DAC
set gain_left [expr {min($cin_x - 0.6, $vss_left)}]
if {$rp_y - 1.0 < $rlf_top + 1.0} { error "Rf reaches Rlf" }
set gain_bottom [expr {min($rb_bottom - 0.6, $cbx_y - 0.6, $rlf_y - 1.0, $rst_y - 0.8)}]
set gain_right [expr {$trunk_x + 3.0}]
set gain_top [expr {$cin_y + $cin_side + 0.6}]
set hx [expr {$gain_vss_x + 3.0 - $gain_left}]
set hy [expr {$floor_y - $gain_bottom}]
frame $hx $hy

# ROW
set npn [device npn13g2_x1 npn13G2 Nx=1]
for {set j 0} {$j < [llength $row]} {incr j} { lplace $npn [expr {$j * $pitch}] 0 }
set dummy_x [list 0 $row_end]

# Collector bus above the row
lrect m3 [expr {$first_q - 2.9}] 4.0 [expr {$last_q + 2.9}] 10.0
lrect m4 [expr {$first_q - 2.9}] 4.0 [expr {$last_q + 2.9}] 10.0
lrect via3 [expr {$first_q - 2.6}] 4.3 [expr {$last_q + 2.6}] 9.7
foreach x $q1_x {
    lrect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 5.5
    lstack 1 3 [expr {$x - 0.925}] 4.0 [expr {$x + 0.925}] 5.5
}

# Emitters: each unit's Metal2 straight down into a bus of Metal2 to Metal4
set ebus_h [expr {[lindex $ebus 1] - [lindex $ebus 0]}]
foreach x $q1_x {
    lrect m2 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] -4.0
}
foreach group $groups {
    set a [expr {[lindex $group 0] - 2.9}]
    set b [expr {[lindex $group end] + 2.9}]
    lrect m2 $a -9.5 $b -4.0
    lrect via2 [expr {$a + 0.3}] -9.2 [expr {$b - 0.3}] -4.3
}
lrect m3 [expr {$first_q - 2.9}] -9.5 [expr {$last_q + 2.9}] -4.0
lrect m4 [expr {$first_q - 2.9}] -9.5 [expr {$last_q + 2.9}] -4.0
lrect via3 [expr {$first_q - 2.6}] -9.2 [expr {$last_q + 2.6}] -4.3

# Bases: straight down into a Metal1 bus
foreach x $q1_x {
    lrect m1 [expr {$x - 0.3}] -1.26 [expr {$x + 0.3}] -11.5
}
lrect m1 $base_left -13.0 $base_right -11.5

# Dummies: collector, emitter and base joined on Metal1, tied to a substrate strip beside them
foreach x $dummy_x side {-1 1} {
    lrect m1 [expr {$x - 0.35}] -1.26 [expr {$x + 0.35}] 1.25
    set tx [expr {$x + $side * 4.8}]
    ptap [expr {$tx - 0.5}] -3.0 [expr {$tx + 0.5}] 3.0
    lrect m1 [expr {min($x, $tx)}] -0.2 [expr {max($x, $tx)}] 0.2
    lrect m1 [expr {$tx - 0.4}] -3.0 [expr {$tx + 0.4}] 3.0
    lstack 1 2 [expr {$tx - 0.4}] -3.0 [expr {$tx + 0.4}] -2.0
    lrect m2 [expr {$tx - 0.4}] -3.0 [expr {$tx + 0.4}] -18.5
}

# RS
# One piece under each half of the row, fed from its middle, each as wide as its share of
# units. Wide Metal1 pads on both bars take enough via cuts that the drop and return stay
# well under Rs.
set rs_centres {}
set rs_pads {}
set rs_widths {}
foreach group $groups {
    set xc [expr {([lindex $group 0] + [lindex $group end]) / 2.0}]
    set units [llength $group]
    if {$rs_widths eq ""} {
        set piece_w [expr {round($rs_w * $units / double($q1_units) * 100.0) / 100.0}]
    } else {
        set piece_w [expr {round(($rs_w - [ladd $rs_widths]) * 100.0) / 100.0}]
    }
    lappend rs_widths $piece_w
    set pad [expr {max(5.0, $piece_w / 2.0 + 1.0)}]
    lappend rs_centres $xc
    lappend rs_pads $pad
    set cell [device rs[format %.0f [expr {$piece_w * 100}]] rsil w=${piece_w}u l=${rs_l}u]
    lplace $cell [expr {$xc - $piece_w / 2.0}] $rs_y
    lrect m1 [expr {$xc - $pad}] [expr {$rs_y + $rs_l + 0.07}] [expr {$xc + $pad}] $pad_top
    lrect via1 [expr {$xc - $pad + 0.1}] [expr {$rs_y + $rs_l + 0.2}] [expr {$xc + $pad - 0.1}] [expr {$pad_top - 0.1}]
    lrect m2 [expr {$xc - $pad}] [expr {$rs_y + $rs_l + 0.1}] [expr {$xc + $pad}] -9.5
    lrect m1 [expr {$xc - $pad}] $pad_bottom [expr {$xc + $pad}] [expr {$rs_y - 0.07}]
    lrect m2 [expr {$xc - $pad}] $pad_bottom [expr {$xc + $pad}] [expr {$rs_y - 0.07}]
    lrect via1 [expr {$xc - $pad + 0.1}] [expr {$pad_bottom + 0.1}] [expr {$xc + $pad - 0.1}] [expr {$rs_y - 0.2}]
}
if {[lindex $rs_centres 0] + [lindex $rs_pads 0] > $qx - 3.5 || [lindex $rs_centres 1] - [lindex $rs_pads 1] < $qb_x + 1.0} {
    error "the Rs pads reach the replica"
}

# REPLICA
# Emitters joined and down on wide Metal2 to Rse, bases jogged right and down, collectors up to X
set rse_x [expr {min($qx - $rse_w / 2.0, $qb_x - 0.4 - $rse_w)}]
set rse_pad [list [expr {min($qx - 2.5, $rse_x - 0.5)}] [expr {$qx + 1.7}]]
set rse_cell [device rse rsil w=${rse_w}u l=${rse_l}u]
lplace $rse_cell $rse_x $rs_y
foreach x $qr_x {
    lrect m2 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] -4.5
    lrect m1 [expr {$x - 0.3}] -1.26 [expr {$x + 0.3}] -3.9
    lrect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 13.5
    lstack 1 2 [expr {$x - 0.925}] 11.5 [expr {$x + 0.925}] 13.5
}
lassign $rse_pad pl pr
lrect m2 [expr {$qr_first - 0.925}] -4.5 [expr {$qr_last + 0.925}] -3.5
lrect m2 [expr {$qx - 1.6}] -3.5 [expr {$qx + 1.5}] [expr {$rs_y + $rse_l + 0.1}]
lrect m1 $pl [expr {$rs_y + $rse_l + 0.07}] $pr $pad_top
lrect via1 [expr {$pl + 1.0}] [expr {$rs_y + $rse_l + 0.2}] [expr {$pr - 0.3}] [expr {$pad_top - 0.1}]
lrect m1 $pl $pad_bottom $pr [expr {$rs_y - 0.07}]
lrect m2 $pl $pad_bottom $pr [expr {$rs_y - 0.07}]
lrect via1 [expr {$pl + 1.0}] [expr {$pad_bottom + 0.1}] [expr {$pr - 0.3}] [expr {$rs_y - 0.2}]
lrect m1 [expr {$qr_first - 0.3}] -3.9 [expr {$qb_x + 0.6}] -3.3
lrect m1 $qb_x -3.9 [expr {$qb_x + 0.6}] -10.3
lstack 1 2 $qb_x -11.0 [expr {$qb_x + 0.6}] -10.3
lrect m2 $qb_x -10.3 [expr {$qb_x + 0.6}] -14.5
lstack 1 2 $qb_x -14.5 [expr {$qb_x + 0.6}] -13.8
lrect m1 $qb_x -14.5 [expr {$qb_x + 0.6}] -30.0

# VSS BUS
# Under the row, with substrate ties, and out on Metal3 to the trunk beside the DAC
lstack 2 4 $vss_left -25.0 $vss_right -18.0
foreach span [list [list -2.0 [expr {$qb_x - 1.0}]] [list [expr {$qb_x + 1.6}] [expr {$base_right - 2.0}]]] {
    lassign $span a b
    ptap $a -22.2 $b -21.4
    lrect m1 [expr {$a + 0.1}] -22.3 [expr {$b - 0.1}] -21.3
    lrect via1 [expr {$a + 0.2}] -22.2 [expr {$b - 0.2}] -21.4
}
rect m3 [expr {$gain_vss_x - 1.0}] [expr {$hy - 25.0}] [expr {$hx + $vss_left}] [expr {$hy - 18.0}]

# VSS enters at the label under the row
lpin VSS m4 [expr {$qx - 0.5}] -22.0 [expr {$qx + 0.5}] -21.0
set vss_label_x $qx

puts "GAIN: $q1_units units, row [format %.1f [expr {$row_end + 6.7}]] um, block [format %.1f [expr {$gain_right - $gain_left}]] x [format %.1f [expr {$gain_top - $gain_bottom}]] um"
