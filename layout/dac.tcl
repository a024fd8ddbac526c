# DAC ARRAY
# Every transistor of the DAC is built of equal units, common centroid by bit, ringed by dummies.
set unit_cell [device dac_unit pmos w=[expr {$dac_unit_w * $dac_unit_ng}]u l=${dac_unit_l}u ng=$dac_unit_ng]
set unit_aw [mos_width $dac_unit_l $dac_unit_ng]
set channel 8.8
set px [snap [expr {$unit_aw + 1.2}]]
set py [snap [expr {$dac_unit_w + $channel}]]

# Smallest odd grid that holds the units
if {$dac_diode != 2} { error "the DAC's diode is drawn as two units at the ends of the centre row" }
set dac_units [expr {$dac_fixed + [ladd $dac_bits] + $dac_diode}]
set best {}
for {set rows 3} {$rows < 31} {incr rows 2} {
    foreach cols [list $rows [expr {$rows + 2}]] {
        if {$rows * $cols >= $dac_units && ($best eq "" || $rows * $cols < [lindex $best 0] * [lindex $best 1])} {
            set best [list $rows $cols]
        }
    }
}
lassign $best nr nc
set rc [expr {($nr - 1) / 2}]
set cc [expr {($nc - 1) / 2}]

# Centre unit for MU0, the diode at the ends of the centre row, then point-symmetric pairs
# nearest the centre first, each to the group furthest behind its share.
array set kind {}
for {set r 0} {$r < $nr + 2} {incr r} { for {set c 0} {$c < $nc + 2} {incr c} { set kind($r,$c) D } }
if {[lindex $dac_bits 0] != 1} { error "MU0 is the one centre unit" }
set kind([expr {$rc + 1}],[expr {$cc + 1}]) 0
set kind([expr {$rc + 1}],1) M
set kind([expr {$rc + 1}],$nc) M

set pairs {}
for {set r 0} {$r < $nr} {incr r} {
    for {set c 0} {$c < $nc} {incr c} {
        set mr [expr {$nr - 1 - $r}]
        set mc [expr {$nc - 1 - $c}]
        if {$r * $nc + $c >= $mr * $nc + $mc} continue
        if {$r == $rc && ($c == 0 || $c == $nc - 1)} continue
        set dx [expr {($c - $cc) * $px}]
        set dy [expr {($r - $rc) * $py}]
        lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $r $c $mr $mc]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

set groups {}
for {set bit 1} {$bit < [llength $dac_bits]} {incr bit} {
    set units [lindex $dac_bits $bit]
    if {$units % 2} { error "bit $bit has an odd number of units" }
    lappend groups [list $bit [expr {$units / 2}]]
}
lappend groups [list F [expr {$dac_fixed / 2}]]
set total 0
foreach group $groups { incr total [lindex $group 1] }
array set got {}
foreach group $groups { set got([lindex $group 0]) 0 }
if {[llength $pairs] < $total + $dac_fixed % 2} { error "the DAC grid is too small" }
for {set k 0} {$k < $total} {incr k} {
    set pick ""
    set most -1e9
    foreach group $groups {
        lassign $group name need
        if {$got($name) >= $need} continue
        set behind [expr {$need * ($k + 1.0) / $total - $got($name)}]
        if {$behind > $most + 1e-9} { set most $behind; set pick $name }
    }
    incr got($pick)
    lassign [lindex $pairs $k] _ _ r c mr mc
    set kind([expr {$r + 1}],[expr {$c + 1}]) $pick
    set kind([expr {$mr + 1}],[expr {$mc + 1}]) $pick
}
if {$dac_fixed % 2} {
    lassign [lindex $pairs $total] _ _ r c
    set kind([expr {$r + 1}],[expr {$c + 1}]) F
}

# Array origin, the lower left of the first dummy's active
set dac_x 0
set dac_y 0
proc unit_x {c} { global dac_x px; return [expr {$dac_x + $c * $px}] }
proc unit_y {r} { global dac_y py; return [expr {$dac_y + $r * $py}] }

# Tracks in the channel above each row: IIN, then G0..G4
proc track_y {r i} { global dac_unit_w; return [expr {[unit_y $r] + $dac_unit_w + 1.3 + $i * 0.9}] }
proc ntap_y {r} { return [expr {[unit_y $r] - 1.5}] }

set cols [expr {$nc + 2}]
set rows [expr {$nr + 2}]
set array_left [expr {[unit_x 0] - 0.6}]
set array_right [expr {[unit_x [expr {$cols - 1}]] + $unit_aw + 0.6}]
set array_top [expr {[ntap_y $rows] + 0.7 + 0.6}]
set array_bottom [expr {[ntap_y 0] - 0.6}]
set gate_rail_x [expr {$array_left - 2.0}]
proc gate_rail {i} { global gate_rail_x; return [expr {$gate_rail_x - $i * 1.6}] }
set vdd_rail_x [expr {$array_right + 1.0}]
set iin_rail_x [expr {$array_right + 5.0}]
set top_iin_y [expr {$array_top + 9.0}]
set top_out_y [expr {$array_top + 2.0}]

rect nwell [expr {$array_left - 0.4}] [expr {$array_bottom - 0.2}] [expr {$array_right + 0.4}] [expr {$array_top + 0.2}]

set stripes [expr {$dac_unit_ng + 1}]
for {set r 0} {$r < $rows} {incr r} {
    set y [unit_y $r]
    set source [list [expr {$y + 1.0}] [expr {$y + 3.0}]]
    set drain [list [expr {$y + $dac_unit_w - 3.0}] [expr {$y + $dac_unit_w - 1.0}]]

    # Well ties under the row
    set ty [ntap_y $r]
    rect nsd [unit_x 0] $ty [expr {[unit_x [expr {$cols - 1}]] + $unit_aw}] [expr {$ty + 0.7}]
    rect nsc [expr {[unit_x 0] + 0.1}] [expr {$ty + 0.15}] [expr {[unit_x [expr {$cols - 1}]] + $unit_aw - 0.1}] [expr {$ty + 0.55}]
    rect m1 [expr {[unit_x 0] + 0.1}] [expr {$ty + 0.15}] [expr {$vdd_rail_x + 3.0}] [expr {$ty + 0.55}]
    stack 1 3 $vdd_rail_x [expr {$ty - 0.1}] [expr {$vdd_rail_x + 3.0}] [expr {$ty + 0.8}]

    # Source strap of the row to the VDD rail
    rect m2 [unit_x 0] [lindex $source 0] [expr {$vdd_rail_x + 3.0}] [lindex $source 1]
    rect via2 $vdd_rail_x [lindex $source 0] [expr {$vdd_rail_x + 3.0}] [lindex $source 1]

    set out_span {}
    for {set c 0} {$c < $cols} {incr c} {
        set x [unit_x $c]
        set k $kind($r,$c)
        place $unit_cell $x $y
        set bar [gate_bar $x $y $dac_unit_w $dac_unit_l $dac_unit_ng]
        set mid [expr {$x + $unit_aw / 2}]

        # Sources, and for a dummy its drains too, on the source strap
        for {set s 0} {$s < $stripes} {incr s} {
            if {$s % 2 == 0 || $k eq "D"} { stripe_via $x $dac_unit_l $s [expr {[lindex $source 0] + 0.1}] [expr {[lindex $source 1] - 0.1}] }
        }
        if {$k eq "D"} {
            rect m1 [expr {$mid - 0.15}] [lindex $bar 1] [expr {$mid + 0.15}] [expr {[ntap_y [expr {$r + 1}]] + 0.55}]
            continue
        }

        # Drains on the OUT strap, or the diode's own piece
        for {set s 1} {$s < $stripes} {incr s 2} {
            stripe_via $x $dac_unit_l $s [expr {[lindex $drain 0] + 0.1}] [expr {[lindex $drain 1] - 0.1}]
        }
        if {$k eq "M"} {
            if {$c == 1} {
                rect m2 [expr {$gate_rail_x - 0.8}] [lindex $drain 0] [expr {$x + $unit_aw + 0.3}] [lindex $drain 1]
                rect via2 [expr {$gate_rail_x - 0.8}] [lindex $drain 0] $gate_rail_x [lindex $drain 1]
            } else {
                rect m2 [expr {$x - 0.3}] [lindex $drain 0] [expr {$iin_rail_x + 1.0}] [lindex $drain 1]
                rect via2 $iin_rail_x [lindex $drain 0] [expr {$iin_rail_x + 1.0}] [lindex $drain 1]
            }
        } else {
            lappend out_span $c
        }

        # Gate to its track
        set track [expr {$k eq "M" || $k eq "F" ? 0 : $k + 1}]
        set ty [track_y $r $track]
        rect m1 [expr {$mid - 0.15}] [lindex $bar 1] [expr {$mid + 0.15}] [expr {$ty + 0.5}]
        rect via1 [expr {$mid - 0.15}] [expr {$ty + 0.05}] [expr {$mid + 0.15}] [expr {$ty + 0.45}]
    }

    if {$out_span ne ""} {
        set first [tcl::mathfunc::min {*}$out_span]
        set last [tcl::mathfunc::max {*}$out_span]
        rect m2 [expr {[unit_x $first] - 0.3}] [lindex $drain 0] [expr {[unit_x $last] + $unit_aw + 0.3}] [lindex $drain 1]
        set dac_out($r) [list $first $last]
    }

    # Gate tracks of the row's channel, out to the rails on the left
    if {$r >= 1 && $r <= $nr} {
        for {set i 0} {$i <= 5} {incr i} {
            set ty [track_y $r $i]
            rect m2 [expr {[gate_rail $i] - 0.8}] $ty [expr {[unit_x [expr {$cols - 1}]] + $unit_aw}] [expr {$ty + 0.5}]
            rect via2 [expr {[gate_rail $i] - 0.8}] $ty [gate_rail $i] [expr {$ty + 0.5}]
        }
    }
}

# Well ties above the top row
set ty [ntap_y $rows]
rect nsd [unit_x 0] $ty [expr {[unit_x [expr {$cols - 1}]] + $unit_aw}] [expr {$ty + 0.7}]
rect nsc [expr {[unit_x 0] + 0.1}] [expr {$ty + 0.15}] [expr {[unit_x [expr {$cols - 1}]] + $unit_aw - 0.1}] [expr {$ty + 0.55}]
rect m1 [expr {[unit_x 0] + 0.1}] [expr {$ty + 0.15}] [expr {$vdd_rail_x + 3.0}] [expr {$ty + 0.55}]
stack 1 3 $vdd_rail_x [expr {$ty - 0.1}] [expr {$vdd_rail_x + 3.0}] [expr {$ty + 0.8}]

# OUT rails over every other inner column, on the drain straps that they cross
set out_rails {}
for {set c 2} {$c < $nc} {incr c} {
    if {($c - 1 - $cc) % 2} continue
    set mid [expr {[unit_x $c] + $unit_aw / 2}]
    lappend out_rails $mid
    rect m3 [expr {$mid - 1.0}] [expr {[unit_y 1] + $dac_unit_w - 3.0}] [expr {$mid + 1.0}] [expr {$top_out_y + 4.0}]
    rect via3 [expr {$mid - 1.0}] $top_out_y [expr {$mid + 1.0}] [expr {$top_out_y + 4.0}]
    for {set r 1} {$r <= $nr} {incr r} {
        if {![info exists dac_out($r)] || $c < [lindex $dac_out($r) 0] || $c > [lindex $dac_out($r) 1]} continue
        set y [expr {[unit_y $r] + $dac_unit_w}]
        rect via2 [expr {$mid - 0.9}] [expr {$y - 2.9}] [expr {$mid + 0.9}] [expr {$y - 1.1}]
        set reached($r) 1
    }
}
for {set r 1} {$r <= $nr} {incr r} {
    if {[info exists dac_out($r)] && ![info exists reached($r)]} { error "the OUT strap of row $r meets no rail" }
}

# Rails: gates and IIN on the left, VDD and the right diode's IIN on the right
set rail_bottom $array_bottom
for {set i 0} {$i <= 5} {incr i} {
    rect m3 [expr {[gate_rail $i] - 0.8}] $rail_bottom [gate_rail $i] [expr {$i == 0 ? $top_iin_y + 2.0 : [track_y $nr 5] + 0.5}]
}
rect m3 $vdd_rail_x $rail_bottom [expr {$vdd_rail_x + 3.0}] $array_top
rect m3 $iin_rail_x [expr {[unit_y [expr {$rc + 1}]] + $dac_unit_w - 3.0}] [expr {$iin_rail_x + 1.0}] [expr {$top_iin_y + 2.0}]
rect m4 [expr {[gate_rail 0] - 0.8}] $top_iin_y [expr {$iin_rail_x + 1.0}] [expr {$top_iin_y + 2.0}]
rect via3 [expr {[gate_rail 0] - 0.8}] $top_iin_y [gate_rail 0] [expr {$top_iin_y + 2.0}]
rect via3 $iin_rail_x $top_iin_y [expr {$iin_rail_x + 1.0}] [expr {$top_iin_y + 2.0}]
set out_bus [list [expr {[lindex $out_rails 0] - 1.0}] $top_out_y [expr {[lindex $out_rails end] + 1.0}] [expr {$top_out_y + 4.0}]]
rect m4 {*}$out_bus

puts "DAC: $nr x $nc units inside a ring of dummies, [expr {$px * $cols}] x [expr {$py * $rows}] um"
