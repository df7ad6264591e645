// Power-up test of the trim logic with every input unknown until reset.
`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 20.0;  // ns, 50 MHz

  logic       clk      = 1'bx;
  logic       rst_n    = 1'bx;
  logic       trim     = 1'bx;
  logic       ovr_en   = 1'bx;
  logic [4:0] ovr_code = 5'bx;
  logic       cmp      = 1'bx;
  logic [4:0] code;
  logic       done;
  logic       rep_en;
  logic [4:0] dac_code;

  trim_logic dut (.clk, .rst_n, .trim, .ovr_en, .ovr_code, .cmp, .code, .done, .rep_en, .dac_code);

  // INPUTS AFTER RESET
  logic inputs_known = 1'b0;

  initial begin
    wait (inputs_known);
    forever #(PERIOD / 2) clk = ~clk;
  end

  // A fixed trip between codes 12 and 13 keeps the search moving.
  always @(dac_code)
    if (inputs_known) cmp = (dac_code <= 5'd12);

  // SAMPLING
  string      names [12] = '{"dac_code[0]", "dac_code[1]", "dac_code[2]", "dac_code[3]", "dac_code[4]",
                             "rep_en", "done", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]"};
  logic [11:0] outputs;
  logic [11:0] unknown = '0;  // outputs that were ever X or Z
  int          samples = 0;

  assign outputs = {code, done, rep_en, dac_code};

  task automatic sample();
    for (int index = 0; index < 12; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    samples++;
  endtask

  // SEQUENCE
  initial begin
    int count;

    #57.3 rst_n = 1'b0;
    #12.9;
    trim         = 1'b0;
    ovr_en       = 1'b0;
    ovr_code     = 5'd9;
    cmp          = 1'b0;
    clk          = 1'b0;
    inputs_known = 1'b1;

    #1 sample();
    repeat (6) begin
      @(negedge clk);
      sample();
    end

    @(posedge clk);
    #7.1 rst_n = 1'b1;
    repeat (30) begin
      @(negedge clk);
      sample();
    end

    count = 0;
    for (int index = 0; index < 12; index++)
      if (unknown[index]) begin
        count++;
        $display("FAIL %0s was X or Z after reset", names[index]);
      end
    $display("sampled %0d times, code %0d, DONE %b and REP_EN %b at the end", samples, code, done, rep_en);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
