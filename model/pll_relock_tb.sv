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
// +tb_powerdown_us=T (T > 0): after that, a power-down (control register: powerdown = 1,
// lol_restart kept) for T us, then the power-down cleared (powerdown = 0) and the run goes
// on until `locked` rises (through BIAS, RING and, with the band code kept valid, no
// search), at most 30 us. +tb_pd_vctrl=V: at the end of the power-down, before the clear,
// both of the model's capacitors are set to V: where a power-down longer than the run
// leaves vctrl (0 V: vhold is 0 with the bias off, and the filter follows it).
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
//   with +tb_powerdown_us:
//   tb_powerdown T     the reference edge at which the power-down write took effect (s)
//   tb_powerdown_outs H E R D G B C N  the logic's hold, en_cp, en_ring, en_div, en_reg,
//                      en_bias, icp and band (decimal) at the end of the power-down
//   tb_pd_vctrl V      with +tb_pd_vctrl: the vctrl set before the clear
//   tb_pd_clear T      the reference edge at which the clear took effect (s)
//   tb_pd_locked T     when `locked` rose after the clear (s)
//   tb_pd_band B1 B2   band code before the power-down and when locked rose
//   tb_pd_steps K      reference cycles in the search state STEP after the clear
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
  logic       hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;

  int  ndiv, hold_rises, searches, pd_steps;
  real locked_us, standby_us, after_us, wake_vctrl, powerdown_us, pd_vctrl;
  bit  set_wake, set_pd_vctrl, pd_counting;
  logic [4:0] band_pd;
  localparam logic [3:0] ST_STEP_CODE = 4'd2;  // pll_ctrl's state ST_STEP (its encoding)
  logic [4:0] band_before;
  bit  counting;

  pll_ctrl ctrl (
      .clk_ref(ref_clk), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .band(band), .icp(icp), .s(s),
      .hold(hold), .en_cp(en_cp), .en_ring(en_ring), .en_div(en_div), .en_reg(en_reg),
      .locked(locked), .search_fail(search_fail), .ref_ok(ref_ok), .en_bias(en_bias)
  );

  pll_model model (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  always #(TREF_PS / 2.0) ref_clk = ~ref_clk;

  always @(posedge hold) if (counting) hold_rises++;
  always @(posedge en_div) if (counting && hold === 1'b1) searches++;
  always @(posedge ref_clk) #1 if (pd_counting && ctrl.state_q == ST_STEP_CODE) pd_steps++;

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
    powerdown_us = 0.0;
    if ($value$plusargs("tb_powerdown_us=%g", powerdown_us)) ;
    set_pd_vctrl = $value$plusargs("tb_pd_vctrl=%g", pd_vctrl);
    pd_steps = 0;
    pd_counting = 0;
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
    if (powerdown_us > 0.0) begin
      counting = 0;
      band_pd = band;
      wr(4'd0, 8'h28);  // powerdown, lol_restart kept
      $display("tb_powerdown %.15e", now_s() - 1.0e-12);
      #(powerdown_us * 1.0e6);
      $display("tb_powerdown_outs %0d %0d %0d %0d %0d %0d %0d %0d", hold, en_cp, en_ring,
               en_div, en_reg, en_bias, icp, band);
      if (set_pd_vctrl) begin
        model.set_vctrl(pd_vctrl);
        $display("tb_pd_vctrl %.6f", pd_vctrl);
      end
      pd_counting = 1;
      wr(4'd0, 8'h08);  // powerdown cleared
      $display("tb_pd_clear %.15e", now_s() - 1.0e-12);
      fork
        begin
          wait (locked === 1'b1);
        end
        begin
          #(30.0e6);
          $fatal(1, "pll_relock_tb: no lock within 30 us of the power-down's clear");
        end
      join_any
      disable fork;
      $display("tb_pd_locked %.15e", now_s());
      $display("tb_pd_band %0d %0d", band_pd, band);
      $display("tb_pd_steps %0d", pd_steps);
    end
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
