module gopowersense_sequencer (bias_en,
    boost,
    chop_en,
    clk,
    en,
    ready,
    reset);
 output bias_en;
 output boost;
 output chop_en;
 input clk;
 input en;
 output ready;
 output reset;

 wire net1;

 sky130_fd_sc_hd__dfrtp_1 \state[4]$_DFFE_PN0P_  (.D(bias_en),
    .Q(chop_en),
    .RESET_B(en),
    .CLK(clk));
 sky130_fd_sc_hd__dfstp_1 \state[2]$_DFFE_PN1P_  (.D(chop_en),
    .Q(reset),
    .SET_B(en),
    .CLK(clk));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(reset),
    .X(boost));
 sky130_fd_sc_hd__nand2_1 _4_ (.A(boost),
    .B(en),
    .Y(ready));
endmodule
