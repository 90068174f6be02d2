# Search logic: 2 MHz clock, ports on kit buffers in the channel
current_design sar

set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Kit buffers drive the inputs
set inputs [get_ports {rst_n cal_en cmp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# Reset and start come from outside the channel; cal_en has its own synchroniser
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {rst_n cal_en}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n cal_en}]

# The comparator decides after the strobe, on the falling edge
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# Outputs: analog switches and the DAC through kit buffers
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_max_fanout 8 [current_design]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
