// ---------------------------------------------------------------------------
// sar_cal_tb.sv   self-checking testbench of the calibration sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int HALF_PERIOD = 50;        // 10 MHz clk
  localparam int CLOCK_TOGGLES = 500000;  // bounds the run, 25 ms
  localparam int MODEL_TICK = 10;         // lagging comparator's time step
  localparam int MODEL_TICKS = 200000;
  localparam int RISE_LAG = 350;          // fail to pass, after the park
  localparam int FALL_LAG = 600;          // pass to fail, most of a step
  localparam int DONE_EDGE = 59;
  localparam int ARM_EDGE = 55;
  localparam int VERIFY_EDGE = 48;
  localparam int LAST_EDGE = 62;
  localparam int REPORT_LIMIT = 30;
  localparam int GUARD = 4;               // as in the RTL
  localparam int LAST_CODE = 63;

  // noisy comparator
  // Resolution and noise are the worst corners of the comparator bench
  // (schematic): a pass needs 0.215 mV at ss_hot, a fail is right at the trip
  // point at every corner, and the noise is 46.9 uV rms at ff_hot. The step
  // is the smallest per code near the decision.
  localparam real STEP_MV = 0.15;
  localparam real RESOLUTION_PASS_MV = 0.215;
  localparam real RESOLUTION_FAIL_MV = 0.0;
  localparam int  NOISE_NV = 46900;
  localparam int  NOISY_PARTS = 1000;     // each noise level
  localparam int  THRESHOLD_SEED = 11;
  localparam int  NOISE_SEED = 23;
  localparam int  DEAD_BAND_SEED = 37;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sel = 1'b0;
  logic       cmp;
  logic [5:0] rep_code;
  logic       rep_en;
  logic       cmp_en;
  logic       en_a;
  logic       en_b;
  logic [5:0] dac_code;
  logic [5:0] code;
  logic       cal_done;
  logic       cal_fail;
  logic       cal_top;

  int    failures = 0;
  int    cases = 0;
  string case_name = "";
  int    edge_count = 0;

  sar_cal dut (.*);

  // A run that outlives the clock would end silently, so it fails here.
  initial begin
    repeat (CLOCK_TOGGLES) #HALF_PERIOD clk = ~clk;
    fail("the clock's bound was reached before the last case");
    $display("failures = %0d", failures);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Comparator models
  // ---------------------------------------------------------------------------

  // Both pass when the applied code is at or above the threshold. The verify
  // threshold takes over at the edge that applies the verify trial.
  int   search_threshold = 64;
  int   verify_threshold = 64;
  bit   lagging = 1'b0;
  bit   noisy = 1'b0;
  int   threshold_now;
  logic replica_passes;
  logic cmp_ideal;
  logic cmp_slow = 1'b0;
  logic cmp_noisy = 1'b0;

  assign threshold_now  = (edge_count >= VERIFY_EDGE) ? verify_threshold : search_threshold;
  assign replica_passes = rep_en && (int'(rep_code) >= threshold_now);
  assign #20 cmp_ideal  = replica_passes && cmp_en;
  assign cmp            = noisy ? cmp_noisy : lagging ? cmp_slow : cmp_ideal;

  // The lagging model is parked low at once, needs RISE_LAG of steady pass
  // after the park to rise, and FALL_LAG of steady fail to fall. Without the
  // park it would carry a pass into the next step's capture.
  initial begin : lagging_comparator
    int pass_time;
    int fail_time;
    pass_time = 0;
    fail_time = 0;
    #5;
    repeat (MODEL_TICKS) begin
      if (!cmp_en || !rep_en) begin
        cmp_slow  = 1'b0;
        pass_time = 0;
        fail_time = 0;
      end else if (replica_passes) begin
        pass_time += MODEL_TICK;
        fail_time = 0;
        if (pass_time >= RISE_LAG) cmp_slow = 1'b1;
      end else begin
        fail_time += MODEL_TICK;
        pass_time = 0;
        if (fail_time >= FALL_LAG) cmp_slow = 1'b0;
      end
      #MODEL_TICK;
    end
  end

  // The noisy model draws one answer a step at the release and holds it to
  // the park. The margin is STEP_MV a code from a real-valued threshold. With
  // the noise added, the answer is right above band_pass_mv and below
  // -band_fail_mv, and a seeded coin between.
  real threshold_real = 64.0;
  real band_pass_mv = RESOLUTION_PASS_MV;
  real band_fail_mv = RESOLUTION_FAIL_MV;
  int  noise_nv = NOISE_NV;
  int  noise_seed = NOISE_SEED;
  int  dead_band_seed = DEAD_BAND_SEED;

  always @(posedge cmp_en) begin : noisy_answer
    real  total_mv;
    logic answer;
    if (noisy) begin
      total_mv = STEP_MV * (real'(rep_code) - threshold_real) + real'($dist_normal(noise_seed, 0, noise_nv)) / 1.0e6;
      if (total_mv > band_pass_mv)
        answer = 1'b1;
      else if (total_mv < -band_fail_mv)
        answer = 1'b0;
      else
        answer = $dist_uniform(dead_band_seed, 0, 1) == 1;
      #20 if (cmp_en === 1'b1 && rep_en === 1'b1) cmp_noisy = answer;
    end
  end

  always @(negedge cmp_en) cmp_noisy = 1'b0;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %s, edge %0d: %s", case_name, edge_count, what);
  endtask

  task automatic expect_value(input string what, input logic [5:0] seen, input logic [5:0] want);
    if (seen !== want)
      fail($sformatf("%s is %0d, expected %0d", what, seen, want));
  endtask

  task automatic check_reset_state();
    if ({rep_code, rep_en, cmp_en, en_a, en_b, dac_code, code, cal_done, cal_fail, cal_top} !== '0)
      fail("an output is not at its reset value");
  endtask

  task automatic check_enables();
    bit armed;
    armed = edge_count >= ARM_EDGE;
    expect_value("en_a", en_a, armed && sel);
    expect_value("en_b", en_b, armed && !sel);
  endtask

  // A netlist simulated without delays shows both high for zero time while
  // its gates settle after sel or rst_n moves, so on a netlist the check
  // reads the enables 1 ps later.
  always @(en_a or en_b) begin
`ifdef GATE_LEVEL
    #1ps;
`endif
    if (en_a === 1'b1 && en_b === 1'b1)
      fail("en_a and en_b are both high");
  end

  // ---------------------------------------------------------------------------
  // One calibration
  // ---------------------------------------------------------------------------

  // sel_mode 0 and 1 hold sel, mode 2 toggles it in the search, in the four
  // cycles before cal_done and on the cal_done edge. want_code is the code
  // held from arming on, with cal_fail and cal_top as given.
  task automatic run_case(input string name, input int search_at, input int verify_at,
                          input bit lag, input int reset_edge, input int sel_mode,
                          input int want_code, input bit want_fail, input bit want_top);
    int         step;
    int         phase;
    int         failing;
    logic [5:0] trial;
    bit         toggle;
    bit         top;

    case_name        = name;
    search_threshold = search_at;
    verify_threshold = verify_at;
    lagging          = lag;
    noisy            = 1'b0;
    edge_count       = 0;
    cases++;

    rst_n = 1'b0;
    sel   = (sel_mode == 1);
    repeat (3) @(negedge clk);
    check_reset_state();

    // reset asserted again partway through
    if (reset_edge > 0) begin
      rst_n = 1'b1;
      repeat (reset_edge) @(posedge clk);
      #30 rst_n = 1'b0;
      #1 check_reset_state();
      repeat (2) @(negedge clk);
      check_reset_state();
    end

    // release halfway between edges
    rst_n   = 1'b1;
    failing = 0;
    trial   = 6'd32;
    top     = 1'b0;
    for (int n = 1; n <= LAST_EDGE; n++) begin
      @(posedge clk);
      edge_count = n;
      if (sel_mode == 2 && n == DONE_EDGE)
        sel = !sel;
      #1;

      // settle
      if (n == 1)
        check_reset_state();
      if (n >= 2 && n <= 5) begin
        expect_value("rep_en", rep_en, 1);
        expect_value("rep_code", rep_code, 32);
        expect_value("cmp_en", cmp_en, 0);
      end

      // steps, with a reference search and the guarded verify
      if (n >= 6 && n < ARM_EDGE) begin
        step  = (n - 6) / 7 + 1;
        phase = (n - 6) % 7;
        if (phase == 0) begin
          if (step > 1)
            failing = (int'(trial) >= search_threshold) ? failing : trial;
          if (step <= 6) begin
            trial = failing + (1 << (6 - step));
          end else begin
            top   = failing + GUARD > LAST_CODE;
            trial = top ? LAST_CODE : failing + GUARD;
          end
        end
        expect_value("rep_en", rep_en, 1);
        expect_value("cmp_en", cmp_en, phase != 0);
        expect_value("rep_code", rep_code, trial);
      end

      // arming and done
      if (n < ARM_EDGE) begin
        expect_value("dac_code", dac_code, 0);
        expect_value("cal_fail", cal_fail, 0);
      end
      if (n >= ARM_EDGE) begin
        expect_value("code", code, want_code);
        expect_value("dac_code", dac_code, want_code);
        expect_value("cal_fail", cal_fail, want_fail);
        expect_value("rep_en", rep_en, 0);
        expect_value("cmp_en", cmp_en, 0);
      end
      if (n < DONE_EDGE) begin
        expect_value("cal_done", cal_done, 0);
        expect_value("cal_top", cal_top, 0);
      end
      if (n >= DONE_EDGE) begin
        expect_value("cal_done", cal_done, 1);
        expect_value("cal_top", cal_top, want_top);
      end
      check_enables();

      // sel toggled between edges
      toggle = sel_mode == 2 && (n == 10 || n == 23 || n == 41 || n == 54 || n == 56 || n == 57);
      if (toggle) begin
        #24 sel = !sel;
        #1 check_enables();
      end
    end

    // the reference search must agree with the case
    if (top != want_top)
      fail($sformatf("reference search ends at %0d, so cal_top is %0d", failing, top));
    if (!want_fail && !want_top && failing + GUARD != want_code)
      fail($sformatf("reference search ends at %0d, case expects %0d", failing, want_code));
  endtask

  // ---------------------------------------------------------------------------
  // Noisy calibrations
  // ---------------------------------------------------------------------------

  // Every part is healthy (threshold at or below code 63), so each cal_fail
  // is a flagged part. Distances are held code less threshold over the parts
  // not flagged.
  int  flagged;
  int  held_top;
  int  held_below;
  real distance_max;

  task automatic run_noisy(input int part, input real threshold);
    real distance;

    case_name      = $sformatf("noisy part %0d, threshold %0.3f, noise %0d nV", part, threshold, noise_nv);
    threshold_real = threshold;
    noisy          = 1'b1;
    lagging        = 1'b0;
    edge_count     = 0;

    rst_n = 1'b0;
    sel   = part % 2;
    repeat (2) @(negedge clk);
    check_reset_state();

    rst_n = 1'b1;
    for (int n = 1; n <= DONE_EDGE; n++) begin
      @(posedge clk);
      edge_count = n;
      #1;
      if (n == DONE_EDGE - 1)
        expect_value("cal_done", cal_done, 0);
    end
    check_enables();
    expect_value("cal_done", cal_done, 1);
    expect_value("dac_code", dac_code, code);
    expect_value("rep_en", rep_en, 0);
    expect_value("cmp_en", cmp_en, 0);
    if (^{code, dac_code, cal_fail, cal_top} === 1'bx)
      fail("an output is unknown");
    if (cal_fail && cal_top)
      fail("cal_fail and cal_top are both high");
    if ((cal_fail || cal_top) && code != LAST_CODE)
      fail($sformatf("code %0d held with cal_fail or cal_top", code));

    if (cal_fail === 1'b1) begin
      flagged++;
    end else begin
      distance = real'(code) - threshold;
      if (distance > distance_max) distance_max = distance;
      if (distance < 0.0) held_below++;
    end
    if (cal_top === 1'b1) held_top++;
  endtask

  // Each run starts from the same seeds. Icarus
  // crashes when a seed of a $dist function is an automatic variable, so
  // every seed is static.
  int threshold_seed;

  task automatic run_noise_level(input int rms_nv, input real fail_band_mv, output real flagged_pct,
                                 output real worst_distance, output int below, output int tops);
    threshold_seed = THRESHOLD_SEED;
    noise_seed     = NOISE_SEED;
    dead_band_seed = DEAD_BAND_SEED;
    noise_nv       = rms_nv;
    band_fail_mv   = fail_band_mv;
    flagged        = 0;
    held_top       = 0;
    held_below     = 0;
    distance_max   = -64.0;
    for (int part = 0; part < NOISY_PARTS; part++)
      run_noisy(part, real'($dist_uniform(threshold_seed, 1, 63000)) / 1000.0);
    flagged_pct    = 100.0 * flagged / NOISY_PARTS;
    worst_distance = distance_max;
    below          = held_below;
    tops           = held_top;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  real flagged_pct;
  real flagged_double_pct;
  real flagged_symmetric_pct;
  real distance_worst;
  real distance_double_worst;
  real distance_symmetric_worst;
  int  below;
  int  below_double;
  int  below_symmetric;
  int  tops;
  int  tops_double;
  int  tops_symmetric;
  int  guarded;

  initial begin
    // ideal comparator over the whole range
    for (int threshold = 1; threshold <= 63; threshold++) begin
      guarded = threshold - 1 + GUARD;
      run_case($sformatf("ideal %0d", threshold), threshold, threshold, 0, 0, threshold % 2,
               (guarded > LAST_CODE) ? LAST_CODE : guarded, 0, guarded > LAST_CODE);
    end

    // no code passes
    run_case("ideal none passes", 64, 64, 0, 0, 0, 63, 0, 1);

    // lagging comparator
    run_case("lagging 1", 1, 1, 1, 0, 0, 4, 0, 0);
    run_case("lagging 2", 2, 2, 1, 0, 1, 5, 0, 0);
    run_case("lagging 23", 23, 23, 1, 0, 0, 26, 0, 0);
    run_case("lagging 32", 32, 32, 1, 0, 1, 35, 0, 0);
    run_case("lagging 33", 33, 33, 1, 0, 0, 36, 0, 0);
    run_case("lagging 41", 41, 41, 1, 0, 1, 44, 0, 0);
    run_case("lagging 48", 48, 48, 1, 0, 0, 51, 0, 0);
    run_case("lagging 60", 60, 60, 1, 0, 1, 63, 0, 0);
    run_case("lagging 61", 61, 61, 1, 0, 0, 63, 0, 1);
    run_case("lagging 63", 63, 63, 1, 0, 1, 63, 0, 1);
    run_case("lagging none passes", 64, 64, 1, 0, 0, 63, 0, 1);

    // verify fails because the threshold moves above the guarded code
    run_case("verify fails at 26", 23, 27, 0, 0, 0, 63, 1, 0);
    run_case("verify fails at 4", 1, 5, 0, 0, 1, 63, 1, 0);
    run_case("verify fails at 63", 60, 64, 1, 0, 0, 63, 1, 0);

    // a threshold that falls after the search changes nothing
    run_case("verify passes lower", 23, 10, 0, 0, 1, 26, 0, 0);

    // without a verify the seventh answer is not used
    run_case("code 63 fails unverified", 62, 64, 0, 0, 1, 63, 0, 1);
    run_case("code 63 passes unverified", 64, 1, 1, 0, 0, 63, 0, 1);

    // reset asserted again partway through
    run_case("reset in the search", 37, 37, 0, 30, 0, 40, 0, 0);
    run_case("reset before cal_done", 12, 12, 1, 57, 1, 15, 0, 0);
    run_case("reset after cal_top", 62, 62, 0, 60, 0, 63, 0, 1);

    // sel toggled
    run_case("sel toggled, ideal", 23, 23, 0, 0, 2, 26, 0, 0);
    run_case("sel toggled, lagging", 45, 45, 1, 0, 2, 48, 0, 0);

    // noisy comparator at the measured noise and at twice it, then with the
    // pass side's band on the fail side too, which no corner shows
    run_noise_level(NOISE_NV, RESOLUTION_FAIL_MV, flagged_pct, distance_worst, below, tops);
    run_noise_level(2 * NOISE_NV, RESOLUTION_FAIL_MV, flagged_double_pct, distance_double_worst,
                    below_double, tops_double);
    run_noise_level(NOISE_NV, RESOLUTION_PASS_MV, flagged_symmetric_pct, distance_symmetric_worst,
                    below_symmetric, tops_symmetric);
    noisy = 1'b0;

    $display("cases run: %0d, noisy parts: %0d in each of three runs", cases, NOISY_PARTS);
    $display("held code 63 with cal_top: %0d, %0d and %0d parts", tops, tops_double, tops_symmetric);
    $display("flagged_pct = %0.2f", flagged_pct);
    $display("flagged_pct_double_noise = %0.2f", flagged_double_pct);
    $display("flagged_pct_symmetric_band = %0.2f", flagged_symmetric_pct);
    $display("held_distance_max_codes = %0.3f", distance_worst);
    $display("held_distance_max_codes_double_noise = %0.3f", distance_double_worst);
    $display("held_distance_max_codes_symmetric_band = %0.3f", distance_symmetric_worst);
    $display("held_below_threshold = %0d", below);
    $display("held_below_threshold_double_noise = %0d", below_double);
    $display("held_below_threshold_symmetric_band = %0d", below_symmetric);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
