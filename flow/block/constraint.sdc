# no clock yet: the block holds only the SC and SCB trees
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]
