# GATE SWITCHES
# One row per bit: MIN and MIP invert TRIMk into TBk, MH pulls Gk to VDD, MT joins Gk to IIN.
# The rows sit left of the gate rails, with the supply trunks of this side left of them.
frame 0 0
set switch_extent 0
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [lindex $mt_sizes $bit] mt_w mt_ng
    lassign [lindex $mh_sizes $bit] mh_w mh_ng
    set x_mt [expr {9.0 + [mos_width $switch_l $mh_ng] + 4.0}]
    set switch_extent [expr {max($switch_extent, $x_mt + [mos_width $switch_l $mt_ng [expr {$mt_w / double($mt_ng)}]] + 3.1)}]
}
set sw_x [expr {[gate_rail 5] - 0.8 - 2.0 - $switch_extent}]
set vdd_trunk_x [expr {$sw_x - 4.0}]
set vss_trunk_x [expr {$sw_x - 8.0}]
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

