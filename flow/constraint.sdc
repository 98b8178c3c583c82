current_design bedra_correction

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The clock's duty cycle is 50% +/- 5%, so a half-cycle path can lose 5 ns. That loss is
# added to the setup uncertainty between opposite edges.
set_clock_uncertainty -setup 5.1 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 5.1 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR INPUTS
# Decisions settle within 2 ns of the latch edge at ss_cold, after the clock generator's own
# delay, so 10% of the period is allowed after the clk edge nearest the latch. Odd stages and
# the flash latch near the falling edge, even stages near the rising edge.
set odd_inputs [get_ports {hi[0] hi[2] hi[4] hi[6] lo[0] lo[2] lo[4] lo[6] flash[*]}]
set even_inputs [get_ports {hi[1] hi[3] hi[5] hi[7] lo[1] lo[3] lo[5] lo[7]}]
set_input_delay -clock clk -clock_fall -max [expr {0.1 * $clk_period}] $odd_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $odd_inputs
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] $even_inputs
set_input_delay -clock clk -min 0.0 $even_inputs

# RESET AND OUTPUTS
# rst_n comes from a register on the rising edge outside the macro, and dout goes to one.
# Each side takes 20% of the period.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
