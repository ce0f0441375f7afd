current_design trim_sar

# bench clock, 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# 5% derate on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reset, trim enable and bypass change half a period after the rising edge; trim_en and bypass are synchronised
set_input_delay -clock clk 50 [get_ports {rst_n trim_en bypass}]

# the comparator's clock leaves by cmp_clk, and its decision comes back on cmp within a few ns
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]
set_input_delay -clock cmp_clk -max 10 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.2 [get_ports cmp]

# code and status drive the dac switches and pad inputs
set_output_delay -clock clk -max 20 [get_ports {code* done range_end}]
set_output_delay -clock clk -min 0 [get_ports {code* done range_end}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
