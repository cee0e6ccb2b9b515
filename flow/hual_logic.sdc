set period 20.0
create_clock -name clk -period $period [get_ports clk]

# clocks are ideal until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {raw rst_n}]
set_load 0.005 [all_outputs]

# RAW is launched by the analog core on the rising edge of clk (the pattern
# bench's CLK to RAW over every corner) and taken on the falling edge
set_input_delay -clock clk -min 0.37 [get_ports raw]
set_input_delay -clock clk -max 1.75 [get_ports raw]

# rst_n must be released by a register on clk, so its clock-to-Q is the earliest arrival
set_input_delay -clock clk -min 0.3 [get_ports rst_n]
set_input_delay -clock clk -max [expr {$period / 4}] [get_ports rst_n]

# the health tests' settings are static, timed as outputs of registers on clk
set settings [get_ports {rct_cutoff* apt_cutoff* alarm_window* alarm_count*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $settings
set_input_delay -clock clk -min 0.3 $settings
set_input_delay -clock clk -max [expr {$period / 4}] $settings

# a register downstream with no hold requirement of its own
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max [expr {$period / 4}] [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
