current_design readout
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -add_delay [get_ports {tstart}]
set_load -pin_load 0.0100 [get_ports {tstart}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
