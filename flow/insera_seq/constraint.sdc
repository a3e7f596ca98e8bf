current_design insera_seq

# CLOCK
create_clock -name CLK -period 125 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_input_transition 0.5 [all_inputs]

# EN and SUP_OK are asynchronous resets, each released through its own synchronizer, and RANGE and
# PGCMP pass their own synchronizers.
set_false_path -from [get_ports {EN SUP_OK RANGE PGCMP}]

# OUTPUTS
# Each output drives a level shifter, whose 20 ns delay is taken out of the tick.
set_output_delay -max 20 -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]
set_load 0.02 [all_outputs]
