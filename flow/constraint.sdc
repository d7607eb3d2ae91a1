current_design band_select

# CLOCKS
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
create_clock -name count_clk -period 2.941 [get_ports count_clk]

# The clocks are asynchronous. Each crossing passes a two-flop synchronizer, and the count
# is read in clk_ref only once the handshake shows the gate closed, so it is quasi-static.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks count_clk]

# PORTS
set io_delay 5.0
set_input_delay $io_delay -clock clk_ref [delete_from_list [all_inputs] [get_ports {clk_ref count_clk}]]
set_output_delay $io_delay -clock clk_ref [all_outputs]

# DERATE
set_timing_derate -late -cell_delay -net_delay 1.05
set_timing_derate -early -cell_delay -net_delay 0.95
