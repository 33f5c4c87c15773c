// pll_model_ringwake_tb: the ring's wake in model/pll_model.sv (tests/test_model.py).
// Band 10, N = 12, the pump off (en_cp = 0, no reference edge), hold = 1 (vctrl at vhold),
// the bias on. The ring and the divider off from time 0, both enabled at 100 ns (or on
// from time 0 with +tb_on_at_0); the run ends at 1 us. +model_print_edges prints each fb
// rising edge, from which the test reads the ring's phase against its wake table.
// Plusargs: +model_params=FILE and +model_print_edges as the model's.

`timescale 1ps / 1fs
`default_nettype none

module pll_model_ringwake_tb;
  logic       ref_clk = 1'b0;
  logic [4:0] band = 5'd10;
  logic [3:0] icp = 4'd12;
  logic [2:0] s = 3'd4;
  logic       hold = 1'b1, en_cp = 1'b0, en_ring = 1'b0, en_div = 1'b0;
  logic       en_bias = 1'b1;
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;

  pll_model dut (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v),
      .fvco_hz(fvco_hz), .phase_err_s(phase_err_s)
  );

  initial begin
    if ($test$plusargs("tb_on_at_0")) begin
      en_ring = 1'b1;
      en_div = 1'b1;
    end
    #100000;
    en_ring = 1'b1;
    en_div = 1'b1;
    #900000;
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
