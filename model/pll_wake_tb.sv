// pll_wake_tb: the co-simulated logic's wrapper (rtl/pll_ctrl_cosim.sv) around the loop
// model, for bench wake's comparison with the transistor loop (simulation only).
//
// The wrapper is compiled as the wake deck's logic is, with -DSTANDBY_PRESET
// -DWAKE_EDGE=K -DBAND=B -DNDIV=N (and -DREGULATE in the regulated mode), but without
// -DOP_PRESET (its outputs drive the model directly, not a deck's operating point): the
// logic starts in STANDBY with the band code valid, and the wrapper's write ends the
// standby at the K-th rising edge of the reference after the wrapper's power-on reset
// (released at 1 ps). WAKE, RELEASE and TRACK follow by the logic's own rules. The model
// starts with its ring and divider off (the logic's standby outputs) and, with
// +model_vctrl0=V, both capacitors at V (default the parameter set's vhold_v).
// The reference is an ideal 50 % clock of period +tb_tref (s, default 20 ns) whose first
// rising edge comes at +tb_ref_first (s, default 1.05 ns); the run ends half a period
// after its +tb_cycles-th rising edge (default 60). The model's own plusargs
// (+model_params, +model_vctrl0, +model_print_edges) pass through.
// Prints (for urtide.logic.wake_log):
//   tb_outs T HOLD EN_CP EN_RING EN_DIV LOCKED   at 1 ps (the preset) and whenever one of
//                                               those outputs changes (s; bits)
//   tb_band B                                   the band code at 1 ps
//   tb_done
// and, with +model_print_edges, every ref and fb rising edge ('pll_model edge ref T').

`timescale 1ps / 1fs
`default_nettype none

module pll_wake_tb;
  logic        ref_clk = 1'b0;
  logic        fb;
  logic [20:0] dout;
  logic [ 4:0] band;
  logic [ 3:0] icp;
  logic [ 2:0] s;
  logic        hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  real         vctrl_v, fvco_hz, phase_err_s;
  real         tref, t_first;
  int          n_cycles;

  pll_ctrl_cosim ctrl (
      .din ({ref_clk, fb, 1'b0}),
      .dout(dout)
  );

  assign {band, icp, s, hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok,
          en_bias} = dout;

  pll_model model (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v),
      .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  function automatic real now_s();
    realtime t;
    t = $realtime;
    return t / 1.0e12;
  endfunction

  // the preset at 1 ps (the wrapper drives dout from then on), then every change
  initial begin
    #2;
    $display("tb_band %0d", band);
    $display("tb_outs %.15e %0d %0d %0d %0d %0d", now_s(), hold, en_cp, en_ring, en_div, locked);
    forever begin
      @(hold or en_cp or en_ring or en_div or locked);
      $display("tb_outs %.15e %0d %0d %0d %0d %0d", now_s(), hold, en_cp, en_ring, en_div,
               locked);
    end
  end

  initial begin
    tref = 20.0e-9;
    t_first = 1.05e-9;
    n_cycles = 60;
    if ($value$plusargs("tb_tref=%g", tref)) ;
    if ($value$plusargs("tb_ref_first=%g", t_first)) ;
    if ($value$plusargs("tb_cycles=%d", n_cycles)) ;
    if (n_cycles < 1 || !(tref > 0.0) || !(t_first > 3.0e-12))
      $fatal(1, "pll_wake_tb: a plusarg is out of range");
    #(t_first * 1.0e12);
    repeat (n_cycles) begin
      ref_clk = 1'b1;
      #(0.5 * tref * 1.0e12);
      ref_clk = 1'b0;
      #(0.5 * tref * 1.0e12);
    end
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
