# CLOCK
set clk_period 6.4
create_clock -name clk156 -period $clk_period [get_ports clk156]
set_clock_uncertainty -setup 0.2 [get_clocks clk156]
set_clock_uncertainty -hold 0.05 [get_clocks clk156]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk156]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk156]
set slicer_words [get_ports {dout_e[*] dout_o[*]}]
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set lane_codes [get_ports {cal boost[*] lfeq[*] term[*] tap_e[*] tap_o[*] thr_e*[*] thr_o*[*]}]

# dout: the demux latches launch on the falling edge, 0.3 to 1.5 ns after it at the block edge
set_input_delay {*}$outside -clock_fall -max 1.5 $slicer_words
set_input_delay {*}$outside -clock_fall -min 0.3 $slicer_words

# register port: the host's clk156 flops and decode leave 3.4 ns of the period, held 0.2 ns
set_input_delay {*}$outside -max 3.0 $register_inputs
set_input_delay {*}$outside -min 0.2 $register_inputs

# read data: 3.0 ns for the host's read mux and setup, 0.1 ns host hold
set_output_delay {*}$outside -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$outside -min -0.1 [get_ports {reg_rdata[*]}]

# lane codes: DAC and switch inputs that settle over many cycles, held to a quarter period anyway
set_output_delay {*}$outside -max 1.6 $lane_codes
set_output_delay {*}$outside -min 0.0 $lane_codes

# RESET
# rst_n is asynchronous and the two-flop synchroniser releases it, so its path keeps a one-period bound
# without a hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
