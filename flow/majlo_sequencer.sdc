current_design majlo_sequencer

# phase 1 of the amplifier, 500 kHz, high for 430 ns at its shortest
create_clock -name phase1 -period 2000 -waveform {0 430} [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks phase1]
set_clock_transition 2.0 [get_clocks phase1]

# dout and the test inputs are settled a whole phase before the edges that take them
set_input_delay 100 -clock phase1 [all_inputs -no_clocks]
set_input_transition 2.0 [all_inputs -no_clocks]
set_output_delay 100 -clock phase1 [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
