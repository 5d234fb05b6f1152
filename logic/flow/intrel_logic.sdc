create_clock -name wclk -period 4.0 [get_ports wclk]
set_clock_uncertainty 0.1 [get_clocks wclk]

# the state machines step on tick, every second edge, and are held to the whole 250 MHz period all
# the same, so no multicycle path is declared
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# d and the slice controls change no earlier than 0.2 ns and settle by 2.2 ns after wclk rises
set slice_outputs [get_ports {d[*] rst_n dp_en idle mode_long pre_code[*] main_code[*] post_code[*] term_code[*] dcc_code[*]}]
set_output_delay -clock wclk -max 1.8 $slice_outputs
set_output_delay -clock wclk -min -0.2 $slice_outputs
set_load 0.02 $slice_outputs

# the register and word ports come from logic launched on wclk with the same window
set host_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write_enable word_in[*]}]
set_input_delay -clock wclk -max 2.2 $host_inputs
set_input_delay -clock wclk -min 0.2 $host_inputs
set_driving_cell -lib_cell sg13g2_buf_4 $host_inputs

# read data is taken on a wclk edge, 0.5 ns setup
set_output_delay -clock wclk -max 0.5 [get_ports {reg_read_data[*]}]
set_output_delay -clock wclk -min 0.0 [get_ports {reg_read_data[*]}]
set_load 0.01 [get_ports {reg_read_data[*]}]

# a read holds reg_address for two wclk cycles and takes the data at the second edge, because the
# address mux after a 2.2 ns input delay does not fit one period at the slow corner
set_multicycle_path -setup 2 -from [get_ports {reg_address[*]}] -to [get_ports {reg_read_data[*]}]
set_multicycle_path -hold 1 -from [get_ports {reg_address[*]}] -to [get_ports {reg_read_data[*]}]

# cal_out and dcc_out come from the slice's comparators with no relation to wclk, each into a
# two-flop synchroniser: bounded to one period, and no hold check
set async_inputs [get_ports {cal_out dcc_out}]
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_driving_cell -lib_cell sg13g2_buf_4 $async_inputs

# por_n is asserted asynchronously and released through the two-flop reset synchroniser
set_false_path -from [get_ports por_n]
set_driving_cell -lib_cell sg13g2_buf_4 [get_ports por_n]
