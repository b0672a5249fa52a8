###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref -period 3333.0000 [get_ports {clk_ref}]
set_clock_uncertainty 20.0000 clk_ref
set_propagated_clock [get_clocks {clk_ref}]
create_clock -name fb -period 2000.0000 [get_ports {fb}]
set_clock_uncertainty 20.0000 fb
set_propagated_clock [get_clocks {fb}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk_ref}]\
 -group [get_clocks {fb}]
set_input_delay 666.6000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {reg_addr[0]}]
set_input_delay 666.6000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {reg_addr[1]}]
set_output_delay 666.6000 -clock [get_clocks {clk_ref}] -add_delay [get_ports {band[0]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_we}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
