// ============================================================================
// rx_capture.sv : slice capture, symbol decode and word assembly
// ============================================================================

`timescale 1ps / 1fs

module rx_capture (
  input  logic        clk_2g_i,
  input  logic        rst_ni,
  input  logic [1:0]  beat_phase_i,
  input  logic [27:0] slice_therm_i,
  output logic [31:0] word_o,
  output logic [4:0]  full_count_o,
  output logic        word_valid_o
);

  // --------------------------------------------------------------------------
  // Slice capture
  // --------------------------------------------------------------------------
  // A slice's latches are valid from 206.7 ps to 563.7 ps after its phase, so
  // slices 0 and 3 are taken on the falling edge and slices 1 and 2 on the
  // rising edge. Slice 0 is then retimed on the rising edge, so that the beat
  // register below sees one beat of four consecutive symbols in slice order.

  logic [6:0] slice0_fall_q, slice3_fall_q;
  logic [6:0] slice0_rise_q, slice1_rise_q, slice2_rise_q;

  always_ff @(negedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slice0_fall_q <= '0;
      slice3_fall_q <= '0;
    end else begin
      slice0_fall_q <= slice_therm_i[6:0];
      slice3_fall_q <= slice_therm_i[27:21];
    end
  end

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slice0_rise_q <= '0;
      slice1_rise_q <= '0;
      slice2_rise_q <= '0;
    end else begin
      slice0_rise_q <= slice0_fall_q;
      slice1_rise_q <= slice_therm_i[13:7];
      slice2_rise_q <= slice_therm_i[20:14];
    end
  end

  // --------------------------------------------------------------------------
  // Beat in sampling order
  // --------------------------------------------------------------------------
  // slice0_fall_q to slice0_rise_q and slice3_fall_q to beat_q are
  // half-cycle paths, from a falling edge of clk_2g to the next rising edge.

  logic [27:0] beat_q;

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      beat_q <= '0;
    end else begin
      beat_q <= {slice3_fall_q, slice2_rise_q, slice1_rise_q, slice0_rise_q};
    end
  end

  // --------------------------------------------------------------------------
  // Thermometer to symbol
  // --------------------------------------------------------------------------
  // The code is the number of ones, so a bubble moves it by one code at most.

  function automatic logic [2:0] count_ones(input logic [6:0] therm);
    count_ones = '0;
    for (int j = 0; j < 7; j++) begin
      count_ones = count_ones + {2'b00, therm[j]};
    end
  endfunction

  logic [3:0][2:0] slice_code;
  logic [7:0] beat_symbols;
  logic [2:0] beat_full;

  for (genvar s = 0; s < 4; s++) begin : g_slice
    assign slice_code[s]          = count_ones(beat_q[7*s +: 7]);
    assign beat_symbols[2*s +: 2] = {slice_code[s][2], slice_code[s][2] ^ slice_code[s][1]};
  end

  // Codes 0 and 7 are the all-zero and all-one patterns, which are found
  // without the count, because the count does not fit one clk_2g cycle
  // ahead of the sum at the slow corner.
  logic [3:0] slice_full;

  for (genvar s = 0; s < 4; s++) begin : g_full
    assign slice_full[s] = (beat_q[7*s +: 7] == 7'h00) || (beat_q[7*s +: 7] == 7'h7f);
  end

  assign beat_full = {2'b00, slice_full[0]} + {2'b00, slice_full[1]} +
                     {2'b00, slice_full[2]} + {2'b00, slice_full[3]};

  logic [7:0] symbols_q;
  logic [2:0] full_q;

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      symbols_q <= '0;
      full_q    <= '0;
    end else begin
      symbols_q <= beat_symbols;
      full_q    <= beat_full;
    end
  end

  // --------------------------------------------------------------------------
  // Word assembly
  // --------------------------------------------------------------------------
  // Beats shift in from the top, so the oldest beat ends in the low bits. The
  // word and its count are handed over on the edge that lowers clk_word
  // (beat phase 3 to 0), never on a rising edge of clk_word.

  logic [23:0] assembly_q;
  logic [4:0]  full_sum_q;
  logic [31:0] word_q;
  logic [4:0]  full_count_q;
  logic [1:0]  fill_q;
  logic        word_valid_q;

  always_ff @(posedge clk_2g_i or negedge rst_ni) begin
    if (!rst_ni) begin
      assembly_q   <= '0;
      full_sum_q   <= '0;
      word_q       <= '0;
      full_count_q <= '0;
      fill_q       <= '0;
      word_valid_q <= 1'b0;
    end else begin
      assembly_q <= {symbols_q, assembly_q[23:8]};

      if (beat_phase_i == 2'd3) begin
        full_sum_q   <= '0;
        word_q       <= {symbols_q, assembly_q};
        full_count_q <= full_sum_q + {2'b00, full_q};
        if (fill_q != 2'd3) begin
          fill_q <= fill_q + 2'd1;
        end
        word_valid_q <= (fill_q == 2'd3);
      end else begin
        full_sum_q <= full_sum_q + {2'b00, full_q};
      end
    end
  end

  assign word_o       = word_q;
  assign full_count_o = full_count_q;
  assign word_valid_o = word_valid_q;

endmodule
