create_clock -name CK -period 5.0 [get_ports CK]
set_input_delay 1.0 -clock CK [get_ports D]
set_output_delay 1.0 -clock CK [get_ports Q*]
set_input_transition 0.15 [all_inputs]
# CK arrives faster, so that its route to the cpff_1 stays within their CK max_transition
set_input_transition 0.1 [get_ports CK]
set_load 0.005 [all_outputs]
