// pll_ctrl_cosim: pll_ctrl wrapped for ngspice's d_cosim, run by Icarus (ivlng) or
// built with vlnggen for Verilator. Simulation only; not for synthesis.
//
// Ports: ONE input vector and ONE output vector, because Verilator's vlnggen
// reorders ports. d_cosim maps the first node of a vector in the deck to the
// vector's most significant bit, so list the nodes in the order below.
//   din[2:0]   = {clk_ref, fb, rst}
//                rst: active high, asynchronous; a bench that does not reset the
//                logic ties it to 0.
//   dout[17:0] = {band[4:0], icp[3:0], s[2:0], hold, en_cp, en_ring, en_div,
//                 locked, search_fail}
// Presets, set at compile time (defaults in brackets):
//   -DBAND=<0..31> [16]   band code out of reset
//   -DNDIV=<8..12> [12]   N out of reset: icp = N, s = N - 8
//   A preset out of range stops the simulation with $fatal (pll_ctrl itself would
//   clamp N; here a wrong preset is a bench error).
//   -DOP_PRESET           see "Operating point" below.
// Reset: a power-on reset pulls pll_ctrl's rst_n low at simulation time 0 (the
// falling edge is made at time 0 with #0, after every process has started, so the
// registers hold their preset values from time 0) and lets it go at 1 ps; rst_n
// also follows din's rst bit. pll_ctrl lets its logic run two clk_ref rising edges
// after that, so the codes never pass through an unknown or default value.
// dout is held at 0 until 1 ps, then carries the codes. 0 is what d_cosim itself
// drives at ngspice's operating point; and d_cosim drops the outputs of the
// co-simulator's first evaluation (Verilator's runs at time 0 with its registers
// still 0: a 1 there, e.g. icp3 from icp = 8 + s, was never passed on).
// Operating point: d_cosim drives every output 0 at ngspice's operating point and
// passes the Verilog values on only after the first time step (about 60 ps in
// benches/cosim_smoke.sp). With -DOP_PRESET, dout carries each bit XOR its preset
// value (the value out of reset: BAND, N, N - 8, hold 0, enables 1, locked 0,
// search_fail 0), and the deck writes `~node` in d_cosim's output list for exactly
// the bits whose preset is 1: the operating point then sees the preset codes, and
// no output moves at the start. A `~` missing or extra gives that bit inverted.
// The register port is not brought out: the codes are the presets.

`timescale 1ps / 1ps
`default_nettype none

`ifndef BAND
`define BAND 16
`endif
`ifndef NDIV
`define NDIV 12
`endif

module pll_ctrl_cosim (
    input  logic [ 2:0] din,
    output logic [17:0] dout
);

  localparam int BAND_PRESET = `BAND;
  localparam int NDIV_PRESET = `NDIV;
  localparam logic [4:0] BAND_CODE = BAND_PRESET[4:0];
  localparam logic [3:0] NDIV_CODE = NDIV_PRESET[3:0];

  // value of dout out of reset
  localparam logic [17:0] PRESET = {
    BAND_CODE, NDIV_CODE, NDIV_CODE[2:0], 1'b0, 3'b111, 1'b0, 1'b0
  };
`ifdef OP_PRESET
  localparam bit OP_PRESET_ON = 1'b1;
`else
  localparam bit OP_PRESET_ON = 1'b0;
`endif
  localparam logic [17:0] OUT_XOR = OP_PRESET_ON ? PRESET : 18'd0;

  logic       clk_ref, fb, rst;
  logic       por_n;
  logic       out_on;
  logic       rst_n;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic       hold, en_cp, en_ring, en_div, locked, search_fail;

  assign {clk_ref, fb, rst} = din;

  initial begin
    if (BAND_PRESET < 0 || BAND_PRESET > 31)
      $fatal(1, "pll_ctrl_cosim: BAND=%0d is outside 0..31", BAND_PRESET);
    if (NDIV_PRESET < 8 || NDIV_PRESET > 12)
      $fatal(1, "pll_ctrl_cosim: NDIV=%0d is outside 8..12", NDIV_PRESET);
  end

  // Power-on reset: 1 -> 0 at time 0 (after every process has started), 1 at 1 ps.
  initial begin
    por_n  = 1'b1;
    out_on = 1'b0;
    #0 por_n = 1'b0;
    #1 por_n = 1'b1;
    out_on = 1'b1;
  end

  assign rst_n = por_n & ~rst;

  pll_ctrl #(
      .BAND_RESET(BAND_CODE),
      .NDIV_RESET(NDIV_PRESET),
      .EN_RESET  (3'b111)
  ) u_ctrl (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .fb         (fb),
      .reg_we     (1'b0),
      .reg_addr   (2'd3),
      .reg_wdata  (8'd0),
      .reg_rdata  (reg_rdata),
      .band       (band),
      .icp        (icp),
      .s          (s),
      .hold       (hold),
      .en_cp      (en_cp),
      .en_ring    (en_ring),
      .en_div     (en_div),
      .locked     (locked),
      .search_fail(search_fail)
  );

  assign dout = out_on ? ({band, icp, s, hold, en_cp, en_ring, en_div, locked, search_fail}
                          ^ OUT_XOR) : 18'd0;

  // reg_rdata (the status word) is not brought out.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_rdata;
  assign unused_rdata = ^reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule

`default_nettype wire
