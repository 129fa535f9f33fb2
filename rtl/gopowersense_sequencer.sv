module gopowersense_sequencer (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic chop_en,
  output logic reset,
  output logic boost,
  output logic ready
);

  localparam int START_CYCLES  = 3;
  localparam int SETTLE_CYCLES = 14;

  // The output registers are the state register, so every output comes
  // straight from a flip-flop and cannot glitch. OFF and SYNC share a code
  // and are told apart by the synchronizer.
  typedef enum logic [4:0] {
    OFF    = 5'b00100,
    START  = 5'b10110,
    ARM    = 5'b10010,
    SETTLE = 5'b11010,
    RUN    = 5'b11001
  } state_t;

  state_t     state;
  logic [1:0] sync;
  logic [3:0] count;

  assign {bias_en, chop_en, reset, boost, ready} = state;

  // enable synchronizer
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  // wake sequence
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      state <= OFF;
      count <= '0;
    end else begin
      count <= '0;
      unique case (state)
        OFF:
          if (sync[1]) state <= START;
        START:
          if (count == 4'(START_CYCLES - 1)) state <= ARM;
          else count <= count + 4'd1;
        ARM:
          state <= SETTLE;
        SETTLE:
          if (count == 4'(SETTLE_CYCLES - 1)) state <= RUN;
          else count <= count + 4'd1;
        RUN:
          state <= RUN;
        default:
          state <= OFF;
      endcase
    end

endmodule
