// ---------------------------------------------------------------------------
// sar_cal.sv   start-up base-drive calibration by successive approximation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Edge n is the n-th rising clk edge after rst_n is released. The reset
// synchroniser releases the sequencer after edge 2, the settle cycles end at
// edge 6, step k (k = 1 to 7) runs from edge 7k - 1 to edge 7k + 6, the verify
// is taken at edge 55, code and dac_code carry the held code from edge 55 on,
// and cal_done is high from edge 59 on.

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sel,
  input  logic       cmp,
  output logic [5:0] rep_code,
  output logic       rep_en,
  output logic       cmp_en,
  output logic       en_a,
  output logic       en_b,
  output logic [5:0] dac_code,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       cal_top);

  localparam logic [5:0] SETTLE_CODE = 6'd32;
  localparam logic [5:0] FAIL_CODE   = 6'd63;
  localparam int         SETTLE_LAST = 3;    // four settle cycles
  localparam int         STEP_LAST   = 6;    // seven cycles a step
  localparam int         VERIFY_STEP = 6;    // seventh step
  localparam int         ARM_LAST    = 3;    // four cycles from arming to cal_done

  // The verify takes the last failing code plus GUARD, which is never the
  // marginal code. A pass is sure above 0.215 mV + 3 x 46.9 uV, 2.4 steps of
  // 0.15 mV, and F lies up to one step below the threshold, so 1 + 3.
  localparam int         GUARD       = 4;

  typedef enum logic [1:0] {SETTLE, SEARCH, ARMED, DONE} state_t;

  logic [1:0] reset_sync;
  logic       run_n;
  logic       live;
  logic       cmp_meta;
  logic       cmp_pass;

  state_t     state;
  logic [2:0] cycle;
  logic [2:0] step;
  logic [5:0] trial;
  logic [5:0] failing;
  logic [5:0] failing_next;
  logic [6:0] guarded;
  logic       top_next;
  logic       top;
  logic       replica_on;
  logic       compare_on;
  logic       armed;
  logic [5:0] code_held;
  logic       done_held;
  logic       fail_held;
  logic       top_held;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) {cmp_pass, cmp_meta} <= 2'b00;
    else        {cmp_pass, cmp_meta} <= {cmp_meta, cmp};

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // The sequencer's reset state is the first settle cycle, so the replica is
  // powered at code 32 from edge 2, the edge that releases run_n.
  assign failing_next = cmp_pass ? failing : trial;

  // Code 63 is held with no verify where no code passed (F = 63) or where the
  // guarded code would pass code 63.
  assign guarded  = {1'b0, failing_next} + 7'(GUARD);
  assign top_next = guarded > 7'(FAIL_CODE);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state      <= SETTLE;
      cycle      <= '0;
      step       <= '0;
      trial      <= SETTLE_CODE;
      failing    <= '0;
      replica_on <= 1'b1;
      compare_on <= 1'b0;
      armed      <= 1'b0;
      top        <= 1'b0;
      code_held  <= '0;
      done_held  <= 1'b0;
      fail_held  <= 1'b0;
      top_held   <= 1'b0;
    end else begin
      cycle <= cycle + 3'd1;

      case (state)
        SETTLE:
          if (cycle == SETTLE_LAST) begin
            state <= SEARCH;
            cycle <= '0;
            trial <= SETTLE_CODE;
          end

        SEARCH: begin
          if (cycle == 0)
            compare_on <= 1'b1;

          if (cycle == STEP_LAST) begin
            cycle      <= '0;
            step       <= step + 3'd1;
            compare_on <= 1'b0;

            if (step == VERIFY_STEP) begin
              // verify taken: arm the selected main DAC into the dump
              state      <= ARMED;
              replica_on <= 1'b0;
              trial      <= '0;
              armed      <= 1'b1;
              if (top) begin
                code_held <= FAIL_CODE;
                top_held  <= 1'b1;
              end else if (cmp_pass) begin
                code_held <= trial;
              end else begin
                code_held <= FAIL_CODE;
                fail_held <= 1'b1;
              end
            end else begin
              failing <= failing_next;
              if (step == VERIFY_STEP - 1) begin
                // Without a verify the seventh step applies code 63, and its
                // answer is not used.
                top   <= top_next;
                trial <= top_next ? FAIL_CODE : guarded[5:0];
              end else begin
                trial <= failing_next + (6'd16 >> step);
              end
            end
          end
        end

        ARMED:
          if (cycle == ARM_LAST) begin
            state     <= DONE;
            done_held <= 1'b1;
          end

        DONE:
          cycle <= cycle;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Every output is gated by rst_n and run_n. A reset held from power-up gives
  // the flops no reset edge in simulation, and the sequencer's reset state
  // powers the replica, which must stay off until run_n is released.
  assign live = rst_n & run_n;

  assign rep_code = trial     & {6{live}};
  assign rep_en   = replica_on & live;
  assign cmp_en   = compare_on & live;
  assign code     = code_held & {6{live}};
  assign dac_code = code_held & {6{live}};
  assign cal_done = done_held & live;
  assign cal_fail = fail_held & live;
  assign cal_top  = top_held  & done_held & live;

  // enables follow sel through gates once armed
  assign en_a = armed & live &  sel;
  assign en_b = armed & live & ~sel;

endmodule
