// Self-checking bench for trim_sar with a comparator that lags the code.
`timescale 1ns/1ps

module tb_trim_sar;

  localparam real        PERIOD   = 20.0;  // ns, 50 MHz
  localparam real        SETTLE   = 60.0;  // ns from code change to valid cmp
  localparam int         TIMEOUT  = 40;    // clocks allowed for one search
  localparam logic [4:0] MID_CODE = 5'd16;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b1;
  logic       trim   = 1'b0;
  logic       ovr_en = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       done;

  trim_sar dut (.clk, .rst_n, .trim, .ovr_en, .cmp, .code, .done);

  // CLOCK
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // COMPARATOR MODEL
  // Transport delay: cmp reflects the previous code until SETTLE has passed.
  int         target = 0;
  logic [4:0] sensed;  // code that cmp currently reflects

  always @(code) sensed <= #(SETTLE) code;

  assign cmp = (sensed <= target);

  // CLOCK COUNT
  // Only rising edges strictly after the start event are counted.
  realtime start_time;
  int      cycles;
  int      done_cycles;

  always @(posedge clk)
    if ($realtime > start_time) cycles++;

  always @(posedge done)
    if (done_cycles < 0) done_cycles = cycles;

  // CHECKER
  // Sampled on falling edges, where the outputs are stable. A decision is
  // seen as a code change away from the trial code, or as DONE for the kept
  // last bit. It is stale when it disagrees with the settled comparator
  // reading of the trial code.
  logic [4:0] trial;
  logic       awaiting;    // a decision on trial is due
  logic       restarting;  // trim edge sent, search not restarted yet
  logic [4:0] final_code;
  int         decisions;
  int         stale;
  int         held;        // clocks checked under reset or override
  int         hold_breaks; // of those, clocks with code not 16 or DONE high
  int         faults;      // other protocol faults

  function automatic int lowest_set(input logic [4:0] value);
    for (int index = 0; index < 5; index++)
      if (value[index]) return index;
    return -1;
  endfunction

  task automatic check_decision();
    int   bit_index;
    logic expected;
    bit_index = lowest_set(trial);
    expected  = (trial <= target);
    decisions++;
    if (code[bit_index] !== expected) stale++;
    if ((code >> (bit_index + 1)) !== (trial >> (bit_index + 1))) faults++;
    if (bit_index > 0) begin
      if (done !== 1'b0) faults++;
      if ((code & ((5'd1 << bit_index) - 5'd1)) !== (5'd1 << (bit_index - 1)))
        faults++;
      trial = code;
    end else begin
      awaiting   = 1'b0;
      final_code = code;
    end
  endtask

  always @(negedge clk) begin
    if (!rst_n || ovr_en) begin
      held++;
      if (code !== MID_CODE || done !== 1'b0) hold_breaks++;
    end else if (restarting) begin
      if (done === 1'b0) begin
        restarting = 1'b0;
        if (code !== MID_CODE) faults++;
        trial    = MID_CODE;
        awaiting = 1'b1;
      end else if (code !== final_code) begin
        faults++;
      end
    end else if (awaiting) begin
      if (lowest_set(trial) < 0) begin
        faults++;
        awaiting = 1'b0;
      end else if (code !== trial) begin
        check_decision();
      end else if (done === 1'b1) begin
        if (lowest_set(trial) != 0) faults++;
        check_decision();
      end
    end else if (done === 1'b1 && code !== final_code) begin
      faults++;
    end
  end

  // SEQUENCES
  task automatic start_search(input logic by_trim);
    start_time  = $realtime;
    cycles      = 0;
    done_cycles = -1;
    decisions   = 0;
    stale       = 0;
    trial       = MID_CODE;
    awaiting    = !by_trim;
    restarting  = by_trim;
  endtask

  task automatic at_phase(input int phase_ps);
    @(posedge clk);
    #(phase_ps / 1000.0);
  endtask

  task automatic await_done();
    for (int clock = 0; clock < TIMEOUT && done_cycles < 0; clock++)
      @(negedge clk);
    repeat (4) @(negedge clk);
  endtask

  task automatic report(input string name, input int phase_ps);
    $display("RESULT case=%0s target=%0d phase_ps=%0d code=%0d done=%0d done_cycles=%0d decisions=%0d stale=%0d held=%0d hold_breaks=%0d faults=%0d",
             name, target, phase_ps, code, done, done_cycles, decisions, stale,
             held, hold_breaks, faults);
    held        = 0;
    hold_breaks = 0;
    faults      = 0;
  endtask

  task automatic power_up(input int phase_ps);
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    at_phase(phase_ps);
    rst_n = 1'b1;
    start_search(1'b0);
  endtask

  initial begin
    string name;
    int    phase_ps;
    int    retarget;

    start_time  = 0.0;
    awaiting    = 1'b0;
    restarting  = 1'b0;
    final_code  = MID_CODE;
    held        = 0;
    hold_breaks = 0;
    faults      = 0;
    if (!$value$plusargs("case=%s", name)) name = "";
    if (!$value$plusargs("target=%d", target)) target = 0;
    if (!$value$plusargs("phase_ps=%d", phase_ps)) phase_ps = 5000;
    if (!$value$plusargs("retarget=%d", retarget)) retarget = 0;

    if (name == "search") begin
      power_up(phase_ps);
      await_done();
      report(name, phase_ps);
    end else if (name == "override") begin
      ovr_en = 1'b1;
      power_up(3000);
      repeat (TIMEOUT) @(posedge clk);
      at_phase(phase_ps);
      ovr_en = 1'b0;
      start_search(1'b0);
      await_done();
      report(name, phase_ps);
    end else if (name == "retrim") begin
      power_up(3000);
      await_done();
      report("search", 3000);
      target = retarget;
      repeat (6) @(posedge clk);
      at_phase(phase_ps);
      trim = 1'b1;
      start_search(1'b1);
      repeat (3) @(posedge clk);
      trim = 1'b0;
      await_done();
      report(name, phase_ps);
    end else begin
      $display("ERROR unknown case '%0s'", name);
    end
    $finish(0);
  end

endmodule
