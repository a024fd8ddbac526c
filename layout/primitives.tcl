# GRID AND SHAPES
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

# KIT DEVICES
# One device of the kit's PCells, made once and read as a read-only cell
array set device_files {}
proc device {name pcell args} {
    global build python device_files layout_dir
    set gds $build/devices/[string map {= _ . p} [join [list $name $pcell {*}$args] _]].gds
    if {[info exists device_files($name)]} {
        if {$device_files($name) ne $gds} { error "two different devices are named $name" }
        return $name
    }
    if {![file exists $gds]} { exec $python $layout_dir/devices.py $gds $name $pcell {*}$args }
    gds read $gds
    set device_files($name) $gds
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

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

proc ladd {values} { return [tcl::mathop::+ {*}$values] }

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
