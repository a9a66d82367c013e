set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The comparators decide on the falling edge and latch within 0.8 ns,
# so cmp_hi and cmp_lo are timed from that edge.
set comparators [get_ports {cmp_hi cmp_lo}]
set_input_delay -max 1.0 -clock clk -clock_fall $comparators
set_input_delay -min 0.2 -clock clk -clock_fall $comparators
