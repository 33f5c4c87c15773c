// pll_model_step_tb: the loop model alone, from a chosen start, for a phase-step run
// (simulation only). Used by urtide/model.py (sv_phase_errors) and tests/test_model.py.
//
// The codes are held constant (no logic): band, pump code and swallow count from plusargs,
// hold = 0, every enable on. The reference is an ideal 50 % clock of period +tb_tref
// (s, default 20 ns) whose first rising edge comes at +tb_ref_first (s, default 20 ns).
// The model's own plusargs (+model_params, +model_vctrl0, +model_fb_first,
// +model_print_edges, +model_print_errors) pass through. The run stops
// +tb_cycles (default 80) reference periods after the first edge and prints
// 'tb_done'.
// Plusargs: +tb_band=B +tb_icp=CODE +tb_s=S (N = 8 + S), as decimal integers.

`timescale 1ps / 1fs
`default_nettype none

module pll_model_step_tb;
  logic       ref_clk;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic       hold, en_cp, en_ring, en_div;
  logic       en_bias = 1'b1;  // the bias on throughout
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;

  int  b_arg, icp_arg, s_arg, n_cycles;
  real tref, t_first;

  pll_model dut (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  initial begin
    b_arg = 16;
    icp_arg = 12;
    s_arg = 4;
    n_cycles = 80;
    tref = 20.0e-9;
    t_first = 20.0e-9;
    if ($value$plusargs("tb_band=%d", b_arg)) ;
    if ($value$plusargs("tb_icp=%d", icp_arg)) ;
    if ($value$plusargs("tb_s=%d", s_arg)) ;
    if ($value$plusargs("tb_cycles=%d", n_cycles)) ;
    if ($value$plusargs("tb_tref=%g", tref)) ;
    if ($value$plusargs("tb_ref_first=%g", t_first)) ;
    if (b_arg < 0 || b_arg > 31 || icp_arg < 0 || icp_arg > 15 || s_arg < 0 || s_arg > 7
        || n_cycles < 1 || !(tref > 0.0) || !(t_first > 0.0))
      $fatal(1, "pll_model_step_tb: a plusarg is out of range");
    band = b_arg[4:0];
    icp = icp_arg[3:0];
    s = s_arg[2:0];
    hold = 1'b0;
    en_cp = 1'b1;
    en_ring = 1'b1;
    en_div = 1'b1;
    ref_clk = 1'b0;
    /* verilator lint_off ZERODLY */
    #(t_first * 1.0e12);
    repeat (n_cycles) begin
      ref_clk = 1'b1;
      #(0.5 * tref * 1.0e12);
      ref_clk = 1'b0;
      #(0.5 * tref * 1.0e12);
    end
    /* verilator lint_on ZERODLY */
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
