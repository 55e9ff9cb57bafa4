// ============================================================================
// tb_reset.sv : unknown outputs of rx_logic after reset
// ============================================================================

`timescale 1ps / 1fs

module tb_reset;

  localparam int ResetCycles   = 20;    // clk_2g cycles with every input unknown
  localparam int CheckWords    = 256;   // clk_word cycles checked after release
  localparam int OutputBits    = 68;

  // --------------------------------------------------------------------------
  // DUT
  // --------------------------------------------------------------------------

  logic        clk_2g = 1'b0;
  logic        rst_n;
  logic [27:0] slice_therm;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  logic        clk_word;
  logic [14:0] vga_therm;
  logic [31:0] word;
  logic        word_valid;
  logic [15:0] reg_rdata;
  logic        agc_done, agc_fail, prbs_lock;

  always #250 clk_2g = ~clk_2g;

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

  logic [OutputBits-1:0] outputs;

  assign outputs = {clk_word, vga_therm, word, word_valid, reg_rdata,
                    agc_done, agc_fail, prbs_lock};

  // --------------------------------------------------------------------------
  // Unknown bits seen at the clk_2g edges
  // --------------------------------------------------------------------------
  // Checking starts at the first reset edge, so the outputs must be known
  // through the reset as well as after it. Each edge is sampled 1 ps after
  // it, once the flops it clocks have settled.

  logic [OutputBits-1:0] unknown_seen = '0;
  bit                    checking     = 1'b0;
  int                    edges        = 0;
  int                    reset_edges  = 0;

  task automatic sample_outputs();
    for (int i = 0; i < OutputBits; i++) begin
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
    end
    edges++;
    if (rst_n !== 1'b1) reset_edges++;
  endtask

  always @(clk_2g) begin
    if (checking) begin
      #1;
      sample_outputs();
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Every input but the clock is unknown while the reset is asserted. The
  // reset goes from unknown to low, so that its falling edge reaches every
  // flop, and is released 100 ps after a rising edge of clk_2g.

  initial begin
    int count;

    rst_n       = 1'bx;
    slice_therm = 'x;
    reg_addr    = 'x;
    reg_wdata   = 'x;
    reg_we      = 1'bx;
    #100;
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    sample_outputs();

    repeat (ResetCycles) @(posedge clk_2g);
    #100;
    rst_n       = 1'b1;
    slice_therm = 28'h0fe_01fc;
    reg_addr    = 6'h00;
    reg_wdata   = 16'h0000;
    reg_we      = 1'b0;

    // thermometer pattern stepping every clk_2g cycle
    fork
      forever begin
        @(posedge clk_2g);
        #100;
        slice_therm = {slice_therm[26:0], slice_therm[27]};
      end
    join_none

    // read every address while checking
    for (count = 0; count < CheckWords; count++) begin
      @(negedge clk_word);
      reg_addr = 6'(count);
    end
    @(posedge clk_word);
    @(posedge clk_2g);
    #2;
    checking = 1'b0;

    count = 0;
    for (int i = 0; i < OutputBits; i++) count += unknown_seen[i];
    $display("reset held for %0d clk_2g cycles, outputs checked at %0d clk_2g edges from the first reset edge, %0d of them in reset",
             ResetCycles, edges, reset_edges);
    $display("edges_checked = %0d", edges);
    $display("reset_edges_checked = %0d", reset_edges);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
