// ============================================================================
// rx_slice_model.sv : one ADC slice of seven latched comparators
// ============================================================================

`timescale 1fs / 1fs

module rx_slice_model #(
  parameter int SLICE = 0
) (
  input  logic       step_clk_i,
  input  longint     step_i,
  input  int         cycle_i,
  input  int         phase_steps_i,
  input  real        adc_v_i,
  output logic [6:0] latch_o
);

  import rx_model_params_pkg::*;

  localparam longint PERIOD = longint'(STEPS_PER_CLK);

  // sampling instant and output change, in steps after the 50 % point
  longint sample_steps;
  real    sample_fraction;
  longint output_steps;
  int     sample_cycle;
  int     output_cycle;
  bit     started = 1'b0;
  longint last_step = -1;

  // Decisions wait in a ring of four until their output time, because the
  // output delay can be longer than one clock period.
  logic [6:0] ring_bits  [0:3];
  longint     ring_index [0:3];

  real previous_v;

  initial latch_o = 7'd0;

  always @(step_clk_i) if (step_i != last_step) begin : slice
    longint     since_phase, decision;
    int         local_step;
    real        sample_v;
    logic [6:0] bits;
    last_step = step_i;

    if (!started) begin
      sample_steps    = longint'($floor(slice_t_sample_s / STEP_S));
      sample_fraction = slice_t_sample_s / STEP_S - real'(sample_steps);
      output_steps    = longint'($ceil(slice_t_output_s / STEP_S - 1.0e-6));
      sample_cycle    = int'((sample_steps + 2) % PERIOD);
      output_cycle    = int'(output_steps % PERIOD);
      for (int i = 0; i < 4; i++) ring_index[i] = -1;
      if (output_steps < sample_steps + 2 || output_steps - sample_steps - 2 >= 3 * PERIOD)
        $fatal(1, "slice %0d: output %0d steps and sample %0d steps after the phase do not fit",
               SLICE, output_steps, sample_steps);
      started = 1'b1;
    end

    // position within the period of the slice's phase
    local_step  = (cycle_i - phase_steps_i - STEPS_PER_UI * SLICE + 2 * STEPS_PER_CLK)
                  % STEPS_PER_CLK;
    since_phase = step_i - longint'(phase_steps_i) - longint'(STEPS_PER_UI * SLICE);

    // At this edge the input still shows the step that just ended, so the
    // decision for an instant between steps m and m+1 is taken at step m+2.
    if (local_step == sample_cycle && since_phase >= sample_steps + 2) begin
      decision = (since_phase - sample_steps - 2) / PERIOD;
      sample_v = previous_v + (adc_v_i - previous_v) * sample_fraction;
      for (int j = 0; j < LATCHES; j++)
        bits[j] = sample_v > slice_threshold_v[j] + slice_offset_v[SLICE * LATCHES + j];
      ring_bits[decision[1:0]]  = bits;
      ring_index[decision[1:0]] = decision;
    end

    // outputs change at their delay after the phase and hold until the next decision
    if (local_step == output_cycle && since_phase >= output_steps) begin
      decision = (since_phase - output_steps) / PERIOD;
      if (ring_index[decision[1:0]] == decision) latch_o <= ring_bits[decision[1:0]];
    end

    previous_v = adc_v_i;
  end

endmodule
