current_design apf_ctrl

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {load code_in[*]}]
set_output_delay $io_delay -clock clk [get_ports {code[*] ready}]

# rst_n is asynchronous and only clears the reset synchroniser, whose release
# is timed from its own registers. Bound the assertion path and drop its hold.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
