// Trim search and tester override as they sit between the pins and the body-bias ladder.
`timescale 1ns/1ps

module trim_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim,
  input  logic       ovr_en,
  input  logic [4:0] ovr_code,
  input  logic       cmp,
  output logic [4:0] code,      // CODE pins, the search result
  output logic       done,
  output logic       rep_en,    // to the replica switches and the GAIN_LO latch
  output logic [4:0] dac_code   // to the ladder
);

  trim_sar search (
    .clk   (clk),
    .rst_n (rst_n),
    .trim  (trim),
    .ovr_en(ovr_en),
    .cmp   (cmp),
    .code  (code),
    .done  (done),
    .rep_en(rep_en)
  );

  code_override override (
    .sar_code(code),
    .ovr_code(ovr_code),
    .ovr_en  (ovr_en),
    .code    (dac_code)
  );

endmodule
