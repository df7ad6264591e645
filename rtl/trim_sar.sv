// Successive-approximation search for the body-bias trim code.
`timescale 1ns/1ps

module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       ovr_en,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       rep_en   // replica on
);

  localparam logic [4:0] MID_CODE  = 5'd16;
  localparam logic [4:0] FIRST_BIT = 5'b10000;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;  // asserted with rst_n, released on a rising edge

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // These are cleared by rst_n itself, like the reset synchroniser, so an
  // override held through reset stops the search from its first edge on.
  // The trim edge flop resets to 1, so TRIM held high through reset starts
  // no second search.
  logic [3:0] trim_sync;  // two synchroniser flops, the edge flop and its delay
  logic [1:0] ovr_sync;
  logic       trim_rise;
  logic       trim_start;
  logic       ovr_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_sync <= 4'b1100;
      ovr_sync  <= 2'b00;
    end else begin
      trim_sync <= {trim_sync[2:0], trim};
      ovr_sync  <= {ovr_sync[0], ovr_en};
    end

  assign trim_rise  = trim_sync[1] & ~trim_sync[2];
  assign trim_start = trim_sync[1] & ~trim_sync[3];
  assign ovr_held   = ovr_sync[1];

  // COMPARATOR CAPTURE
  // One falling-edge flop and no synchroniser, so the decision at the fourth
  // rising edge reads cmp 3.5 clocks after the trial code was applied. A
  // second flop here would make every decision on the previous trial code.
  logic cmp_held;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) cmp_held <= 1'b0;
    else          cmp_held <= cmp;

  // SEARCH
  // Reset and override hold the first trial (code 16), so their release
  // needs no clock to apply it. A trim edge applies it one clock later.
  logic [4:0] trial_bit;  // one-hot bit under test, zero when finished
  logic [1:0] clocks;     // clocks spent on the current bit

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code      <= MID_CODE;
      trial_bit <= FIRST_BIT;
      clocks    <= 2'd0;
      done      <= 1'b0;
    end else if (ovr_held || trim_rise) begin
      code      <= MID_CODE;
      trial_bit <= FIRST_BIT;
      clocks    <= 2'd0;
      done      <= 1'b0;
    end else if (trial_bit != 5'd0) begin
      clocks <= clocks + 2'd1;
      if (clocks == 2'd3) begin
        code      <= (cmp_held ? code : code & ~trial_bit) | (trial_bit >> 1);
        trial_bit <= trial_bit >> 1;
        done      <= trial_bit[0];  // with the last decision
      end
    end

  // REPLICA ENABLE
  // High in reset, through every search and while OVR_EN is high, and low
  // once DONE rises. A TRIM edge raises it from the second synchroniser flop,
  // one clock before the search restarts, so the replica has 4.5 clocks
  // before the first capture. trim_start outlasts trim_rise by a clock, so
  // with TRIM high for its two-clock minimum no term falls at the edge where
  // DONE falls and NOT DONE takes over.
  assign rep_en = ~done | trim_start | ovr_held | ovr_en;

endmodule
