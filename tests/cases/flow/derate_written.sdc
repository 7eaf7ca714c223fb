###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
create_clock -name clk156 -period 6.4000 [get_ports {clk156}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
