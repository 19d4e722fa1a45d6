# GATE at 100 MHz, with a fifth of the period at each port
create_clock -name GATE -period 10.0 [get_ports GATE]
set_input_delay 2.0 -clock GATE [get_ports D]
set_output_delay 2.0 -clock GATE [get_ports Q]
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]
