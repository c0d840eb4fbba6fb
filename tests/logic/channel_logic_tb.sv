// Self-checking testbench of channel_logic against a behavioural channel.
`timescale 1ns / 1ps

module channel_logic_tb;

  localparam real CLOCK_NS = 500.0;
  localparam real SETTLE_NS = 1350.0;     // level_up plus comparator at one LSB
  localparam real BIAS_NS = 3000.0;       // start-up after pd falls
  localparam real DONE_LIMIT_NS = 16500.0;
  localparam int SUPPLY_RISE_CYCLES = 20;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       pd;                         // unknown until the supplies rise
  logic       object_any;
  logic [7:0] obj, win, share;
  logic [7:0] winner, passed;
  logic       no_object, cal_done, cal_fail;
  logic [4:0] code;

  channel_logic dut (.*);

  always #(CLOCK_NS / 2) if (clock_running) clk = ~clk;

  // CHANNEL MODEL
  // Every code below the threshold flags an object on the dark frame, so the
  // threshold is the smallest code that holds no_object. The answer reaches
  // object_any SETTLE_NS after the code changes, and reads wrong until the
  // bias has had BIAS_NS since pd last fell.
  integer  threshold = 0;
  logic    settled_flag;
  realtime pd_fell = 0;
  realtime code_changed = 0;

  always @(code or threshold or pd)
    settled_flag <= #(SETTLE_NS) pd === 1'b0 && $signed({1'b0, code}) < threshold;

  always @(pd) if (pd === 1'b0) pd_fell = $realtime;

  always @(code) code_changed = $realtime;

  function automatic logic model_flag();
    logic biased;
    biased = pd === 1'b0 && $realtime - pd_fell >= BIAS_NS;
    return biased ? settled_flag : !settled_flag;
  endfunction

  // CASE RECORD
  integer failures = 0;
  integer reset_unknowns = 0;
  integer gated_edges = 0;
  integer cases_passed = 0;
  integer cases_missed = 0;
  integer failures_before = 0;
  string  case_name = "";

  always @(posedge dut.clock_gate.GCLK) gated_edges = gated_edges + 1;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t in %s: %s", $time, case_name, what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    failures_before = failures;
  endtask

  task automatic end_case();
    if (failures == failures_before) begin
      cases_passed = cases_passed + 1;
      $display("case %s: pass", case_name);
    end else begin
      cases_missed = cases_missed + 1;
      $display("case %s: MISS, %0d failures", case_name, failures - failures_before);
    end
  endtask

  // HELD OUTPUTS
  task automatic check_held(input string when);
    if (winner !== 8'h00 || passed !== 8'h00 || no_object !== 1'b1 || cal_done !== 1'b0)
      fail($sformatf("%s: outputs not held (winner %b passed %b no_object %b cal_done %b)",
                     when, winner, passed, no_object, cal_done));
  endtask

  task automatic check_cleared(input string when);
    check_held(when);
    if (code !== 5'd0 || cal_fail !== 1'b0)
      fail($sformatf("%s: code %b and cal_fail %b not cleared", when, code, cal_fail));
  endtask

  task automatic count_unknowns();
    if ($isunknown({winner, passed, no_object, cal_done, cal_fail, code})) begin
      reset_unknowns = reset_unknowns + 1;
      $display("UNKNOWN at %0t in %s: winner %b passed %b no_object %b cal_done %b cal_fail %b code %b",
               $time, case_name, winner, passed, no_object, cal_done, cal_fail, code);
    end
  endtask

  task automatic random_inputs();
    obj = $urandom;
    win = $urandom;
    share = $urandom;
    object_any = $urandom;
  endtask

  // EXPECTED WINNER
  // The first passing pixel from pixel 0 up whose win line is high, or, when
  // there is none, the first passing pixel whose share line is high.
  function automatic logic [7:0] expected_winner(input logic [7:0] o, w, s);
    for (int k = 0; k < 8; k++) if (o[k] && w[k]) return 8'(1) << k;
    for (int k = 0; k < 8; k++) if (o[k] && s[k]) return 8'(1) << k;
    return 8'h00;
  endfunction

  task automatic check_row(input string what);
    #1;
    if (passed !== obj) fail($sformatf("%s: passed %b for obj %b", what, passed, obj));
    if (winner !== expected_winner(obj, win, share))
      fail($sformatf("%s: winner %b for obj %b win %b share %b", what, winner, obj, win, share));
    if (no_object !== !object_any) fail($sformatf("%s: no_object %b for object_any %b", what, no_object, object_any));
  endtask

  // SEARCH
  // Runs from the release of the logic to cal_done. Inputs move while the
  // search runs, and must not reach the outputs.
  task automatic search(input realtime start, input string start_event);
    realtime done_at;
    integer  expected, start_edges;

    while (cal_done !== 1'b1 && $realtime - start < 2 * DONE_LIMIT_NS) begin
      #(CLOCK_NS / 4);
      obj = $urandom;
      win = $urandom;
      share = $urandom;
      object_any = model_flag();
      if (cal_done !== 1'b1) check_held("search");
    end
    done_at = $realtime - start;
    if (cal_done !== 1'b1) fail("no cal_done");
    if ($realtime - code_changed < 2 * CLOCK_NS - CLOCK_NS / 4)
      fail($sformatf("cal_done %0.0f ns after the final code", $realtime - code_changed));
    if (done_at > DONE_LIMIT_NS) fail($sformatf("cal_done %0.0f ns after %s", done_at, start_event));

    // The largest flagging code is threshold - 1, and reads as 0 when nothing flags.
    expected = (threshold > 1 ? threshold - 1 : 0) + 3;
    if (expected > 31) expected = 31;
    if (code !== 5'(expected)) fail($sformatf("code %0d, expected %0d", code, expected));
    if (cal_fail !== (threshold > 31)) fail($sformatf("cal_fail %b", cal_fail));
    $display("threshold %0d: code %0d, cal_fail %b, cal_done %0.0f ns after %s",
             threshold, code, cal_fail, done_at, start_event);

    // The clock stays gated once the code is in use.
    start_edges = gated_edges;
    repeat (6) @(posedge clk);
    if (gated_edges != start_edges) fail("gated clock still running after cal_done");
  endtask

  // ONE CALIBRATION
  task automatic calibrate(input integer smallest_holding, input real release_phase_ns);
    integer start_edges;
    threshold = smallest_holding;
    pd = 1'b1;
    @(posedge clk);
    start_edges = gated_edges;
    repeat (2) @(posedge clk);
    if (gated_edges != start_edges) fail("gated clock running in power-down");
    #(release_phase_ns);
    check_cleared("power-down");
    pd = 1'b0;
    search($realtime, "pd fell");
  endtask

  // RUN MODE
  task automatic run_rows(input integer rows);
    repeat (rows) begin
      obj = $urandom;
      win = $urandom;
      share = $urandom;
      object_any = |obj;
      check_row("random row");
      #(173);
    end
    object_any = 1'b0;
    obj = 8'h00;
    #1;
    if (no_object !== 1'b1) fail("no_object low on an empty row");
  endtask

  // STIMULUS
  integer thresholds[13] = '{0, 1, 2, 3, 6, 8, 16, 17, 28, 29, 30, 31, 32};

  initial begin
    realtime start;
    $timeformat(-9, 0, " ns", 0);
    object_any = 1'bx;
    obj = 8'hxx;
    win = 8'hxx;
    share = 8'hxx;

    // Power-up: every flop and the clock gate's latch start unknown, and so
    // does the analog side. pd rises with the supplies, before the first clock
    // edge, and alone must fix every output. The logic then calibrates normally.
    begin_case("power-up from unknown flops");
    #5 pd = 1'b1;
    #1 count_unknowns();
    check_cleared("pd rising");
    repeat (SUPPLY_RISE_CYCLES) @(negedge clk) count_unknowns();
    check_cleared("supplies valid");
    object_any = 1'b0;
    obj = 8'h00;
    win = 8'h00;
    share = 8'h00;
    calibrate(12, 0.0);
    run_rows(20);
    end_case();

    // Code in use for each threshold, each with pd released at its own clock phase.
    foreach (thresholds[i]) begin
      if (thresholds[i] > 31) begin_case("no threshold, code 31 flags");
      else begin_case($sformatf("threshold %0d", thresholds[i]));
      calibrate(thresholds[i], 37.0 * i);
      run_rows(40);
      end_case();
    end

    // A pd pulse during the search clears it, and the next search starts afresh.
    begin_case("pd pulse during the search");
    threshold = 32;
    pd = 1'b0;
    #(7000);
    if (code === 5'd0) fail("search not running before the pd pulse");
    pd = 1'b1;
    #1;
    check_cleared("pd pulse");
    calibrate(10, 120.0);
    run_rows(10);
    end_case();

    // pd cycle with the clock stopped high, so that the clock gate's latch is
    // closed. The outputs hold from pd rising, and a new search runs once the
    // clock restarts.
    begin_case("pd cycle with the clock stopped");
    @(posedge clk) #(CLOCK_NS / 4) clock_running = 1'b0;
    obj = 8'hff;
    win = 8'h10;
    object_any = 1'b1;
    #(CLOCK_NS);
    if (cal_done !== 1'b1 || passed !== 8'hff || no_object !== 1'b0)
      fail("not in run mode before pd");
    threshold = 6;
    pd = 1'b1;
    #1 check_cleared("pd rising, clock stopped");
    repeat (100) begin
      #(10000) random_inputs();
      #1 check_cleared("power-down, clock stopped");
    end
    pd = 1'b0;
    repeat (10) begin
      #(1000) random_inputs();
      #1 check_cleared("pd low, clock stopped");
    end
    clock_running = 1'b1;
    search($realtime, "the clock restarted");
    run_rows(10);
    end_case();

    // A pd pulse shorter than a clock period in run mode, between two rising
    // edges, is seen by the asynchronous clear alone.
    begin_case("pd pulse shorter than a clock period");
    threshold = 17;
    @(posedge clk) #(CLOCK_NS / 8) pd = 1'b1;
    #1 check_cleared("short pd pulse");
    #(CLOCK_NS / 4) pd = 1'b0;
    start = $realtime;
    #1 check_cleared("after the short pd pulse");
    search(start, "pd fell");
    run_rows(10);
    end_case();

    // Exact ties of 2 to 8 passing pixels, from every first position. Two or
    // three tied cells all raise win; four or more raise share alone. A cell
    // that did not pass may raise either line and must never be chosen.
    for (int count = 2; count <= 8; count++) begin
      begin_case($sformatf("%0d-way tie", count));
      for (int first = 0; first < 8; first++) begin
        logic [7:0] tied;
        tied = 8'h00;
        for (int k = 0; k < count; k++) tied[(first + k) % 8] = 1'b1;
        obj = tied;
        object_any = 1'b1;
        share = tied;
        win = count <= 3 ? tied : 8'h00;
        check_row($sformatf("tie from pixel %0d", first));
        if (winner !== expected_winner(tied, tied, tied))
          fail($sformatf("tie from pixel %0d: winner %b", first, winner));
        win = win | ~tied;
        share = share | ~tied;
        check_row($sformatf("tie from pixel %0d, other cells high", first));
        #(100);
      end
      end_case();
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d cases passed, %0d missed", cases_passed, cases_missed);
    $finish;
  end

endmodule
