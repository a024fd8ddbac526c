# VARIANT
# LNA_VARIANT names the values file (values_lower.tcl by default); the placement is the same for every variant.
set layout_dir [file dirname [file normalize [info script]]]
set variant [expr {[info exists env(LNA_VARIANT)] && $env(LNA_VARIANT) ne "" ? $env(LNA_VARIANT) : "lower"}]
set values $layout_dir/values_$variant.tcl
if {![file exists $values]} { error "no values file $values" }
source $values
puts "VARIANT: $variant, cell $cell_name"

# Typical sheet resistance (ohm per square) and via resistance (ohm per cut), as in the kit's Magic extraction rules
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018}
array set cut {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2}

# PATHS
set build [pwd]/build/layout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir $build/devices
source $layout_dir/primitives.tcl

# START
gds readonly true
gds rescale false
drc off
load $cell_name -force
select top cell
edit

# BLOCKS
# The DAC sits at the origin with its gate switches and a supply corner to the left. The gain
# stage, and the reference above it, stand in a column to the right, with the VSS trunk between.
source $layout_dir/dac.tcl
source $layout_dir/switches.tcl
set floor_y [expr {$array_bottom - 0.2}]
set vdd_link 14.0
set vss_link 20.0
set gain_vss_x [expr {$iin_rail_x + 3.0}]
source $layout_dir/gain.tcl
source $layout_dir/signal_path.tcl
source $layout_dir/bias.tcl
source $layout_dir/reference.tcl
source $layout_dir/decap.tcl
source $layout_dir/supply.tcl
source $layout_dir/straps.tcl

# OUTPUT
gds write $build/$cell_name.gds
puts [exec $python $layout_dir/outline.py $build/$cell_name.gds]
puts "LAYOUT WRITTEN"
quit -noprompt
