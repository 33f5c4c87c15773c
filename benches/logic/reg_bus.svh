// reg_bus.svh: the register port of rtl/pll_ctrl.sv as the benches that drive it hold it
// (benches/logic/logic_corner.sv, model/pll_relock_tb.sv, tests/cases/restart_tb.sv): its
// variables reg_we, reg_addr, reg_wdata and reg_rdata, and the tasks wr and rd. `included
// inside the module, after the clock's declaration and before the DUT's instance. Found on
// the include path (-I benches/logic for Icarus and Verilator: the compile commands of
// benches/logic.py, urtide/logic.py and tests/test_rtl.py).
//
// Two macros, each defaulted here and undefined at the end, so that each includer sets its own:
//   REG_BUS_CLK    the reference clock's name in the including module (default ref_clk)
//   REG_BUS_DELAY  how far the tasks step past an event, in the including module's time
//                  unit (default 1): a write's reg_we falls this long after the rising edge
//                  that takes it, a read samples reg_rdata this long after its address
//
// wr(a, d): a register write that takes effect at the rising edge it returns after:
//   address and data set at the falling edge before, reg_we high over that rising edge;
//   then reg_we low and the address back at the status register (3).
// rd(a, d): a read of the read-back word, which is combinational from reg_addr; the address
//   goes back to the status register after it.

`ifndef REG_BUS_CLK
`define REG_BUS_CLK ref_clk
`endif
`ifndef REG_BUS_DELAY
`define REG_BUS_DELAY 1
`endif

  // idle: no write, the address at the status register (3)
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge `REG_BUS_CLK);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(posedge `REG_BUS_CLK);
    #(`REG_BUS_DELAY);
    reg_we   = 1'b0;
    reg_addr = 4'd3;
  endtask

  task automatic rd(input logic [3:0] a, output logic [7:0] d);
    reg_addr = a;
    #(`REG_BUS_DELAY);
    d = reg_rdata;
    reg_addr = 4'd3;
  endtask

`undef REG_BUS_CLK
`undef REG_BUS_DELAY
