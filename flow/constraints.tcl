# VIRTUAL CLOCK
# The period only keeps every slack positive at the slowest corner; no figure is taken against it.
create_clock -name virtual -period 20

# PORTS
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
