current_design cal_ctrl

# CLOCK
# The modulator clock, 2.56 MHz.
set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR
# DOUT is valid within 50 ns of the rising edge that strobes the comparator,
# and the SR latch holds it for at least 1 ns after that edge.
set_input_delay -clock clk -max 50.0 [get_ports dout]
set_input_delay -clock clk -min 1.0 [get_ports dout]

# ASYNCHRONOUS INPUTS
# RST_N, LOAD and MEAS come from the host with no relation to the clock and
# pass through two-stage synchronisers. TRIM_IN is read only while LOAD has
# been held since reset. Each keeps a bound of 20 ns and loses its hold check.
set async_inputs [get_ports {rst_n load meas trim_in[*]}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# CAL, HALF, INT_RST and TRIM move on the rising edge and must settle within
# a quarter cycle, well before phase 2 starts on the falling edge.
set_output_delay -clock clk -max [expr {0.75 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
