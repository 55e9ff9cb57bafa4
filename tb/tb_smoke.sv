// ============================================================================
// tb_smoke.sv : RTL-only check of rx_logic on an ideal slice model
// ============================================================================

`timescale 1ps / 1fs

module tb_smoke;

  localparam int  PhasePs   = 40;     // ck0 rising point
  localparam int  OutputPs  = 180;    // latch output after its phase
  localparam real LsbV      = 0.060;
  localparam real StepDb    = 1.1;

  // --------------------------------------------------------------------------
  // Clock and DUT
  // --------------------------------------------------------------------------

  logic        clk_2g = 1'b0;
  logic        rst_n;
  logic [27:0] slice_therm = '0;
  logic        clk_word;
  logic [14:0] vga_therm;
  logic [31:0] word;
  logic        word_valid;
  logic [5:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic        agc_done, agc_fail, prbs_lock;

  initial begin
    #(PhasePs);
    forever begin
      clk_2g = 1'b1;
      #250;
      clk_2g = 1'b0;
      #250;
    end
  end

  rx_logic dut (
    .clk_2g_i      (clk_2g),
    .rst_ni        (rst_n),
    .slice_therm_i (slice_therm),
    .clk_word_o    (clk_word),
    .vga_therm_o   (vga_therm),
    .word_o        (word),
    .word_valid_o  (word_valid),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_we_i      (reg_we),
    .reg_rdata_o   (reg_rdata),
    .agc_done_o    (agc_done),
    .agc_fail_o    (agc_fail),
    .prbs_lock_o   (prbs_lock)
  );

  // --------------------------------------------------------------------------
  // Source and ideal slices
  // --------------------------------------------------------------------------
  // Symbol i is sampled by slice i % 4 at its phase and appears at the latch
  // outputs OutputPs later.

  real         outer_at_code8 = 0.180;   // outer level at code 8 (V)
  real         noise_v        = 0.002;
  int          pattern        = 0;       // 0 PRBS7, 1 ramp
  int          inject_at      = -1;      // symbol index of a one-level error
  int          seed           = 7;
  longint      symbol_index   = 0;
  logic [6:0]  prbs_state     = 7'h7f;
  int          ramp [6]       = '{0, 1, 2, 3, 2, 1};

  function automatic int gray_level(input logic [1:0] gray);
    case (gray)
      2'b00:   return 0;
      2'b01:   return 1;
      2'b11:   return 2;
      default: return 3;
    endcase
  endfunction

  function automatic int code_of(input logic [14:0] therm);
    int c = 0;
    for (int i = 0; i < 15; i++) c += therm[i];
    return c;
  endfunction

  task automatic next_level(output int level);
    logic b0, b1;
    if (pattern == 1) begin
      level = ramp[symbol_index % 6];
    end else begin
      b0 = prbs_state[5] ^ prbs_state[6];
      b1 = prbs_state[4] ^ prbs_state[5];
      prbs_state = {prbs_state[4:0], b0, b1};
      level = gray_level({b0, b1});
    end
    if (symbol_index == inject_at) begin
      level = (level == 3) ? 2 : level + 1;
    end
  endtask

  initial begin
    int   level;
    real  volts;
    int   slice;
    #(PhasePs + OutputPs);
    forever begin
      next_level(level);
      volts = outer_at_code8 * (2.0 * level - 3.0) / 3.0 *
              10.0 ** ((code_of(vga_therm) - 8) * StepDb / 20.0) +
              noise_v * $dist_normal(seed, 0, 1000) / 1000.0;
      slice = symbol_index % 4;
      for (int j = 1; j <= 7; j++) begin
        slice_therm[7*slice + j - 1] = (volts > (j - 4) * LsbV);
      end
      symbol_index++;
      #125;
    end
  end

  // --------------------------------------------------------------------------
  // Register access on the word clock
  // --------------------------------------------------------------------------

  `include "rx_reg_port.svh"

  task automatic wait_words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  int failures = 0;
  int cases    = 0;

  task automatic check(input string name, input bit ok);
    cases++;
    if (!ok) failures++;
    $display("case_%s = %0d", name, ok ? 0 : 1);
  endtask

  task automatic fast_settings;
    reg_write(6'h02, 16'd1);      // T_START
    reg_write(6'h03, 16'd1);      // T_SETTLE
    reg_write(6'h04, 16'd64);     // WINDOW
    reg_write(6'h05, 16'd15);     // TH_LOW
    reg_write(6'h06, 16'd497);    // TH_HIGH
    reg_write(6'h07, 16'd51);     // TH_LOW_HOLD
    reg_write(6'h08, 16'd256);    // TH_FAIL
    reg_write(6'h0A, 16'd16);     // TO_BINARY
    reg_write(6'h0B, 16'd32);     // TO_LINEAR
    reg_write(6'h0D, 16'd32);     // TO_HOLD
    reg_write(6'h0C, 16'd8);      // TO_PRBS
    reg_write(6'h00, 16'h0001);   // retrain with the new settings
  endtask

  task automatic reset_dut;
    #1 rst_n = 1'b0;
    repeat (8) @(posedge clk_2g);
    #10 rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Word order monitor
  // --------------------------------------------------------------------------

  int order_words = 0, order_bad = 0, order_offset = -1;

  always @(posedge clk_word) begin
    if (pattern == 1 && word_valid) begin
      int first;
      first = -1;
      for (int o = 0; o < 6; o++) begin
        bit match;
        match = 1'b1;
        for (int n = 0; n < 16; n++) begin
          if (gray_level(word[2*n +: 2]) != ramp[(o + n) % 6]) match = 0;
        end
        if (match && first < 0) first = o;
      end
      if (order_words > 10) begin
        if (first != (order_offset + 16) % 6) order_bad++;
      end
      order_offset = first;
      order_words++;
    end
  end

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  initial begin
    logic [15:0] value;
    int          code;

    reset_dut();
    fast_settings();

    // lock and count
    wait (agc_done === 1'b1);
    wait (prbs_lock === 1'b1);
    reg_read(6'h11, value);
    $display("binary_steps = %0d", value);
    check("binary", value == 4);
    reg_read(6'h12, value);
    $display("linear_steps = %0d", value);
    check("linear", value <= 3);
    reg_read(6'h10, value);
    $display("status = %h code = %0d", value, value[3:0]);

    // one injected error
    reg_write(6'h00, 16'h0008);
    inject_at = symbol_index + 1000;
    wait_words(200);
    reg_read(6'h15, value);
    $display("prbs_errors = %0d", value);
    check("prbs_error", value == 1);

    // low input fails and retries
    outer_at_code8 = 0.060;
    reg_write(6'h00, 16'h0001);
    wait (agc_fail === 1'b1);
    wait_words(3000);
    reg_read(6'h16, value);
    $display("failures register %0d", value);
    check("fail", agc_fail === 1'b1 && value >= 2);

    // ramp order under a manual code
    outer_at_code8 = 0.180;
    pattern = 1;
    reg_write(6'h01, 16'd8);
    reg_write(6'h00, 16'h0004);
    order_words = 0;
    wait_words(100);
    $display("order_words = %0d order_bad = %0d", order_words, order_bad);
    check("ramp", order_words > 50 && order_bad == 0 && order_offset >= 0);
    code = code_of(vga_therm);
    check("manual", code == 8);
    reg_write(6'h00, 16'h0000);
    pattern = 0;

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #(200_000_000);
    $display("time limit");
    $finish;
  end

endmodule
