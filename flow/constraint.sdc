current_design zarva_ladder_ctrl

# CLOCK
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORT DELAYS
# The inputs arrive from the host and from the VDD-domain comparators, and the
# outputs feed the steering level shifters, which must settle before the next edge.
# Each side is given a fifth of the period, which leaves the sequencer most of it.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
# OpenSTA takes one of -early and -late in each command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
