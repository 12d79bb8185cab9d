# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.05 [get_ports clk]

# INPUTS
set data_inputs [all_inputs -no_clocks]
set_input_transition 0.1 $data_inputs
set_input_delay 0.5 -clock clk $data_inputs

# OUTPUTS
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
