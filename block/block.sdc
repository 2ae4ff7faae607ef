# 10 MHz block clock; inputs arrive after the rising edge and are caught while it is low
create_clock -name clk -period 100 [get_ports clk]

# The block has no clock tree, and the clock gate and its inverter are the whole clock network. Clocks are
# propagated from the start so that both races see the gate's and the inverter's delays.
set_propagated_clock [all_clocks]

set_input_delay 5 -clock clk [get_ports {a b c d enable}]
set_output_delay 5 -clock clk [get_ports y]
set_load 0.005 [get_ports y]
set_input_transition 0.15 [all_inputs]
