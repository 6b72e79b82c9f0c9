###############################################################################
# Created by write_sdc
###############################################################################
current_design kisrail_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {por_n}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {tm[0]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {tm[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inj_en}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {sel_inject}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {sel_sense}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {sel_short}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {inj_en}]
set_load -pin_load 0.0200 [get_ports {sel_inject}]
set_load -pin_load 0.0200 [get_ports {sel_sense}]
set_load -pin_load 0.0200 [get_ports {sel_short}]
set_input_transition 1.0000 [get_ports {clk}]
set_input_transition 1.0000 [get_ports {por_n}]
set_input_transition 1.0000 [get_ports {rst_n}]
set_input_transition 1.0000 [get_ports {tm[1]}]
set_input_transition 1.0000 [get_ports {tm[0]}]
###############################################################################
# Design Rules
###############################################################################
