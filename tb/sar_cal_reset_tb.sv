// ---------------------------------------------------------------------------
// sar_cal_reset_tb.sv   reset test, no unknown output after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam int SAMPLE_STEP = 10;
  localparam int HALF_PERIOD = 50;

  // rst_n is low from power-up without an edge, and every other input is X
  logic       clk = 1'bx;
  logic       rst_n = 1'b0;
  logic       sel = 1'bx;
  logic       cmp = 1'bx;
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

  logic [26:0] outputs;

  int    unknown_outputs = 0;
  int    samples = 0;
  bit    clock_on = 1'b0;
  bit    comparator_on = 1'b0;
  string phase_name = "power-up";

  sar_cal dut (.*);

  assign outputs = {rep_code, rep_en, cmp_en, en_a, en_b, dac_code, code, cal_done, cal_fail, cal_top};

  // clock, started by the sequence below
  initial begin
    wait (clock_on);
    repeat (20000) #HALF_PERIOD clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // comparator stand-in, passing at code 23 and up
  always @(rep_code or cmp_en or comparator_on)
    if (comparator_on)
      cmp = cmp_en && rep_code >= 6'd23;

  task automatic sample(input int count);
    repeat (count) begin
      #SAMPLE_STEP;
      samples++;
      if (^outputs === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output in %s at %0d ns", phase_name, $time);
      end
    end
  endtask

  initial begin
    // power-up with reset held and no clock
    sample(30);

    // clock running, sel and cmp still unknown
    phase_name = "reset with clock";
    clk      = 1'b0;
    clock_on = 1'b1;
    sample(50);

    // calibration with known inputs, sel toggling
    phase_name    = "calibration";
    sel           = 1'b0;
    comparator_on = 1'b1;
    #1 rst_n = 1'b1;
    repeat (8) begin
      sample(90);
      sel = !sel;
    end

    // reset after cal_done, with X on sel and cmp while it is held
    phase_name    = "reset after cal_done";
    rst_n         = 1'b0;
    comparator_on = 1'b0;
    sel           = 1'bx;
    cmp           = 1'bx;
    sample(40);
    sel           = 1'b1;
    comparator_on = 1'b1;
    rst_n         = 1'b1;
    sample(300);

    // reset in the search
    phase_name    = "reset in the search";
    rst_n         = 1'b0;
    comparator_on = 1'b0;
    sel           = 1'bx;
    cmp           = 1'bx;
    sample(40);
    sel           = 1'b0;
    comparator_on = 1'b1;
    rst_n         = 1'b1;
    sample(700);

    $display("reset test samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
