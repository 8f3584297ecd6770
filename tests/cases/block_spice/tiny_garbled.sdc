###############################################################################
# Created by write_sdc
###############################################################################
current_design tiny
create_clock -name vclk -period 2.0000 
set_input_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {a}]
set_output_delay 0.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {y}]
set_load -pin_load 0.0234 [get_ports {y}]
set_load -pin_load [get_ports {z}]
set_input_transition 0.0966 [get_ports {a}]
set_input_transition 0.0966 [get_ports {b}]
set_input_transition 0.0966 [get_ports {c}]
