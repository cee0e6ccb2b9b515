current_design hual_vn4w
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.4200 -clock [get_clocks {clk}] -min -add_delay [get_ports {raw}]
set_input_delay 1.2000 -clock [get_clocks {clk}] -max -add_delay [get_ports {raw}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {bits[0]}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {bits[0]}]
set_load -pin_load 0.0050 [get_ports {bits[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {raw}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
