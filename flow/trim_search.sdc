current_design trim_search

set clk_period 2.0
set io_delay 0.4
set decision_delay 0.85

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n trim_start fuse_sign* fuse_mag*}]
set_input_delay $decision_delay -clock clk [get_ports decision*]
set_output_delay $io_delay -clock clk [all_outputs]

# the tester's readout strobe and load are synchronised inside
set_false_path -from [get_ports {readout_clk readout_load}]

# A new trial code is given two cycles to reach the slices, because the search never
# counts the first decision after a change of code or of trim_en.
set_multicycle_path -setup 2 -to [get_ports {trim_en sign* mag*}]
set_multicycle_path -hold 1 -to [get_ports {trim_en sign* mag*}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
