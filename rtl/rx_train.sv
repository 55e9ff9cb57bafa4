// ============================================================================
// rx_train.sv : training sequencer with time-outs
// ============================================================================

`timescale 1ps / 1fs

module rx_train (
  input  logic        clk_word_i,
  input  logic        rst_ni,
  input  logic [15:0] t_start_i,
  input  logic [15:0] to_binary_i,
  input  logic [15:0] to_linear_i,
  input  logic [15:0] to_hold_i,
  input  logic [15:0] to_prbs_i,
  input  logic        retrain_i,
  input  logic        manual_enable_i,
  input  logic        binary_done_i,
  input  logic        linear_done_i,
  input  logic        hold_settled_i,
  input  logic        agc_failure_i,
  input  logic        prbs_lock_i,
  output logic [3:0]  state_o,
  output logic        enter_o,
  output logic        binary_o,
  output logic        linear_o,
  output logic        hold_o,
  output logic        tracking_o,
  output logic        manual_o,
  output logic        agc_done_o,
  output logic        agc_fail_o,
  output logic        prbs_enable_o,
  output logic [15:0] failures_o
);

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------

  typedef enum logic [3:0] {
    StStart  = 4'd0,
    StBinary = 4'd1,
    StLinear = 4'd2,
    StHold   = 4'd3,
    StPrbs   = 4'd4,
    StLive   = 4'd5,
    StFailed = 4'd6,
    StManual = 4'd7
  } state_e;

  state_e      state_d, state_q;
  logic        enter_q;
  logic [23:0] timer_q;
  logic        agc_done_q, agc_fail_q;
  logic [15:0] failures_q;

  // --------------------------------------------------------------------------
  // Phase timer
  // --------------------------------------------------------------------------
  // Counts words since the state was entered. Every time field is in units
  // of 256 words, so it is compared against the field shifted by eight.

  logic start_elapsed;
  logic timed_out;
  logic training;
  logic done_next;

  assign training  = (state_q == StBinary) || (state_q == StLinear) || (state_q == StHold) ||
                     (state_q == StPrbs) || (state_q == StLive);
  assign done_next = (state_d == StHold) || (state_d == StPrbs) || (state_d == StLive);

  assign start_elapsed = timer_q >= {t_start_i, 8'h00};

  always_comb begin
    case (state_q)
      StBinary: timed_out = timer_q >= {to_binary_i, 8'h00};
      StLinear: timed_out = timer_q >= {to_linear_i, 8'h00};
      StHold:   timed_out = timer_q >= {to_hold_i, 8'h00};
      StPrbs:   timed_out = timer_q >= {to_prbs_i, 8'h00};
      default:  timed_out = 1'b0;
    endcase
  end

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------

  always_comb begin
    state_d = state_q;

    case (state_q)
      StStart:  if (start_elapsed) state_d = StBinary;
      StBinary: if (binary_done_i) state_d = StLinear;
      StLinear: if (linear_done_i) state_d = StHold;
      StHold:   if (hold_settled_i) state_d = StPrbs;
      StPrbs:   if (prbs_lock_i || timed_out) state_d = StLive;
      StLive:   ;
      StFailed: if (start_elapsed) state_d = StBinary;
      StManual: if (!manual_enable_i) state_d = StStart;
      default:  state_d = StStart;
    endcase

    // Failure and time-out
    // Live data need not be PRBS, so a PRBS lock that times out leaves the
    // held code in place and only prbs_lock stays low.
    if (training) begin
      if (agc_failure_i || (timed_out && state_q != StPrbs)) begin
        state_d = StFailed;
      end
    end

    // Requests
    if (retrain_i && state_q != StManual) begin
      state_d = StStart;
    end
    if (manual_enable_i) begin
      state_d = StManual;
    end
  end

  // --------------------------------------------------------------------------
  // State, timer and flags
  // --------------------------------------------------------------------------
  // agc_fail stays set through the retries and clears once a retry has
  // held its code for 2M windows. A retry at code 15 can reach hold before
  // its fourth failing window, so hold alone is no success.

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= StStart;
      enter_q    <= 1'b1;
      timer_q    <= '0;
      agc_done_q <= 1'b0;
      agc_fail_q <= 1'b0;
      failures_q <= '0;
    end else begin
      state_q <= state_d;
      enter_q <= (state_d != state_q);

      if (state_d != state_q) begin
        timer_q <= '0;
      end else if (timer_q != 24'hff_ffff) begin
        timer_q <= timer_q + 24'd1;
      end

      agc_done_q <= done_next;

      if (state_d == StFailed && state_q != StFailed) begin
        agc_fail_q <= 1'b1;
        if (failures_q != 16'hffff) begin
          failures_q <= failures_q + 16'd1;
        end
      end else if (state_d == StPrbs) begin
        agc_fail_q <= 1'b0;
      end
    end
  end

  assign state_o       = state_q;
  assign enter_o       = enter_q;
  assign binary_o      = (state_q == StBinary);
  assign linear_o      = (state_q == StLinear);
  assign hold_o        = (state_q == StHold);
  assign tracking_o    = (state_q == StPrbs) || (state_q == StLive);
  assign manual_o      = (state_q == StManual);
  assign agc_done_o    = agc_done_q;
  assign agc_fail_o    = agc_fail_q;
  assign prbs_enable_o = (state_q == StPrbs) || (state_q == StLive) || (state_q == StManual);
  assign failures_o    = failures_q;

endmodule
