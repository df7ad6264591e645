// Complex-baseband AM-AM and AM-PM model of the driver at the carrier.
`timescale 1ns/1ps

module pa_model #(
  parameter int ROWS_MAX = 1024
) (
  input  logic clk,
  input  real  in_i,   // V peak, incident wave
  input  real  in_q,
  output real  out_i,  // V peak, on the 50 ohm load
  output real  out_q
);

  // TABLE
  real amplitude_table [0:ROWS_MAX-1];  // |x|, V peak
  real gain_table      [0:ROWS_MAX-1];  // g = |y|/|x|
  real phase_table     [0:ROWS_MAX-1];  // Phi, rad
  int  rows = 0;

  task automatic add_row(input real amplitude, input real gain, input real phase);
    if (rows == ROWS_MAX)
      $fatal(1, "pa_model: more than %0d table rows", ROWS_MAX);
    if (rows == 0 && amplitude != 0.0)
      $fatal(1, "pa_model: the first table row is at %g V, not at 0", amplitude);
    if (rows > 0 && amplitude <= amplitude_table[rows-1])
      $fatal(1, "pa_model: table amplitude %g V does not rise from %g V", amplitude, amplitude_table[rows-1]);
    if (gain < 0.0)
      $fatal(1, "pa_model: negative gain %g at %g V", gain, amplitude);
    amplitude_table[rows] = amplitude;
    gain_table[rows]      = gain;
    phase_table[rows]     = phase;
    rows = rows + 1;
  endtask

  task automatic check_table;
    if (rows < 2)
      $fatal(1, "pa_model: the table has %0d rows, fewer than two", rows);
  endtask

  // SEGMENT SEARCH
  function automatic int segment(input real magnitude);
    int low, high, middle;
    low  = 0;
    high = rows - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (amplitude_table[middle] <= magnitude) low = middle;
      else                                      high = middle;
    end
    return low;
  endfunction

  // Y = G(|X|) EXP(J PHI(|X|)) X
  always @(posedge clk) begin : envelope
    real magnitude, share, gain, phase;
    int  k;

    magnitude = $sqrt(in_i * in_i + in_q * in_q);
    if (rows < 2)
      $fatal(1, "pa_model: sample taken with %0d table rows", rows);
    if (magnitude > amplitude_table[rows-1])
      $fatal(1, "pa_model: input amplitude %.9g V lies beyond the table, which ends at %.9g V",
             magnitude, amplitude_table[rows-1]);

    k     = segment(magnitude);
    share = (magnitude - amplitude_table[k]) / (amplitude_table[k+1] - amplitude_table[k]);
    gain  = gain_table[k]  + share * (gain_table[k+1]  - gain_table[k]);
    phase = phase_table[k] + share * (phase_table[k+1] - phase_table[k]);

    out_i <= gain * ($cos(phase) * in_i - $sin(phase) * in_q);
    out_q <= gain * ($sin(phase) * in_i + $cos(phase) * in_q);
  end

endmodule
