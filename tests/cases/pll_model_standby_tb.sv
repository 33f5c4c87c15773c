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
// Plusarg +model_params=FILE as the model's.

`timescale 1ps / 1fs
`default_nettype none

module pll_model_standby_tb;
  logic       ref_clk = 1'b0;
  logic [4:0] band = 5'd10;
  logic [3:0] icp = 4'd12;
  logic [2:0] s = 3'd4;
  logic       hold = 1'b0, en_cp = 1'b1, en_ring = 1'b1, en_div = 1'b1;
  logic       fb;
  real        vctrl_v, fvco_hz, phase_err_s;
  int         edges;
  real        vmid;
  realtime    t_en;

  pll_model dut (
      .ref_clk(ref_clk), .band(band), .icp(icp), .s(s), .hold(hold), .en_cp(en_cp),
      .en_ring(en_ring), .en_div(en_div), .fb(fb), .vctrl_v(vctrl_v), .fvco_hz(fvco_hz),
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
    hold = 1'b1;
    phase("hold", 3.0);
    $display("tb_done");
    $finish;
  end
endmodule

`default_nettype wire
