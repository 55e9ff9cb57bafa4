// ============================================================================
// rx_vga_model.sv : per-code VGA, large-signal curve and offset loop
// ============================================================================

`timescale 1fs / 1fs

module rx_vga_model (
  input  logic        step_clk_i,
  input  longint      step_i,
  input  real         ctle_v_i,
  input  logic [14:0] vga_therm_i,
  output real         adc_v_o
);

  import rx_model_params_pkg::*;

  // Each code's taps sit in a zero-padded row of a power-of-two table, so
  // the loop can take four taps at a time without reaching the next code.
  localparam int ROW = 2 * MAX_VGA_TAPS;

  real tap     [0:CODES*ROW-1];
  real history [0:2*ROW-1];
  int  newest = 0;
  real tail_v = 0.0;
  int  code;
  real linear_v;
  real curve_v;

  // offset loop seen as a high-pass
  real    dc_gain [0:CODES-1];
  real    pole;
  real    open_loop_v, open_loop_previous_v;
  real    offset_v = 0.0;
  bit     started  = 1'b0;
  longint last_step = -1;

  function automatic int ones(input logic [14:0] therm);
    int count;
    count = 0;
    for (int i = 0; i < 15; i++) count += int'(therm[i] === 1'b1);
    return count;
  endfunction

  always @(step_clk_i) if (step_i != last_step) begin : step
    real sum0, sum1, sum2, sum3;
    last_step = step_i;

    if (!started) begin
      for (int c = 0; c < CODES; c++) begin
        for (int k = 0; k < vga_taps; k++) tap[c * ROW + k] = vga_tap[c * vga_taps + k];
        dc_gain[c] = vga_dc_gain(c);
      end
      pole                 = $exp(-STEP_S / vga_hp_tau_s);
      open_loop_previous_v = dc_gain[code] * vga_offset_in_v;
      started              = 1'b1;
    end

    // the linear output of the step that just ended must lie in the table
    if (linear_v < vga_curve_in[code * vga_curve_points]
        || linear_v > vga_curve_in[code * vga_curve_points + vga_curve_points - 1])
      $fatal(1, "vga: linear output %g V at code %0d outside the large-signal table %g to %g V",
             linear_v, code, vga_curve_in[code * vga_curve_points],
             vga_curve_in[code * vga_curve_points + vga_curve_points - 1]);

    // Every code presents gain(code) times the input-referred offset, and the
    // loop removes each change of it with the time constant vga_hp_tau_s.
    open_loop_v          = dc_gain[code] * vga_offset_in_v;
    offset_v            <= pole * (offset_v + open_loop_v - open_loop_previous_v);
    open_loop_previous_v = open_loop_v;

    // linear part of the code's FIR
    newest = (newest == 0) ? vga_taps - 1 : newest - 1;
    history[newest]            = ctle_v_i;
    history[newest + vga_taps] = ctle_v_i;
    sum0 = 0.0;
    sum1 = 0.0;
    sum2 = 0.0;
    sum3 = 0.0;
    for (int unsigned k = 1; k < vga_taps; k += 4) begin
      sum0 += tap[code * ROW + k]     * history[newest + k - 1];
      sum1 += tap[code * ROW + k + 1] * history[newest + k];
      sum2 += tap[code * ROW + k + 2] * history[newest + k + 1];
      sum3 += tap[code * ROW + k + 3] * history[newest + k + 2];
    end
    tail_v <= (sum0 + sum1) + (sum2 + sum3);
  end

  always_comb code = ones(vga_therm_i);

  // y = curve(code, x) + offset through the loop + residual offset
  always @* begin
    linear_v = tap[code * ROW] * ctle_v_i + tail_v;
    curve_v  = loaded ? interpolate_vga(code, linear_v) : 0.0;
    adc_v_o  = curve_v + offset_v + fe_offset_residual_v;
  end

endmodule
