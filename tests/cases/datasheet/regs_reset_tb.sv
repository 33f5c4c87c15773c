// Register reset test for tests/test_datasheet.py (written for the test): holds pll_ctrl in
// reset (asynchronous, active low) with the module's parameter defaults and prints every
// address's read-back word, which is combinational from reg_addr.
`timescale 1ps / 1ps
`default_nettype none
module regs_reset_tb;
  logic clk_ref = 1'b0, rst_n = 1'b1, fb = 1'b0, reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  pll_ctrl dut (.*);
  initial begin
    #100 rst_n = 1'b0;  // a falling edge: the flops reset at once
    #1000;
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #10;
      $display("addr %0d = %02h", a, reg_rdata);
    end
    $finish;
  end
endmodule
`default_nettype wire
