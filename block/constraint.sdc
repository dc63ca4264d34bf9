# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the routed block
# ------------------------------------------------------------------------------

# The block holds no register yet, so a virtual clock times port to port
create_clock -name clk -period 10.0

set_input_delay  0.0 -clock clk [all_inputs]
set_output_delay 0.0 -clock clk [all_outputs]

# Drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.012 [all_outputs]
set_max_fanout 8 [current_design]
