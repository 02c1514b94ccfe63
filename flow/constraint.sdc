current_design sequencer

create_clock -name clk -period 31.25 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# FANOUT
# The Liberty sets no fanout limit, and without one the fanout check has nothing to count.
set_max_fanout 10 [current_design]

# ASYNCHRONOUS INPUTS
# RSTN and TEST reset the flops asynchronously and are released through a synchroniser, and the
# carrier is synchronised, so none of them has a timed path.
set_false_path -from [get_ports {RSTN TEST CARRIER}]

# OUTPUTS
# The tester samples SDO and DONE at the falling clock edge. SEL holds the mux for 16 000 clocks.
set_output_delay 0 -clock clk -clock_fall [get_ports {SDO DONE}]
set_false_path -to [get_ports {SEL[*]}]
