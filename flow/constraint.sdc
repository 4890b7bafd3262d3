# ==============================================================================
# constraint.sdc
# Clock and port delays of the routed block
# ==============================================================================

current_design toss_block

create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  2.0 -clock clk [get_ports {eq sa_pre_n sa_clk}]
set_output_delay 2.0 -clock clk [get_ports {resp[*]}]
