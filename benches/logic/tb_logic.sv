// Self-checking testbench for the trim logic against a model of the analog loop.
`timescale 1ns/1ps

module tb_logic;

  localparam real        PERIOD   = 20.0;  // ns, 50 MHz
  localparam logic [4:0] MID_CODE = 5'd16;
  localparam int         TABLES   = 3;
  localparam int         REPEATS  = 8;     // runs of each interrupted sequence
  localparam int         LANDED   = 26;    // edge after a start at which the result is judged
  localparam real        KICK_NS  = 60.0;  // window before a capture that a GAIN_LO change corrupts
  localparam real        WARM_NS  = 80.0;  // REP_EN high before every capture that a decision uses

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       trim     = 1'b0;
  logic       ovr_en   = 1'b0;
  logic [4:0] ovr_code = 5'd0;
  logic       cmp;
  logic [4:0] code;
  logic       done;
  logic       rep_en;
  logic [4:0] dac_code;

  trim_logic dut (.clk, .rst_n, .trim, .ovr_en, .ovr_code, .cmp, .code, .done, .rep_en, .dac_code);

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

  // REPLICA CURRENT TABLES
  // Each table gives the share by which the replica current rises from one
  // code to the next, graded in four segments of eight codes, with 16 mA at
  // code 16. In table 2 the LSB shrinks as the code rises.
  int  table_index = 0;
  int  target      = 16;
  real trip_ma     = 16.0;  // reference current seen by the comparator

  function automatic real lsb_share(input int table_choice, input int from_code);
    int segment;
    segment = from_code / 8;
    if (table_choice == 0) return 0.018 + 0.004 * segment;  // 1.8 to 3.0 %
    if (table_choice == 1) return 0.022 + 0.005 * segment;  // 2.2 to 3.7 %
    return 0.037 - 0.0063 * segment;                        // 3.7 to 1.8 %
  endfunction

  function automatic real current_ma(input int table_choice, input int at_code);
    real current;
    current = 16.0;
    for (int step = 16; step < at_code; step++) current *= 1.0 + lsb_share(table_choice, step);
    for (int step = at_code; step < 16; step++) current /= 1.0 + lsb_share(table_choice, step);
    return current;
  endfunction

  // The trip point sits a quarter, a half or three quarters of an LSB above
  // the target code, so the target is the last code that reads too low.
  task automatic set_loop(input int table_choice, input int target_code);
    real fraction;
    fraction    = 0.25 * (1 + table_choice % 3);
    table_index = table_choice;
    target      = target_code;
    trip_ma     = current_ma(table_choice, target_code) * (1.0 + fraction * lsb_share(table_choice, target_code));
  endtask

  function automatic logic settled_cmp(input logic [4:0] at_code);
    if ((^at_code) === 1'bx) return 1'bx;
    return current_ma(table_index, at_code) < trip_ma;
  endfunction

  // COMPARATOR SETTLING
  // A change of code or trip point gives a valid decision settle_ns later.
  // Until then the reading stays where the new code reads the same, and is X
  // where it reads otherwise, so a capture inside the window can never pass
  // by chance.
  real  settle_ns;
  logic loop_cmp       = 1'bx;
  int   loop_changes   = 0;
  int   settled_change = 0;

  always @(dac_code or trip_ma) begin
    loop_changes++;
    if (loop_cmp !== settled_cmp(dac_code)) loop_cmp = 1'bx;
    settled_change <= #(settle_ns) loop_changes;
  end

  always @(settled_change)
    if (settled_change == loop_changes) loop_cmp = settled_cmp(dac_code);

  // GAIN_LO LATCH AND ITS KICK
  // The top cell's kit latch passes GAIN_LO while REP_EN or RST_N is low and
  // holds it otherwise. Reconnecting half B kicks the p-well and the replica
  // drain, so the comparator reads inverted for KICK_NS after every change at
  // the latch output.
  logic gain_lo      = 1'b0;
  logic gain_held    = 1'b0;
  logic kicked       = 1'b0;
  int   gain_changes = 0;
  int   kick_ended   = 0;

  wire gain_open = ~(rep_en & rst_n);

  always @(gain_lo or gain_open)
    if (gain_open === 1'b1) gain_held = gain_lo;
    else if (gain_open !== 1'b0 && gain_held !== gain_lo) gain_held = 1'bx;

  always @(gain_held) begin
    gain_changes++;
    kicked = 1'b1;
    kick_ended <= #(KICK_NS) gain_changes;
  end

  always @(kick_ended)
    if (kick_ended == gain_changes) kicked = 1'b0;

  assign cmp = loop_cmp ^ kicked;

  // FAILURES
  string case_name = "power-up";
  int    failures  = 0;
  int    searches  = 0;
  int    decisions_checked = 0;

  task automatic fail(input string reason);
    failures++;
    $display("FAIL at %0.3f ns, %0s, table %0d, target %0d: %0s",
             $realtime, case_name, table_index, target, reason);
  endtask

  // Every step must stay within the LSB range of the trim accuracy budget.
  task automatic check_tables();
    real share;
    for (int table_choice = 0; table_choice < TABLES; table_choice++)
      for (int from_code = 0; from_code < 31; from_code++) begin
        share = current_ma(table_choice, from_code + 1) / current_ma(table_choice, from_code) - 1.0;
        if (share < 0.0179 || share > 0.0371)
          fail($sformatf("table %0d steps by %0.2f%% from code %0d", table_choice, 100.0 * share, from_code));
      end
  endtask

  // OUTPUT MONITOR
  // Sampled on falling edges, half a clock after the search moves. Rising
  // edges are counted from the start event, as in the timing table of the
  // trim logic notes. The code is 16 from the restart edge, a decision falls
  // on every fourth edge from the first, and DONE rises on the edge of the
  // fifth.
  typedef enum {IDLE, HELD, SEARCHING, FINISHED} monitor_mode;

  monitor_mode mode = IDLE;
  int          edges = 0;       // rising edges since the start event
  int          held_from;       // first edge at which a hold must show
  int          restart_edge;    // first edge at which the search shows code 16
  int          first_decision;
  int          decisions;
  logic [4:0]  trial;
  logic [4:0]  final_code;
  logic        dac_failed;      // one dac_code failure a case is enough

  always @(posedge clk) edges++;

  task automatic follow_hold(input int from_edge);
    mode      = HELD;
    edges     = 0;
    held_from = from_edge;
  endtask

  task automatic follow_start(input int restart, input int first);
    mode           = SEARCHING;
    edges          = 0;
    restart_edge   = restart;
    first_decision = first;
    decisions      = 0;
    trial          = MID_CODE;
  endtask

  task automatic stop(input string reason);
    fail(reason);
    mode = IDLE;
  endtask

  task automatic check_decision();
    int   bit_index;
    logic expected;
    bit_index = 4 - (edges - first_decision) / 4;
    expected  = settled_cmp(trial);
    if ((^code) === 1'bx) begin
      stop($sformatf("code %b after the decision on trial code %0d", code, trial));
      return;
    end
    if ((code >> (bit_index + 1)) !== (trial >> (bit_index + 1)))
      fail($sformatf("bits above bit %0d changed, trial code %0d gave code %0d", bit_index, trial, code));
    if (code[bit_index] !== expected)
      fail($sformatf("bit %0d decided %b on trial code %0d, whose settled reading is %b",
                     bit_index, code[bit_index], trial, expected));
    if (bit_index > 0 && (code & ((5'd1 << bit_index) - 5'd1)) !== (5'd1 << (bit_index - 1)))
      fail($sformatf("trial code %0d gave code %0d, not the next trial bit", trial, code));
    decisions++;
    decisions_checked++;
    trial = code;
  endtask

  // REPLICA ENABLE
  // Every capture that a decision uses must follow WARM_NS of REP_EN high,
  // and REP_EN must stay high until DONE rises and fall with it.
  realtime rep_rose_at = 0.0;  // last change of REP_EN to 1
  realtime rep_fell_at = 0.0;  // last change of REP_EN away from 1

  always @(rep_en)
    if (rep_en === 1'b1) rep_rose_at = $realtime;
    else                 rep_fell_at = $realtime;

  always @(negedge rst_n) begin
    #0.1;
    if (rst_n === 1'b0 && rep_en !== 1'b1) fail($sformatf("REP_EN %b 0.1 ns into reset", rep_en));
  end

  always @(posedge ovr_en) begin
    #0.1;
    if (ovr_en === 1'b1 && rep_en !== 1'b1) fail($sformatf("REP_EN %b 0.1 ns after OVR_EN rose", rep_en));
  end

  function automatic logic used_capture();
    int decision_edge;
    decision_edge = edges + 1;
    return decision_edge >= first_decision && decision_edge <= first_decision + 16
           && (decision_edge - first_decision) % 4 == 0;
  endfunction

  task automatic check_capture_replica();
    if (rep_en !== 1'b1)
      fail($sformatf("REP_EN %b at the capture for bit %0d", rep_en, 4 - (edges + 1 - first_decision) / 4));
    else if ($realtime - rep_rose_at < WARM_NS)
      fail($sformatf("REP_EN high for only %0.1f ns at the capture for bit %0d",
                     $realtime - rep_rose_at, 4 - (edges + 1 - first_decision) / 4));
  endtask

  // Called half a clock after the edge on which DONE rose.
  task automatic check_replica_at_done();
    realtime done_edge;
    done_edge = $realtime - PERIOD / 2;
    if (rep_fell_at < done_edge || rep_rose_at > done_edge - PERIOD / 2 - WARM_NS)
      fail($sformatf("REP_EN not high from %0.1f ns before the last capture until DONE rose", WARM_NS));
    if (ovr_en === 1'b0 && rep_en !== 1'b0) fail($sformatf("REP_EN %b after DONE rose", rep_en));
  endtask

  task automatic check_search();
    if (edges < restart_edge) return;
    if ((^{code, done}) === 1'bx) stop($sformatf("code %b, DONE %b", code, done));
    else if (edges < first_decision) begin
      if (code !== MID_CODE || done !== 1'b0)
        stop($sformatf("code %0d, DONE %b on edge %0d, before the first decision", code, done, edges));
    end else if (edges < first_decision + 16) begin
      if (done !== 1'b0) stop($sformatf("DONE early, on edge %0d", edges));
      else if ((edges - first_decision) % 4 == 0) check_decision();
      else if (code !== trial) stop($sformatf("code moved from %0d to %0d between decisions", trial, code));
    end else if (done !== 1'b1) begin
      stop($sformatf("DONE still low on edge %0d, the fifth decision", edges));
    end else begin
      check_decision();
      if (mode == SEARCHING) begin
        check_replica_at_done();
        mode       = FINISHED;
        final_code = code;
      end
    end
  endtask

  task automatic check_dac_code();
    logic [4:0] expected;
    expected = (ovr_en === 1'b1) ? ovr_code : code;
    if (dac_code !== expected && !dac_failed) begin
      dac_failed = 1'b1;
      fail($sformatf("dac_code %0d, expected %0d with OVR_EN %b", dac_code, expected, ovr_en));
    end
  endtask

  always @(negedge clk) begin
    check_dac_code();
    if (mode == HELD) begin
      if (rep_en !== 1'b1) stop($sformatf("REP_EN %b while held", rep_en));
      else if (edges >= held_from && (code !== MID_CODE || done !== 1'b0))
        stop($sformatf("code %0d, DONE %b while held", code, done));
    end else if (mode == SEARCHING) begin
      if (used_capture()) check_capture_replica();
      check_search();
    end else if (mode == FINISHED) begin
      if (code !== final_code || done !== 1'b1)
        stop($sformatf("result moved to code %0d, DONE %b after DONE", code, done));
      else if (ovr_en === 1'b0 && rep_en !== 1'b0)
        stop($sformatf("REP_EN %b after DONE", rep_en));
    end
  end

  // STIMULUS HELPERS
  int seed = 24061;

  function automatic int draw(input int count);
    return {$random(seed)} % count;
  endfunction

  // A quarter of the events fall within 100 ps after a rising edge and a
  // quarter within 100 ps before the next. No event falls on the falling edge
  // itself, where the monitor samples.
  task automatic at_random_phase();
    int choice;
    int period_ps;
    int phase_ps;
    period_ps = int'(PERIOD * 1000.0);
    @(posedge clk);
    choice = draw(4);
    if (choice == 0)      phase_ps = 1 + draw(100);
    else if (choice == 1) phase_ps = period_ps - 1 - draw(100);
    else                  phase_ps = 1 + draw(period_ps - 2);
    if (choice > 1 && phase_ps >= period_ps / 2) phase_ps++;
    #(0.001 * phase_ps);
  endtask

  task automatic begin_case(input string name);
    case_name  = name;
    dac_failed = 1'b0;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    follow_hold(0);
  endtask

  task automatic release_reset();
    at_random_phase();
    rst_n = 1'b1;
    follow_start(0, 6);
  endtask

  task automatic raise_override();
    at_random_phase();
    ovr_en   = 1'b1;
    ovr_code = draw(32);
    follow_hold(3);
  endtask

  task automatic drop_override();
    at_random_phase();
    ovr_en = 1'b0;
    follow_start(0, 6);
  endtask

  // TRIM is held for three clocks; a case may move the loop at the trim edge.
  task automatic raise_trim();
    at_random_phase();
    trim = 1'b1;
    follow_start(3, 7);
  endtask

  task automatic drop_trim();
    repeat (3) @(posedge clk);
    trim = 1'b0;
  endtask

  task automatic send_trim();
    raise_trim();
    drop_trim();
  endtask

  // Override codes are stepped while OVR_EN is held, rails first.
  task automatic step_override_code(input int clocks);
    for (int step = 0; step < clocks / 4; step++) begin
      repeat (3) @(posedge clk);
      at_random_phase();
      ovr_code = (step == 0) ? 5'd0 : (step == 1) ? 5'd31 : draw(32);
    end
  endtask

  // GAIN_LO toggles in about one clock of three while gain_active is set, at
  // a phase from a seed of its own, so the other cases keep their draws.
  int   gain_seed   = 7517;
  logic gain_active = 1'b0;
  int   gain_edges  = 0;

  initial forever begin
    int period_ps;
    int phase_ps;
    period_ps = int'(PERIOD * 1000.0);
    @(posedge clk);
    if (gain_active && {$random(gain_seed)} % 3 == 0) begin
      phase_ps = 1 + {$random(gain_seed)} % (period_ps - 2);
      if (phase_ps >= period_ps / 2) phase_ps++;
      #(0.001 * phase_ps);
      gain_lo = ~gain_lo;
      gain_edges++;
    end
  end

  task automatic await_edge(input int edge_count);
    while (edges < edge_count) @(posedge clk);
  endtask

  task automatic expect_landed();
    int failures_before;
    failures_before = failures;
    await_edge(LANDED);
    @(negedge clk);
    if (done !== 1'b1) fail("DONE low at the end of the search");
    else if (code === 5'd0 || code === 5'd31) fail($sformatf("search ended on rail code %0d", code));
    else if (code !== target) fail($sformatf("landed on code %0d", code));
    else if (mode != FINISHED && failures == failures_before) fail("search not followed to DONE");
    else if (decisions != 5 && failures == failures_before) fail($sformatf("%0d decisions checked", decisions));
    searches++;
  endtask

  task automatic start_search(input int table_choice, input int target_code);
    assert_reset();
    set_loop(table_choice, target_code);
    repeat (5) @(posedge clk);
    release_reset();
  endtask

  task automatic power_up_search(input int table_choice, input int target_code);
    start_search(table_choice, target_code);
    expect_landed();
  endtask

  // CASES
  task automatic every_target();
    begin_case("every target");
    for (int table_choice = 0; table_choice < TABLES; table_choice++)
      for (int target_code = 1; target_code <= 30; target_code++)
        power_up_search(table_choice, target_code);
  endtask

  task automatic override_through_reset();
    begin_case("override through reset");
    assert_reset();
    ovr_en   = 1'b1;
    ovr_code = draw(32);
    set_loop(draw(TABLES), 1 + draw(30));
    repeat (5) @(posedge clk);
    at_random_phase();
    rst_n = 1'b1;
    step_override_code(40);
    drop_override();
    expect_landed();
  endtask

  task automatic override_after_done();
    begin_case("override after DONE");
    power_up_search(draw(TABLES), 1 + draw(30));
    raise_override();
    step_override_code(20);
    set_loop(draw(TABLES), 1 + draw(30));
    step_override_code(20);
    drop_override();
    expect_landed();
  endtask

  task automatic override_in_search();
    begin_case("override in mid-search");
    start_search(draw(TABLES), 1 + draw(30));
    await_edge(1 + draw(21));
    raise_override();
    step_override_code(24);
    drop_override();
    expect_landed();
  endtask

  task automatic trim_after_done();
    begin_case("trim after DONE");
    power_up_search(draw(TABLES), 1 + draw(30));
    set_loop(draw(TABLES), 1 + draw(30));
    repeat (6) @(posedge clk);
    send_trim();
    expect_landed();
  endtask

  // The trip point moves with the trim edge. The old search still runs for
  // the two synchroniser clocks, so the monitor skips them.
  task automatic trim_in_search();
    begin_case("trim in mid-search");
    start_search(draw(TABLES), 1 + draw(30));
    await_edge(1 + draw(21));
    raise_trim();
    set_loop(draw(TABLES), 1 + draw(30));
    drop_trim();
    expect_landed();
  endtask

  // GAIN_LO CASES
  // Every search ends on its target, the code that the same search reaches
  // without GAIN_LO edges.
  task automatic gain_in_power_up();
    begin_case("GAIN_LO in power-up");
    assert_reset();
    set_loop(draw(TABLES), 1 + draw(30));
    gain_active = 1'b1;
    repeat (5) @(posedge clk);
    release_reset();
    expect_landed();
    gain_active = 1'b0;
  endtask

  // GAIN_LO also moves in the clocks before TRIM, while the latch is open.
  task automatic gain_in_trim_restart();
    begin_case("GAIN_LO in a trim restart");
    power_up_search(draw(TABLES), 1 + draw(30));
    set_loop(draw(TABLES), 1 + draw(30));
    gain_active = 1'b1;
    repeat (2 + draw(6)) @(posedge clk);
    send_trim();
    expect_landed();
    gain_active = 1'b0;
  endtask

  task automatic gain_in_override_release();
    begin_case("GAIN_LO in an override release");
    power_up_search(draw(TABLES), 1 + draw(30));
    raise_override();
    step_override_code(12);
    set_loop(draw(TABLES), 1 + draw(30));
    gain_active = 1'b1;
    step_override_code(12);
    drop_override();
    expect_landed();
    gain_active = 1'b0;
  endtask

  task automatic reset_in_search();
    begin_case("reset in mid-search");
    start_search(draw(TABLES), 1 + draw(30));
    await_edge(1 + draw(21));
    at_random_phase();
    assert_reset();
    set_loop(draw(TABLES), 1 + draw(30));
    repeat (1 + draw(4)) @(posedge clk);
    release_reset();
    expect_landed();
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("settle_ns=%f", settle_ns)) begin
      $display("FAIL no +settle_ns given");
      $finish;
    end
    $display("comparator settling %0.1f ns, seed %0d", settle_ns, seed);

    begin_case("table check");
    check_tables();
    every_target();
    for (int run = 0; run < REPEATS; run++) begin
      override_through_reset();
      override_after_done();
      override_in_search();
      trim_after_done();
      trim_in_search();
      reset_in_search();
    end
    for (int run = 0; run < REPEATS; run++) begin
      gain_in_power_up();
      gain_in_trim_restart();
      gain_in_override_release();
    end

    $display("checked %0d searches and %0d decisions", searches, decisions_checked);
    $display("GAIN_LO moved %0d times, %0d times at the latch output", gain_edges, gain_changes);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #1e6;
    $display("FAIL watchdog at 1 ms, the sequence did not finish");
    $finish;
  end

endmodule
