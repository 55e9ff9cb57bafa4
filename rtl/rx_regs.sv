// ============================================================================
// rx_regs.sv : register map on the word clock
// ============================================================================

`timescale 1ps / 1fs

module rx_regs (
  input  logic        clk_word_i,
  input  logic        rst_ni,
  input  logic [5:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  input  logic        reg_we_i,
  output logic [15:0] reg_rdata_o,

  output logic        retrain_o,
  output logic        probe_o,
  output logic        manual_enable_o,
  output logic        prbs_clear_o,
  output logic [3:0]  manual_code_o,
  output logic [15:0] t_start_o,
  output logic [15:0] t_settle_o,
  output logic [15:0] window_o,
  output logic [15:0] th_low_o,
  output logic [15:0] th_high_o,
  output logic [15:0] th_low_hold_o,
  output logic [15:0] th_fail_o,
  output logic [15:0] hold_m_o,
  output logic [15:0] to_binary_o,
  output logic [15:0] to_linear_o,
  output logic [15:0] to_hold_o,
  output logic [15:0] to_prbs_o,

  input  logic [3:0]  code_i,
  input  logic [3:0]  train_state_i,
  input  logic        agc_done_i,
  input  logic        agc_fail_i,
  input  logic        prbs_lock_i,
  input  logic        probe_active_i,
  input  logic        probe_wanted_i,
  input  logic [1:0]  last_step_i,
  input  logic [15:0] binary_steps_i,
  input  logic [15:0] linear_steps_i,
  input  logic [15:0] hold_changes_i,
  input  logic [15:0] last_count_i,
  input  logic [15:0] prbs_errors_i,
  input  logic [15:0] failures_i,
  input  logic [3:0]  hold_code_min_i,
  input  logic [3:0]  hold_code_max_i,
  input  logic [15:0] prbs_words_i
);

  // --------------------------------------------------------------------------
  // Addresses
  // --------------------------------------------------------------------------

  localparam logic [5:0] AddrCtrl        = 6'h00;
  localparam logic [5:0] AddrManualCode  = 6'h01;
  localparam logic [5:0] AddrTStart      = 6'h02;
  localparam logic [5:0] AddrTSettle     = 6'h03;
  localparam logic [5:0] AddrWindow      = 6'h04;
  localparam logic [5:0] AddrThLow       = 6'h05;
  localparam logic [5:0] AddrThHigh      = 6'h06;
  localparam logic [5:0] AddrThLowHold   = 6'h07;
  localparam logic [5:0] AddrThFail      = 6'h08;
  localparam logic [5:0] AddrHoldM       = 6'h09;
  localparam logic [5:0] AddrToBinary    = 6'h0A;
  localparam logic [5:0] AddrToLinear    = 6'h0B;
  localparam logic [5:0] AddrToPrbs      = 6'h0C;
  localparam logic [5:0] AddrToHold      = 6'h0D;
  localparam logic [5:0] AddrStatus      = 6'h10;
  localparam logic [5:0] AddrBinarySteps = 6'h11;
  localparam logic [5:0] AddrLinearSteps = 6'h12;
  localparam logic [5:0] AddrHoldChanges = 6'h13;
  localparam logic [5:0] AddrLastCount   = 6'h14;
  localparam logic [5:0] AddrPrbsErrors  = 6'h15;
  localparam logic [5:0] AddrFailures    = 6'h16;
  localparam logic [5:0] AddrHoldCodeMin = 6'h17;
  localparam logic [5:0] AddrHoldCodeMax = 6'h18;
  localparam logic [5:0] AddrPrbsWords   = 6'h19;

  // --------------------------------------------------------------------------
  // Reset values
  // --------------------------------------------------------------------------
  // The binary and linear time-outs are twice the first plan's values,
  // because at the default window and settling time four binary windows take
  // exactly 16 units and eight linear windows exactly 32.

  localparam logic [3:0]  ResetManualCode = 4'd8;
  localparam logic [15:0] ResetTStart     = 16'd1954;
  localparam logic [15:0] ResetTSettle    = 16'd2;
  localparam logic [15:0] ResetWindow     = 16'd512;
  localparam logic [15:0] ResetThLow      = 16'd123;
  localparam logic [15:0] ResetThHigh     = 16'd3973;
  localparam logic [15:0] ResetThLowHold  = 16'd410;
  localparam logic [15:0] ResetThFail     = 16'd2048;
  localparam logic [15:0] ResetHoldM      = 16'd4;
  localparam logic [15:0] ResetToBinary   = 16'd32;
  localparam logic [15:0] ResetToLinear   = 16'd64;
  localparam logic [15:0] ResetToPrbs     = 16'd16;
  localparam logic [15:0] ResetToHold     = 16'd64;

  // --------------------------------------------------------------------------
  // Writable registers and requests
  // --------------------------------------------------------------------------

  logic        manual_enable_q;
  logic        retrain_q, probe_q, prbs_clear_q;
  logic [3:0]  manual_code_q;
  logic [15:0] t_start_q, t_settle_q, window_q;
  logic [15:0] th_low_q, th_high_q, th_low_hold_q, th_fail_q, hold_m_q;
  logic [15:0] to_binary_q, to_linear_q, to_prbs_q, to_hold_q;
  logic        order_refused_q;

  // --------------------------------------------------------------------------
  // Threshold order
  // --------------------------------------------------------------------------
  // TH_LOW below TH_LOW_HOLD below TH_HIGH. A write that would break the
  // order is refused and flagged, because a TH_LOW_HOLD above TH_HIGH makes
  // the held code climb at a fixed input.

  logic order_write;
  logic order_kept;

  always_comb begin
    order_write = reg_we_i && (reg_addr_i == AddrThLow || reg_addr_i == AddrThHigh ||
                               reg_addr_i == AddrThLowHold);
    case (reg_addr_i)
      AddrThLow:     order_kept = reg_wdata_i < th_low_hold_q;
      AddrThLowHold: order_kept = (th_low_q < reg_wdata_i) && (reg_wdata_i < th_high_q);
      AddrThHigh:    order_kept = th_low_hold_q < reg_wdata_i;
      default:       order_kept = 1'b1;
    endcase
  end

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      manual_enable_q <= 1'b0;
      retrain_q       <= 1'b0;
      probe_q         <= 1'b0;
      prbs_clear_q    <= 1'b0;
      manual_code_q   <= ResetManualCode;
      t_start_q       <= ResetTStart;
      t_settle_q      <= ResetTSettle;
      window_q        <= ResetWindow;
      th_low_q        <= ResetThLow;
      th_high_q       <= ResetThHigh;
      th_low_hold_q   <= ResetThLowHold;
      th_fail_q       <= ResetThFail;
      hold_m_q        <= ResetHoldM;
      to_binary_q     <= ResetToBinary;
      to_linear_q     <= ResetToLinear;
      to_prbs_q       <= ResetToPrbs;
      to_hold_q       <= ResetToHold;
      order_refused_q <= 1'b0;
    end else begin
      retrain_q    <= 1'b0;
      probe_q      <= 1'b0;
      prbs_clear_q <= 1'b0;

      // refusal flag, sticky until cleared
      if (order_write && !order_kept) begin
        order_refused_q <= 1'b1;
      end else if (reg_we_i && reg_addr_i == AddrCtrl && reg_wdata_i[4]) begin
        order_refused_q <= 1'b0;
      end

      if (reg_we_i && order_kept) begin
        case (reg_addr_i)
          AddrCtrl: begin
            retrain_q       <= reg_wdata_i[0];
            probe_q         <= reg_wdata_i[1];
            manual_enable_q <= reg_wdata_i[2];
            prbs_clear_q    <= reg_wdata_i[3];
          end
          AddrManualCode: manual_code_q <= reg_wdata_i[3:0];
          AddrTStart:     t_start_q     <= reg_wdata_i;
          AddrTSettle:    t_settle_q    <= reg_wdata_i;
          AddrWindow:     window_q      <= reg_wdata_i;
          AddrThLow:      th_low_q      <= reg_wdata_i;
          AddrThHigh:     th_high_q     <= reg_wdata_i;
          AddrThLowHold:  th_low_hold_q <= reg_wdata_i;
          AddrThFail:     th_fail_q     <= reg_wdata_i;
          AddrHoldM:      hold_m_q      <= reg_wdata_i;
          AddrToBinary:   to_binary_q   <= reg_wdata_i;
          AddrToLinear:   to_linear_q   <= reg_wdata_i;
          AddrToPrbs:     to_prbs_q     <= reg_wdata_i;
          AddrToHold:     to_hold_q     <= reg_wdata_i;
          default: ;
        endcase
      end
    end
  end

  assign retrain_o       = retrain_q;
  assign probe_o         = probe_q;
  assign manual_enable_o = manual_enable_q;
  assign prbs_clear_o    = prbs_clear_q;
  assign manual_code_o   = manual_code_q;
  assign t_start_o       = t_start_q;
  assign t_settle_o      = t_settle_q;
  assign window_o        = window_q;
  assign th_low_o        = th_low_q;
  assign th_high_o       = th_high_q;
  assign th_low_hold_o   = th_low_hold_q;
  assign th_fail_o       = th_fail_q;
  assign hold_m_o        = hold_m_q;
  assign to_binary_o     = to_binary_q;
  assign to_linear_o     = to_linear_q;
  assign to_prbs_o       = to_prbs_q;
  assign to_hold_o       = to_hold_q;

  // --------------------------------------------------------------------------
  // Read data
  // --------------------------------------------------------------------------

  logic [15:0] status;
  logic [15:0] read_data;

  assign status = {order_refused_q, last_step_i, probe_wanted_i, probe_active_i, prbs_lock_i,
                   agc_fail_i, agc_done_i, train_state_i, code_i};

  always_comb begin
    case (reg_addr_i)
      AddrCtrl:        read_data = {13'd0, manual_enable_q, 2'b00};
      AddrManualCode:  read_data = {12'd0, manual_code_q};
      AddrTStart:      read_data = t_start_q;
      AddrTSettle:     read_data = t_settle_q;
      AddrWindow:      read_data = window_q;
      AddrThLow:       read_data = th_low_q;
      AddrThHigh:      read_data = th_high_q;
      AddrThLowHold:   read_data = th_low_hold_q;
      AddrThFail:      read_data = th_fail_q;
      AddrHoldM:       read_data = hold_m_q;
      AddrToBinary:    read_data = to_binary_q;
      AddrToLinear:    read_data = to_linear_q;
      AddrToPrbs:      read_data = to_prbs_q;
      AddrToHold:      read_data = to_hold_q;
      AddrStatus:      read_data = status;
      AddrBinarySteps: read_data = binary_steps_i;
      AddrLinearSteps: read_data = linear_steps_i;
      AddrHoldChanges: read_data = hold_changes_i;
      AddrLastCount:   read_data = last_count_i;
      AddrPrbsErrors:  read_data = prbs_errors_i;
      AddrFailures:    read_data = failures_i;
      AddrHoldCodeMin: read_data = {12'd0, hold_code_min_i};
      AddrHoldCodeMax: read_data = {12'd0, hold_code_max_i};
      AddrPrbsWords:   read_data = prbs_words_i;
      default:         read_data = '0;
    endcase
  end

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reg_rdata_o <= '0;
    end else begin
      reg_rdata_o <= read_data;
    end
  end

endmodule
