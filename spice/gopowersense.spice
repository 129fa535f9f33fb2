* gopowersense: the top of the macro. Its leaf cells come from signoff's cell list
* (the schematics in spice/, the sequencer netlist built by make), so this file
* includes none of them.

.subckt gopowersense vdd vss inp inn outp outn en clk iref ready
xsequencer vdd vss clk_rx en_rx bias_en chop_en reset boost ready gopowersense_sequencer
xanalog vdd vss inp inn outp outn en clk iref clk_rx en_rx bias_en chop_en reset boost gopowersense_analog
cw_ready ready vss 10f
.ends

* every block but the sequencer, whose four control lines and two receiver outputs are ports here
* so that the analog chain benches can drive and load them
.subckt gopowersense_analog vdd vss inp inn outp outn en clk iref clk_rx en_rx bias_en chop_en reset boost

* control
xclock vdd vss clk en chop_en clk_rx en_rx p1 p1b p2 p2b pz pzb q1 q1b q2 q2b gopowersense_clock
xbias vdd vss iref en bias_en boost ib_core ib_vtoi ntau vcas gopowersense_bias

* front end
xcore vdd vss inp inn ota_p ota_n p1 p1b p2 p2b pz pzb reset bias_en ib_core ota_p ota_n gopowersense_core
xdemod vdd vss ota_p ota_n dem_p dem_n q1 q1b q2 q2b gopowersense_output_chopper

* back end
xvtoi vdd vss dem_p dem_n i_p i_n bias_en ib_vtoi gopowersense_vtoi
xfilter_p vdd vss i_p outp ntau reset bias_en vcas gopowersense_filter
xfilter_n vdd vss i_n outn ntau reset bias_en vcas gopowersense_filter

* wire loads
* rough estimates, about 0.1 fF/um of minimum-width metal2 over a guessed floorplan
* (no layout exists yet),
* so the long runs (phases across the core, ntau to both filters) get the most
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_pz pz vss 20f
cw_pzb pzb vss 20f
cw_q1 q1 vss 10f
cw_q1b q1b vss 10f
cw_q2 q2 vss 10f
cw_q2b q2b vss 10f
cw_bias_en bias_en vss 30f
cw_chop_en chop_en vss 10f
cw_reset reset vss 30f
cw_boost boost vss 10f
cw_clk clk vss 20f
cw_en en vss 20f
cw_clk_rx clk_rx vss 20f
cw_en_rx en_rx vss 30f
cw_iref iref vss 10f
cw_ib_core ib_core vss 15f
cw_ib_vtoi ib_vtoi vss 15f
cw_ntau ntau vss 30f
cw_vcas vcas vss 30f
cw_ota_p ota_p vss 5f
cw_ota_n ota_n vss 5f
cw_dem_p dem_p vss 10f
cw_dem_n dem_n vss 10f
cw_i_p i_p vss 15f
cw_i_n i_n vss 15f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_inp inp vss 10f
cw_inn inn vss 10f
.ends
