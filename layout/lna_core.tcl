# SIZES
set dac_fixed 42                   ;# fixed units of the DAC
set dac_bits {1 2 4 8 16}          ;# units of MU0..MU4
set dac_diode 2                    ;# units of the diode MD
set dac_unit_w 20                  ;# finger width, um
set dac_unit_l 1
set dac_unit_ng 18
set q1_units 8
set replica_units 1
set rf_wl {2 1.97}                 ;# Rf rppd w l
set rlf_wl {2 1.6}                 ;# loss across Lf
set rsnub_wl {4 0.5}               ;# collector snubber
set csnub_side 7
set rst_wl {2 0.5}
set cst_side 10
set cin_side 55
set cf_side 40
set cout_side 50
set rs_wl {10.4 0.5}                  ;# drawn as two halves in parallel
set rse_wl {1.26 0.5}
set rb_wl {1 4.0}
set rb_chain 8
set cbx_side 20
set cdec_side 60
set cdac_side 70
set cdac_count 4
set cbyp_side 60
set cbulk_side 60
set cbulk_count 4
set rdamp_wl {40 0.5}
set iref_r1_wl {1 53.4}

# Typical sheet resistance (ohm per square) and via resistance (ohm per cut), as in the kit's Magic extraction rules
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018}
array set cut {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2}

# PATHS
set build [pwd]/build/layout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir $build/devices

# DRAWING PRIMITIVES
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [snap $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Metals from index a to b over one rectangle, with the vias between them
set metal_names {m1 m2 m3 m4 m5 m6}
proc stack {a b x1 y1 x2 y2} {
    global metal_names
    for {set i $a} {$i <= $b} {incr i} { rect [lindex $metal_names [expr {$i - 1}]] $x1 $y1 $x2 $y2 }
    for {set i $a} {$i < $b} {incr i} {
        # Metal encloses Via1..Via4 by 0.06 um, and TopMetal1 encloses TopVia1 by 0.42 um
        set inset [expr {$i == 5 ? 0.45 : 0.06}]
        rect via$i [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# One device of the kit's PCells, made once and read as a read-only cell
array set device_files {}
proc device {name pcell args} {
    global build python device_files
    set gds $build/devices/[string map {= _ . p} [join [list $name $pcell {*}$args] _]].gds
    if {[info exists device_files($name)]} {
        if {$device_files($name) ne $gds} { error "two different devices are named $name" }
        return $name
    }
    if {![file exists $gds]} { exec $python layout/devices.py $gds $name $pcell {*}$args }
    gds read $gds
    set device_files($name) $gds
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

# START
gds readonly true
gds rescale false
drc off
load lna_core -force
select top cell
edit

# MOS OF THE KIT'S PCELL
# Source and drain stripes are 0.16 um of Metal1 at a pitch of l + 0.38 um from x = 0.07; gates start at x = 0.34.
# A finger under 0.3 um is a dogbone, with 0.3 um heads that widen the pitch.
proc mos_pitch {l {w 1}} { return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}] }
proc mos_width {l ng {w 1}} { return [expr {$ng * [mos_pitch $l $w] + 0.30}] }
proc stripe_x {l k {w 1}} { return [expr {0.15 + $k * [mos_pitch $l $w]}] }

# Poly bar with contacts across the gate ends, above (side 1) or below (side -1) the active.
# Magic lays contact cuts on a grid anywhere inside the contact area, so the poly must
# enclose that area by 0.07 um on every side.
proc gate_bar {x y w l ng {side 1}} {
    set x1 [expr {$x + 0.34}]
    set x2 [expr {$x + 0.34 + ($ng - 1) * [mos_pitch $l] + $l}]
    if {$x2 - $x1 < 0.44} {
        set mid [expr {($x1 + $x2) / 2}]
        set x1 [expr {$mid - 0.22}]
        set x2 [expr {$mid + 0.22}]
    }
    if {$side > 0} {
        set y1 [expr {$y + $w + 0.18}]
        set y2 [expr {$y1 + 0.44}]
    } else {
        set y2 [expr {$y - 0.18}]
        set y1 [expr {$y2 - 0.44}]
    }
    rect poly $x1 $y1 $x2 $y2
    set contact [list [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]]
    rect pc {*}$contact
    return $contact
}

# Via1 on one source or drain stripe, between heights y1 and y2
proc stripe_via {x l k y1 y2} {
    set cx [expr {$x + [stripe_x $l $k]}]
    rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
}

proc ladd {values} { return [tcl::mathop::+ {*}$values] }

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
set rail_bottom [expr {$array_bottom - 4.0}]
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

# LOCAL FRAME
set ox 0
set oy 0
proc frame {x y} { global ox oy; set ox $x; set oy $y }
proc lrect {layer x1 y1 x2 y2} { global ox oy; rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}] }
proc lstack {a b x1 y1 x2 y2} { global ox oy; stack $a $b [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}] }
proc lplace {cell x y} { global ox oy; place $cell [expr {$ox + $x}] [expr {$oy + $y}] }
proc lpin {name layer x1 y1 x2 y2} { global ox oy; pin $name $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}] }

# Substrate tie along a strip
proc ptap {x1 y1 x2 y2} {
    lrect psd $x1 $y1 $x2 $y2
    lrect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Capacitor with its lower left MIM corner at x y: bottom plate Metal5, top plate TopMetal1
proc cap {name side x y} {
    set cell [device $name cmim w=${side}u l=${side}u]
    lplace $cell $x $y
}

# Squares of a straight piece of metal, and the resistance of a via array as Magic cuts it
proc squares {length width} { return [expr {abs($length) / $width}] }
proc via_ohms {kind x1 y1 x2 y2} {
    global cut
    set pitch [expr {$kind eq "via5" ? 0.84 : 0.48}]
    set n [expr {max(1, int((abs($x2 - $x1) - 0.1) / $pitch)) * max(1, int((abs($y2 - $y1) - 0.1) / $pitch))}]
    return [expr {$cut($kind) / $n}]
}

# GAIN STAGE AND REPLICA
# One row of npn13G2 units: dummy, Q1 units, QR in the middle, Q1 units, dummy. The pitch
# leaves 0.7 um between the devices' pSD (pSD.b).
# The collector bar is on top, the base bar below and the emitter in the middle on Metal2.
set hx [expr {$iin_rail_x + 125.0}]
set hy [expr {$top_out_y - 130.0}]
frame $hx $hy
set npn [device npn13g2_x1 npn13G2 Nx=1]
set pitch 7.4
set half [expr {$q1_units / 2}]
set row {D}
for {set i 1} {$i <= $half} {incr i} { lappend row Q }
for {set i 0} {$i < $replica_units} {incr i} { lappend row R }
for {set i [expr {$half + 1}]} {$i <= $q1_units} {incr i} { lappend row Q }
lappend row D
set q1_x {}
set qr_x {}
for {set j 0} {$j < [llength $row]} {incr j} {
    set x [expr {$j * $pitch}]
    lplace $npn $x 0
    switch [lindex $row $j] {
        Q { lappend q1_x $x }
        R { lappend qr_x $x }
    }
}
set first_q [lindex $q1_x 0]
set last_q [lindex $q1_x end]
set dummy_x [list 0 [expr {([llength $row] - 1) * $pitch}]]

# Collector bus above the row
lrect m3 [expr {$first_q - 2.9}] 4.0 [expr {$last_q + 2.9}] 10.0
lrect m4 [expr {$first_q - 2.9}] 4.0 [expr {$last_q + 2.9}] 10.0
lrect via3 [expr {$first_q - 2.6}] 4.3 [expr {$last_q + 2.6}] 9.7
foreach x $q1_x {
    lrect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 5.5
    lstack 1 3 [expr {$x - 0.925}] 4.0 [expr {$x + 0.925}] 5.5
}

# Emitters: each unit's Metal2 straight down into a bus of Metal2 to Metal4
set ebus {-9.5 -4.0}
set ebus_h [expr {[lindex $ebus 1] - [lindex $ebus 0]}]
foreach x $q1_x {
    lrect m2 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] -4.0
}
set left_piece [list [expr {$first_q - 2.9}] [expr {[lindex $q1_x [expr {$half - 1}]] + 2.9}]]
set right_piece [list [expr {[lindex $q1_x $half] - 2.9}] [expr {$last_q + 2.9}]]
foreach piece [list $left_piece $right_piece] {
    lassign $piece a b
    lrect m2 $a -9.5 $b -4.0
    lrect via2 [expr {$a + 0.3}] -9.2 [expr {$b - 0.3}] -4.3
}
lrect m3 [expr {$first_q - 2.9}] -9.5 [expr {$last_q + 2.9}] -4.0
lrect m4 [expr {$first_q - 2.9}] -9.5 [expr {$last_q + 2.9}] -4.0
lrect via3 [expr {$first_q - 2.6}] -9.2 [expr {$last_q + 2.6}] -4.3

# Bases: straight down into a Metal1 bus
set bbus {-13.0 -11.5}
foreach x $q1_x {
    lrect m1 [expr {$x - 0.3}] -1.26 [expr {$x + 0.3}] -11.5
}
set base_left -17.0
set base_right 82.0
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

# Rs as two halves in parallel, each fed from the middle of its four units. Wide Metal1 pads
# on both bars take enough via cuts that the drop and return stay well under Rs.
set rs_w [expr {[lindex $rs_wl 0] / 2.0}]
set rs_l [lindex $rs_wl 1]
set rs_cell [device rsil_half rsil w=${rs_w}u l=${rs_l}u]
set rs_y -16.0
set pad_top -13.3
set pad_bottom -21.0
set rs_centres {}
foreach group [list [lrange $q1_x 0 [expr {$half - 1}]] [lrange $q1_x $half end]] {
    set xc [expr {([lindex $group 0] + [lindex $group end]) / 2.0}]
    lappend rs_centres $xc
    lplace $rs_cell [expr {$xc - $rs_w / 2}] $rs_y
    lrect m1 [expr {$xc - 5.0}] [expr {$rs_y + $rs_l + 0.07}] [expr {$xc + 5.0}] $pad_top
    lrect via1 [expr {$xc - 4.9}] [expr {$rs_y + $rs_l + 0.2}] [expr {$xc + 4.9}] [expr {$pad_top - 0.1}]
    lrect m2 [expr {$xc - 5.0}] [expr {$rs_y + $rs_l + 0.1}] [expr {$xc + 5.0}] -9.5
    lrect m1 [expr {$xc - 5.0}] $pad_bottom [expr {$xc + 5.0}] [expr {$rs_y - 0.07}]
    lrect via1 [expr {$xc - 4.9}] [expr {$pad_bottom + 0.1}] [expr {$xc + 4.9}] [expr {$rs_y - 0.2}]
}

# Replica: emitters joined and down on wide Metal2 to Rse, bases jogged right and down,
# collectors up to X
set qr_first [lindex $qr_x 0]
set qr_last [lindex $qr_x end]
set qx [expr {($qr_first + $qr_last) / 2.0}]
set rse_w [lindex $rse_wl 0]
set rse_l [lindex $rse_wl 1]
set rse_cell [device rse rsil w=${rse_w}u l=${rse_l}u]
lplace $rse_cell [expr {$qx - $rse_w / 2.0}] $rs_y
set qb_x [expr {$qr_last + 2.0}]
foreach x $qr_x {
    lrect m2 [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] -4.5
    lrect m1 [expr {$x - 0.3}] -1.26 [expr {$x + 0.3}] -3.9
    lrect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 13.5
    lstack 1 2 [expr {$x - 0.925}] 11.5 [expr {$x + 0.925}] 13.5
}
lrect m2 [expr {$qr_first - 0.925}] -4.5 [expr {$qr_last + 0.925}] -3.5
lrect m2 [expr {$qx - 1.6}] -3.5 [expr {$qx + 1.5}] [expr {$rs_y + $rse_l + 0.1}]
lrect m1 [expr {$qx - 2.5}] [expr {$rs_y + $rse_l + 0.07}] [expr {$qx + 1.7}] $pad_top
lrect via1 [expr {$qx - 1.5}] [expr {$rs_y + $rse_l + 0.2}] [expr {$qx + 1.4}] [expr {$pad_top - 0.1}]
lrect m1 [expr {$qx - 2.5}] $pad_bottom [expr {$qx + 1.7}] [expr {$rs_y - 0.07}]
lrect via1 [expr {$qx - 1.5}] [expr {$pad_bottom + 0.1}] [expr {$qx + 1.4}] [expr {$rs_y - 0.2}]
lrect m1 [expr {$qr_first - 0.3}] -3.9 [expr {$qb_x + 0.6}] -3.3
lrect m1 $qb_x -3.9 [expr {$qb_x + 0.6}] -10.3
lstack 1 2 $qb_x -11.0 [expr {$qb_x + 0.6}] -10.3
lrect m2 $qb_x -10.3 [expr {$qb_x + 0.6}] -14.5
lstack 1 2 $qb_x -14.5 [expr {$qb_x + 0.6}] -13.8
lrect m1 $qb_x -14.5 [expr {$qb_x + 0.6}] -30.0


# VSS bus under the row, with substrate ties
set vss_bus {-25.0 -18.0}
set vss_left -34.0
set vss_right 84.0
lstack 2 4 $vss_left -25.0 $vss_right -18.0
foreach span [list [list -2.0 [expr {$qb_x - 1.0}]] [list [expr {$qb_x + 1.6}] [expr {$base_right - 2.0}]]] {
    lassign $span a b
    ptap $a -22.2 $b -21.4
    lrect m1 [expr {$a + 0.1}] -22.3 [expr {$b - 0.1}] -21.3
    lrect via1 [expr {$a + 0.2}] -22.2 [expr {$b - 0.2}] -21.4
}

# Feedback and output capacitors above the row
set cf_x -4.0
set cout_x 40.0
cap cf $cf_side $cf_x 20.0
cap cout $cout_side $cout_x 20.0
lrect m4 6.0 10.0 30.0 16.0
lrect via4 6.5 12.5 29.5 15.5
lrect m5 6.0 12.0 30.0 20.0
lrect m6 [expr {$cf_x + 9}] [expr {20.0 + $cf_side / 2}] [expr {$cf_x + 29}] [expr {20.0 + $cf_side + 6}]
lpin LF_A m6 [expr {$cf_x + 15}] [expr {20.0 + $cf_side + 4}] [expr {$cf_x + 16}] [expr {20.0 + $cf_side + 5}]
lrect m4 44.0 10.0 68.0 15.0
lstack 4 6 44.0 10.5 68.0 15.0
lrect m6 50.0 10.5 62.0 [expr {20.0 + $cout_side / 2}]
set cout_right [expr {$cout_x + $cout_side + 0.6}]
lrect m5 [expr {$cout_right - 1.0}] 40.0 [expr {$cout_right + 6.0}] 50.0
lpin RFOUT m5 [expr {$cout_right + 4.0}] 44.0 [expr {$cout_right + 5.0}] 45.0
lpin COLL m4 60.0 6.5 61.0 7.5

# Rst and Rf hang from the base bus, Cst and Cin to the left
set rst_cell [device rst rppd w=[lindex $rst_wl 0]u l=[lindex $rst_wl 1]u b=0]
set rf_cell [device rf rppd w=[lindex $rf_wl 0]u l=[lindex $rf_wl 1]u b=0]
set rp_y -16.5
foreach cell [list $rst_cell $rf_cell] wl [list $rst_wl $rf_wl] x {-14.0 -9.0} {
    lassign $wl w l
    lplace $cell $x $rp_y
    lrect m1 [expr {$x + 0.02}] [expr {$rp_y + $l + 0.13}] [expr {$x + $w - 0.02}] -12.5
}
lassign $rf_wl w l
lrect m1 -8.98 [expr {$rp_y - 1.0}] [expr {-9.0 + $w - 0.02}] [expr {$rp_y - 0.13}]
lpin LF_B m1 -8.5 [expr {$rp_y - 0.9}] -8.0 [expr {$rp_y - 0.5}]
lassign $rst_wl w l
lrect m1 -21.5 [expr {$rp_y - 0.8}] [expr {-14.0 + $w - 0.02}] [expr {$rp_y - 0.13}]
lstack 1 6 -21.5 [expr {$rp_y - 1.0}] -19.5 [expr {$rp_y + 1.0}]
set cst_x [expr {-24.0 - $cst_side}]
cap cst $cst_side $cst_x -14.0
lrect m6 [expr {$cst_x + 1}] [expr {$rp_y - 1.0}] -19.5 [expr {-14.0 + $cst_side / 2}]
lrect m5 $cst_x -24.5 [expr {$cst_x + 6}] -14.0
lrect via4 [expr {$cst_x + 0.5}] -24.5 [expr {$cst_x + 5.5}] -19.0

set cin_x [expr {-45.0 - $cin_side}]
cap cin $cin_side $cin_x -30.0
lrect m1 -44.0 -13.0 $base_left -11.5
lstack 1 5 -44.0 -13.0 -40.0 -11.5
lrect m5 -45.0 -13.0 -40.0 -11.5
lrect m6 [expr {$cin_x - 10}] -5.0 [expr {$cin_x + 10}] 5.0
lpin RFIN m6 [expr {$cin_x - 8}] -0.5 [expr {$cin_x - 7}] 0.5

# Rlf across Lf, under the VSS bus: LF_A comes down on TopMetal1 from Cf, LF_B on Metal1 from Rf
set rlf_cell [device rlf rppd w=[lindex $rlf_wl 0]u l=[lindex $rlf_wl 1]u b=0]
lassign $rlf_wl rlf_w rlf_l
set rlf_x -4.0
set rlf_y -33.0
lplace $rlf_cell $rlf_x $rlf_y
set rlf_top [expr {$rlf_y + $rlf_l + 0.13}]
lrect m1 [expr {$rlf_x + 0.02}] $rlf_top [expr {$rlf_x + $rlf_w - 0.02}] -27.0
lstack 1 6 -4.5 [expr {$rlf_top + 0.4}] 0.5 -26.0
lrect m6 -4.5 [expr {$rlf_top + 0.4}] 0.5 [expr {20.0 + $cf_side / 2}]
lrect m1 -8.5 [expr {$rlf_y - 1.0}] -7.5 [expr {$rp_y - 0.5}]
lrect m1 -8.5 [expr {$rlf_y - 1.0}] [expr {$rlf_x + $rlf_w - 0.02}] [expr {$rlf_y - 0.13}]

# Snubber on the collector, left of Cf: COLL runs out on Metal3
set rsnub_cell [device rsnub rppd w=[lindex $rsnub_wl 0]u l=[lindex $rsnub_wl 1]u b=0]
lassign $rsnub_wl rsn_w rsn_l
set rsn_x -16.0
set rsn_y 10.0
lrect m3 $rsn_x 4.0 [expr {$first_q - 2.9}] 8.0
lplace $rsnub_cell $rsn_x $rsn_y
lrect m1 [expr {$rsn_x + 0.02}] 7.0 [expr {$rsn_x + $rsn_w - 0.02}] [expr {$rsn_y - 0.13}]
lstack 1 3 [expr {$rsn_x + 0.02}] 7.0 [expr {$rsn_x + $rsn_w - 0.02}] 8.0
set rsn_top [expr {$rsn_y + $rsn_l + 0.13}]
lrect m1 [expr {$rsn_x + 0.02}] $rsn_top -7.5 [expr {$rsn_top + 0.6}]
lstack 1 6 -11.5 $rsn_top -7.5 [expr {$rsn_top + 3.0}]
set csn_x -20.0
set csn_y 15.0
cap csnub $csnub_side $csn_x $csn_y
lrect m6 [expr {$csn_x + 1.0}] [expr {$rsn_top + 0.5}] -7.5 [expr {$csn_y + $csnub_side / 2.0}]
lrect m5 -18.0 -24.5 -14.0 [expr {$csn_y + 0.5}]
lrect via4 -17.5 -24.5 -14.5 -19.0

# X: up from the replica's collector on Metal2 to a trunk on Metal4 at the right
lrect m2 [expr {$qr_first - 0.925}] 11.5 103.0 13.5
lstack 2 4 100.0 11.0 103.0 14.0

# Bias divider Rb1..Rb8 from X to QB, and Rb from X to the base
set rb_cell [device rb rppd w=[lindex $rb_wl 0]u l=[lindex $rb_wl 1]u b=0]
lassign $rb_wl rb_w rb_l
set rb_y -40.0
set rb_top [expr {$rb_y + $rb_l + 0.13}]
set rb_bottom [expr {$rb_y - 0.43}]
lrect m1 $qb_x -30.0 [expr {$qb_x + 0.6}] [expr {$rb_top + 0.3}]
for {set k 0} {$k < $rb_chain} {incr k} {
    set x [expr {$qb_x + 2.0 * $k}]
    lplace $rb_cell $x $rb_y
    if {$k == $rb_chain - 1} break
    if {$k % 2 == 0} {
        lrect m1 [expr {$x + 0.02}] $rb_bottom [expr {$x + 2.0 + $rb_w - 0.02}] [expr {$rb_bottom + 0.3}]
    } else {
        lrect m1 [expr {$x + 0.02}] $rb_top [expr {$x + 2.0 + $rb_w - 0.02}] [expr {$rb_top + 0.3}]
    }
}
set rb1_x [expr {$qb_x + 2.0 * ($rb_chain - 1)}]
set rbase_x [expr {$rb1_x + 3.0}]
lplace $rb_cell $rbase_x $rb_y
lrect m1 [expr {$rb1_x + 0.02}] $rb_top [expr {$rbase_x + $rb_w - 0.02}] [expr {$rb_top + 0.8}]
lstack 1 2 [expr {$rb1_x + 1.2}] [expr {$rb_top + 0.1}] [expr {$rbase_x - 0.2}] [expr {$rb_top + 0.8}]
lrect m2 [expr {$rb1_x + 1.2}] [expr {$rb_top + 0.1}] 103.0 [expr {$rb_top + 0.8}]
lstack 2 4 100.0 [expr {$rb_top - 0.4}] 103.0 [expr {$rb_top + 1.3}]
lrect m1 [expr {$base_right - 1.0}] -13.0 [expr {$base_right - 0.4}] [expr {$rb_bottom - 0.6}]
lrect m1 [expr {$rbase_x + 0.02}] [expr {$rb_bottom - 0.6}] [expr {$base_right - 0.4}] [expr {$rb_bottom + 0.3}]

# Cbx from QB to X, Cdec from X to VSS
cap cbx $cbx_side 10.0 [expr {-40.0 - $cbx_side}]
lrect m1 35.0 -31.0 [expr {$qb_x + 0.6}] -30.0
lstack 1 6 35.0 -33.0 37.5 -30.5
lrect m6 20.0 -33.0 37.5 -30.5
lrect m6 20.0 [expr {-40.0 - $cbx_side / 2}] 28.0 -30.5
lrect m5 12.0 [expr {-46.0 - $cbx_side}] [expr {10.0 + $cbx_side - 2}] [expr {-40.0 - $cbx_side}]
lrect via4 12.5 [expr {-46.0 - $cbx_side}] [expr {10.0 + $cbx_side - 2.5}] [expr {-43.0 - $cbx_side}]
lrect m4 12.0 [expr {-46.0 - $cbx_side}] 103.0 [expr {-43.0 - $cbx_side}]
set cdec_y [expr {-50.0 - $cbx_side - $cdec_side}]
cap cdec $cdec_side 35.0 $cdec_y
set trunk_bottom [expr {$cdec_y + $cdec_side / 2 - 2}]
lstack 4 6 100.0 $trunk_bottom 103.0 [expr {$trunk_bottom + 4}]
lrect m6 [expr {35.0 + $cdec_side / 2}] $trunk_bottom 103.0 [expr {$trunk_bottom + 4}]
lrect m4 100.0 $trunk_bottom 103.0 [expr {$top_out_y + 4.0 - $hy}]
rect m4 [lindex $out_bus 2] $top_out_y [expr {$hx + 103.0}] [expr {$top_out_y + 4.0}]
lrect m5 62.0 -25.0 80.0 [expr {$cdec_y + 1.0}]
lrect m5 62.0 -25.0 80.0 -18.0
lrect via4 62.5 -24.5 79.5 -18.5

# VSS enters at the label under the row
lpin VSS m4 [expr {$qx - 0.5}] -22.0 [expr {$qx + 0.5}] -21.0
set vss_label_x $qx

# ROWS OF SMALL TRANSISTORS
# Each device's stripes drop on Metal1 to Metal2 lines below the row, one line a net, and its
# gate rises from a poly bar to Metal2 lines above. Devices are {cell w l ng x {stripe nets} gate}.
proc line_below {y0 i} { return [expr {$y0 - 1.4 - 0.8 * $i}] }
proc line_above {y0 top j} { return [expr {$y0 + $top + 1.4 + 0.8 * $j}] }
proc mos_row {y0 devices below above} {
    set top 0.3
    foreach d $devices { set top [expr {max($top, [lindex $d 1] / double([lindex $d 3]))}] }
    set left 1e9
    set right -1e9
    foreach d $devices {
        lassign $d cell w l ng x nets gate
        set finger [expr {$w / double($ng)}]
        lplace $cell $x $y0
        set left [expr {min($left, $x)}]
        set right [expr {max($right, $x + [mos_width $l $ng $finger])}]
        for {set k 0} {$k <= $ng} {incr k} {
            set net [lindex $nets [expr {$k % [llength $nets]}]]
            set i [lsearch -exact $below $net]
            if {$i < 0} { error "no line below for $net" }
            set cx [expr {$x + [stripe_x $l $k $finger]}]
            set ly [line_below $y0 $i]
            lrect m1 [expr {$cx - 0.08}] $ly [expr {$cx + 0.08}] [expr {$y0 + 0.1}]
            lrect m1 [expr {$cx - 0.13}] [expr {$ly - 0.05}] [expr {$cx + 0.13}] [expr {$ly + 0.45}]
            lrect via1 [expr {$cx - 0.13}] $ly [expr {$cx + 0.13}] [expr {$ly + 0.4}]
        }
        if {$finger < 0.3} {
            # dogbone of a narrow device: contact the middle of its gate
            set gx [expr {$x + 0.37 + $l / 2.0}]
            lrect poly [expr {$gx - 0.5}] [expr {$y0 + 0.405}] [expr {$gx + 0.5}] [expr {$y0 + 0.845}]
            lrect pc [expr {$gx - 0.43}] [expr {$y0 + 0.475}] [expr {$gx + 0.43}] [expr {$y0 + 0.775}]
            set bar [list [expr {$gx - 0.43}] [expr {$y0 + 0.475}] [expr {$gx + 0.43}] [expr {$y0 + 0.775}]]
        } else {
            global ox oy
            set bar [gate_bar [expr {$ox + $x}] [expr {$oy + $y0}] $finger $l $ng]
            set bar [list [expr {[lindex $bar 0] - $ox}] [expr {[lindex $bar 1] - $oy}] [expr {[lindex $bar 2] - $ox}] [expr {[lindex $bar 3] - $oy}]]
        }
        set j [lsearch -exact $above $gate]
        if {$j < 0} { error "no line above for $gate" }
        set gx [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}]
        set ly [line_above $y0 $top $j]
        lrect m1 [expr {$gx - 0.15}] [lindex $bar 1] [expr {$gx + 0.15}] [expr {$ly + 0.45}]
        lrect via1 [expr {$gx - 0.15}] $ly [expr {$gx + 0.15}] [expr {$ly + 0.4}]
    }
    return [list $left $right $top]
}
proc below_line {y0 i x1 x2} { set ly [line_below $y0 $i]; lrect m2 $x1 $ly $x2 [expr {$ly + 0.4}] }
proc above_line {y0 top j x1 x2} { set ly [line_above $y0 $top $j]; lrect m2 $x1 $ly $x2 [expr {$ly + 0.4}] }

# GATE SWITCHES
# One row per bit: MIN and MIP invert TRIMk into TBk, MH pulls Gk to VDD, MT joins Gk to IIN.
set mt_sizes {{1 1} {2 1} {4 1} {8 2} {16 4}}
set mh_sizes {{0.5 1} {1 1} {2 1} {4 1} {8 2}}
set inverter_p 0.5
set inverter_n 0.3
set switch_l 0.13
frame 0 0
set sw_x -60.0
set vdd_trunk_x -155.0
set vss_trunk_x -159.0
set below {TB G IIN VDD VSS}
set above {TRIM TB}
for {set bit 0} {$bit < 5} {incr bit} {
    set y0 [expr {[unit_y [expr {$bit + 1}]] + 13.6}]
    lassign [lindex $mt_sizes $bit] mt_w mt_ng
    lassign [lindex $mh_sizes $bit] mh_w mh_ng
    set min_cell [device inv_n nmos w=${inverter_n}u l=${switch_l}u ng=1]
    set mip_cell [device inv_p pmos w=${inverter_p}u l=${switch_l}u ng=1]
    set mh_cell [device mh$bit pmos w=${mh_w}u l=${switch_l}u ng=$mh_ng]
    set mt_cell [device mt$bit pmos w=${mt_w}u l=${switch_l}u ng=$mt_ng]
    set x_min [expr {$sw_x + 2.0}]
    set x_mip [expr {$sw_x + 6.0}]
    set x_mh [expr {$x_mip + 3.0}]
    set x_mt [expr {$x_mh + [mos_width $switch_l $mh_ng] + 4.0}]
    set devices [list \
        [list $min_cell $inverter_n $switch_l 1 $x_min {VSS TB} TRIM] \
        [list $mip_cell $inverter_p $switch_l 1 $x_mip {VDD TB} TRIM] \
        [list $mh_cell $mh_w $switch_l $mh_ng $x_mh {VDD G} TRIM] \
        [list $mt_cell $mt_w $switch_l $mt_ng $x_mt {IIN G} TB]]
    lassign [mos_row $y0 $devices $below $above] left right top
    set end [expr {$right + 1.5}]

    # wells and ties
    lrect nwell [expr {$x_mip - 1.2}] [expr {$y0 - 0.8}] [expr {$end + 1.6}] [expr {$y0 + $top + 1.0}]
    lrect nsd [expr {$end + 0.2}] [expr {$y0}] [expr {$end + 0.9}] [expr {$y0 + 1.0}]
    lrect nsc [expr {$end + 0.3}] [expr {$y0 + 0.1}] [expr {$end + 0.8}] [expr {$y0 + 0.9}]
    ptap [expr {$sw_x - 0.2}] $y0 [expr {$sw_x + 0.6}] [expr {$y0 + 1.0}]
    foreach {tx net} [list [expr {$end + 0.55}] VDD [expr {$sw_x + 0.2}] VSS] {
        set ly [line_below $y0 [lsearch $below $net]]
        lrect m1 [expr {$tx - 0.15}] $ly [expr {$tx + 0.15}] [expr {$y0 + 0.9}]
        lrect via1 [expr {$tx - 0.15}] $ly [expr {$tx + 0.15}] [expr {$ly + 0.4}]
    }

    # lines: TB joins the inverter to MT's gate, G and IIN run to the array's rails
    below_line $y0 0 [expr {$sw_x + 2.0}] [expr {$x_mt - 1.2}]
    set tb_x [expr {$x_mt - 1.6}]
    lrect m2 $tb_x [line_below $y0 0] [expr {$tb_x + 0.4}] [expr {[line_above $y0 $top 1] + 0.4}]
    above_line $y0 $top 1 $tb_x [expr {$right + 0.2}]
    above_line $y0 $top 0 [expr {$sw_x + 1.5}] [expr {$tb_x - 0.5}]
    lpin TRIM$bit m2 [expr {$sw_x + 1.6}] [line_above $y0 $top 0] [expr {$sw_x + 1.9}] [expr {[line_above $y0 $top 0] + 0.4}]
    set gy [line_below $y0 1]
    lrect m2 [expr {$x_mh - 0.5}] $gy [expr {[gate_rail [expr {$bit + 1}]] - 0.4}] [expr {$gy + 0.4}]
    lrect via2 [expr {[gate_rail [expr {$bit + 1}]] - 0.8}] $gy [gate_rail [expr {$bit + 1}]] [expr {$gy + 0.4}]
    set iy [line_below $y0 2]
    lrect m2 [expr {$x_mt - 0.5}] $iy [expr {[gate_rail 0] - 0.4}] [expr {$iy + 0.4}]
    lrect via2 [expr {[gate_rail 0] - 0.8}] $iy [gate_rail 0] [expr {$iy + 0.4}]
    foreach net {VDD VSS} trunk [list $vdd_trunk_x $vss_trunk_x] {
        set ly [line_below $y0 [lsearch $below $net]]
        lrect m2 [expr {$trunk - 1.0}] $ly [expr {$end + 0.9}] [expr {$ly + 0.4}]
        lrect via2 [expr {$trunk - 1.0}] $ly [expr {$trunk + 1.0}] [expr {$ly + 0.4}]
    }
}

# REFERENCE
# Rows of the beta multiplier: rows of NMOS in the substrate, MPA and MS1 in a VDD well, and MPB
# in a well of its own on NR. PMOS are built of 8-finger halves with well ties between them (LU.a). Nets shared between rows meet on Metal3
# verticals at the right; VDD and VSS lines run to the trunks on the left.
set iref_x -140.0
set iref_verticals {NR -38.0 GP -36.0 NC -34.0 NB -32.0 SU -30.0}
array set vertical $iref_verticals
array set reach {}
proc iref_row {y0 devices below above} {
    global iref_x vertical reach vdd_trunk_x vss_trunk_x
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
            } elseif {$net eq "VDD" || $net eq "VSS"} {
                set trunk [expr {$net eq "VDD" ? $vdd_trunk_x : $vss_trunk_x}]
                set a [expr {$trunk - 1.0}]
                lrect via2 [expr {$trunk - 1.0}] $ly [expr {$trunk + 1.0}] [expr {$ly + 0.4}]
            } elseif {$net eq "IOUT"} {
                set b [gate_rail 0]
                lrect via2 [expr {[gate_rail 0] - 0.8}] $ly [gate_rail 0] [expr {$ly + 0.4}]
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
    set net [expr {$kind eq "n" ? [lindex $below 0] : "VSS"}]
    foreach x $ties { tie $kind $x $y0 $h $below [expr {$kind eq "n" ? [lindex $below 0] : "VSS"}] }
    return [list [expr {min($left, [lindex $ties 0] - 0.4)}] [expr {max($right, [lindex $ties end] + 0.4)}] $top $devices]
}

frame 0 0
set n_long [device iref_nl nmos w=10u l=4u ng=1]
set n_short [device iref_ns nmos w=10u l=1u ng=1]
set n_ms2 [device iref_ms2 nmos w=2.5u l=4u ng=1]
set n_ms3 [device iref_ms3 nmos w=1u l=0.5u ng=1]
set n_mn3c [device iref_mn3c nmos w=80u l=1u ng=8]
set n_mn3 [device iref_mn3 nmos w=80u l=4u ng=8]
set p_half [device iref_half pmos w=80u l=2u ng=8]
set p_ms1 [device iref_ms1 pmos w=0.15u l=40u ng=1]

# output pair
# IOUT runs to the IIN rail inside a unit row, clear of the channels, the switches and the diode's piece
set iref_y [expr {[unit_y [expr {max($rc + 2, 6)}]] + 9.0}]
iref_layout p $iref_y 10.0 [list T [list $n_mn3c 80 1 8 {NO IOUT} NC] T [list $n_mn3 80 4 8 {VSS NO} NB] T] {VSS IOUT NO} {NC NB}

# core NMOS and start-up
iref_layout p [expr {$iref_y + 21.0}] 10.0 [list T [list $n_long 10 4 1 {VSS NB} NB] [list $n_short 10 1 1 {NB NC} NC] \
    [list $n_short 10 1 1 {NA GP} NC] [list $n_long 10 4 1 {VSS NA} NB] T \
    [list $n_ms2 2.5 4 1 {VSS SU} NB] [list $n_ms3 1 0.5 1 {VSS GP} SU] T] {VSS NB NC GP NA SU} {NC NB SU}

# MPA as two halves and MS1 in the VDD well; a tie strip runs under the long MS1
set y0 [expr {$iref_y + 41.0}]
lassign [iref_layout n $y0 10.0 [list T [list $p_half 80 2 8 {VDD GP} GP] T [list $p_half 80 2 8 {VDD GP} GP] T \
    [list $p_ms1 0.15 40 1 {VDD SU} VSS] T] {VDD GP SU} {GP VSS}] left right top devices
lrect nwell [expr {$left - 1.2}] [expr {$y0 - 1.5}] [expr {$right + 1.2}] [expr {$y0 + $top + 1.0}]
set ms1_x [lindex [lindex $devices end] 4]
lrect nsd [expr {$ms1_x + 1.0}] [expr {$y0 - 1.0}] [expr {$ms1_x + 39.7}] [expr {$y0 - 0.4}]
lrect nsc [expr {$ms1_x + 1.1}] [expr {$y0 - 0.9}] [expr {$ms1_x + 39.6}] [expr {$y0 - 0.5}]
lrect m1 [expr {$ms1_x + 20.0}] [expr {[line_below $y0 0] - 0.05}] [expr {$ms1_x + 20.3}] [expr {$y0 - 0.5}]
lrect via1 [expr {$ms1_x + 20.0}] [line_below $y0 0] [expr {$ms1_x + 20.3}] [expr {[line_below $y0 0] + 0.4}]

# MPB as sixteen halves of MPA's size in a well of its own on NR
set mpb_units 16
set mpb_per_row 4
set mpb_rows [expr {($mpb_units + $mpb_per_row - 1) / $mpb_per_row}]
set mpb_bottom [expr {$iref_y + 60.0}]
set placed 0
for {set r 0} {$r < $mpb_rows} {incr r} {
    set items {T}
    for {set u 0} {$u < $mpb_per_row && $placed < $mpb_units} {incr u; incr placed} {
        lappend items [list $p_half 80 2 8 {NR NC} GP] T
    }
    lassign [iref_layout n [expr {$mpb_bottom + 17.0 * $r}] 10.0 $items {NR NC} {GP}] left right
}
set mpb_top [expr {$mpb_bottom + 17.0 * ($mpb_rows - 1) + 10.0}]
lrect nwell [expr {$left - 1.2}] [expr {$mpb_bottom - 1.2}] [expr {$right + 1.2}] [expr {$mpb_top + 1.0}]

# R1 from VDD to NR, beside MPB
lassign $iref_r1_wl r1_w r1_l
set r1_cell [device iref_r1 rppd w=${r1_w}u l=${r1_l}u b=0]
set r1_x -42.0
lplace $r1_cell $r1_x $mpb_bottom
lrect m1 [expr {$r1_x + 0.02}] [expr {$mpb_bottom - 1.0}] [expr {$vertical(NR) + 0.4}] [expr {$mpb_bottom - 0.13}]
lstack 1 3 [expr {$vertical(NR) - 0.4}] [expr {$mpb_bottom - 1.0}] [expr {$vertical(NR) + 0.4}] [expr {$mpb_bottom - 0.13}]
lappend reach(NR) [expr {$mpb_bottom - 1.0}]
set r1_top [expr {$mpb_bottom + $r1_l + 0.13}]
lrect m1 [expr {$r1_x + 0.02}] $r1_top [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lstack 1 2 [expr {$r1_x + 0.02}] [expr {$r1_top + 0.3}] [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lrect m2 [expr {$vdd_trunk_x - 1.0}] [expr {$r1_top + 0.3}] [expr {$r1_x + $r1_w - 0.02}] [expr {$r1_top + 1.0}]
lrect via2 [expr {$vdd_trunk_x - 1.0}] [expr {$r1_top + 0.3}] [expr {$vdd_trunk_x + 1.0}] [expr {$r1_top + 1.0}]

foreach {net x} $iref_verticals {
    set ys [lsort -real $reach($net)]
    lrect m3 [expr {$x - 0.4}] [lindex $ys 0] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
}

# SUPPLY TRUNKS AND BUSES
set top_y [expr {$mpb_top + 8.0}]
rect m3 [expr {$vdd_trunk_x - 1.0}] -10.0 [expr {$vdd_trunk_x + 1.0}] $top_y
rect m3 [expr {$vss_trunk_x - 1.0}] -16.0 [expr {$vss_trunk_x + 1.0}] $top_y
rect m3 $vdd_rail_x -10.0 [expr {$vdd_rail_x + 3.0}] $rail_bottom
rect m4 [expr {$vdd_trunk_x - 1.0}] -10.0 [expr {$vdd_rail_x + 3.0}] -7.0
rect via3 [expr {$vdd_trunk_x - 1.0}] -10.0 [expr {$vdd_trunk_x + 1.0}] -7.0
rect via3 $vdd_rail_x -10.0 [expr {$vdd_rail_x + 3.0}] -7.0
set vss_riser [expr {$hx + $vss_left - 5.0}]
rect m4 [expr {$vss_trunk_x - 1.0}] -16.0 [expr {$vss_riser + 5.0}] -12.0
rect via3 [expr {$vss_trunk_x - 1.0}] -16.0 [expr {$vss_trunk_x + 1.0}] -12.0
rect m4 $vss_riser -16.0 [expr {$vss_riser + 6.0}] [expr {$hy + [lindex $vss_bus 1]}]
pin VDD m3 [expr {$vdd_trunk_x - 0.5}] 100.0 [expr {$vdd_trunk_x + 0.5}] 101.0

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
set names [list cbyp]
set sides [list $cbyp_side]
for {set i 1} {$i <= $cbulk_count} {incr i} { lappend names cbulk; lappend sides $cbulk_side }
set supply_caps [cap_field $names $sides 0 8.0 [expr {$iin_rail_x + 15.0}]]
set dec_box [field_box $supply_caps]
join_bottoms $supply_caps

# bottom plates down to the VSS bus, Cbyp's top plate from the VDD bus
rect m5 35.0 -16.0 55.0 [expr {[lindex $dec_box 1] + 0.5}]
rect via4 35.5 -15.5 54.5 -12.5
stack 4 6 5.0 -10.0 15.0 -7.0
rect m6 5.0 -10.0 15.0 [expr {8.0 + $cbyp_side / 2}]

# Rdamp, under the first bulk cap, from VDD to the bulk caps' top plates
lassign $rdamp_wl rd_w rd_l
set rdamp_cell [device rdamp rppd w=${rd_w}u l=${rd_l}u b=0]
lassign [lindex $supply_caps 1] rd_x
set rd_x [expr {$rd_x + 5.0}]
set rd_y -28.0
place $rdamp_cell $rd_x $rd_y
set rd_top [expr {$rd_y + $rd_l + 0.13}]
rect m1 [expr {$rd_x + 0.02}] $rd_top [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_top + 2.5}]
stack 1 3 [expr {$rd_x + 0.02}] [expr {$rd_top + 0.5}] [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_top + 2.5}]
rect m3 [expr {$rd_x + 0.02}] [expr {$rd_top + 0.5}] [expr {$rd_x + $rd_w - 0.02}] -7.0
rect via3 [expr {$rd_x + 0.5}] -10.0 [expr {$rd_x + $rd_w - 0.5}] -7.0
rect m1 [expr {$rd_x + 0.02}] [expr {$rd_y - 3.5}] [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_y - 0.13}]
stack 1 6 [expr {$rd_x + 0.02}] [expr {$rd_y - 3.5}] [expr {$rd_x + $rd_w - 0.02}] [expr {$rd_y - 1.0}]
rect m6 [expr {$rd_x + 0.02}] [expr {$rd_y - 3.5}] [expr {$rd_x + 20.0}] [expr {8.0 + $cbulk_side / 2}]
join_tops [lrange $supply_caps 1 end]

# DAC GATE DECOUPLING
# C1..C4 sit above the supply caps, top plates on IIN and bottom plates joined on VDD.
set names {}
set sides {}
for {set i 0} {$i < $cdac_count} {incr i} { lappend names cdac; lappend sides $cdac_side }
# A small array leaves them above its buses instead.
if {[lindex $dec_box 3] > $array_top} { error "the supply capacitors do not fit over the DAC array" }
set field_width [expr {$iin_rail_x + 15.0}]
set gate_rows [expr {int(ceil($cdac_count / floor(($field_width + 2.0) / ($cdac_side + 2.0))))}]
set gate_y [expr {[lindex $dec_box 3] + 3.4}]
if {$gate_y + $gate_rows * ($cdac_side + 2.8) > $array_top} { set gate_y [expr {$top_iin_y + 6.0}] }
set gate_caps [cap_field $names $sides 0 $gate_y $field_width]
set gate_box [field_box $gate_caps]
join_bottoms $gate_caps
join_tops $gate_caps
lassign [lindex $gate_caps 0] cx cy cs
stack 4 6 [expr {[gate_rail 0] - 0.8}] $top_iin_y [expr {[gate_rail 0] + 3.2}] [expr {$top_iin_y + 2.0}]
rect m6 [expr {[gate_rail 0] - 0.8}] [expr {$cy + $cs / 2}] [expr {[gate_rail 0] + 9.2}] [expr {$top_iin_y + 2.0}]
set vy [expr {[lindex $gate_box 1] + 4.0}]
rect m3 $vdd_rail_x $array_top [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]
stack 3 5 $vdd_rail_x $vy [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]
rect m5 [expr {[lindex $gate_box 2] - 1.0}] $vy [expr {$vdd_rail_x + 3.0}] [expr {$vy + 6.0}]

# EMITTER STRAPS AND GROUND RETURNS
# Magic gives the wires to an npn13G2 no resistance, so they are worked out here and put back
# into the simulated netlist in series: a strap at each unit's emitter, a drop and a return at
# each half of Rs, and the same for QR and Rse.
set bus_sheet [expr {1.0 / (1.0 / $sheet(m2) + 1.0 / $sheet(m3) + 1.0 / $sheet(m4))}]
set vss_h [expr {[lindex $vss_bus 1] - [lindex $vss_bus 0]}]
set stub [expr {[squares [expr {4.0 - 0.785}] 1.85] * $sheet(m2)}]
set q1_straps {}
set rs_drops {}
set rs_returns {}
foreach xc $rs_centres group [list [lrange $q1_x 0 [expr {$half - 1}]] [lrange $q1_x $half end]] {
    # Equal currents: each piece of bus carries the units beyond it
    foreach x $group {
        set side [lsort -real [lmap other $group { expr {($other - $xc) * ($x - $xc) > 0 ? abs($other - $xc) : [continue]} }]]
        set ohms $stub
        set before 0.0
        set beyond [llength $side]
        foreach distance $side {
            set ohms [expr {$ohms + [squares [expr {$distance - $before}] $ebus_h] * $bus_sheet * $beyond}]
            set before $distance
            incr beyond -1
            if {$distance >= abs($x - $xc) - 1e-6} break
        }
        lappend q1_straps $ohms
    }
    set drop [expr {[squares [expr {-9.5 - ($rs_y + $rs_l + 0.1)}] 10.0] * $sheet(m2)}]
    set drop [expr {$drop + [via_ohms via1 [expr {$xc - 4.9}] [expr {$rs_y + $rs_l + 0.2}] [expr {$xc + 4.9}] [expr {$pad_top - 0.1}]]}]
    lappend rs_drops $drop
    set back [via_ohms via1 [expr {$xc - 4.9}] [expr {$pad_bottom + 0.1}] [expr {$xc + 4.9}] [expr {$rs_y - 0.2}]]
    set back [expr {$back + [squares [expr {$xc - $vss_label_x}] $vss_h] * $bus_sheet}]
    lappend rs_returns $back
}
set qr_lead [expr {[squares [expr {-3.5 - ($rs_y + $rse_l + 0.1)}] 3.1] * $sheet(m2)}]
set qr_lead [expr {$qr_lead + [via_ohms via1 [expr {$qx - 1.5}] [expr {$rs_y + $rse_l + 0.2}] [expr {$qx + 1.4}] [expr {$pad_top - 0.1}]]}]
set qr_straps {}
foreach x $qr_x {
    set ohms [expr {([squares [expr {3.5 - 0.785}] 1.85] + [squares [expr {abs($x - $qx)}] 1.0]) * $sheet(m2)}]
    lappend qr_straps [expr {$ohms + $replica_units * $qr_lead}]
}
set rse_return [via_ohms via1 [expr {$qx - 1.5}] [expr {$pad_bottom + 0.1}] [expr {$qx + 1.4}] [expr {$rs_y - 0.2}]]

proc ohms {values} { return [join [lmap v $values { format %.4f $v }] " "] }
set straps [open $build/lna_core.straps w]
puts $straps "# Emitter straps and ground returns of lna_core in ohm, at typical sheet and via resistance."
puts $straps "# Generated by layout/lna_core.tcl; read by layout/straps.py."
puts $straps "q1_strap [ohms $q1_straps]"
puts $straps "rs_drop [ohms $rs_drops]"
puts $straps "rs_return [ohms $rs_returns]"
puts $straps "qr_strap [ohms $qr_straps]"
puts $straps "rse_return [ohms [list $rse_return]]"
close $straps
puts "STRAPS: Q1 [ohms $q1_straps], Rs drop [ohms $rs_drops], Rs return [ohms $rs_returns], QR [ohms $qr_straps], Rse return [ohms [list $rse_return]]"

# OUTPUT
gds write $build/lna_core.gds
puts "LAYOUT WRITTEN"
quit -noprompt
