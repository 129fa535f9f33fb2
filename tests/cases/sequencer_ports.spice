* port line of the sequencer subcircuit, continued as a SPICE line may be
.subckt gopowersense_sequencer vdd vss clk en bias_en
+ chop_en reset boost ready
.ends
