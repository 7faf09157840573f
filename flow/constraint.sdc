current_design csa_sequencer

set clk_period 20
create_clock -name clk -period $clk_period [get_ports CLK]

# TM reaches the sequence only through the two-flop synchroniser, and its rise releases
# the other flops while their next state equals the cleared one
set_false_path -from [get_ports TM]

# the lines go to level shifters, a fifth of the period after the edge
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

# 5 % on every delay for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
