// pll_model_standby_tb: the enables and the hold of model/pll_model.sv (tests/test_model.py).
// Codes held: band 10, pump code 12, N = 12; the reference an ideal 50 MHz clock; the loop
// starts locked (+model_vctrl0 at the lock point is the test's).
// Each phase prints `phase NAME fb_edges F fvco_mhz X vctrl_v V vmid_v W fb B`, W being
// vctrl half way through the phase:
//   run      2 us, everything on (the loop locked)
//   standby  1 us, en_cp = en_ring = en_div = 0 (as the logic's standby): no fb edge, the
//            ring's frequency 0, vctrl kept
//   wake     2 us, every enable on again (the ring restarts after ring_start_s)
//   div0     1 us, en_div = 0, en_cp = 0: fb low, the ring runs, vctrl kept
//   first    en_div rises: `first_fb_ps T`, the time to the first fb edge
//   hold     3 us, hold = 1, en_cp = 0: vctrl pulled to vhold
//   pwrdn    4 us, the power-down: en_ring = en_div = en_bias = 0, hold = 1: vhold is 0 and
//            vctrl follows it down
//   then     en_bias rises: `bias_49ns_v V` and `bias_61ns_v V`, vctrl 49 and 61 ns later
//            (vhold returns BIAS_WAKE_S = 50 ns after the rise; the model updates vctrl_v at
//            its events, here the reference's edges every 10 ns, from the hold phase on
//            5 ns before each sample: vctrl at 45 and 55 ns)
//   bias     8 us, hold = 1: vctrl back at vhold
//   nobias   1 us, hold = 0, en_bias = 0, en_ring = en_div = 1: the ring does not run
//            without the bias; `bias_on_v V`, vctrl at its end; en_bias rises:
//            `bias_first_fb_ps T`, the time to the first fb edge (the bias's start, the
//            ring's, the divider's first count)
// Plusarg +model_params=FILE as the model's.

`timescale 1ps / 1fs
`default_nettype none

module pll_model_standby_tb;
  logic       ref_clk = 1'b0;
  logic [4:0] band = 5'd10;
  logic [3:0] icp = 4'd12;
  logic [2:0] s = 3'd4;
  logic       hold = 1'b0, en_cp = 1'b1, en_ring = 1'b1, en_div = 1'b1;
  logic       en_bias = 1'b1;
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;
  int         edges;
  real        vmid;
  realtime    t_en;

  pll_model dut (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .en_bias(en_bias), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
      .phase_err_s(phase_err_s)
  );

  always #10000 ref_clk = ~ref_clk;
  always @(posedge fb) edges++;

  task automatic phase(input string name, input real us);
    edges = 0;
    #(us * 0.5e6);
    vmid = vctrl_v;
    #(us * 0.5e6);
    $display("phase %s fb_edges %0d fvco_mhz %.6f vctrl_v %.9f vmid_v %.9f fb %b", name,
             edges, fvco_hz / 1e6, vctrl_v, vmid, fb);
  endtask

  initial begin
    edges = 0;
    phase("run", 2.0);
    en_cp = 1'b0;
    en_ring = 1'b0;
    en_div = 1'b0;
    phase("standby", 1.0);
    en_cp = 1'b1;
    en_ring = 1'b1;
    en_div = 1'b1;
    phase("wake", 2.0);
    en_cp = 1'b0;
    en_div = 1'b0;
    phase("div0", 1.0);
    en_div = 1'b1;
    t_en = $realtime;
    @(posedge fb);
    $display("first_fb_ps %.3f", $realtime - t_en);
    // from here each phase starts 5 ns after a reference edge, so that each sample of
    // vctrl_v (updated at the model's events, the reference's edges every 10 ns) is its
    // value 5 ns earlier, at an exact time
    @(posedge ref_clk);
    #5000;
    hold = 1'b1;
    phase("hold", 3.0);
    // the power-down: every enable off and the bias off, the filter held (vhold 0)
    en_ring = 1'b0;
    en_div = 1'b0;
    en_bias = 1'b0;
    phase("pwrdn", 4.0);
    // the bias on again: vhold returns BIAS_WAKE_S (50 ns) later
    en_bias = 1'b1;
    #49000 $display("bias_49ns_v %.9f", vctrl_v);
    #12000 $display("bias_61ns_v %.9f", vctrl_v);
    phase("bias", 8.0);
    // the ring waits for the bias: the filter released (vctrl kept), the ring and the
    // divider enabled with the bias off, then the bias on
    hold = 1'b0;
    en_bias = 1'b0;
    en_ring = 1'b1;
    en_div = 1'b1;
    phase("nobias", 1.0);
    $display("bias_on_v %.9f", vctrl_v);
    t_en = $realtime;
    en_bias = 1'b1;
    @(posedge fb);
    $display("bias_first_fb_ps %.3f", $realtime - t_en);
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
