// Trim search with its ports packed into one input and one output vector for the logic co-simulation.
`timescale 1ns/1ps

module trim_sar_cosim (
  input  logic [4:0] pins_in,   // clk rst_n trim ovr_en cmp
  output logic [6:0] pins_out    // code[4:0] done rep_en
);

  trim_sar search (
    .clk   (pins_in[4]),
    .rst_n (pins_in[3]),
    .trim  (pins_in[2]),
    .ovr_en(pins_in[1]),
    .cmp   (pins_in[0]),
    .code  (pins_out[6:2]),
    .done  (pins_out[1]),
    .rep_en(pins_out[0])
  );

endmodule
