// ---------------------------------------------------------------------------
// sar_cal_tb.sv   self-checking testbench of the calibration sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int HALF_PERIOD = 50;        // 10 MHz clk
  localparam int CLOCK_TOGGLES = 40000;   // bounds the run, about 2 ms
  localparam int MODEL_TICK = 10;         // lagging comparator's time step
  localparam int MODEL_TICKS = 200000;
  localparam int RISE_LAG = 350;          // fail to pass, after the park
  localparam int FALL_LAG = 600;          // pass to fail, most of a step
  localparam int DONE_EDGE = 59;
  localparam int ARM_EDGE = 55;
  localparam int VERIFY_EDGE = 48;
  localparam int LAST_EDGE = 62;
  localparam int REPORT_LIMIT = 30;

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

  int    failures = 0;
  int    cases = 0;
  string case_name = "";
  int    edge_count = 0;

  sar_cal dut (.*);

  initial repeat (CLOCK_TOGGLES) #HALF_PERIOD clk = ~clk;

  // ---------------------------------------------------------------------------
  // Comparator models
  // ---------------------------------------------------------------------------

  // Both pass when the applied code is at or above the threshold. The verify
  // threshold takes over at the edge that applies the verify trial.
  int   search_threshold = 64;
  int   verify_threshold = 64;
  bit   lagging = 1'b0;
  int   threshold_now;
  logic replica_passes;
  logic cmp_ideal;
  logic cmp_slow = 1'b0;

  assign threshold_now  = (edge_count >= VERIFY_EDGE) ? verify_threshold : search_threshold;
  assign replica_passes = rep_en && (int'(rep_code) >= threshold_now);
  assign #20 cmp_ideal  = replica_passes && cmp_en;
  assign cmp            = lagging ? cmp_slow : cmp_ideal;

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
    if ({rep_code, rep_en, cmp_en, en_a, en_b, dac_code, code, cal_done, cal_fail} !== '0)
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
  // cycles before cal_done and on the cal_done edge.
  task automatic run_case(input string name, input int search_at, input int verify_at,
                          input bit lag, input int reset_edge, input int sel_mode,
                          input int want_code, input bit want_fail);
    int         step;
    int         phase;
    int         failing;
    logic [5:0] trial;
    bit         toggle;

    case_name        = name;
    search_threshold = search_at;
    verify_threshold = verify_at;
    lagging          = lag;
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

      // steps, with a reference search
      if (n >= 6 && n < ARM_EDGE) begin
        step  = (n - 6) / 7 + 1;
        phase = (n - 6) % 7;
        if (phase == 0) begin
          if (step > 1)
            failing = (int'(trial) >= search_threshold) ? failing : trial;
          if (step <= 6)
            trial = failing + (1 << (6 - step));
          else
            trial = (failing == 63) ? 63 : failing + 1;
        end
        expect_value("rep_en", rep_en, 1);
        expect_value("cmp_en", cmp_en, phase != 0);
        expect_value("rep_code", rep_code, trial);
      end

      // arming and done
      if (n < DONE_EDGE) begin
        expect_value("dac_code", dac_code, 0);
        expect_value("cal_done", cal_done, 0);
      end
      if (n < ARM_EDGE)
        expect_value("cal_fail", cal_fail, 0);
      if (n >= DONE_EDGE) begin
        expect_value("cal_done", cal_done, 1);
        expect_value("code", code, want_code);
        expect_value("cal_fail", cal_fail, want_fail);
        expect_value("dac_code", dac_code, code);
        expect_value("rep_en", rep_en, 0);
        expect_value("cmp_en", cmp_en, 0);
      end
      check_enables();

      // sel toggled between edges
      toggle = sel_mode == 2 && (n == 10 || n == 23 || n == 41 || n == 54 || n == 56 || n == 57);
      if (toggle) begin
        #24 sel = !sel;
        #1 check_enables();
      end
    end

    // the reference search must agree with the expected code
    if (!want_fail && failing + 1 != want_code && !(failing == 63 && want_code == 63))
      fail($sformatf("reference search ends at %0d, case expects %0d", failing + 1, want_code));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    // ideal comparator over the whole range
    for (int threshold = 1; threshold <= 63; threshold++)
      run_case($sformatf("ideal %0d", threshold), threshold, threshold, 0, 0, threshold % 2, threshold, 0);

    // no code passes
    run_case("ideal none passes", 64, 64, 0, 0, 0, 63, 0);

    // lagging comparator
    run_case("lagging 1", 1, 1, 1, 0, 0, 1, 0);
    run_case("lagging 2", 2, 2, 1, 0, 1, 2, 0);
    run_case("lagging 23", 23, 23, 1, 0, 0, 23, 0);
    run_case("lagging 32", 32, 32, 1, 0, 1, 32, 0);
    run_case("lagging 33", 33, 33, 1, 0, 0, 33, 0);
    run_case("lagging 41", 41, 41, 1, 0, 1, 41, 0);
    run_case("lagging 48", 48, 48, 1, 0, 0, 48, 0);
    run_case("lagging 63", 63, 63, 1, 0, 1, 63, 0);
    run_case("lagging none passes", 64, 64, 1, 0, 0, 63, 0);

    // verify fails because the threshold moves after the search
    run_case("verify fails at 23", 23, 24, 0, 0, 0, 63, 1);
    run_case("verify fails at 1", 1, 2, 0, 0, 1, 63, 1);
    run_case("verify fails at 63", 63, 64, 1, 0, 0, 63, 1);

    // reset asserted again partway through
    run_case("reset in the search", 37, 37, 0, 30, 0, 37, 0);
    run_case("reset before cal_done", 12, 12, 1, 57, 1, 12, 0);

    // sel toggled
    run_case("sel toggled, ideal", 23, 23, 0, 0, 2, 23, 0);
    run_case("sel toggled, lagging", 45, 45, 1, 0, 2, 45, 0);

    $display("cases run: %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
