* two registers in the sequencer, and one in a cell that is not the sequencer
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__dfrtp_1

.subckt other clk d q vdd vss
xkeep clk d vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
.ends

.subckt gopowersense_sequencer vdd vss clk en bias_en chop_en reset boost ready
x1 clk bias_en en vss vss vdd vdd chop_en sky130_fd_sc_hd__dfrtp_1
x2 clk chop_en en vss vss vdd vdd
+ reset sky130_fd_sc_hd__dfstp_1
x3 reset vss vss vdd vdd boost sky130_fd_sc_hd__dlygate4sd3_1
x4 boost en vss vss vdd vdd ready sky130_fd_sc_hd__nand2_1
.ends
