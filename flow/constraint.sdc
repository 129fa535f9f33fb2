current_design gopowersense_sequencer

create_clock -name clk -period 50000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# edges from the clock block's pin receivers
set_input_transition 0.6 [all_inputs]

# The outputs drive analog switch gates through wires of 10 to 30 fF. No clock
# samples them there, so they carry a load and no output delay.
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en clears every register at once and its release is synchronized inside, so
# it has no timed path from clk
set_false_path -from [get_ports en]
