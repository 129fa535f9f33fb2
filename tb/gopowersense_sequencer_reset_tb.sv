`timescale 1ns / 1ps

module gopowersense_sequencer_reset_tb;

  localparam time PERIOD = 50_000;
  localparam int  REPORTED = 20;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic bias_en, chop_en, reset, boost, ready;

  // Icarus 13 takes $isunknown of a concatenation as 1, so the outputs are read as one vector
  wire [4:0] outputs = {bias_en, chop_en, reset, boost, ready};

  bit running = 0;
  bit checking = 0;
  int unknown_outputs = 0;

  gopowersense_sequencer dut (.*);

  always #(PERIOD / 2) if (running) clk = ~clk;

  task automatic check(string moment);
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED)
        $display("%t: outputs %b %s", $realtime, outputs, moment);
    end
  endtask

  always @(outputs) check("on a change");
  always @(clk) #1 check("after a clock edge");

  initial begin
    $timeformat(-6, 3, " us", 0);

    // CLK and EN unknown, registers never written
    #(PERIOD / 5);
    en = 1'b0;
    #1;
    checking = 1;
    check("once EN is low");
    #(PERIOD);
    check("with CLK still unknown");

    // clock starts under reset
    clk = 1'b0;
    running = 1;
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    en = 1'b1;

    // whole wake to RUN, then off again
    repeat (25) @(posedge clk);
    #(PERIOD / 4);
    en = 1'b0;
    #1;
    check("after EN falls");
    repeat (2) @(posedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
