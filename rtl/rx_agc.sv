// ============================================================================
// rx_agc.sv : gain search and hold of the VGA code
// ============================================================================

`timescale 1ps / 1fs

module rx_agc (
  input  logic        clk_word_i,
  input  logic        rst_ni,
  input  logic        word_valid_i,
  input  logic [4:0]  full_count_i,
  input  logic        enter_i,
  input  logic        binary_i,
  input  logic        linear_i,
  input  logic        hold_i,
  input  logic        tracking_i,
  input  logic        manual_i,
  input  logic        probe_request_i,
  input  logic [3:0]  manual_code_i,
  input  logic [15:0] t_settle_i,
  input  logic [15:0] window_i,
  input  logic [15:0] th_low_i,
  input  logic [15:0] th_high_i,
  input  logic [15:0] th_low_hold_i,
  input  logic [15:0] th_fail_i,
  input  logic [15:0] hold_m_i,
  output logic [3:0]  code_o,
  output logic        binary_done_o,
  output logic        linear_done_o,
  output logic        hold_settled_o,
  output logic        failure_o,
  output logic        probe_active_o,
  output logic        probe_wanted_o,
  output logic [1:0]  last_step_o,
  output logic [15:0] binary_steps_o,
  output logic [15:0] linear_steps_o,
  output logic [15:0] hold_changes_o,
  output logic [15:0] last_count_o,
  output logic [3:0]  hold_code_min_o,
  output logic [3:0]  hold_code_max_o
);

  localparam logic [1:0] StepNone = 2'd0;
  localparam logic [1:0] StepUp   = 2'd1;
  localparam logic [1:0] StepDown = 2'd2;

  localparam logic [2:0] FailWindows = 3'd4;

  function automatic logic [15:0] increment(input logic [15:0] value);
    increment = (value == 16'hffff) ? value : value + 16'd1;
  endfunction

  function automatic logic [17:0] count_18(input logic [15:0] value);
    count_18 = {2'b00, value};
  endfunction

  // distance of a count from the centre of the window
  function automatic logic [17:0] distance(input logic [15:0] value, input logic [17:0] middle);
    distance = (count_18(value) >= middle) ? count_18(value) - middle : middle - count_18(value);
  endfunction

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  logic        settling_d, settling_q;
  logic [23:0] window_words_d, window_words_q;
  logic [15:0] window_sum_d, window_sum_q;

  logic [3:0]  code_d, code_q;
  logic [1:0]  bit_d, bit_q;
  logic [1:0]  binary_step_d, binary_step_q;
  logic [1:0]  linear_step_d, linear_step_q;
  logic [15:0] linear_count_d, linear_count_q;
  logic [1:0]  last_step_d, last_step_q;
  logic [15:0] below_run_d, below_run_q;
  logic [15:0] above_run_d, above_run_q;
  logic [15:0] quiet_d, quiet_q;
  logic [2:0]  fail_run_d, fail_run_q;
  logic        probe_d, probe_q;
  logic [1:0]  probe_step_d, probe_step_q;
  logic [3:0]  probe_home_d, probe_home_q;
  logic        probe_pending_d, probe_pending_q;
  logic        wanted_d, wanted_q;
  logic [1:0]  wanted_step_d, wanted_step_q;

  logic [15:0] binary_steps_d, binary_steps_q;
  logic [15:0] linear_steps_d, linear_steps_q;
  logic [15:0] hold_changes_d, hold_changes_q;
  logic [15:0] last_count_d, last_count_q;
  logic [3:0]  hold_min_d, hold_min_q;
  logic [3:0]  hold_max_d, hold_max_q;

  // --------------------------------------------------------------------------
  // Window count
  // --------------------------------------------------------------------------

  logic        window_done;
  logic [16:0] count_sum;
  logic [15:0] count;
  logic [15:0] hold_m;
  logic [16:0] settle_m;
  logic [17:0] centre;

  assign window_done = !settling_q && word_valid_i &&
                       (window_words_q + 24'd1 >= {8'd0, window_i});
  assign count_sum   = {1'b0, window_sum_q} + {12'd0, full_count_i};
  assign count       = count_sum[16] ? 16'hffff : count_sum[15:0];
  assign hold_m      = (hold_m_i == 16'd0) ? 16'd1 : hold_m_i;
  assign settle_m    = {hold_m, 1'b0};
  assign centre      = {window_i, 2'b00};

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------

  logic restart;
  logic failing;
  logic below, above;
  logic move_up, move_down;
  logic reverse;
  logic [1:0] move_step;
  logic [15:0] quiet_next;
  logic [1:0]  toward;
  logic [17:0] distance_here, distance_last;
  logic        keep_here;

  always_comb begin
    settling_d      = settling_q;
    window_words_d  = window_words_q;
    window_sum_d    = window_sum_q;
    code_d          = code_q;
    bit_d           = bit_q;
    binary_step_d   = binary_step_q;
    linear_step_d   = linear_step_q;
    linear_count_d  = linear_count_q;
    last_step_d     = last_step_q;
    below_run_d     = below_run_q;
    above_run_d     = above_run_q;
    quiet_d         = quiet_q;
    fail_run_d      = fail_run_q;
    probe_d         = probe_q;
    probe_step_d    = probe_step_q;
    probe_home_d    = probe_home_q;
    probe_pending_d = probe_pending_q || probe_request_i;
    wanted_d        = wanted_q;
    wanted_step_d   = wanted_step_q;
    binary_steps_d  = binary_steps_q;
    linear_steps_d  = linear_steps_q;
    hold_changes_d  = hold_changes_q;
    last_count_d    = last_count_q;
    hold_min_d      = hold_min_q;
    hold_max_d      = hold_max_q;

    binary_done_o   = 1'b0;
    linear_done_o   = 1'b0;
    hold_settled_o  = 1'b0;
    failure_o       = 1'b0;

    restart    = 1'b0;
    failing    = 1'b0;
    below      = 1'b0;
    above      = 1'b0;
    move_up    = 1'b0;
    move_down  = 1'b0;
    reverse    = 1'b0;
    move_step  = StepNone;
    quiet_next = quiet_q;
    toward        = StepNone;
    distance_here = '0;
    distance_last = '0;
    keep_here     = 1'b0;

    if (window_done) begin
      last_count_d = count;
    end

    // Phase entry
    // A probe cut short returns to the code it left and counts as a change.
    if (enter_i) begin
      if (probe_q) begin
        code_d         = probe_home_q;
        hold_changes_d = increment(hold_changes_q);
        restart        = 1'b1;
      end
      probe_d         = 1'b0;
      probe_pending_d = 1'b0;
      wanted_d        = 1'b0;
      if (binary_i) begin
        code_d         = 4'd8;
        bit_d          = 2'd3;
        fail_run_d     = '0;
        binary_steps_d = '0;
        linear_steps_d = '0;
        restart        = 1'b1;
      end
      if (linear_i) begin
        linear_step_d  = StepNone;
        linear_count_d = '0;
      end
      if (hold_i) begin
        below_run_d    = '0;
        above_run_d    = '0;
        quiet_d        = '0;
        hold_changes_d = '0;
        hold_min_d     = code_q;
        hold_max_d     = code_q;
      end

    // Manual code
    end else if (manual_i) begin
      code_d = manual_code_i;
      if (manual_code_i != code_q) begin
        restart = 1'b1;
      end

    // Probe of a neighbouring code
    end else if (window_done && probe_q) begin
      probe_d         = 1'b0;
      probe_pending_d = probe_request_i;
      below_run_d     = '0;
      above_run_d     = '0;
      wanted_d        = 1'b0;
      if ((probe_step_q == StepDown && count >= th_low_i) ||
          (probe_step_q == StepUp && count <= th_high_i)) begin
        last_step_d    = probe_step_q;
        hold_changes_d = increment(hold_changes_q);
        quiet_d        = '0;
        if (code_q < hold_min_q) hold_min_d = code_q;
        if (code_q > hold_max_q) hold_max_d = code_q;
      end else begin
        code_d  = probe_home_q;
        restart = 1'b1;
      end

    end else if (window_done && (binary_i || linear_i || hold_i || tracking_i)) begin
      // Failure windows
      failing = (code_q == 4'd15 && count < th_fail_i) ||
                (code_q == 4'd0 && count > th_high_i);
      fail_run_d = failing ? ((fail_run_q == FailWindows) ? fail_run_q : fail_run_q + 3'd1)
                           : 3'd0;
      failure_o  = (fail_run_d == FailWindows);

      // Binary search
      if (binary_i) begin
        binary_steps_d = increment(binary_steps_q);
        if (count > th_high_i) begin
          code_d[bit_q] = 1'b0;
        end
        if (bit_q != 2'd0) begin
          code_d[bit_q - 2'd1] = 1'b1;
          bit_d = bit_q - 2'd1;
        end else begin
          binary_done_o = 1'b1;
          binary_step_d = (count > th_high_i) ? StepDown : StepUp;
        end
        restart = (code_d != code_q);
      end

      // Linear steps toward the centre, ending on the better of the pair
      // The pair that brackets the centre is known once a step would undo
      // the previous one. Below the threshold the outer eye's far edge
      // closes three times as fast as its near edge does above it, so the
      // lower code is held only when its count lies within a third of the
      // upper code's distance from the centre. A tie keeps the upper code.
      if (linear_i) begin
        toward        = (count_18(count) < centre) ? StepUp :
                        ((count_18(count) > centre) ? StepDown : StepNone);
        distance_here = distance(count, centre);
        distance_last = distance(linear_count_q, centre);
        keep_here     = (toward == StepUp) ? (distance_here * 3 < distance_last)
                                           : (distance_here <= distance_last * 3);
        if (toward == StepNone) begin
          linear_done_o = 1'b1;
          last_step_d   = (linear_step_q != StepNone) ? linear_step_q : binary_step_q;
        end else if (linear_step_q != StepNone && toward != linear_step_q) begin
          linear_done_o = 1'b1;
          if (keep_here) begin
            last_step_d = linear_step_q;
          end else begin
            code_d         = (toward == StepUp) ? code_q + 4'd1 : code_q - 4'd1;
            linear_steps_d = increment(linear_steps_q);
            last_step_d    = toward;
            restart        = 1'b1;
          end
        end else if (toward == StepUp && code_q == 4'd15) begin
          if (count >= th_fail_i) begin
            linear_done_o = 1'b1;
            last_step_d   = (linear_step_q != StepNone) ? linear_step_q : binary_step_q;
          end
        end else if (toward == StepDown && code_q == 4'd0) begin
          if (count <= th_high_i) begin
            linear_done_o = 1'b1;
            last_step_d   = (linear_step_q != StepNone) ? linear_step_q : binary_step_q;
          end
        end else begin
          code_d         = (toward == StepUp) ? code_q + 4'd1 : code_q - 4'd1;
          linear_steps_d = increment(linear_steps_q);
          linear_step_d  = toward;
          linear_count_d = count;
          restart        = 1'b1;
        end
        // Code 15 counting below TH_FAIL and code 0 counting above TH_HIGH
        // are left to the failure windows, so an input out of range never
        // raises agc_done on its way to failing.
      end

      // Hold, never undoing the last step without a probe
      if (hold_i || tracking_i) begin
        below       = count < th_low_hold_i;
        above       = count > th_high_i;
        below_run_d = below ? increment(below_run_q) : 16'd0;
        above_run_d = above ? increment(above_run_q) : 16'd0;
        move_up     = (below_run_d >= hold_m) && (code_q != 4'd15);
        move_down   = (above_run_d >= hold_m) && (code_q != 4'd0);
        move_step   = move_up ? StepUp : (move_down ? StepDown : StepNone);
        reverse     = (move_step == StepUp && last_step_q == StepDown) ||
                      (move_step == StepDown && last_step_q == StepUp);
        quiet_next  = increment(quiet_q);
        wanted_d    = 1'b0;
        probe_pending_d = probe_request_i;

        if (move_step != StepNone && !reverse) begin
          code_d         = (move_step == StepUp) ? code_q + 4'd1 : code_q - 4'd1;
          last_step_d    = move_step;
          hold_changes_d = increment(hold_changes_q);
          below_run_d    = '0;
          above_run_d    = '0;
          quiet_d        = '0;
          restart        = 1'b1;
          if (code_d < hold_min_q) hold_min_d = code_d;
          if (code_d > hold_max_q) hold_max_d = code_d;
        end else if (move_step != StepNone &&
                     ((hold_i && {1'b0, quiet_next} < settle_m) || probe_pending_q)) begin
          probe_d      = 1'b1;
          probe_step_d = move_step;
          probe_home_d = code_q;
          code_d       = (move_step == StepUp) ? code_q + 4'd1 : code_q - 4'd1;
          quiet_d      = quiet_next;
          restart      = 1'b1;
        end else begin
          quiet_d        = quiet_next;
          wanted_d       = (move_step != StepNone);
          wanted_step_d  = move_step;
          hold_settled_o = hold_i && ({1'b0, quiet_next} >= settle_m);
        end
      end
    end

    // Window engine
    if (restart) begin
      settling_d     = (t_settle_i != 16'd0);
      window_words_d = '0;
      window_sum_d   = '0;
    end else if (word_valid_i) begin
      if (settling_q) begin
        if (window_words_q + 24'd1 >= {t_settle_i, 8'h00}) begin
          settling_d     = 1'b0;
          window_words_d = '0;
        end else begin
          window_words_d = window_words_q + 24'd1;
        end
        window_sum_d = '0;
      end else if (window_done) begin
        window_words_d = '0;
        window_sum_d   = '0;
      end else begin
        window_words_d = window_words_q + 24'd1;
        window_sum_d   = count;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settling_q      <= 1'b1;
      window_words_q  <= '0;
      window_sum_q    <= '0;
      code_q          <= 4'd8;
      bit_q           <= 2'd3;
      binary_step_q   <= StepNone;
      linear_step_q   <= StepNone;
      linear_count_q  <= '0;
      last_step_q     <= StepNone;
      below_run_q     <= '0;
      above_run_q     <= '0;
      quiet_q         <= '0;
      fail_run_q      <= '0;
      probe_q         <= 1'b0;
      probe_step_q    <= StepNone;
      probe_home_q    <= 4'd8;
      probe_pending_q <= 1'b0;
      wanted_q        <= 1'b0;
      wanted_step_q   <= StepNone;
      binary_steps_q  <= '0;
      linear_steps_q  <= '0;
      hold_changes_q  <= '0;
      last_count_q    <= '0;
      hold_min_q      <= 4'd8;
      hold_max_q      <= 4'd8;
    end else begin
      settling_q      <= settling_d;
      window_words_q  <= window_words_d;
      window_sum_q    <= window_sum_d;
      code_q          <= code_d;
      bit_q           <= bit_d;
      binary_step_q   <= binary_step_d;
      linear_step_q   <= linear_step_d;
      linear_count_q  <= linear_count_d;
      last_step_q     <= last_step_d;
      below_run_q     <= below_run_d;
      above_run_q     <= above_run_d;
      quiet_q         <= quiet_d;
      fail_run_q      <= fail_run_d;
      probe_q         <= probe_d;
      probe_step_q    <= probe_step_d;
      probe_home_q    <= probe_home_d;
      probe_pending_q <= probe_pending_d;
      wanted_q        <= wanted_d;
      wanted_step_q   <= wanted_step_d;
      binary_steps_q  <= binary_steps_d;
      linear_steps_q  <= linear_steps_d;
      hold_changes_q  <= hold_changes_d;
      last_count_q    <= last_count_d;
      hold_min_q      <= hold_min_d;
      hold_max_q      <= hold_max_d;
    end
  end

  assign code_o          = code_q;
  assign probe_active_o  = probe_q;
  assign probe_wanted_o  = wanted_q;
  assign last_step_o     = last_step_q;
  assign binary_steps_o  = binary_steps_q;
  assign linear_steps_o  = linear_steps_q;
  assign hold_changes_o  = hold_changes_q;
  assign last_count_o    = last_count_q;
  assign hold_code_min_o = hold_min_q;
  assign hold_code_max_o = hold_max_q;

endmodule
