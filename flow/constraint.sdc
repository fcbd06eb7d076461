current_design sylvan_tick_logic

# CLOCKS
# The divided clock is taken at N = 8 on the top band's highest frequency at ff, 2772 MHz
# (blocks bench range_high, CI of commit ca379df), its fastest case.
set ref_period 20.0
set fb_period  2.886
create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]
set_clock_uncertainty 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# CROSSINGS
# The Gray count crosses from fb into the reference domain, and div_rst from the reference domain into
# the fb counter's resets. Each is held to one divided-clock period, so that the count's bits arrive
# within one fb edge of each other and the counter leaves reset before the divider's first edge.
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks clk] $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]  $fb_period
set_false_path -hold -from [get_clocks fb]  -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# PORTS
# Register writes and phase_ok arrive on the reference, the core controls go to analog switches and the
# read data to the host. rst_n is synchronised inside.
set io_delay [expr 0.2 * $ref_period]
set inputs [get_ports {reg_we reg_addr* reg_wdata* phase_ok}]
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay $io_delay -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
