current_design sar_trim

# trim clock, 5 MHz
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]

# tester pins
set tester_inputs [get_ports {trim_start cmp_out code_in[*] code_load}]
set tester_outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $tester_outputs

# 20% of the period on the tester's side of each pin leaves most of the cycle to the logic
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk $tester_inputs
set_output_delay -max $io_delay -clock clk $tester_outputs
set_output_delay -min 0.0 -clock clk $tester_outputs

# rst_n is released by the tester at any time. The bound keeps its tree short against the
# period, and the false path drops removal, which has no meaning for an asynchronous input.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
