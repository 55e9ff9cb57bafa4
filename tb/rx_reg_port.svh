// ============================================================================
// rx_reg_port.svh : register port tasks of the testbenches
// ============================================================================
// Included inside a testbench module that declares clk_word, reg_addr,
// reg_wdata, reg_we and reg_rdata.

  // driven on the falling edge, sampled by rx_logic on the rising edge
  task automatic reg_write(input logic [5:0] addr, input logic [15:0] data);
    @(negedge clk_word);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we    = 1'b0;
  endtask

  // read data is registered, so it is taken two word clocks after the address
  task automatic reg_read(input logic [5:0] addr, output logic [15:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    reg_we   = 1'b0;
    @(negedge clk_word);
    @(negedge clk_word);
    if ($isunknown(reg_rdata)) $fatal(1, "register 0x%02h reads %b", addr, reg_rdata);
    data = reg_rdata;
  endtask
