###############################################################################
# Created by write_sdc
###############################################################################
current_design tamis_ctrl
create_clock -name clk -period 62.5000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay -late 1.0800
