// Drives pa_model with complex samples from a file and writes its output samples.
`timescale 1ns/1ps

module tb_pa_model;

  localparam real PERIOD = 6.25;  // ns, 160 MS/s

  logic clk  = 1'b0;
  real  in_i = 0.0;
  real  in_q = 0.0;
  real  out_i;
  real  out_q;

  pa_model model (.clk, .in_i, .in_q, .out_i, .out_q);

  // LINE READING
  // A line that holds only white space, or starts with '#', carries no data.
  function automatic bit blank(input string line);
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == "#") return 1'b1;
      if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string plusarg(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "tb_pa_model: no +%s=FILE given", name);
    return value;
  endfunction

  // TABLE
  task automatic read_table(input string path);
    int    file, fields, line_number;
    string line, extra;
    real   amplitude, gain, phase;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_pa_model: can't open the table %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f %f %s", amplitude, gain, phase, extra);
      if (fields != 3)
        $fatal(1, "tb_pa_model: %s line %0d is not three numbers: %s", path, line_number, line);
      model.add_row(amplitude, gain, phase);
    end
    $fclose(file);
    model.check_table();
  endtask

  // SAMPLES
  initial begin
    string table_path, input_path, output_path, line, extra;
    int    input_file, output_file, fields, line_number, samples;
    real   sample_i, sample_q;

    table_path  = plusarg("table");
    input_path  = plusarg("input");
    output_path = plusarg("output");
    read_table(table_path);

    input_file = $fopen(input_path, "r");
    if (input_file == 0)
      $fatal(1, "tb_pa_model: can't open the samples %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0)
      $fatal(1, "tb_pa_model: can't write %s", output_path);

    line_number = 0;
    samples     = 0;
    while ($fgets(line, input_file)) begin
      line_number++;
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f %s", sample_i, sample_q, extra);
      if (fields != 2)
        $fatal(1, "tb_pa_model: %s line %0d is not two numbers: %s", input_path, line_number, line);
      in_i = sample_i;
      in_q = sample_q;
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      $fwrite(output_file, "%.17g %.17g\n", out_i, out_q);
      samples++;
    end
    $fclose(input_file);
    $fclose(output_file);

    $display("tb_pa_model: %0d samples", samples);
    $finish;
  end

endmodule
