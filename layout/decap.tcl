# CAPACITOR FIELDS
# Capacitors laid left to right from x0 y0 and wrapped into rows within the width: {x y side} of each
proc cap_field {names sides x0 y0 width} {
    set placed {}
    set x $x0
    set y $y0
    set row 0
    foreach name $names side $sides {
        if {$x > $x0 && $x + $side > $x0 + $width} {
            set x $x0
            set y [expr {$y + $row + 2.8}]
            set row 0
        }
        cap $name $side $x $y
        lappend placed [list $x $y $side]
        set x [expr {$x + $side + 2.0}]
        set row [expr {max($row, $side + 0.6)}]
    }
    return $placed
}
proc field_box {placed} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach one $placed {
        lassign $one x y side
        set box [list [expr {min([lindex $box 0], $x - 0.6)}] [expr {min([lindex $box 1], $y - 0.6)}] \
                      [expr {max([lindex $box 2], $x + $side + 0.6)}] [expr {max([lindex $box 3], $y + $side + 0.6)}]]
    }
    return $box
}
# Top plates joined on TopMetal1, each to the next: up first, then across its own row
proc join_tops {placed} {
    for {set i 1} {$i < [llength $placed]} {incr i} {
        lassign [lindex $placed [expr {$i - 1}]] xa ya sa
        lassign [lindex $placed $i] xb yb sb
        set ax [expr {$xa + $sa / 2.0}]
        set ay [expr {$ya + $sa / 2.0}]
        set bx [expr {$xb + $sb / 2.0}]
        set by [expr {$yb + $sb / 2.0}]
        rect m6 [expr {$ax - 5}] [expr {$ay - 5}] [expr {$ax + 5}] [expr {$by + 5}]
        rect m6 [expr {min($ax, $bx) - 5}] [expr {$by - 5}] [expr {max($ax, $bx) + 5}] [expr {$by + 5}]
    }
}

# Bottom plates joined on Metal5: each row in one piece, the rows by a strip at the left
proc join_bottoms {placed} {
    set rows {}
    foreach one $placed {
        lassign $one x y side
        set key [format %.3f $y]
        if {![dict exists $rows $key]} { dict set rows $key [list $x $y [expr {$x + $side}] [expr {$y + $side}]] }
        lassign [dict get $rows $key] x1 y1 x2 y2
        dict set rows $key [list [expr {min($x1, $x)}] $y1 [expr {max($x2, $x + $side)}] [expr {max($y2, $y + $side)}]]
    }
    set last ""
    foreach key [lsort -real [dict keys $rows]] {
        lassign [dict get $rows $key] x1 y1 x2 y2
        rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        if {$last ne ""} { rect m5 [expr {$x1 - 0.6}] $last [expr {$x1 + 10.0}] [expr {$y1 - 0.6}] }
        set last [expr {$y2 + 0.6}]
    }
}

# SUPPLY DECOUPLING
# The MIM capacitors lie over the DAC array, which has no wiring above Metal4. Cbyp takes L2's
# return, and the bulk caps behind Rdamp take the bond-wire resonance; their bottom plates are
# joined on VSS.
frame 0 0
set field_width [expr {$vdd_rail_x + 3.0}]
set names [list cbyp]
set sides [list $cbyp_side]
for {set i 1} {$i <= $cbulk_count} {incr i} { lappend names cbulk; lappend sides $cbulk_side }
set supply_caps [cap_field $names $sides 0 8.0 $field_width]
set dec_box [field_box $supply_caps]
join_bottoms $supply_caps
if {[llength $supply_caps] < 2 || [lindex $supply_caps 1 1] != 8.0} { error "the first bulk cap must share Cbyp's row" }

# Cbyp's top plate across to the VDD trunk left of the switches
lassign [lindex $supply_caps 0] cx cy cs
set mid [expr {$cy + $cs / 2.0}]
stack 3 6 [expr {$vdd_trunk_x - 1.0}] [expr {$mid - 5.0}] [expr {$vdd_trunk_x + 1.0}] [expr {$mid + 5.0}]
rect m6 [expr {$vdd_trunk_x - 1.0}] [expr {$mid - 5.0}] [expr {$cx + $cs / 2.0}] [expr {$mid + 5.0}]

# Rdamp in the corner under the switches, from the VDD trunk to the bulk caps' top plates,
# which it reaches on TopMetal1 under the first row
lassign $rdamp_wl rd_w rd_l
set rdamp_cell [device rdamp rppd w=${rd_w}u l=${rd_l}u b=0]
set rd_x [expr {$vss_trunk_x - 2.0}]
set rd_y 6.0
if {$rd_x + $rd_w > -3.0} { error "Rdamp does not fit beside the DAC array" }
place $rdamp_cell $rd_x $rd_y
set rd_top [expr {$rd_y + $rd_l + 0.13}]
rect m1 [expr {$rd_x + 0.02}] $rd_top [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_top + 1.5}]
stack 1 3 [expr {$vdd_trunk_x - 1.0}] [expr {$rd_top + 0.2}] [expr {$vdd_trunk_x + 1.0}] [expr {$rd_top + 1.5}]
set tap_x [expr {$vdd_trunk_x + 3.0}]
rect m1 [expr {$rd_x + 0.02}] [expr {$rd_y - 3.5}] [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_y - 0.13}]
stack 1 6 $tap_x [expr {$rd_y - 3.5}] [expr {$tap_x + 10.0}] [expr {$rd_y - 1.0}]
lassign [lindex $supply_caps 1] bx by bs
rect m6 $tap_x [expr {$rd_y - 3.5}] [expr {$bx + 25.0}] [expr {$rd_y - 1.0}]
rect m6 [expr {$bx + 5.0}] [expr {$rd_y - 3.5}] [expr {$bx + 25.0}] [expr {$by + $bs / 2}]
join_tops [lrange $supply_caps 1 end]

# DAC GATE DECOUPLING
# C1..C4 sit above the supply caps, top plates on IIN and bottom plates joined on VDD.
set names {}
set sides {}
for {set i 0} {$i < $cdac_count} {incr i} { lappend names cdac; lappend sides $cdac_side }
set gate_y [expr {[lindex $dec_box 3] + 3.4}]
set gate_caps [cap_field $names $sides 0 $gate_y $field_width]
set gate_box [field_box $gate_caps]
if {[lindex $gate_box 3] > $array_top} { error "the capacitors do not fit over the DAC array" }
join_bottoms $gate_caps
join_tops $gate_caps
lassign [lindex $gate_caps 0] cx cy cs
stack 4 6 [expr {[gate_rail 0] - 0.8}] $top_iin_y [expr {[gate_rail 0] + 3.2}] [expr {$top_iin_y + 2.0}]
rect m6 [expr {[gate_rail 0] - 0.8}] [expr {$cy + $cs / 2}] [expr {[gate_rail 0] + 9.2}] [expr {$top_iin_y + 2.0}]
set vy [expr {[lindex $gate_box 1] + 4.0}]
rect m3 $vdd_rail_x $array_top [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]
stack 3 5 $vdd_rail_x $vy [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]
rect m5 [expr {[lindex $gate_box 2] - 1.0}] $vy [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]

# CDEC
# From X to VSS over the reference, beside the X trunk; its bottom plate reaches the VSS trunk on Metal4
set cdec_x [expr {$hx + $trunk_x - 4.0 - $cdec_side}]
set cdec_y [expr {$ry + [lindex $row_y 1]}]
if {$cdec_y + $cdec_side + 0.6 > $top_out_y - 1.0} { error "Cdec reaches the DAC's output bus" }
cap cdec $cdec_side $cdec_x $cdec_y
set mid [expr {$cdec_y + $cdec_side / 2.0}]
stack 4 6 [expr {$hx + $trunk_x}] [expr {$mid - 2.0}] [expr {$hx + $trunk_x + 3.0}] [expr {$mid + 2.0}]
rect m6 [expr {$cdec_x + $cdec_side / 2.0}] [expr {$mid - 2.0}] [expr {$hx + $trunk_x + 3.0}] [expr {$mid + 2.0}]
rect m4 [expr {$gain_vss_x - 1.0}] [expr {$cdec_y + 1.0}] [expr {$cdec_x + 6.0}] [expr {$cdec_y + 4.0}]
rect via3 [expr {$gain_vss_x - 1.0}] [expr {$cdec_y + 1.0}] [expr {$gain_vss_x + 1.0}] [expr {$cdec_y + 4.0}]
rect via4 [expr {$cdec_x + 0.5}] [expr {$cdec_y + 1.0}] [expr {$cdec_x + 5.5}] [expr {$cdec_y + 4.0}]
