// ============================================================================
// rx_channel_model.sv : source to pad impulse response
// ============================================================================

`timescale 1fs / 1fs

module rx_channel_model (
  input  logic step_clk_i,
  input  longint step_i,
  input  real  source_v_i,
  input  real  noise_v_i,
  output real  pad_v_o
);

  import rx_model_params_pkg::*;

  // The taps are copied into a zero-padded table of a power-of-two size, so
  // the loop can take four taps at a time without bound checks. Every input
  // sample is written twice, so the newest samples always lie in one run of
  // the buffer and no sample is ever shifted.
  localparam int TABLE = 2 * MAX_CHAN_TAPS;

  real tap     [0:TABLE-1];
  real history [0:2*TABLE-1];
  real tap0    = 0.0;
  int  newest  = 0;
  real tail_v  = 0.0;
  bit  started = 1'b0;
  longint last_step = -1;

  // pad(n) = sum h(k) source(n-k) + noise(n)
  always @(step_clk_i) if (step_i != last_step) begin : fir
    real sum0, sum1, sum2, sum3;
    last_step = step_i;

    if (!started) begin
      for (int k = 0; k < chan_taps; k++) tap[k] = chan_tap[k];
      tap0    = chan_tap[0];
      started = 1'b1;
    end

    newest = (newest == 0) ? chan_taps - 1 : newest - 1;
    history[newest]             = source_v_i;
    history[newest + chan_taps] = source_v_i;

    // four partial sums, so that the additions overlap
    sum0 = 0.0;
    sum1 = 0.0;
    sum2 = 0.0;
    sum3 = 0.0;
    for (int unsigned k = 1; k < chan_taps; k += 4) begin
      sum0 += tap[k]     * history[newest + k - 1];
      sum1 += tap[k + 1] * history[newest + k];
      sum2 += tap[k + 2] * history[newest + k + 1];
      sum3 += tap[k + 3] * history[newest + k + 2];
    end
    tail_v <= (sum0 + sum1) + (sum2 + sum3);
  end

  always @* pad_v_o = tap0 * source_v_i + tail_v + noise_v_i;

endmodule
