current_design enkir_trim

# 2.4 MHz, the fastest clock that the trim allows; a literal, since the flow reads it for abc
set clk_period 416.667
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# cmp and rst_n are asynchronous, each behind two flops; they are timed as ordinary
# inputs, which the period covers many times over
set_input_delay -max [expr $clk_period * $io_fraction] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr $clk_period * $io_fraction] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
