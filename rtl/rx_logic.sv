// ============================================================================
// rx_logic.sv : receive logic top, word clock and block wiring
// ============================================================================

`timescale 1ps / 1fs

module rx_logic (
  input  logic        clk_2g_i,
  input  logic        rst_ni,
  input  logic [27:0] slice_therm_i,
  output logic        clk_word_o,
  output logic [14:0] vga_therm_o,
  output logic [31:0] word_o,
  output logic        word_valid_o,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,
  output logic        agc_done_o,
  output logic        agc_fail_o,
  output logic        prbs_lock_o
);

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------
  // The clk_2g flops take a copy of rst_ni released on a rising edge of
  // clk_2g, so the falling-edge capture flops see the release half a cycle
  // from their own edge, whichever clk_2g edge rst_ni was released on.
  // The clk_word flops take rst_ni itself: their clock is stopped until two
  // clk_2g cycles after rst_2g_n rises, so the release can never meet a
  // clk_word edge, and the falling edge of rst_ni reaches them in every
  // simulator.

  logic [1:0] reset_sync_q;
  logic       rst_2g_n;

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reset_sync_q <= 2'b00;
    end else begin
      reset_sync_q <= {reset_sync_q[0], 1'b1};
    end
  end

  assign rst_2g_n = reset_sync_q[1];

  // --------------------------------------------------------------------------
  // Word clock
  // --------------------------------------------------------------------------
  // clk_word_o is bit 1 of a free-running count of clk_2g, so it rises on the
  // clk_2g edge that takes the count from 1 to 2. It is treated as a
  // synchronous generated clock of clk_2g. Reset holds it low, and its first
  // rising edge comes two clk_2g cycles after rst_2g_n rises.

  logic [1:0] beat_phase_q;

  always_ff @(posedge clk_2g_i or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      beat_phase_q <= 2'd0;
    end else begin
      beat_phase_q <= beat_phase_q + 2'd1;
    end
  end

  assign clk_word_o = beat_phase_q[1];

  // --------------------------------------------------------------------------
  // Capture and word assembly (clk_2g)
  // --------------------------------------------------------------------------

  logic [31:0] word_2g;
  logic [4:0]  full_count_2g;
  logic        word_valid_2g;

  rx_capture u_capture (
    .clk_2g_i        (clk_2g_i),
    .rst_ni          (rst_2g_n),
    .beat_phase_i    (beat_phase_q),
    .slice_therm_i   (slice_therm_i),
    .word_o          (word_2g),
    .full_count_o    (full_count_2g),
    .word_valid_o    (word_valid_2g)
  );

  // --------------------------------------------------------------------------
  // Word register (clk_word)
  // --------------------------------------------------------------------------
  // Crossing from clk_2g: word_2g, full_count_2g and word_valid_2g change
  // only on the clk_2g edge that lowers clk_word, two clk_2g cycles away from
  // either rising edge of clk_word, so this register has 1 ns of setup and
  // 1 ns of hold whatever the skew between the two clocks.

  logic [31:0] word_q;
  logic [4:0]  full_count_q;
  logic        word_valid_q;

  always_ff @(posedge clk_word_o or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q       <= '0;
      full_count_q <= '0;
      word_valid_q <= 1'b0;
    end else begin
      word_q       <= word_2g;
      full_count_q <= full_count_2g;
      word_valid_q <= word_valid_2g;
    end
  end

  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic        retrain_request;
  logic        probe_request;
  logic        manual_enable;
  logic        prbs_clear;
  logic [3:0]  manual_code;
  logic [15:0] t_start;
  logic [15:0] t_settle;
  logic [15:0] window_words;
  logic [15:0] th_low;
  logic [15:0] th_high;
  logic [15:0] th_low_hold;
  logic [15:0] th_fail;
  logic [15:0] hold_m;
  logic [15:0] to_binary;
  logic [15:0] to_linear;
  logic [15:0] to_hold;
  logic [15:0] to_prbs;

  logic [3:0]  code;
  logic [3:0]  train_state;
  logic        train_enter;
  logic        in_binary;
  logic        in_linear;
  logic        in_hold;
  logic        in_tracking;
  logic        in_manual;
  logic        agc_done;
  logic        agc_fail;
  logic        prbs_lock;
  logic        probe_active;
  logic        probe_wanted;
  logic [1:0]  last_step;
  logic [15:0] binary_steps;
  logic [15:0] linear_steps;
  logic [15:0] hold_changes;
  logic [15:0] last_count;
  logic [15:0] prbs_errors;
  logic [15:0] failures;
  logic [3:0]  hold_code_min;
  logic [3:0]  hold_code_max;
  logic [15:0] prbs_words;

  rx_regs u_regs (
    .clk_word_i      (clk_word_o),
    .rst_ni          (rst_ni),
    .reg_addr_i      (reg_addr_i),
    .reg_wdata_i     (reg_wdata_i),
    .reg_we_i        (reg_we_i),
    .reg_rdata_o     (reg_rdata_o),
    .retrain_o       (retrain_request),
    .probe_o         (probe_request),
    .manual_enable_o (manual_enable),
    .prbs_clear_o    (prbs_clear),
    .manual_code_o   (manual_code),
    .t_start_o       (t_start),
    .t_settle_o      (t_settle),
    .window_o        (window_words),
    .th_low_o        (th_low),
    .th_high_o       (th_high),
    .th_low_hold_o   (th_low_hold),
    .th_fail_o       (th_fail),
    .hold_m_o        (hold_m),
    .to_binary_o     (to_binary),
    .to_linear_o     (to_linear),
    .to_hold_o       (to_hold),
    .to_prbs_o       (to_prbs),
    .code_i          (code),
    .train_state_i   (train_state),
    .agc_done_i      (agc_done),
    .agc_fail_i      (agc_fail),
    .prbs_lock_i     (prbs_lock),
    .probe_active_i  (probe_active),
    .probe_wanted_i  (probe_wanted),
    .last_step_i     (last_step),
    .binary_steps_i  (binary_steps),
    .linear_steps_i  (linear_steps),
    .hold_changes_i  (hold_changes),
    .last_count_i    (last_count),
    .prbs_errors_i   (prbs_errors),
    .failures_i      (failures),
    .hold_code_min_i (hold_code_min),
    .hold_code_max_i (hold_code_max),
    .prbs_words_i    (prbs_words)
  );

  // --------------------------------------------------------------------------
  // Training and AGC
  // --------------------------------------------------------------------------

  logic binary_done;
  logic linear_done;
  logic hold_settled;
  logic agc_failure;
  logic prbs_enable;

  rx_train u_train (
    .clk_word_i      (clk_word_o),
    .rst_ni          (rst_ni),
    .t_start_i       (t_start),
    .to_binary_i     (to_binary),
    .to_linear_i     (to_linear),
    .to_hold_i       (to_hold),
    .to_prbs_i       (to_prbs),
    .retrain_i       (retrain_request),
    .manual_enable_i (manual_enable),
    .binary_done_i   (binary_done),
    .linear_done_i   (linear_done),
    .hold_settled_i  (hold_settled),
    .agc_failure_i   (agc_failure),
    .prbs_lock_i     (prbs_lock),
    .state_o         (train_state),
    .enter_o         (train_enter),
    .binary_o        (in_binary),
    .linear_o        (in_linear),
    .hold_o          (in_hold),
    .tracking_o      (in_tracking),
    .manual_o        (in_manual),
    .agc_done_o      (agc_done),
    .agc_fail_o      (agc_fail),
    .prbs_enable_o   (prbs_enable),
    .failures_o      (failures)
  );

  rx_agc u_agc (
    .clk_word_i      (clk_word_o),
    .rst_ni          (rst_ni),
    .word_valid_i    (word_valid_q),
    .full_count_i    (full_count_q),
    .enter_i         (train_enter),
    .binary_i        (in_binary),
    .linear_i        (in_linear),
    .hold_i          (in_hold),
    .tracking_i      (in_tracking),
    .manual_i        (in_manual),
    .probe_request_i (probe_request),
    .manual_code_i   (manual_code),
    .t_settle_i      (t_settle),
    .window_i        (window_words),
    .th_low_i        (th_low),
    .th_high_i       (th_high),
    .th_low_hold_i   (th_low_hold),
    .th_fail_i       (th_fail),
    .hold_m_i        (hold_m),
    .code_o          (code),
    .binary_done_o   (binary_done),
    .linear_done_o   (linear_done),
    .hold_settled_o  (hold_settled),
    .failure_o       (agc_failure),
    .probe_active_o  (probe_active),
    .probe_wanted_o  (probe_wanted),
    .last_step_o     (last_step),
    .binary_steps_o  (binary_steps),
    .linear_steps_o  (linear_steps),
    .hold_changes_o  (hold_changes),
    .last_count_o    (last_count),
    .hold_code_min_o (hold_code_min),
    .hold_code_max_o (hold_code_max)
  );

  // --------------------------------------------------------------------------
  // PRBS7 checker
  // --------------------------------------------------------------------------

  rx_prbs_chk u_prbs_chk (
    .clk_word_i      (clk_word_o),
    .rst_ni          (rst_ni),
    .enable_i        (prbs_enable),
    .clear_i         (prbs_clear),
    .word_valid_i    (word_valid_q),
    .word_i          (word_q),
    .lock_o          (prbs_lock),
    .errors_o        (prbs_errors),
    .words_o         (prbs_words)
  );

  // --------------------------------------------------------------------------
  // VGA thermometer and status outputs
  // --------------------------------------------------------------------------

  logic [14:0] vga_therm_q;

  always_ff @(posedge clk_word_o or negedge rst_ni) begin
    if (!rst_ni) begin
      vga_therm_q <= 15'h00ff;
    end else begin
      for (int i = 0; i < 15; i++) begin
        vga_therm_q[i] <= (code > 4'(i));
      end
    end
  end

  assign vga_therm_o = vga_therm_q;
  assign agc_done_o  = agc_done;
  assign agc_fail_o  = agc_fail;
  assign prbs_lock_o = prbs_lock;

endmodule
