# X
# Up from the replica's collector on Metal2 to the trunk, which rises past the reference to the DAC's output bus
lrect m2 [expr {$qr_first - 0.925}] 11.5 [expr {$trunk_x + 3.0}] 13.5
lstack 2 4 $trunk_x 11.0 [expr {$trunk_x + 3.0}] 14.0
lrect m4 $trunk_x [expr {$cbx_y + 1.0}] [expr {$trunk_x + 3.0}] [expr {$top_out_y + 4.0 - $hy}]
rect m4 [lindex $out_bus 2] $top_out_y [expr {$hx + $trunk_x + 3.0}] [expr {$top_out_y + 4.0}]

# BIAS STRING
# Rb1..RbN from X to QB, and Rb from X to the base. An odd string takes QB at its lower end,
# so that X stays at the top.
set rb_cell [device rb rppd w=${rb_w}u l=${rb_l}u b=0]
if {$q1_units % 2} {
    lrect m1 $qb_x -30.0 [expr {$qb_x + 0.6}] $rb_bottom
    lrect m1 $qb_x $rb_bottom [expr {$rb_x0 + $rb_w - 0.02}] [expr {$rb_bottom + 0.3}]
} else {
    lrect m1 $qb_x -30.0 [expr {$qb_x + 0.6}] [expr {$rb_top + 0.3}]
}
for {set k 0} {$k < $q1_units} {incr k} {
    set x [expr {$rb_x0 + $rb_pitch * $k}]
    lplace $rb_cell $x $rb_y
    if {$k == $q1_units - 1} break
    if {($k + $q1_units) % 2 == 0} {
        lrect m1 [expr {$x + 0.02}] $rb_bottom [expr {$x + $rb_pitch + $rb_w - 0.02}] [expr {$rb_bottom + 0.3}]
    } else {
        lrect m1 [expr {$x + 0.02}] $rb_top [expr {$x + $rb_pitch + $rb_w - 0.02}] [expr {$rb_top + 0.3}]
    }
}
lplace $rb_cell $rbase_x $rb_y
lrect m1 [expr {$rb1_x + 0.02}] $rb_top [expr {$rbase_x + $rb_w - 0.02}] [expr {$rb_top + 0.8}]
lstack 1 2 [expr {$rb1_x + $rb_w + 0.2}] [expr {$rb_top + 0.1}] [expr {$rbase_x - 0.2}] [expr {$rb_top + 0.8}]
lrect m2 [expr {$rb1_x + $rb_w + 0.2}] [expr {$rb_top + 0.1}] [expr {$trunk_x + 3.0}] [expr {$rb_top + 0.8}]
lstack 2 4 $trunk_x [expr {$rb_top - 0.4}] [expr {$trunk_x + 3.0}] [expr {$rb_top + 1.3}]
lrect m1 [expr {$base_right - 1.0}] -13.0 [expr {$base_right - 0.4}] [expr {$rb_bottom - 0.6}]
lrect m1 [expr {$rbase_x + 0.02}] [expr {$rb_bottom - 0.6}] [expr {$base_right - 0.4}] [expr {$rb_bottom + 0.3}]

# CBX
# From QB to X, right of the string and partly over the VSS bus
cap cbx $cbx_side $cbx_x $cbx_y
lrect m1 [expr {$qb_x - 4.0}] -31.0 [expr {$qb_x + 0.6}] -30.0
lstack 1 6 [expr {$qb_x - 4.0}] -33.0 [expr {$qb_x - 1.5}] -30.5
lrect m6 [expr {$qb_x - 4.0}] -33.0 [expr {$cbx_x + $cbx_side / 2.0 + 4.0}] -30.5
lrect m4 [expr {$cbx_x + 1.0}] [expr {$cbx_y + 1.0}] [expr {$trunk_x + 3.0}] [expr {$cbx_y + 4.0}]
lrect via4 [expr {$cbx_x + 1.5}] [expr {$cbx_y + 1.5}] [expr {$cbx_x + $cbx_side - 1.5}] [expr {$cbx_y + 3.5}]
