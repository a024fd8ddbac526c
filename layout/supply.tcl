# SUPPLY TRUNKS AND LINKS
# VDD and VSS trunks on Metal3 left of the switches, joined on Metal4 across the bottom row of
# the DAC to its VDD rail and to the VSS trunk between the DAC and the gain stage. The supply
# caps' bottom plates drop onto the VSS link.
frame 0 0
set left_top [expr {[unit_y 5] + 13.6 + 2.0}]
rect m3 [expr {$vdd_trunk_x - 1.0}] [expr {$rd_top + 0.2}] [expr {$vdd_trunk_x + 1.0}] $left_top
rect m3 [expr {$vss_trunk_x - 1.0}] $vss_link [expr {$vss_trunk_x + 1.0}] $left_top
rect m4 [expr {$vdd_trunk_x - 1.0}] $vdd_link [expr {$vdd_rail_x + 3.0}] [expr {$vdd_link + 3.0}]
rect via3 [expr {$vdd_trunk_x - 1.0}] $vdd_link [expr {$vdd_trunk_x + 1.0}] [expr {$vdd_link + 3.0}]
rect via3 $vdd_rail_x $vdd_link [expr {$vdd_rail_x + 3.0}] [expr {$vdd_link + 3.0}]
rect m4 [expr {$vss_trunk_x - 1.0}] $vss_link [expr {$gain_vss_x + 1.0}] [expr {$vss_link + 4.0}]
rect via3 [expr {$vss_trunk_x - 1.0}] $vss_link [expr {$vss_trunk_x + 1.0}] [expr {$vss_link + 4.0}]
rect via3 [expr {$gain_vss_x - 1.0}] $vss_link [expr {$gain_vss_x + 1.0}] [expr {$vss_link + 4.0}]
rect via4 35.5 [expr {$vss_link + 0.5}] 54.5 [expr {$vss_link + 3.5}]
rect m3 [expr {$gain_vss_x - 1.0}] $vss_link [expr {$gain_vss_x + 1.0}] $ref_top
pin VDD m3 [expr {$vdd_trunk_x - 0.5}] 100.0 [expr {$vdd_trunk_x + 0.5}] 101.0
