# Controller, 8 MHz
current_design controller

set clock_period 125.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

# Ports, timed against the same clock as the blocks around them
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n only drives the two stages of the reset synchroniser, whose second
# stage absorbs a release that lands on the clock edge.
set_false_path -from [get_ports rst_n]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
