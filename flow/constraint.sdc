# Test sequencer constraints
current_design test_seq

# tester clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# tester-driven ports: inputs settle, and outputs are sampled, a quarter period from the edge
set io_delay [expr {0.25 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derates, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
