current_design clockgen

# CLOCK
# CLK4 runs up to 8 MHz. Its duty is 50 +- 2 %, so a half-period path
# (lo45 and lo135 are retimed on falling edges) may get 2.5 ns less than
# half the period: that, and 0.25 ns of jitter, is the setup uncertainty.
set clk_period 125.0
create_clock -name clk4 -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk4]
set_clock_uncertainty -setup 2.75 [get_clocks clk4]
set_clock_uncertainty -hold 0.1 [get_clocks clk4]

# PORTS
# The pins are driven by the host through a buffer and each output drives
# an input inverter and the delay RC of one break-before-make pair.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# rst_n and range are asynchronous to CLK4: range goes through the
# synchroniser, and rst_n asserts asynchronously. Both keep a bound on
# their wires and no hold check. The input delay of 0 only gives the timer
# a start; the max delay then bounds the wire alone.
set async_inputs [get_ports {rst_n range}]
set_input_delay 0.0 -clock clk4 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Every output settles within 5 ns of the CLK4 edge at the pin that
# launches it, the tree included. The drivers take them asynchronously,
# so they have no hold check.
set_max_delay 5.0 -to [all_outputs]
