# Sequencer constraints

current_design wake_seq

set clk_period 500
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Budget the inputs and outputs
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
