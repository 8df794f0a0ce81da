###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {crst$_DFF_PN1_/CLK}] [get_ports {cmp}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {crst$_DFF_PN1_/CLK}] [get_ports {cmp}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {crst$_DFF_PN1_/CLK}] [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {trima[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp}]
set_timing_derate -early 0.9500
set_timing_derate -late 0.9500
