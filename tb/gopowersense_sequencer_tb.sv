`timescale 1ns / 1ps

module gopowersense_sequencer_tb;

  localparam time PERIOD = 50_000;
  localparam int  REPORTED = 20;

  typedef enum int {OFF, SYNC, START, ARM, SETTLE, RUN} step_t;

  // wake table: {bias_en, chop_en, reset, boost, ready}, and cycles where they are counted
  function automatic logic [4:0] outputs_of(step_t step);
    case (step)
      OFF:     return 5'b00100;
      SYNC:    return 5'b00100;
      START:   return 5'b10110;
      ARM:     return 5'b10010;
      SETTLE:  return 5'b11010;
      default: return 5'b11001;
    endcase
  endfunction

  function automatic int cycles_of(step_t step);
    case (step)
      SYNC:    return 2;
      START:   return 3;
      ARM:     return 1;
      SETTLE:  return 14;
      default: return 0;
    endcase
  endfunction

  // EN edges after a rising clock edge
  function automatic time phase(int index);
    case (index % 5)
      0:       return 10;
      1:       return 12_500;
      2:       return 25_000;
      3:       return 37_500;
      default: return 49_990;
    endcase
  endfunction

  // EN pulses shorter than a clock, and lows from a glitch to three clocks
  function automatic time pulse(int index);
    return index == 0 ? 5 : 30_000;
  endfunction

  function automatic time low(int index);
    return index == 0 ? 5 : index == 1 ? 30_000 : 160_000;
  endfunction

  logic clk = 1'b0;
  logic en = 1'b0;
  logic bias_en, chop_en, reset, boost, ready;
  wire [4:0] outputs = {bias_en, chop_en, reset, boost, ready};

  step_t step = OFF;
  int    cycle = 0;
  bit    checking = 0;
  int    checks = 0;
  int    failures = 0;
  time   reset_fall = 0;

  gopowersense_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  always @(posedge clk or negedge en)
    if (!en) begin
      step  <= OFF;
      cycle <= 0;
    end else if (step == OFF || (cycles_of(step) != 0 && cycle == cycles_of(step))) begin
      step  <= step_t'(step + 1);
      cycle <= 1;
    end else begin
      cycle <= cycle + 1;
    end

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTED) $display("%t: %s", $realtime, message);
  endtask

  task automatic compare(string moment);
    if (checking) begin
      checks++;
      if (outputs !== outputs_of(step))
        fail($sformatf("%s %0d %s: expected %b, outputs %b", step.name(), cycle, moment, outputs_of(step), outputs));
    end
  endtask

  always @(clk) #1 compare("after a clock edge");
  always @(en)  #1 compare("after an EN edge");

  // R5: reset falls only with the input chopper idle, also where both change in one step
  always @(negedge reset) begin
    reset_fall = $time;
    if (checking && chop_en !== 1'b0) fail($sformatf("reset fell with chop_en at %b", chop_en));
  end

  always @(posedge chop_en)
    if (checking && reset_fall == $time) fail("chop_en rose as reset fell");

  task automatic at_phase(time offset);
    @(posedge clk);
    #(offset);
  endtask

  // model-driven waits, so a stuck design cannot stall the bench
  task automatic reach(step_t target, int target_cycle);
    do begin
      @(posedge clk);
      #1;
    end while (step != target || cycle != target_cycle);
  endtask

  task automatic wake(time offset);
    at_phase(offset);
    en = 1'b1;
    reach(RUN, 2);
  endtask

  task automatic power_down(time offset);
    at_phase(offset);
    en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  initial begin
    int last;

    $timeformat(-6, 3, " us", 0);
    repeat (2) @(posedge clk);
    checking = 1;

    // high pulses in OFF, each followed by a whole wake from SYNC
    for (int i = 0; i < 5; i++)
      for (int j = 0; j < 2; j++) begin
        at_phase(phase(i));
        en = 1'b1;
        #(pulse(j));
        en = 1'b0;
        repeat (2) @(posedge clk);
        wake(phase(i + 1));
        power_down(phase(i + 2));
      end

    // EN dropped in the first and last cycle of every other state
    for (int target = SYNC; target <= RUN; target++) begin
      last = cycles_of(step_t'(target)) != 0 ? cycles_of(step_t'(target)) : 3;
      for (int target_cycle = 1; target_cycle <= last; target_cycle += last > 1 ? last - 1 : 1)
        for (int i = 0; i < 5; i++)
          for (int j = 0; j < 3; j++) begin
            at_phase(phase(i + 1));
            en = 1'b1;
            reach(step_t'(target), target_cycle);
            #(phase(i) - 1);
            en = 1'b0;
            #(low(j));
            en = 1'b1;
            reach(RUN, 2);
            power_down(phase(i + 3));
          end
    end

    if (checks == 0) fail("no output was compared");
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(20_000 * PERIOD);
    $fatal(1, "the bench did not finish within 20000 clock cycles");
  end

endmodule
