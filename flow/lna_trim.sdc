current_design lna_trim

# SERIAL TIMING, NS
set clk_period 100.0     ;# SCK at 10 MHz
set sck_high 40.0
set sdi_setup 10.0
set sdi_hold 10.0
set sck_to_le 50.0       ;# last SCK rising edge to LE rising edge
set le_high 40.0
set reset_recovery 25.0  ;# RST_N release to the next SCK or LE rising edge
set reset_removal 10.0   ;# last SCK or LE rising edge to RST_N release

# CLOCKS
# LE is a clock with SCK's period whose rising edge follows SCK's by the least SCK to LE
# spacing. The shift register to holding register path then gets that spacing for setup,
# and the rest of the period (the least LE to SCK spacing) for hold.
create_clock -name SCK -period $clk_period -waveform [list 0 $sck_high] [get_ports SCK]
create_clock -name LE -period $clk_period -waveform [list $sck_to_le [expr {$sck_to_le + $le_high}]] \
  [get_ports LE]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# INPUTS
set_input_transition 1.0 [all_inputs]
set_input_delay -clock SCK -max [expr {$clk_period - $sdi_setup}] [get_ports SDI]
set_input_delay -clock SCK -min $sdi_hold [get_ports SDI]

# RST_N is asynchronous. Its release is timed against both clocks, so recovery and removal
# hold against whichever edge came last.
set le_to_sck [expr {$clk_period - $sck_to_le}]
set_input_delay -clock SCK -max [expr {$sck_to_le - $reset_recovery}] [get_ports RST_N]
set_input_delay -clock SCK -min $reset_removal [get_ports RST_N]
set_input_delay -clock LE -max [expr {$le_to_sck - $reset_recovery}] [get_ports RST_N] -add_delay
set_input_delay -clock LE -min $reset_removal [get_ports RST_N] -add_delay

# OUTPUTS
# TRIM drives the gates of the DAC switches, bit 4 the largest (8 um by 0.13 um, its
# inverter and wire). The bias takes microseconds to follow a new code, so TRIM only has
# to settle within an LE period.
set_load 0.015 [get_ports TRIM*]
set_output_delay -clock LE 0 [get_ports TRIM*]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
