current_design odel_ctrl

# clocks
create_clock -name sclk -period 100 -waveform {0 50} [get_ports sclk]

# The host moves CSN on SCLK falling edges and keeps it high for one SCLK
# period at least, so the CSN rise comes half a period after the last SCLK
# rise and the CSN fall half a period ahead of the first.
create_clock -name csn -period 200 -waveform {50 150} [get_ports csn]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serial data
set_input_delay -clock sclk -max 50 [get_ports sdi]
set_input_delay -clock sclk -min 0 [get_ports sdi]

# The outputs are static settings for the analog blocks and must settle before
# the next word is applied.
set_output_delay -clock csn -max 0 [all_outputs]
set_output_delay -clock csn -min 0 [all_outputs]

# The reset is asynchronous to both clocks and is released while CSN is high.
# Its paths keep a bound of half an SCLK period and drop the hold and removal
# checks. The input delay only anchors the bound.
set_input_delay -clock sclk 0 [get_ports rst_n]
set_max_delay 50 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
