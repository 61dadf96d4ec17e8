current_design quelor_logic
create_clock -name clk500 -period 2.0000 [get_ports {clk500}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
