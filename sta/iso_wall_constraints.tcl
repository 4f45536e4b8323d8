# Isolation wall constraints
#
# sleep_n opens the latch, so it is the clock. Every other input and every
# output is timed against it, so that each path from an input to an output is
# reported. The input slew and output load are the ones that the SDF writer
# took from the wire parasitics.
create_clock -name sleep_n -period 20 [get_ports sleep_n]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock sleep_n [get_ports {sleep data*}]
set_output_delay 0 -clock sleep_n [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
