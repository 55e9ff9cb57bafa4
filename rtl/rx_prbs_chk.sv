// ============================================================================
// rx_prbs_chk.sv : self-seeding PAM4 PRBS7 checker and error count
// ============================================================================

`timescale 1ps / 1fs

module rx_prbs_chk (
  input  logic        clk_word_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic        word_valid_i,
  input  logic [31:0] word_i,
  output logic        lock_o,
  output logic [15:0] errors_o,
  output logic [15:0] words_o
);

  localparam logic [4:0] LockWords = 5'd16;
  localparam logic [3:0] LossWords = 4'd8;

  // --------------------------------------------------------------------------
  // Received bits in sequence order
  // --------------------------------------------------------------------------

  logic [31:0] received;

  always_comb begin
    for (int n = 0; n < 16; n++) begin
      received[2*n]     = word_i[2*n + 1];
      received[2*n + 1] = word_i[2*n];
    end
  end

  // --------------------------------------------------------------------------
  // Seeding check
  // --------------------------------------------------------------------------
  // Before lock every received bit is checked against the received bits six
  // and seven before it, so the checker seeds itself from the data. An
  // all-zero stream obeys that recurrence too, but PRBS7 never holds more
  // than six zeros in a row, so 39 zero bits are never a clean seed.

  logic [6:0]  history_q;
  logic        history_valid_q;
  logic [38:0] received_sequence;
  logic        sequence_clean;

  always_comb begin
    received_sequence = {received, history_q};
    sequence_clean    = 1'b1;
    for (int k = 0; k < 32; k++) begin
      if (received_sequence[k + 7] != (received_sequence[k + 1] ^ received_sequence[k])) begin
        sequence_clean = 1'b0;
      end
    end
    if (received_sequence == '0) begin
      sequence_clean = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // Locked check
  // --------------------------------------------------------------------------
  // After lock the reference runs free, so one wrong bit counts once. An
  // all-zero word always counts as a bad word, so a stream that goes all
  // zero drops lock even if the reference were ever all zero.

  logic [6:0]  reference_q;
  logic [31:0] expected_word;
  logic [6:0]  reference_next;
  logic [31:0] mismatch;
  logic [5:0]  mismatch_bits;

  rx_prbs_gen u_reference (
    .state_i (reference_q),
    .word_o  (expected_word),
    .state_o (reference_next)
  );

  always_comb begin
    mismatch      = word_i ^ expected_word;
    mismatch_bits = '0;
    for (int k = 0; k < 32; k++) begin
      mismatch_bits = mismatch_bits + {5'd0, mismatch[k]};
    end
  end

  // --------------------------------------------------------------------------
  // Lock, counts and loss of lock
  // --------------------------------------------------------------------------

  logic        lock_q;
  logic [4:0]  clean_run_q;
  logic [3:0]  bad_run_q;
  logic [15:0] errors_q;
  logic [23:0] words_q;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors_q} + {11'd0, mismatch_bits};

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q       <= '0;
      history_valid_q <= 1'b0;
      reference_q     <= '0;
      lock_q          <= 1'b0;
      clean_run_q     <= '0;
      bad_run_q       <= '0;
      errors_q        <= '0;
      words_q         <= '0;
    end else if (!enable_i) begin
      history_valid_q <= 1'b0;
      lock_q          <= 1'b0;
      clean_run_q     <= '0;
      bad_run_q       <= '0;
      if (clear_i) begin
        errors_q <= '0;
        words_q  <= '0;
      end
    end else if (word_valid_i) begin
      history_q       <= received_sequence[38:32];
      history_valid_q <= 1'b1;

      if (!lock_q) begin
        if (history_valid_q && sequence_clean) begin
          if (clean_run_q + 5'd1 >= LockWords) begin
            lock_q      <= 1'b1;
            reference_q <= received_sequence[38:32];
            bad_run_q   <= '0;
            errors_q    <= '0;
            words_q     <= '0;
          end else begin
            clean_run_q <= clean_run_q + 5'd1;
          end
        end else begin
          clean_run_q <= '0;
        end
      end else begin
        reference_q <= reference_next;
        errors_q    <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
        if (words_q != 24'hff_ffff) begin
          words_q <= words_q + 24'd1;
        end
        if (mismatch_bits == 6'd0 && word_i != '0) begin
          bad_run_q <= '0;
        end else if (bad_run_q + 4'd1 >= LossWords) begin
          lock_q      <= 1'b0;
          clean_run_q <= '0;
        end else begin
          bad_run_q <= bad_run_q + 4'd1;
        end
      end

      if (clear_i) begin
        errors_q <= '0;
        words_q  <= '0;
      end
    end else if (clear_i) begin
      errors_q <= '0;
      words_q  <= '0;
    end
  end

  assign lock_o   = lock_q;
  assign errors_o = errors_q;
  assign words_o  = words_q[23:8];

endmodule
