# ============================================================================
# constraint.sdc  Timing constraints of rate_search
# ============================================================================
# Units: ns and pF, from the kit's Liberty.

current_design rate_search

# Constrain at 100 ns, not the product's 10 ms: at 10 ms every setup slack
# reads about 10 ms and shows nothing, while at 100 ns the slow corner's
# longest register path, about 5 ns, still fits twenty times over.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the clock source, not drawn yet
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs may change on the clock edge itself (min 0): their sources are
# not drawn yet. rate_hi is asynchronous and is timed alike, which bounds
# its wire to the register that samples it.
set inputs [list start resume track rate_hi preset[*]]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports $inputs]
set_input_delay -clock clk -min 0 [get_ports $inputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Release rst_n at any time: the first edge after it changes only
# lock_q[0] and the rate_hi register, so a release across that edge moves
# the 64-clock lockout by one clock at most. The delays only keep every
# input constrained.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Drive and load of the channel's own cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Sign-off derate on cell delays, so that the flow repairs against it
set_timing_derate -cell_delay -early 0.95
set_timing_derate -cell_delay -late 1.05
