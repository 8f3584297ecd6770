# adder4 constraints

# Virtual clock that launches the inputs and captures the outputs, with no
# external delay, so a path's arrival time is its delay through the block
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

# Input edge and output load of the characterisation grid's second point
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]
