// ============================================================================
// rx_prbs_gen.sv : word-parallel PAM4 PRBS7 sequence
// ============================================================================

`timescale 1ps / 1fs

module rx_prbs_gen (
  input  logic [6:0]  state_i,
  output logic [31:0] word_o,
  output logic [6:0]  state_o
);

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  // x^7 + x^6 + 1: every bit is the sum of the bits six and seven before it.
  // sequence_bits[6:0] holds the last seven bits, the newest in bit 6.

  logic [38:0] sequence_bits;

  assign sequence_bits[6:0] = state_i;

  for (genvar k = 7; k < 39; k++) begin : g_sequence
    assign sequence_bits[k] = sequence_bits[k - 6] ^ sequence_bits[k - 7];
  end

  // --------------------------------------------------------------------------
  // Symbols
  // --------------------------------------------------------------------------
  // Two bits a symbol, the first bit as the MSB. The pair is the Gray code of
  // the level, so it goes into the word unchanged.

  always_comb begin
    for (int n = 0; n < 16; n++) begin
      word_o[2*n + 1] = sequence_bits[7 + 2*n];
      word_o[2*n]     = sequence_bits[8 + 2*n];
    end
  end

  assign state_o = sequence_bits[38:32];

endmodule
