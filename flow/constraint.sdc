current_design ring

set period 5.0
set io_delay 1.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [get_ports {sel[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.02 [get_ports {sel[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
