// Power-down test for tests/test_rtl.py (written for the test): rtl/pll_ctrl.sv (default
// parameters) in Icarus with a synthetic ring: fb is a 50 MHz clock, 3 ns after each
// reference rising edge, while en_ring and en_div are high. With fb at the reference's
// frequency every search step counts 64: the search ends at code 0 and VERIFY passes, so
// the timings are the logic's own, cycle for cycle. Cycle counts are rising edges of
// clk_ref counted from the edge that took the write named (`cyc` after wr returns).
// Scenarios:
//   1. from reset to lock; the power-down (control word 8'h28: powerdown, lol_restart);
//      its outputs and read-back; the clear (8'h08): en_bias, en_ring, the release and
//      locked after it, and the STEP cycles after it (none: the code was valid)
//   2. the power-down during a search (at the 3rd step): code_valid 0; the clear: a whole
//      search (STEP cycles, the release)
//   3. a write of 8'hFF to the control word, read back (start reads 0, bits 7:6 read 0)
//   4. a start written in the power-down with the bit cleared: the whole search after RING
//   5. standby set at the clear: BIAS, then STANDBY (en_ring stays low)
// Prints `name = value` for each measured count and read-back word (decimal), one line a
// failed check, then `failures = N`, and ends with $finish.

`timescale 1ns / 1ps
`default_nettype none

module powerdown_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;  // pulled low by reset(): a falling edge that every flop sees
`define REG_BUS_CLK clk_ref
`define REG_BUS_DELAY 0.5
`include "reg_bus.svh"
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic       hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  logic       fb = 1'b0;

  pll_ctrl dut (.*);

  always #10 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    #1;
    if (en_ring === 1'b1 && en_div === 1'b1) begin
      #2 fb = 1'b1;
      #10 fb = 1'b0;
    end
  end

  int failures = 0;
  int cyc = 0;
  int steps = 0;   // cycles in pll_ctrl's STEP state (its encoding 2), 0.5 ns after each edge
  always @(posedge clk_ref) begin
    cyc++;
    #0.5 if (dut.state_q == 4'd2) steps++;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.1f ns)", what, $realtime);
    end
  endtask

  task automatic reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    #40;
    @(negedge clk_ref);
    rst_n = 1'b1;
    cyc = 0;
    repeat (3) @(posedge clk_ref);
  endtask

  // wait (at most n edges) until the signal selected is v, 0.5 ns after a rising edge;
  // returns the cycle count then, or -1
  localparam int EN_RING = 0, HOLD = 1, LOCKED = 2, EN_BIAS = 3;
  function automatic logic sig_of(input int k);
    case (k)
      EN_RING: return en_ring;
      HOLD:    return hold;
      LOCKED:  return locked;
      default: return en_bias;
    endcase
  endfunction
  task automatic wait_for(input int k, input logic v, input int n, output int at);
    at = -1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk_ref);
      #0.5;
      if (sig_of(k) === v) begin
        at = cyc;
        break;
      end
    end
  endtask

  int t, t1, t2, t3;
  logic [7:0] d;

  initial begin
    // 1. lock, power-down, clear
    reset();
    wait_for(LOCKED, 1'b1, 1500, t);
    check(t > 0, "no lock from reset");
    wr(4'd0, 8'h28);
    #0.5;
    $display("pd_outs = %0d", {en_bias, hold, en_cp, en_ring, en_div, en_reg, locked});
    $display("pd_band = %0d", band);
    rd(4'd0, d);
    $display("pd_ctrl = %0d", d);
    rd(4'd3, d);
    $display("pd_status = %0d", d);
    repeat (100) @(posedge clk_ref);
    #0.5;
    check(en_bias === 1'b0 && en_ring === 1'b0 && hold === 1'b1,
          "100 cycles into the power-down: not en_bias 0, en_ring 0, hold 1");
    wr(4'd0, 8'h08);
    cyc = 0;
    steps = 0;
    wait_for(EN_BIAS, 1'b1, 10, t1);
    wait_for(EN_RING, 1'b1, 100, t2);
    wait_for(HOLD, 1'b0, 1000, t3);
    wait_for(LOCKED, 1'b1, 600, t);
    $display("clear_bias_cycles = %0d", t1);
    $display("clear_ring_cycles = %0d", t2);
    $display("clear_release_cycles = %0d", t3);
    $display("clear_lock_cycles = %0d", t);
    $display("clear_steps = %0d", steps);
    rd(4'd0, d);
    $display("clear_ctrl = %0d", d);

    // 2. power-down during a search: the code not valid, a whole search after the clear
    reset();
    wait_for(EN_RING, 1'b1, 100, t);
    repeat (128 + 2 * 68 + 10) @(posedge clk_ref);  // RING, two steps, into the third
    check(dut.state_q == 4'd2, "not in a search step before the power-down");
    wr(4'd0, 8'h28);
    rd(4'd3, d);
    $display("pd_search_status = %0d", d);
    repeat (20) @(posedge clk_ref);
    wr(4'd0, 8'h08);
    cyc = 0;
    steps = 0;
    wait_for(EN_RING, 1'b1, 100, t2);
    wait_for(HOLD, 1'b0, 1000, t3);
    $display("search_ring_cycles = %0d", t2);
    $display("search_release_cycles = %0d", t3);
    $display("search_steps = %0d", steps);

    // 3. every control bit written: start reads 0, bits 7:6 read 0
    wr(4'd0, 8'hFF);
    rd(4'd0, d);
    $display("ff_ctrl = %0d", d);
    #0.5;
    check(en_bias === 1'b0, "powerdown with standby: not in the power-down");

    // 4. a start written with the clear: the whole search
    reset();
    wait_for(LOCKED, 1'b1, 1500, t);
    wr(4'd0, 8'h28);
    repeat (10) @(posedge clk_ref);
    wr(4'd0, 8'h09);  // start, lol_restart; powerdown cleared
    cyc = 0;
    steps = 0;
    wait_for(EN_RING, 1'b1, 100, t2);
    wait_for(HOLD, 1'b0, 1000, t3);
    $display("start_release_cycles = %0d", t3);
    $display("start_steps = %0d", steps);

    // 5. standby set at the clear: BIAS, then STANDBY; the wake needs no search
    reset();
    wait_for(LOCKED, 1'b1, 1500, t);
    wr(4'd0, 8'h28);
    repeat (10) @(posedge clk_ref);
    wr(4'd0, 8'h0A);  // standby, lol_restart; powerdown cleared
    cyc = 0;
    wait_for(EN_BIAS, 1'b1, 10, t1);
    repeat (100) @(posedge clk_ref);
    #0.5;
    rd(4'd3, d);
    $display("standby_bias_cycles = %0d", t1);
    $display("standby_status = %0d", d);
    $display("standby_en_ring = %0d", en_ring);
    steps = 0;
    wr(4'd0, 8'h08);
    wait_for(LOCKED, 1'b1, 200, t);
    check(t > 0, "no lock after the wake from the standby that followed the power-down");
    $display("standby_wake_steps = %0d", steps);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
