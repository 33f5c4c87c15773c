// pll_model_turnon_tb: the pump's turn-on in model/pll_model.sv (tests/test_model.py).
// Pump code 12, hold = 0. One of the pump's commands is held set and the other never comes:
//   +tb_dir=up   ref rises once at 10 ns, the ring and divider off (fb stays low): UP stays set
//   +tb_dir=dn   ref stays low, the ring and divider on from time 0 (fb's first rise at about
//                21 ns sets DN): DN stays set
// en_cp rises at 50 ns (or is on from time 0 with +tb_on_at_0) and falls at 350 ns; the
// filter then settles for 1 us, so that both capacitors hold the charge the pump delivered,
// and the pump code changes (with en_cp low) to make an event at which vctrl_v is updated.
// Prints `turnon v_start V v_end V`: vctrl at the start (before any command is set) and at
// the end (V).
// Plusargs: +model_params=FILE and +model_vctrl0=V as the model's.

`timescale 1ps / 1fs
`default_nettype none

module pll_model_turnon_tb;
  logic       ref_clk = 1'b0;
  logic [4:0] band = 5'd10;
  logic [3:0] icp = 4'd12;
  logic [2:0] s = 3'd4;
  logic       hold = 1'b0, en_cp = 1'b0, en_ring = 1'b0, en_div = 1'b0;
  logic       en_bias = 1'b1;  // the bias on throughout
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;
  real        v_start;
  string      dir;

  pll_model dut (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  initial begin
    if (!$value$plusargs("tb_dir=%s", dir)) $fatal(1, "+tb_dir=up or +tb_dir=dn is needed");
    if (dir != "up" && dir != "dn") $fatal(1, "+tb_dir=up or +tb_dir=dn is needed");
    if (dir == "dn") begin
      en_ring = 1'b1;
      en_div = 1'b1;
    end
    if ($test$plusargs("tb_on_at_0")) en_cp = 1'b1;
    #1;
    v_start = vctrl_v;
    #9999;
    if (dir == "up") ref_clk = 1'b1;
    #40000;
    en_cp = 1'b1;
    #300000;
    en_cp = 1'b0;
    #1000000;
    icp = 4'd0;  // an input change (the pump is off): the model updates vctrl_v at events
    #1;
    $display("turnon v_start %.12f v_end %.12f", v_start, vctrl_v);
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
