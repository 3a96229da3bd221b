current_design rebeq_sequencer

# CLOCK
# 10 MHz pad clock, high for the 25 ns quench on-window
create_clock -name clk -period 100 -waveform {0 25} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# ASYNCHRONOUS ENABLE
# en is a level from outside with no relation to clk. It clears the counter
# through the asynchronous resets, and its gate's latch and the counter's
# first stage settle before ready can move.
set_false_path -from [get_ports en]

# OUTPUTS
set_output_delay 20 -clock clk [get_ports ready]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
