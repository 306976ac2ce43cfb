# mautrim_trim_sar constraints

current_design mautrim_trim_sar

# 10 MHz
create_clock -name clk -period 100 [get_ports clk]

# start, cmp and the release of rst_n are synchronised inside
set_input_delay 20 -clock clk [get_ports {start cmp rst_n}]
set_output_delay 20 -clock clk [get_ports {trim[*] busy done}]

# 5 % derate on cells, nets, clock and data, because sky130hd's flow applies none of its own
set_timing_derate -early 0.95
set_timing_derate -late 1.05
