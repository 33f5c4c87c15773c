// Restart test for tests/test_rtl.py (written for the test): rtl/pll_ctrl.sv (default
// parameters) in Icarus with a synthetic ring. fb is a 50 MHz clock, 3 ns after each
// reference rising edge, while the ring runs: en_ring and en_div high and the ring not
// latched. The ring comes up latched at a start (en_ring rising after at least 20 ns
// low) while latch_starts > 0 (each such start takes one); `kick` latches a running ring.
// With fb at the reference's frequency every search step counts 64: the search ends at
// code 0 and VERIFY passes, so the timings are the logic's own, cycle for cycle.
// Each scenario starts from a reset; cycle counts are rising edges of clk_ref counted
// from the release of rst_n (which comes at a falling edge), or from the event named.
// Prints `name = value` for each measured count (tests/test_rtl.py checks them), one
// line a failed check, then `failures = N`, and ends with $finish.

`timescale 1ns / 1ps
`default_nettype none

module restart_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;  // pulled low by reset(): a falling edge that every flop sees
  // the register port's variables and its task wr: a register write, taking effect at the
  // rising edge it returns after (clock clk_ref, reg_we low 0.5 ns after that edge)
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

  // ------------------------------------------------------------ the synthetic ring
  int  latch_starts = 0;
  bit  latched = 1'b0;
  real t_low = -1.0e9;
  always @(negedge en_ring) t_low = $realtime;
  always @(posedge en_ring)
    if ($realtime - t_low >= 20.0) begin
      latched = (latch_starts > 0);
      if (latch_starts > 0) latch_starts--;
    end
  task automatic kick();
    latched = 1'b1;
  endtask

  always @(posedge clk_ref) begin
    #1;
    if (en_ring === 1'b1 && en_div === 1'b1 && !latched) begin
      #2 fb = 1'b1;
      #10 fb = 1'b0;
    end
  end

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0;
  int cyc = 0;  // rising edges since the release
  always @(posedge clk_ref) cyc++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0.1f ns)", what, $realtime);
    end
  endtask

  // reset; the release at a falling edge, then cyc counts from 0
  task automatic reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    #40;
    @(negedge clk_ref);
    rst_n = 1'b1;
    cyc = 0;
  endtask

  // the outputs that wait_for() watches
  localparam int EN_RING = 0, HOLD = 1, LOCKED = 2, EN_CP = 3, FAIL = 4;
  function automatic logic sig_of(input int k);
    case (k)
      EN_RING: return en_ring;
      HOLD:    return hold;
      LOCKED:  return locked;
      EN_CP:   return en_cp;
      default: return search_fail;
    endcase
  endfunction

  // wait (at most n edges) until output k is v, 0.5 ns after a rising edge; returns cyc or -1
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

  int t_ring, t_rel, t_lock, t_fail, t0, t1, t2;
  logic [7:0] st;

  initial begin
    // 1. from reset, the ring runs: the lock-from-reset timing
    reset();
    wait_for(EN_RING, 1'b1, 200, t_ring);
    wait_for(HOLD, 1'b0, 1000, t_rel);
    wait_for(LOCKED, 1'b1, 600, t_lock);
    $display("ring_on_cycles = %0d", t_ring);
    $display("release_cycles = %0d", t_rel);
    $display("lock_cycles = %0d", t_lock);
    // standby and wake: the pump comes on at the wake's third edge (WAKE 2, RELEASE 1)
    wr(4'd0, 8'h0A);
    repeat (20) @(posedge clk_ref);
    wr(4'd0, 8'h08);
    t0 = cyc;
    wait_for(EN_CP, 1'b1, 20, t1);
    wait_for(LOCKED, 1'b1, 200, t2);
    $display("wake_cp_cycles = %0d", t1 - t0);
    $display("wake_lock_cycles = %0d", t2 - t0);
    // a start write while the loop runs: RESTART (en_ring low), then RING
    wr(4'd0, 8'h09);
    t0 = cyc;
    check(en_ring === 1'b0 && hold === 1'b1 && en_cp === 1'b0 && en_div === 1'b0,
          "a start write in TRACK: not hold 1 and ring, pump, divider off");
    wait_for(EN_RING, 1'b1, 20, t1);
    $display("start_restart_cycles = %0d", t1 - t0);
    wait_for(HOLD, 1'b0, 1000, t2);
    $display("start_release_cycles = %0d", t2 - t1);

    // 2. the first start latched: one restart
    latch_starts = 1;
    reset();
    wait_for(HOLD, 1'b0, 2000, t_rel);
    wait_for(LOCKED, 1'b1, 600, t_lock);
    $display("latched1_release_cycles = %0d", t_rel);
    $display("latched1_lock_cycles = %0d", t_lock);
    rd_status(st);
    check(st[3] == 1'b0, $sformatf("one latched start: lol set (status %b)", st));

    // 3. two starts latched: two restarts
    latch_starts = 2;
    reset();
    wait_for(HOLD, 1'b0, 2000, t_rel);
    wait_for(LOCKED, 1'b1, 600, t_lock);
    $display("latched2_lock_cycles = %0d", t_lock);

    // 4. never starts: FAIL after the third start's search; a start write once mended
    latch_starts = 1000;
    reset();
    wait_for(FAIL, 1'b1, 3000, t_fail);
    $display("never_fail_cycles = %0d", t_fail);
    check(en_ring === 1'b0 && hold === 1'b1, "FAIL: ring on or hold off");
    latch_starts = 0;
    repeat (10) @(posedge clk_ref);
    wr(4'd0, 8'h09);
    check(en_ring === 1'b1 && search_fail === 1'b0, "a start write in FAIL: RING not at once");
    t0 = cyc;
    wait_for(LOCKED, 1'b1, 1200, t1);
    $display("mended_lock_cycles = %0d", t1 - t0);

    // 5. the ring latches in TRACK, lol_restart 1 and 0
    for (int k = 0; k < 2; k++) begin
      latch_starts = 0;
      reset();
      repeat (3) @(posedge clk_ref);  // writes are taken from the third edge after the release
      if (k == 1) wr(4'd0, 8'h00);  // lol_restart = 0
      wait_for(LOCKED, 1'b1, 1500, t_lock);
      repeat (10) @(posedge clk_ref);
      @(negedge clk_ref);
      kick();
      t0 = cyc;
      wait_for(EN_RING, 1'b0, 40, t1);
      $display("track_latched_lolr%0d_cycles = %0d", 1 - k, t1 - t0);
      rd_status(st);
      check(st[3] == 1'b1, $sformatf("the ring latched in TRACK: lol not set (status %b)", st));
      wait_for(EN_RING, 1'b1, 20, t2);
      $display("track_latched_lolr%0d_restart_cycles = %0d", 1 - k, t2 - t1);
      wait_for(LOCKED, 1'b1, 1500, t2);
      check(t2 > 0, $sformatf("no lock after the ring latched in TRACK, lol_restart %0d", 1 - k));
    end

    $display("failures = %0d", failures);
    $finish;
  end

  task automatic rd_status(output logic [7:0] d);
    reg_addr = 4'd3;
    #0.1;
    d = reg_rdata;
  endtask

endmodule

`default_nettype wire
