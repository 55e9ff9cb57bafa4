// ============================================================================
// rx_ctle_model.sv : linear CTLE and its large-signal curve
// ============================================================================

`timescale 1fs / 1fs

module rx_ctle_model (
  input  logic step_clk_i,
  input  longint step_i,
  input  real  pad_v_i,
  output real  ctle_v_o
);

  import rx_model_params_pkg::*;

  // zero-padded taps and a doubled history, as in the channel
  localparam int TABLE = 2 * MAX_CTLE_TAPS;

  real tap     [0:TABLE-1];
  real history [0:2*TABLE-1];
  real tap0    = 0.0;
  int  newest  = 0;
  real tail_v  = 0.0;
  real linear_v;
  bit  started = 1'b0;
  longint last_step = -1;

  // linear part: x(n) = sum h(k) pad(n-k)
  always @(step_clk_i) if (step_i != last_step) begin : fir
    real sum0, sum1, sum2, sum3;
    last_step = step_i;

    if (!started) begin
      for (int k = 0; k < ctle_taps; k++) tap[k] = ctle_tap[k];
      tap0    = ctle_tap[0];
      started = 1'b1;
    end

    // the linear output of the step that just ended must lie in the table
    if (linear_v < ctle_curve_in[0] || linear_v > ctle_curve_in[ctle_curve_points - 1])
      $fatal(1, "ctle: linear output %g V outside the large-signal table %g to %g V",
             linear_v, ctle_curve_in[0], ctle_curve_in[ctle_curve_points - 1]);

    newest = (newest == 0) ? ctle_taps - 1 : newest - 1;
    history[newest]             = pad_v_i;
    history[newest + ctle_taps] = pad_v_i;
    sum0 = 0.0;
    sum1 = 0.0;
    sum2 = 0.0;
    sum3 = 0.0;
    for (int unsigned k = 1; k < ctle_taps; k += 4) begin
      sum0 += tap[k]     * history[newest + k - 1];
      sum1 += tap[k + 1] * history[newest + k];
      sum2 += tap[k + 2] * history[newest + k + 1];
      sum3 += tap[k + 3] * history[newest + k + 2];
    end
    tail_v <= (sum0 + sum1) + (sum2 + sum3);
  end

  // large-signal curve: y = curve(x)
  always @* begin
    linear_v = tap0 * pad_v_i + tail_v;
    ctle_v_o = loaded ? interpolate_ctle(linear_v) : 0.0;
  end

endmodule
