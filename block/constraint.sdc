# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the routed block
# ------------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  0.0 -clock clk [all_inputs -no_clocks]
set_output_delay 0.0 -clock clk [all_outputs]

# Drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.012 [all_outputs]
set_max_fanout 8 [current_design]
