// Tester override of the trim code ahead of the body-bias ladder.
`timescale 1ns/1ps

module code_override (
  input  logic [4:0] sar_code,
  input  logic [4:0] ovr_code,
  input  logic       ovr_en,
  output logic [4:0] code
);

  assign code = ovr_en ? ovr_code : sar_code;

endmodule
