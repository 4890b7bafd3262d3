# ==============================================================================
# constraint.sdc
# Clock and port delays of the routed block
# ==============================================================================

current_design toss_block

create_clock -name clk -period 10.0 [get_ports clk]

# PUFSA_X1 launches Q and QB on the rise of its CLK, so sa_clk is a clock too, in phase with clk.
create_clock -name sa_clk -period 10.0 [get_ports sa_clk]

set_input_delay  2.0 -clock clk [get_ports {eq sa_pre_n}]
set_output_delay 2.0 -clock clk [get_ports {resp[*]}]
