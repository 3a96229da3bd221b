current_design rebeq_sequencer

# CLOCK
# 10 MHz pad clock, high for the 25 ns quench on-window
create_clock -name clk -period 100 -waveform {0 25} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# ASYNCHRONOUS INPUTS
# en and bias_ok are levels from outside with no relation to clk. They clear
# the counter and ready through the asynchronous resets, and the gate's latch
# and the counter's first stage settle before release can move.
set_false_path -from [get_ports {en bias_ok}]

# CODE AND TRIM PINS
# The pins are quasi-static and can change at any time. The latches hold
# them through every clk high phase, so they are not timed against clk.
set_false_path -from [get_ports {code_pin[*] trim_pin[*]}]

# OUTPUTS
# The held code and trim get the same budget as ready and release, and must
# reach the bank and the DAC before the next rising edge.
set_output_delay 20 -clock clk [get_ports {release ready}]
set_output_delay 20 -clock clk [get_ports {code[*] trim[*]}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
