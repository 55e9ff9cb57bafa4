// ============================================================================
// rx_lane_harness.svh : lane model instance and its register port
// ============================================================================
// Included inside a testbench module. The bench sees the lane only through
// clk_word, the words, the status outputs and the register port.

  logic        rst_n     = 1'b1;
  logic [5:0]  reg_addr  = 6'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic        clk_2g, clk_word, word_valid, agc_done, agc_fail, prbs_lock;
  logic [31:0] word;
  logic [14:0] vga_therm;
  longint      step;
  real         adc_v;

  rx_lane_model u_lane (
    .rst_ni       (rst_n),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_we_i     (reg_we),
    .reg_rdata_o  (reg_rdata),
    .clk_2g_o     (clk_2g),
    .clk_word_o   (clk_word),
    .word_o       (word),
    .word_valid_o (word_valid),
    .vga_therm_o  (vga_therm),
    .agc_done_o   (agc_done),
    .agc_fail_o   (agc_fail),
    .prbs_lock_o  (prbs_lock),
    .step_o       (step),
    .adc_v_o      (adc_v)
  );

`include "rx_reg_port.svh"
