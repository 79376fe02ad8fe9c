# Sequencer timing, in ns and pF
current_design sequencer

# The tester strobes at most once a microsecond, so we time STROBE at its fastest, a 1000 ns period.
set clk_period 1000
create_clock -name strobe -period $clk_period [get_ports strobe]

# Inputs
# The tester holds TEST_EN and RSTN steady from 100 ns before to 100 ns after each STROBE edge.
set tester_hold 100
set_input_delay -clock strobe -max [expr {$clk_period - $tester_hold}] [get_ports {test_en rstn}]
set_input_delay -clock strobe -min $tester_hold [get_ports {test_en rstn}]
set_input_transition 0.2 [all_inputs]

# Outputs
# The arms must settle within 100 ns of the edge, so that the bank has the rest of the 1 us wait.
set output_settle 100
set_output_delay -clock strobe -max [expr {$clk_period - $output_settle}] [all_outputs]
set_output_delay -clock strobe -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# TEST_EN and RSTN reach the outputs without a STROBE edge and may change up to 100 ns before one.
# We give those paths until 100 ns after that edge, the same settling as the register's.
set_multicycle_path -setup 2 -from [get_ports {test_en rstn}] -to [all_outputs]
set_multicycle_path -hold 1 -from [get_ports {test_en rstn}] -to [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
