// pll_relock_tb: the logic (rtl/pll_ctrl.sv, its reset values) closed around the loop
// model, for the relock figure of bench model (simulation only).
//
// Sequence: reset; write N (+tb_ndiv, default 12) to the ndiv register; start; the logic's
// own start-up and band search, then the loop until `locked` has held for +tb_locked_us
// (default 2 us); standby (control register: standby = 1, lol_restart kept) for
// +tb_standby_us (default 5 us); wake (standby = 0); run +tb_after_us (default 6 us).
// +tb_wake_vctrl=V: at the end of the standby, before the wake, both of the model's
// capacitors are set to V (pll_model's set_vctrl): where a standby longer than the run
// leaves vctrl (bench model computes it from the transistors).
// The reference is an ideal 50 MHz clock. Prints (for urtide.model.relock_figures):
//   tb_locked T        time locked rose before standby (s)
//   tb_lock_band B     the band code then: the band that the search chose (with
//                      +tb_stop_at_lock the run ends here, after tb_done)
//   tb_standby T       the reference edge at which the standby write took effect (s)
//   tb_standby_outs H E R D C  the logic's hold, en_cp, en_ring, en_div and icp (decimal)
//                      at the end of the standby
//   tb_wake_vctrl V    with +tb_wake_vctrl: the vctrl set before the wake
//   tb_wake T          the reference edge at which the wake write took effect (s)
//   tb_band B1 B2      band code before standby and at the end
//   tb_hold_rises K    rises of hold after the wake
//   tb_searches K      rises of en_div with hold high after the wake: the divider runs
//                      under a held filter only in a search (RING, STEP, NEAR, VERIFY)
//   tb_done
// and, with +model_print_edges (passed to the model), every ref and fb rising edge. A
// lock that does not come within 60 us stops the run with $fatal.

`timescale 1ps / 1fs
`default_nettype none

module pll_relock_tb;
  localparam real TREF_PS = 20000.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;  // pulled low at 1 ps: a falling edge that every flop sees
  // the register port's variables and its task wr: a register write, taking effect at the
  // rising edge it returns after (clock ref_clk, reg_we low 1 ps after that edge)
`include "reg_bus.svh"
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic       hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok;
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;

  int  ndiv, hold_rises, searches;
  real locked_us, standby_us, after_us, wake_vctrl;
  bit  set_wake;
  logic [4:0] band_before;
  bit  counting;

  pll_ctrl ctrl (
      .clk_ref(ref_clk), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .band(band), .icp(icp), .s(s),
      .hold(hold), .en_cp(en_cp), .en_ring(en_ring), .en_div(en_div), .en_reg(en_reg),
      .locked(locked), .search_fail(search_fail), .ref_ok(ref_ok)
  );

  pll_model model (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  always #(TREF_PS / 2.0) ref_clk = ~ref_clk;

  always @(posedge hold) if (counting) hold_rises++;
  always @(posedge en_div) if (counting && hold === 1'b1) searches++;

  // +tb_trace: the logic's outputs whenever they change
  initial
    if ($test$plusargs("tb_trace"))
      forever begin
        @(band or icp or s or hold or en_cp or en_ring or en_div or locked or search_fail);
        $display("tb_trace %.6f us band %0d icp %0d s %0d hold %b en %b%b%b locked %b fail %b",
                 now_s() * 1e6, band, icp, s, hold, en_cp, en_ring, en_div, locked, search_fail,
                 " vctrl %.4f f %.2f MHz", vctrl_v, fvco_hz / 1e6);
      end

  function automatic real now_s();
    realtime t;
    t = $realtime;
    return t / 1.0e12;
  endfunction

  initial begin
    ndiv = 12;
    locked_us = 2.0;
    standby_us = 5.0;
    after_us = 6.0;
    if ($value$plusargs("tb_ndiv=%d", ndiv)) ;
    if ($value$plusargs("tb_locked_us=%g", locked_us)) ;
    if ($value$plusargs("tb_standby_us=%g", standby_us)) ;
    if ($value$plusargs("tb_after_us=%g", after_us)) ;
    set_wake = $value$plusargs("tb_wake_vctrl=%g", wake_vctrl);
    if (ndiv < 8 || ndiv > 12) $fatal(1, "pll_relock_tb: +tb_ndiv=%0d is outside 8..12", ndiv);
    hold_rises = 0;
    searches = 0;
    counting = 0;
    #1 rst_n = 1'b0;
    #(3.3 * TREF_PS);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    wr(4'd2, ndiv[7:0]);
    wr(4'd0, 8'h09);  // start, lol_restart kept
    fork
      begin
        wait (locked === 1'b1);
      end
      begin
        #(60.0e6);
        $fatal(1, "pll_relock_tb: no lock within 60 us of the start");
      end
    join_any
    disable fork;
    $display("tb_locked %.15e", now_s());
    $display("tb_lock_band %0d", band);
    if ($test$plusargs("tb_stop_at_lock")) begin
      $display("tb_done");
      $finish;
    end
    #(locked_us * 1.0e6);
    if (locked !== 1'b1) $fatal(1, "pll_relock_tb: lock lost before standby");
    band_before = band;
    wr(4'd0, 8'h0A);  // standby, lol_restart kept
    $display("tb_standby %.15e", now_s() - 1.0e-12);
    #(standby_us * 1.0e6);
    $display("tb_standby_outs %0d %0d %0d %0d %0d", hold, en_cp, en_ring, en_div, icp);
    if (set_wake) begin
      model.set_vctrl(wake_vctrl);
      $display("tb_wake_vctrl %.6f", wake_vctrl);
    end
    counting = 1;
    wr(4'd0, 8'h08);  // wake
    $display("tb_wake %.15e", now_s() - 1.0e-12);
    #(after_us * 1.0e6);
    $display("tb_band %0d %0d", band_before, band);
    $display("tb_hold_rises %0d", hold_rises);
    $display("tb_searches %0d", searches);
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
