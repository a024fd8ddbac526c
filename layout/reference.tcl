# REFERENCE
# Rows of the beta multiplier above the gain stage: rows of NMOS in the substrate, MPA and MS1
# in a VDD well, and MPB in a well of its own on NR. PMOS are built of halves with well ties
# between them (LU.a); NMOS rows have substrate ties between devices (LU.b). Nets shared
# between rows meet on Metal3 verticals at the right. VSS lines end on the trunk beside the
# DAC, VDD lines pass under it to the DAC's VDD rail, and IOUT to its IIN rail. Coordinates are
# local, with the rows starting at x = 0.
set rx [expr {$gain_vss_x + 4.0}]
set ry [expr {$hy + $gain_top + 12.0}]                   ;# clear of Cin's fringe
frame $rx $ry
set iref_x 0.0
set ref_vdd [expr {$vdd_rail_x - $rx}]
set ref_vss [expr {$gain_vss_x - $rx}]
set ref_iin [expr {$iin_rail_x - $rx}]

proc finger {size} { return [expr {[lindex $size 0] / double([llength $size] > 2 ? [lindex $size 2] : 1)}] }
lassign $mpa_half mpa_w mpa_l mpa_ng
lassign $mn3 mn3_w mn3_l mn3_ng
lassign $mn3c mn3c_w mn3c_l mn3c_ng
lassign $mn_mirror mirror_w mirror_l
lassign $mn_cascode cascode_w cascode_l
lassign $ms1_wl ms1_w ms1_l
lassign $ms2_wl ms2_w ms2_l
lassign $ms3_wl ms3_w ms3_l
set mpb_per_row 4

# Rows from the bottom: output pair, core NMOS with start-up, MPA with MS1, then MPB
set row_y [list 0.0]
lappend row_y [expr {[lindex $row_y end] + max([finger $mn3], [finger $mn3c]) + 11.0}]
lappend row_y [expr {[lindex $row_y end] + max($mirror_w, $cascode_w, $ms2_w, $ms3_w) + 10.0}]
set mpb_pitch [expr {[finger $mpa_half] + 7.0}]
set mpb_bottom [expr {[lindex $row_y end] + [finger $mpa_half] + 9.0}]

proc iref_row {y0 devices below above} {
    global vertical reach ref_vdd ref_vss ref_iin
    lassign [mos_row $y0 $devices $below $above] left right top
    foreach side {below above} {
        set i 0
        foreach net [set $side] {
            set ly [expr {$side eq "below" ? [line_below $y0 $i] : [line_above $y0 $top $i]}]
            set a [expr {$left - 2.0}]
            set b [expr {$right + 2.0}]
            if {[info exists vertical($net)]} {
                set b [expr {$vertical($net) + 0.4}]
                lrect via2 [expr {$vertical($net) - 0.4}] $ly [expr {$vertical($net) + 0.4}] [expr {$ly + 0.4}]
                lappend reach($net) $ly
            } elseif {$net eq "VDD"} {
                set a $ref_vdd
                lrect via2 $ref_vdd $ly [expr {$ref_vdd + 3.0}] [expr {$ly + 0.4}]
            } elseif {$net eq "VSS"} {
                set a [expr {$ref_vss - 1.0}]
                lrect via2 [expr {$ref_vss - 1.0}] $ly [expr {$ref_vss + 1.0}] [expr {$ly + 0.4}]
            } elseif {$net eq "IOUT"} {
                set a $ref_iin
                lrect via2 $ref_iin $ly [expr {$ref_iin + 1.0}] [expr {$ly + 0.4}]
                lappend reach(IOUT) $ly
            }
            lrect m2 $a $ly $b [expr {$ly + 0.4}]
            incr i
        }
    }
    return [list $left $right $top]
}
proc tie {kind x y0 h below net} {
    set ly [line_below $y0 [lsearch -exact $below $net]]
    if {$kind eq "n"} {
        lrect nsd [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$y0 + $h}]
        lrect nsc [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y0 + $h - 0.1}]
    } else {
        ptap [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] [expr {$y0 + $h}]
    }
    lrect m1 [expr {$x - 0.15}] [expr {$ly - 0.05}] [expr {$x + 0.15}] [expr {$y0 + 0.5}]
    lrect via1 [expr {$x - 0.15}] $ly [expr {$x + 0.15}] [expr {$ly + 0.4}]
}

# Lay devices and well ties (T) from left to right: {the devices with their x, the ties' x}
proc lay {x items} {
    set devices {}
    set ties {}
    foreach item $items {
        if {$item eq "T"} {
            lappend ties [expr {$x + 0.4}]
            set x [expr {$x + 1.8}]
        } else {
            lassign $item cell w l ng nets gate
            lappend devices [list $cell $w $l $ng $x $nets $gate]
            set x [expr {$x + [mos_width $l $ng [expr {$w / double($ng)}]] + 1.0}]
        }
    }
    return [list $devices $ties]
}
proc iref_layout {kind y0 h items below above} {
    global iref_x
    lassign [lay $iref_x $items] devices ties
    lassign [iref_row $y0 $devices $below $above] left right top
    foreach x $ties { tie $kind $x $y0 $h $below [expr {$kind eq "n" ? [lindex $below 0] : "VSS"}] }
    return [list [expr {min($left, [lindex $ties 0] - 0.4)}] [expr {max($right, [lindex $ties end] + 0.4)}] $top $devices $ties]
}

set n_long [device iref_nl nmos w=${mirror_w}u l=${mirror_l}u ng=1]
set n_short [device iref_ns nmos w=${cascode_w}u l=${cascode_l}u ng=1]
set n_ms2 [device iref_ms2 nmos w=${ms2_w}u l=${ms2_l}u ng=1]
set n_ms3 [device iref_ms3 nmos w=${ms3_w}u l=${ms3_l}u ng=1]
set n_mn3c [device iref_mn3c nmos w=${mn3c_w}u l=${mn3c_l}u ng=$mn3c_ng]
set n_mn3 [device iref_mn3 nmos w=${mn3_w}u l=${mn3_l}u ng=$mn3_ng]
set p_half [device iref_half pmos w=${mpa_w}u l=${mpa_l}u ng=$mpa_ng]
set p_ms1 [device iref_ms1 pmos w=${ms1_w}u l=${ms1_l}u ng=1]

# Metal3 verticals right of the widest row, MPA's or MPB's
set vertical_x 0.0
foreach count [list 2 [expr {min($mpb_halves, $mpb_per_row)}]] {
    set items {T}
    for {set u 0} {$u < $count} {incr u} { lappend items [list $p_half $mpa_w $mpa_l $mpa_ng {} {}] T }
    if {$count == 2} { lappend items [list $p_ms1 $ms1_w $ms1_l 1 {} {}] T }
    set ties [lindex [lay $iref_x $items] 1]
    set vertical_x [expr {max($vertical_x, [lindex $ties end] + 13.04)}]
}
set iref_verticals {}
foreach net {NR GP NC NB SU} {
    lappend iref_verticals $net [expr {$vertical_x + 2.0 * [llength $iref_verticals] / 2}]
}
array set vertical $iref_verticals
array set reach {}

# output pair, with a substrate strip under its lines: MN3's eleven fingers span 48.5 um, and
# ties at its ends alone leave its middle 24 um from one (LU.b: every part of N+ Activ within
# 20 um of a tie). The ties' Metal1 runs down across the lines to the strip.
set y0 [lindex $row_y 0]
set pair_below {VSS IOUT NO}
set pair [iref_layout p $y0 [finger $mn3] [list T [list $n_mn3c $mn3c_w $mn3c_l $mn3c_ng {NO IOUT} NC] T \
    [list $n_mn3 $mn3_w $mn3_l $mn3_ng {VSS NO} NB] T] $pair_below {NC NB}]
lassign $pair left right
set strip_top [expr {[line_below $y0 [expr {[llength $pair_below] - 1}]] - 0.8}]   ;# 0.8 um under the lowest line
ptap $left [expr {$strip_top - 0.8}] $right $strip_top
foreach x [lindex $pair 4] {
    lrect m1 [expr {$x - 0.15}] [expr {$strip_top - 0.6}] [expr {$x + 0.15}] [line_below $y0 0]
}

# core NMOS and start-up
set y0 [lindex $row_y 1]
iref_layout p $y0 $mirror_w [list T [list $n_long $mirror_w $mirror_l 1 {VSS NB} NB] [list $n_short $cascode_w $cascode_l 1 {NB NC} NC] \
    [list $n_short $cascode_w $cascode_l 1 {NA GP} NC] [list $n_long $mirror_w $mirror_l 1 {VSS NA} NB] T \
    [list $n_ms2 $ms2_w $ms2_l 1 {VSS SU} NB] [list $n_ms3 $ms3_w $ms3_l 1 {VSS GP} SU] T] {VSS NB NC GP NA SU} {NC NB SU}

# MPA as two halves and MS1 in the VDD well; a tie strip runs under the long MS1
set y0 [lindex $row_y 2]
set half_item [list $p_half $mpa_w $mpa_l $mpa_ng {VDD GP} GP]
lassign [iref_layout n $y0 [finger $mpa_half] [list T $half_item T $half_item T \
    [list $p_ms1 $ms1_w $ms1_l 1 {VDD SU} VSS] T] {VDD GP SU} {GP VSS}] left right top devices
lrect nwell [expr {$left - 1.2}] [expr {$y0 - 1.5}] [expr {$right + 1.2}] [expr {$y0 + $top + 1.0}]
set ms1_x [lindex [lindex $devices end] 4]
lrect nsd [expr {$ms1_x + 1.0}] [expr {$y0 - 1.0}] [expr {$ms1_x + $ms1_l - 0.3}] [expr {$y0 - 0.4}]
lrect nsc [expr {$ms1_x + 1.1}] [expr {$y0 - 0.9}] [expr {$ms1_x + $ms1_l - 0.4}] [expr {$y0 - 0.5}]
set tx [expr {$ms1_x + $ms1_l / 2.0}]
lrect m1 $tx [expr {[line_below $y0 0] - 0.05}] [expr {$tx + 0.3}] [expr {$y0 - 0.5}]
lrect via1 $tx [line_below $y0 0] [expr {$tx + 0.3}] [expr {[line_below $y0 0] + 0.4}]

# MPB as halves of MPA's size in a well of its own on NR
set mpb_rows [expr {($mpb_halves + $mpb_per_row - 1) / $mpb_per_row}]
set placed 0
for {set r 0} {$r < $mpb_rows} {incr r} {
    set items {T}
    for {set u 0} {$u < $mpb_per_row && $placed < $mpb_halves} {incr u; incr placed} {
        lappend items [list $p_half $mpa_w $mpa_l $mpa_ng {NR NC} GP] T
    }
    lassign [iref_layout n [expr {$mpb_bottom + $mpb_pitch * $r}] [finger $mpa_half] $items {NR NC} {GP}] left right
}
set mpb_top [expr {$mpb_bottom + $mpb_pitch * ($mpb_rows - 1) + [finger $mpa_half]}]
lrect nwell [expr {$left - 1.2}] [expr {$mpb_bottom - 1.2}] [expr {$right + 1.2}] [expr {$mpb_top + 1.0}]

# R1 from VDD to NR, beside MPB
lassign $iref_r1_wl r1_w r1_l
set r1_cell [device iref_r1 rppd w=${r1_w}u l=${r1_l}u b=0]
set r1_x [expr {$vertical(NR) - 4.0}]
lplace $r1_cell $r1_x $mpb_bottom
lrect m1 [expr {$r1_x + 0.02}] [expr {$mpb_bottom - 1.0}] [expr {$vertical(NR) + 0.4}] [expr {$mpb_bottom - 0.13}]
lstack 1 3 [expr {$vertical(NR) - 0.4}] [expr {$mpb_bottom - 1.0}] [expr {$vertical(NR) + 0.4}] [expr {$mpb_bottom - 0.13}]
lappend reach(NR) [expr {$mpb_bottom - 1.0}]
set r1_top [expr {$mpb_bottom + $r1_l + 0.13}]
lrect m1 [expr {$r1_x + 0.02}] $r1_top [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lstack 1 2 [expr {$r1_x + 0.02}] [expr {$r1_top + 0.3}] [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lrect m2 $ref_vdd [expr {$r1_top + 0.3}] [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lrect via2 $ref_vdd [expr {$r1_top + 0.3}] [expr {$ref_vdd + 3.0}] [expr {$r1_top + 1.0}]

foreach {net x} $iref_verticals {
    set ys [lsort -real $reach($net)]
    lrect m3 [expr {$x - 0.4}] [lindex $ys 0] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
}

# IIN rail down to IOUT where the rail ends above it
set iin_rail_bottom [expr {[unit_y [expr {$rc + 1}]] + $dac_unit_w - 3.0}]
set iout_y [expr {$ry + [lindex $reach(IOUT) 0]}]
if {$iout_y < $iin_rail_bottom} { rect m3 $iin_rail_x $iout_y [expr {$iin_rail_x + 1.0}] $iin_rail_bottom }

set ref_top [expr {$ry + max($mpb_top + 1.0 + 1.8, $r1_top + 1.0)}]
set ref_right [expr {$rx + $vertical_x + 8.4}]
if {$ref_top > $top_out_y - 1.0} { error "the reference reaches the DAC's output bus" }
if {$ref_right > $hx + $trunk_x - 1.0} { error "the reference reaches the X trunk" }
puts "REFERENCE: [format %.1f [expr {$ref_right - $rx}]] x [format %.1f [expr {$ref_top - $ry}]] um"
