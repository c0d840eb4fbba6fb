// Self-checking testbench of channel_logic against a stand-in channel built from the channel model.
`timescale 1ns / 1ps

module channel_logic_tb;

  localparam real CLOCK_NS = 500.0;
  localparam real SETTLE_NS = 1350.0;     // level_up plus comparator at one LSB
  localparam real BIAS_NS = 3000.0;       // start-up after pd falls
  localparam real DONE_LIMIT_NS = 16500.0;
  localparam int SUPPLY_RISE_CYCLES = 20;
  localparam real DARK_V = 1.3;
  localparam real TOP_V = 2.4;
  localparam real NOISE_SIGMAS = 5.0;
  localparam real WTA_RESOLUTION_MV = 10.0;  // cells this close to the top cell tie
  localparam real CLEAR_LEAD_MV = 30.0;
  localparam int DRAW_ATTEMPTS = 500;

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

  `include "channel_model.svh"

  // MODEL LOOK-UP
  // Linear between the model's backgrounds, held at its ends. Fractional
  // codes place a pixel's threshold between two codes, and extend the end
  // steps below code 0 and above code 31.
  function automatic int lower_point(input real background_v);
    for (int point = MODEL_POINTS - 2; point > 0; point--)
      if (background_v >= model_background_v[point]) return point;
    return 0;
  endfunction

  function automatic real point_weight(input real background_v, input int point);
    real weight;
    weight = (background_v - model_background_v[point])
           / (model_background_v[point + 1] - model_background_v[point]);
    return weight < 0.0 ? 0.0 : weight > 1.0 ? 1.0 : weight;
  endfunction

  function automatic real epsilon_mv(input int code_value, input real background_v);
    int  point;
    real weight;
    point = lower_point(background_v);
    weight = point_weight(background_v, point);
    return (1.0 - weight) * model_epsilon_mv[code_value][point] + weight * model_epsilon_mv[code_value][point + 1];
  endfunction

  function automatic real epsilon_at_fraction_mv(input real code_value, input real background_v);
    int lower;
    lower = code_value < 0.0 ? 0 : code_value >= MODEL_CODES - 1 ? MODEL_CODES - 2 : int'($floor(code_value));
    return epsilon_mv(lower, background_v)
         + (code_value - lower) * (epsilon_mv(lower + 1, background_v) - epsilon_mv(lower, background_v));
  endfunction

  function automatic real code_step_mv(input int code_value, input real background_v);
    int lower;
    lower = code_value >= MODEL_CODES - 1 ? MODEL_CODES - 2 : code_value;
    return epsilon_mv(lower + 1, background_v) - epsilon_mv(lower, background_v);
  endfunction

  function automatic real threshold_sigma_mv(input real background_v);
    int  point;
    real weight;
    point = lower_point(background_v);
    weight = point_weight(background_v, point);
    return (1.0 - weight) * model_threshold_sigma_mv[point] + weight * model_threshold_sigma_mv[point + 1];
  endfunction

  // CHANNEL STAND-IN
  // Pixel k flags (obj[k]) when v[k] > mean(v) + epsilon(code, mean) +
  // offset[k] + noise, where offset[k] is its own seeded draw in sigmas of the
  // model's threshold error at the row's mean. Among the flagging pixels the
  // WTA takes the highest v[k] plus its own offset draw and noise. Two or
  // three cells within WTA_RESOLUTION_MV of the top raise win and share,
  // four or more raise share alone. The lines settle SETTLE_NS after the row
  // or the code changes, and read wrong until the bias has had BIAS_NS since
  // pd last fell. Noise is drawn afresh at every change.
  real     pixel_v [0:7];
  real     threshold_z [0:7];
  real     wta_offset_mv [0:7];
  integer  draw_seed = 11;
  integer  noise_seed = 23;
  event    row_changed;
  logic    lines_from_model = 1'b0;
  logic [7:0] settled_obj = 8'h00;
  logic [7:0] settled_win = 8'h00;
  logic [7:0] settled_share = 8'h00;
  realtime pd_fell = 0;
  realtime bias_wake = 0;
  realtime code_changed = 0;

  function automatic real offset_draw();
    return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real noise_draw();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real row_mean_v();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 8; k++) sum += pixel_v[k];
    return sum / 8.0;
  endfunction

  function automatic real margin_mv(input int k, input int code_value);
    real mean;
    mean = row_mean_v();
    return 1000.0 * (pixel_v[k] - mean) - epsilon_mv(code_value, mean) - threshold_z[k] * threshold_sigma_mv(mean);
  endfunction

  function automatic real effective_mv(input int k);
    return 1000.0 * pixel_v[k] + wta_offset_mv[k];
  endfunction

  function automatic logic [7:0] tied_cells(input logic [7:0] flags);
    real value [0:7];
    real top;
    logic [7:0] tied;
    top = -1.0e9;
    for (int k = 0; k < 8; k++) begin
      value[k] = effective_mv(k) + WTA_NOISE_MV * noise_draw();
      if (flags[k] && value[k] > top) top = value[k];
    end
    tied = 8'h00;
    for (int k = 0; k < 8; k++) tied[k] = flags[k] && value[k] >= top - WTA_RESOLUTION_MV;
    return tied;
  endfunction

  task automatic evaluate_channel();
    logic [7:0] flags, tied;
    flags = 8'h00;
    if (pd === 1'b0 && !$isunknown(code))
      for (int k = 0; k < 8; k++) flags[k] = margin_mv(k, code) + COMPARATOR_NOISE_MV * noise_draw() > 0.0;
    tied = tied_cells(flags);
    settled_obj <= #(SETTLE_NS) flags;
    settled_win <= #(SETTLE_NS) ($countones(tied) <= 3 ? tied : 8'h00);
    settled_share <= #(SETTLE_NS) tied;
  endtask

  always @(code or pd or row_changed) evaluate_channel();

  always @(code) code_changed = $realtime;

  always @(pd)
    if (pd === 1'b0) begin
      pd_fell = $realtime;
      bias_wake <= #(BIAS_NS) $realtime;
    end

  function automatic logic channel_biased();
    return pd === 1'b0 && $realtime - pd_fell >= BIAS_NS - 0.001;
  endfunction

  always @(settled_obj or settled_win or settled_share or pd or bias_wake or lines_from_model)
    if (lines_from_model) begin
      if (channel_biased()) begin
        obj = settled_obj;
        win = settled_win;
        share = settled_share;
        object_any = |settled_obj;
      end else begin
        obj = ~settled_obj;
        win = ~settled_win;
        share = ~settled_share;
        object_any = ~|settled_obj;
      end
    end

  task automatic apply_row();
    -> row_changed;
  endtask

  // OFFSET SETS
  task automatic draw_offsets();
    for (int k = 0; k < 8; k++) begin
      threshold_z[k] = offset_draw();
      wta_offset_mv[k] = WTA_OFFSET_SIGMA_MV * offset_draw();
    end
  endtask

  task automatic set_offsets(input real z, input real wta_mv);
    for (int k = 0; k < 8; k++) begin
      threshold_z[k] = z;
      wta_offset_mv[k] = wta_mv;
    end
  endtask

  task automatic uniform_row(input real level_v);
    for (int k = 0; k < 8; k++) pixel_v[k] = level_v;
  endtask

  // Moves pixel k until its margin at the fractional code is target_mv,
  // with every other pixel where it is.
  task automatic place_pixel(input int k, input real code_value, input real target_mv);
    real mean, margin;
    repeat (30) begin
      mean = row_mean_v();
      margin = 1000.0 * (pixel_v[k] - mean) - epsilon_at_fraction_mv(code_value, mean)
             - threshold_z[k] * threshold_sigma_mv(mean);
      pixel_v[k] = pixel_v[k] + (target_mv - margin) / 1000.0 * 8.0 / 7.0;
    end
  endtask

  // The dark frame with pixel k raised so that it flags up to code
  // threshold - 1 and holds from threshold on, every pixel one sigma high.
  task automatic dark_frame_with_threshold(input int k, input real threshold);
    set_offsets(1.0, 0.0);
    uniform_row(DARK_V);
    place_pixel(k, threshold - 0.5, 0.0);
    apply_row();
  endtask

  // EXPECTED CALIBRATION
  // The code in use is the smallest code that holds no-object plus two codes
  // of guard, held at 31, where 32 stands for a frame that no code holds. A
  // code whose flagging pixel sits within NOISE_SIGMAS of comparator noise
  // may read either way, so the smallest holding code may lie one code either
  // side of it.
  localparam real FLAG_BAND_MV = NOISE_SIGMAS * COMPARATOR_NOISE_MV;

  task automatic expected_search(output int lowest, output int highest, output int nominal);
    real margin;
    lowest = 0;
    highest = 0;
    nominal = 0;
    for (int trial = 0; trial < MODEL_CODES; trial++)
      for (int k = 0; k < 8; k++) begin
        margin = margin_mv(k, trial);
        if (margin > FLAG_BAND_MV) lowest = trial + 1;
        if (margin > -FLAG_BAND_MV) highest = trial + 1;
        if (margin > 0.0) nominal = trial + 1;
      end
  endtask

  function automatic int guarded(input int smallest_holding);
    return smallest_holding + 2 > 31 ? 31 : smallest_holding + 2;
  endfunction

  // CASE RECORD
  integer failures = 0;
  integer reset_unknowns = 0;
  integer gated_edges = 0;
  integer cases_passed = 0;
  integer cases_missed = 0;
  integer failures_before = 0;
  string  case_name = "";
  integer calibrations = 0;
  integer uncertain_calibrations = 0;
  integer off_nominal_calibrations = 0;
  integer clear_rows = 0;
  integer clear_object_rows = 0;
  integer near_rows = 0;
  integer near_rows_passed = 0;
  integer near_rows_off_nominal = 0;
  integer tie_rows = 0;
  integer unclear_wta_rows = 0;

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

  // ROWS AGAINST THE MODEL
  // Pixels within one code of their threshold at the code in use may pass or
  // not. Every other pixel's decision, and the winner among the pixels that
  // passed, follow from the model without noise. A cell that may or may not
  // tie with the top cell, by noise, lets either win.
  localparam real TIE_BAND_MV = 2.0 * NOISE_SIGMAS * WTA_NOISE_MV;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic logic [7:0] near_pixels();
    real mean;
    logic [7:0] near;
    mean = row_mean_v();
    for (int k = 0; k < 8; k++) near[k] = magnitude(margin_mv(k, code)) < code_step_mv(code, mean);
    return near;
  endfunction

  function automatic logic [7:0] model_passing();
    logic [7:0] flags;
    for (int k = 0; k < 8; k++) flags[k] = margin_mv(k, code) > 0.0;
    return flags;
  endfunction

  // Lead of the top cell over the next among the given pixels, 1e9 with fewer than two
  function automatic real wta_lead_mv(input logic [7:0] flags);
    real top, next;
    top = -1.0e9;
    next = -1.0e9;
    for (int k = 0; k < 8; k++)
      if (flags[k]) begin
        if (effective_mv(k) > top) begin
          next = top;
          top = effective_mv(k);
        end else if (effective_mv(k) > next) next = effective_mv(k);
      end
    return next < -1.0e8 ? 1.0e9 : top - next;
  endfunction

  task automatic check_model_row(input string what);
    logic [7:0] near, expected, tied, possible;
    real top, behind;
    bit unclear;
    #(SETTLE_NS + 10.0);
    near = near_pixels();
    expected = model_passing();

    if ($isunknown({passed, winner, no_object})) begin
      fail($sformatf("%s: unknown output (passed %b winner %b no_object %b)", what, passed, winner, no_object));
      return;
    end
    if ((passed & ~near) !== (expected & ~near))
      fail($sformatf("%s: passed %b, the model gives %b (%b may go either way)", what, passed, expected, near));
    if (passed !== obj) fail($sformatf("%s: passed %b for obj %b", what, passed, obj));
    if (no_object !== (passed == 8'h00)) fail($sformatf("%s: no_object %b with passed %b", what, no_object, passed));

    top = -1.0e9;
    for (int k = 0; k < 8; k++) if (passed[k] && effective_mv(k) > top) top = effective_mv(k);
    tied = 8'h00;
    possible = 8'h00;
    unclear = 1'b0;
    for (int k = 0; k < 8; k++)
      if (passed[k]) begin
        behind = top - effective_mv(k);
        tied[k] = behind <= WTA_RESOLUTION_MV;
        possible[k] = behind < WTA_RESOLUTION_MV + TIE_BAND_MV;
        if (behind > WTA_RESOLUTION_MV - TIE_BAND_MV && behind < WTA_RESOLUTION_MV + TIE_BAND_MV) unclear = 1'b1;
        if (behind > 0.0 && behind < TIE_BAND_MV) unclear = 1'b1;
      end
    if (unclear) begin
      unclear_wta_rows = unclear_wta_rows + 1;
      if ($countones(winner) != 1 || (winner & ~possible) != 8'h00)
        fail($sformatf("%s: winner %b, the model allows one of %b", what, winner, possible));
    end else if (winner !== (tied & (~tied + 8'd1)))
      fail($sformatf("%s: winner %b, the model gives the leftmost of %b", what, winner, tied));
  endtask

  function automatic real uniform_v(input real low, input real high);
    return low + (high - low) * ($urandom % 1000000) / 1.0e6;
  endfunction

  // A row of one to three spots, or none, on a background with a few mV of
  // spread, redrawn until no pixel is within one code of its threshold and
  // the winner leads by CLEAR_LEAD_MV.
  task automatic clear_random_row(output logic drawn);
    real background;
    int  spots;
    drawn = 1'b0;
    for (int attempt = 0; attempt < DRAW_ATTEMPTS && !drawn; attempt++) begin
      background = uniform_v(DARK_V + 0.005, 2.2);
      for (int k = 0; k < 8; k++) pixel_v[k] = background + uniform_v(-0.005, 0.005);
      spots = $urandom % 4;
      repeat (spots) pixel_v[$urandom % 8] = uniform_v(background + 0.03, TOP_V);
      drawn = near_pixels() == 8'h00 && wta_lead_mv(model_passing()) >= CLEAR_LEAD_MV;
    end
  endtask

  task automatic run_model_rows(input int clear_count, input int near_count);
    logic drawn;
    int   k;
    real  background;

    // Calibration frame in run mode
    apply_row();
    check_model_row("calibration frame in run mode");

    repeat (clear_count) begin
      clear_random_row(drawn);
      if (!drawn) fail("no clear row drawn");
      apply_row();
      check_model_row($sformatf("clear row %0d", clear_rows));
      clear_rows = clear_rows + 1;
      if (model_passing() != 8'h00) clear_object_rows = clear_object_rows + 1;
    end

    // One spot within one code of its threshold, its margin spread evenly
    // over that code, on a background that the filter clearly holds.
    repeat (near_count) begin
      drawn = 1'b0;
      for (int attempt = 0; attempt < DRAW_ATTEMPTS && !drawn; attempt++) begin
        background = uniform_v(DARK_V + 0.005, 2.2);
        uniform_row(background);
        k = $urandom % 8;
        place_pixel(k, code, uniform_v(-1.0, 1.0) * code_step_mv(code, background));
        drawn = near_pixels() == 8'(1) << k && (model_passing() & ~near_pixels()) == 8'h00 && pixel_v[k] <= TOP_V;
      end
      if (!drawn) fail("no near-threshold row drawn");
      apply_row();
      check_model_row($sformatf("near-threshold row %0d", near_rows));
      near_rows = near_rows + 1;
      if (passed != 8'h00) near_rows_passed = near_rows_passed + 1;
      if (passed != model_passing()) near_rows_off_nominal = near_rows_off_nominal + 1;
    end
  endtask

  // SEARCH
  // Runs from the release of the logic to cal_done on the frame that the
  // stand-in holds. Its lines move with the trials and read wrong before the
  // bias is up, and must not reach the outputs.
  task automatic search(input realtime start, input string start_event);
    realtime done_at;
    integer  lowest, highest, nominal, start_edges;

    lines_from_model = 1'b1;
    expected_search(lowest, highest, nominal);
    while (cal_done !== 1'b1 && $realtime - start < 2 * DONE_LIMIT_NS) begin
      #(CLOCK_NS / 4);
      if (cal_done !== 1'b1) check_held("search");
    end
    done_at = $realtime - start;
    if (cal_done !== 1'b1) fail("no cal_done");
    if ($realtime - code_changed < 2 * CLOCK_NS - CLOCK_NS / 4)
      fail($sformatf("cal_done %0.0f ns after the final code", $realtime - code_changed));
    if (done_at > DONE_LIMIT_NS) fail($sformatf("cal_done %0.0f ns after %s", done_at, start_event));

    if (code < guarded(lowest) || code > guarded(highest))
      fail($sformatf("code %0d, the model gives %0d to %0d", code, guarded(lowest), guarded(highest)));
    if (lowest == 32 && cal_fail !== 1'b1) fail("no cal_fail with code 31 flagging");
    if (highest < 32 && cal_fail !== 1'b0) fail("cal_fail with code 31 holding");
    if (cal_fail === 1'b1 && code !== 5'd31) fail($sformatf("cal_fail with code %0d", code));
    calibrations = calibrations + 1;
    if (lowest != highest) uncertain_calibrations = uncertain_calibrations + 1;
    if (code != guarded(nominal)) off_nominal_calibrations = off_nominal_calibrations + 1;
    $display("smallest holding code %0d (%0d to %0d by noise): code %0d, cal_fail %b, cal_done %0.0f ns after %s",
             nominal, lowest, highest, code, cal_fail, done_at, start_event);

    // The clock stays gated once the code is in use.
    start_edges = gated_edges;
    repeat (6) @(posedge clk);
    if (gated_edges != start_edges) fail("gated clock still running after cal_done");
  endtask

  // ONE CALIBRATION
  // On the frame that the stand-in holds.
  task automatic calibrate(input real release_phase_ns);
    integer start_edges;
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
  // Random lines, driven straight onto the logic's inputs.
  task automatic run_rows(input integer rows);
    lines_from_model = 1'b0;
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
  real    edge_codes[6] = '{1.02, 4.0, 27.98, 28.02, 30.98, 31.02};

  initial begin
    realtime start;
    logic [7:0] tied;
    $timeformat(-9, 0, " ns", 0);
    load_channel_model();
    set_offsets(0.0, 0.0);
    uniform_row(DARK_V);
    object_any = 1'bx;
    obj = 8'hxx;
    win = 8'hxx;
    share = 8'hxx;
    if (TIE_BAND_MV >= WTA_RESOLUTION_MV)
      fail($sformatf("WTA noise of %0.2f mV is too large for a tie window of %0.1f mV",
                     WTA_NOISE_MV, WTA_RESOLUTION_MV));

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
    dark_frame_with_threshold(2, 12);
    calibrate(0.0);
    run_rows(20);
    end_case();

    // Code in use for a dark frame with one pixel raised to each threshold,
    // every smallest holding code from 0 to 31 and none, each with pd
    // released at its own clock phase.
    for (int threshold = 0; threshold <= 32; threshold++) begin
      if (threshold > 31) begin_case("no threshold, code 31 flags");
      else begin_case($sformatf("threshold %0d", threshold));
      dark_frame_with_threshold(threshold % 8, threshold);
      calibrate(37.0 * (threshold % 13));
      run_rows(40);
      end_case();
    end

    // Thresholds within noise of a code, where the trial may read either
    // way, beside the hold at 31 and at cal_fail among them.
    foreach (edge_codes[i]) begin
      begin_case($sformatf("threshold at code %0.2f", edge_codes[i]));
      set_offsets(1.0, 0.0);
      uniform_row(DARK_V);
      place_pixel((3 * i) % 8, edge_codes[i], 0.0);
      apply_row();
      calibrate(53.0 * i);
      run_model_rows(10, 4);
      end_case();
    end

    // A dark frame with one pixel at 1.5 V, which every code flags.
    begin_case("one pixel at 1.5 V on the dark frame");
    set_offsets(0.0, 0.0);
    uniform_row(DARK_V);
    pixel_v[5] = 1.5;
    apply_row();
    calibrate(90.0);
    run_model_rows(10, 4);
    end_case();

    // Mismatch: each set is a seeded draw of every pixel's threshold and WTA offset.
    for (int set = 1; set <= 12; set++) begin
      begin_case($sformatf("offset set %0d", set));
      draw_offsets();
      uniform_row(DARK_V);
      apply_row();
      calibrate(41.0 * set);
      run_model_rows(40, 8);
      end_case();
    end

    // Exact ties of two to seven pixels at 2.0 V on a 1.3 V background, from
    // every first position, on a channel without mismatch. Eight equal pixels
    // are a uniform row, which the filter holds.
    begin_case("ties on the matched channel");
    set_offsets(0.0, 0.0);
    uniform_row(DARK_V);
    apply_row();
    calibrate(75.0);
    for (int count = 2; count <= 7; count++)
      for (int first = 0; first < 8; first++) begin
        uniform_row(DARK_V);
        tied = 8'h00;
        for (int k = 0; k < count; k++) tied[(first + k) % 8] = 1'b1;
        for (int k = 0; k < 8; k++) if (tied[k]) pixel_v[k] = 2.0;
        apply_row();
        check_model_row($sformatf("%0d-way tie from pixel %0d", count, first));
        if (passed !== tied || winner !== (tied & (~tied + 8'd1)))
          fail($sformatf("%0d-way tie from pixel %0d: passed %b, winner %b", count, first, passed, winner));
        tie_rows = tie_rows + 1;
      end
    uniform_row(2.0);
    apply_row();
    check_model_row("eight equal pixels");
    if (no_object !== 1'b1) fail("an object on eight equal pixels");
    end_case();

    // A pd pulse during the search clears it, and the next search starts afresh.
    begin_case("pd pulse during the search");
    dark_frame_with_threshold(6, 32);
    lines_from_model = 1'b1;
    pd = 1'b1;
    #(2 * CLOCK_NS) pd = 1'b0;
    #(7000);
    if (code === 5'd0 || cal_done !== 1'b0) fail("search not running before the pd pulse");
    pd = 1'b1;
    #1;
    check_cleared("pd pulse");
    dark_frame_with_threshold(1, 10);
    calibrate(120.0);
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
    dark_frame_with_threshold(4, 6);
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
    dark_frame_with_threshold(7, 17);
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
    lines_from_model = 1'b0;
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

    $display("model calibrations = %0d, %0d with a trial within noise, %0d off the noiseless code",
             calibrations, uncertain_calibrations, off_nominal_calibrations);
    $display("model clear rows = %0d, %0d with an object", clear_rows, clear_object_rows);
    $display("model near-threshold rows = %0d, %0d passed, %0d off the noiseless decision",
             near_rows, near_rows_passed, near_rows_off_nominal);
    $display("model tie rows = %0d", tie_rows);
    $display("model rows with a WTA decision within noise = %0d", unclear_wta_rows);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d cases passed, %0d missed", cases_passed, cases_missed);
    $finish;
  end

endmodule
