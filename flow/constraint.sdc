# CLOCKS
create_clock -name ph0 -period 1.0 [get_ports ph0]
create_clock -name tclk -period 100.0 [get_ports tclk]

# divider[1] through its buffer
create_generated_clock -name ring_clk -source [get_ports ph0] -divide_by 4 [get_pins ring_clock_buffer/X]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The tester changes test and samples sdo on falling tclk edges.
set_input_delay -clock tclk -clock_fall -max 10.0 [get_ports test]
set_input_delay -clock tclk -clock_fall -min 0.0 [get_ports test]
set_output_delay -clock tclk -clock_fall -max 10.0 [get_ports sdo]
set_output_delay -clock tclk -clock_fall -min 0.0 [get_ports sdo]

# CROSSINGS
# tclk and the ring clocks have no phase relation. The ring flops leave reset one tclk period
# before the window rises, the window enters the ring side through the two window_sync flops,
# and the count has been frozen for 16 tclk periods when shift loads it. Each crossing is
# therefore bounded to one ring_clk period and has no hold check.
set ring_clocks [get_clocks {ph0 ring_clk}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks tclk] -to $ring_clocks
set_false_path -hold -from [get_clocks tclk] -to $ring_clocks
set_max_delay 4.0 -ignore_clock_latency -from $ring_clocks -to [get_clocks tclk]
set_false_path -hold -from $ring_clocks -to [get_clocks tclk]
