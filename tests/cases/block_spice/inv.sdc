create_clock -name vclk -period 2.0000 
set_load -pin_load 0.1 [get_ports {y}]
set_input_transition 0.0966 [get_ports {a}]
