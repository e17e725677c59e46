current_design hagro_dsm

# CLOCK
# CLK from the oscillator reaches about 22 MHz at fast_hot, so the logic is timed at 25 MHz.
create_clock -name clk -period 40.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set data_inputs [get_ports {FINE[*] RESET_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -clock clk -max 8.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_load 0.02 [get_ports {CODE[*]}]
set_output_delay -clock clk -max 8.0 [get_ports {CODE[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {CODE[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
