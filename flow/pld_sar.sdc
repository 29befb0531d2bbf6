# pld_sar constraints

current_design pld_sar

# Clock the search at 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Drive and load the ports like the analog core
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the latch decision after the falling edge
# The latch fires as clkc rises with the falling edge of clk, and its set-reset latch holds q for the rest of the cycle.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Release reset with the falling edge
# Release is asynchronous in the chip and the two-flop synchroniser takes it, so its hold and removal checks are false.
# No output changes at release, because every flop that drives one is still held by the synchroniser.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Settle every output 10 ns before the latch fires
# clkc is clk gated and inverted, so its edges are timed here as data from both clock edges.
set_output_delay -clock clk -clock_fall -max 10.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
