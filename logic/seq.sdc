current_design seq

set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk10m -period $clk_period [get_ports clk10m]
set_clock_uncertainty 0.5 [get_clocks clk10m]

# start and rst_n come from the tester on clk10m; the outputs drive the analog blocks and the tester
set_input_delay $io_delay -clock clk10m [delete_from_list [all_inputs] [get_ports clk10m]]
set_output_delay $io_delay -clock clk10m [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
