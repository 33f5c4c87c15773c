// pll_ctrl_cosim: pll_ctrl wrapped for ngspice's d_cosim, run by Icarus (ivlng) or
// built with vlnggen for Verilator. Simulation only; not for synthesis.
//
// Ports: ONE input vector and ONE output vector, because Verilator's vlnggen
// reorders ports. d_cosim maps the first node of a vector in the deck to the
// vector's most significant bit, so list the nodes in the order below.
//   din[2:0]   = {clk_ref, fb, rst}
//                rst: active high, asynchronous; a bench that does not reset the
//                logic ties it to 0.
//   dout[20:0] = {band[4:0], icp[3:0], s[2:0], hold, en_cp, en_ring, en_div,
//                 en_reg, locked, search_fail, ref_ok, en_bias}
//                ref_ok (dout[1]): the fb-domain watchdog's flop, not synchronous to
//                clk_ref (rtl/README.md, Ports); 0 out of reset, so its preset is 0.
//                en_bias (dout[0], the last node): the bias block on, 1 out of reset
//                (0 only in power-down). Each was added after the others, so that
//                each earlier node keeps its place counted from the first.
// Compile defines (defaults in brackets):
//   -DBAND=<0..31> [16]   band code out of reset
//   -DNDIV=<8..12> [12]   N out of reset: s = N - 8, icp = pll_ctrl's pump code table
//                         entry for N (its reset parameters)
//   A preset out of range stops the simulation with $fatal (pll_ctrl itself would
//   clamp N; here a wrong preset is a bench error).
//   -DSTART_TRACKING      pll_ctrl starts in TRACK, the state after a search: hold 0,
//                         en_cp, en_ring, en_div 1, band = BAND, code valid, and its
//                         lock detector counts from the start, so `locked` rises by
//                         the logic's own rule (27th clk_ref rising edge after the
//                         reset is released, with fb locked). Without it pll_ctrl
//                         runs its whole start-up from BIAS (ring off, hold 1).
//                         The preset of en_div is 0 here (see "Operating point"): the
//                         divider is released at 1 ps, as TRACK's entry releases it.
//   -DREGULATE            the control bit regulate set out of reset (pll_ctrl's
//                         REGULATE_RESET): en_reg follows en_ring, the ring's supply
//                         regulator on while the ring runs. Without it the direct mode.
//   -DLOCK_START=<0..23> [0]  with START_TRACKING: passing windows that the lock
//                         detector holds as counted out of reset, so `locked` rises that
//                         many reference edges sooner (pll_ctrl's LOCK_START).
//   -DSTANDBY_PRESET      pll_ctrl starts in STANDBY (its START_STANDBY), the state that a
//                         standby after a search leaves: hold 1, en_cp, en_ring, en_div 0,
//                         band = BAND, code valid, the standby bit set. Not with
//                         START_TRACKING.
//   -DWAKE_EDGE=<3..1023> with STANDBY_PRESET: the wrapper writes the control register
//                         (standby 0, lol_restart 1, regulate as REGULATE gives it, start
//                         and manual 0) so that the write takes effect at that clk_ref
//                         rising edge after the reset is released (counting from 1; from
//                         the 3rd on the logic runs): WAKE follows at the next edge, RELEASE
//                         two edges later, TRACK (en_cp and en_div on) four edges after the
//                         write's edge. Without it the logic stays in standby.
//   -DOP_PRESET           see "Operating point" below.
// Plusarg (Icarus): `vvp pll_ctrl_cosim.vvp +print_preset` prints one line
//   `preset_dout = <21 binary digits, msb first>`, the value of dout out of reset for
//   the defines given, and exits 0: the bits that a deck writes with `~`. A build
//   for Verilator leaves it out (see below).
// Reset: a power-on reset pulls pll_ctrl's rst_n low at simulation time 0 (the
// falling edge is made at time 0 with #0, after every process has started, so the
// registers hold their reset values from time 0) and lets it go at 1 ps; rst_n also
// follows din's rst bit. pll_ctrl lets its logic run two clk_ref rising edges after
// that, so the codes never pass through an unknown or default value.
// dout is held at 0 until 1 ps, then carries the codes. 0 is what d_cosim itself
// drives at ngspice's operating point; and d_cosim drops the outputs of the
// co-simulator's first evaluation (Verilator's runs at time 0 with its registers
// still 0).
// Operating point: d_cosim drives every output 0 at ngspice's operating point and
// passes the Verilog values on only after the first time step (about 60 ps in
// benches/cosim_smoke.sp). With -DOP_PRESET, dout carries each bit XOR its preset
// (dout out of reset, taken from pll_ctrl's outputs at 1 ps while its reset is
// held, the value that +print_preset prints), and the deck writes `~node` in
// d_cosim's output list for exactly the bits whose preset is 1: the operating point
// then sees the preset codes, and no output moves at the start. A `~` missing or
// extra gives that bit inverted.
// With -DSTART_TRACKING the preset of en_div is 0, not its value out of reset: the
// operating point sees en_div = 0, so the divider sits in its reset state (its static
// counter flops set, fb low), and en_div rises when dout is first driven (1 ps plus
// d_cosim's delay): the divider starts counting from that state, as after the release
// at TRACK's entry, not from whatever state the operating point gives its flops (the
// loop bench's first fb period was one input period short in a run from such a state).
// The register port is not brought out: the codes are the presets, and the one write that
// the wrapper makes is WAKE_EDGE's.

`timescale 1ps / 1ps
`default_nettype none

`ifndef BAND
`define BAND 16
`endif
`ifndef NDIV
`define NDIV 12
`endif
`ifndef LOCK_START
`define LOCK_START 0
`endif
`ifndef WAKE_EDGE
`define WAKE_EDGE 0
`endif

module pll_ctrl_cosim (
    input  logic [ 2:0] din,
    output logic [20:0] dout
);

  localparam int BAND_PRESET = `BAND;
  localparam int NDIV_PRESET = `NDIV;
  localparam int LOCK_PRESET = `LOCK_START;
  localparam logic [4:0] BAND_CODE = BAND_PRESET[4:0];
`ifdef START_TRACKING
  localparam bit TRACKING = 1'b1;
`else
  localparam bit TRACKING = 1'b0;
`endif
`ifdef REGULATE
  localparam bit REGULATED = 1'b1;
`else
  localparam bit REGULATED = 1'b0;
`endif
`ifdef STANDBY_PRESET
  localparam bit STANDBY = 1'b1;
`else
  localparam bit STANDBY = 1'b0;
`endif
  localparam int WAKE_AT = `WAKE_EDGE;  // 0: no wake write
`ifdef OP_PRESET
  localparam bit OP_PRESET_ON = 1'b1;
`else
  localparam bit OP_PRESET_ON = 1'b0;
`endif

  logic        clk_ref, fb, rst;
  logic        por_n;
  logic        out_on;
  logic        rst_n;
  logic [ 7:0] reg_rdata;
  logic [ 4:0] band;
  logic [ 3:0] icp;
  logic [ 2:0] s;
  logic        hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  logic [20:0] codes;
  logic [20:0] preset;  // codes out of reset, taken at 1 ps
  localparam logic [20:0] EN_DIV_BIT = 21'b100000;  // en_div is dout[5]
  logic [ 9:0] edges;   // clk_ref rising edges since the reset's release (saturating)
  logic        wake_we;

  assign {clk_ref, fb, rst} = din;

  initial begin
    if (BAND_PRESET < 0 || BAND_PRESET > 31)
      $fatal(1, "pll_ctrl_cosim: BAND=%0d is outside 0..31", BAND_PRESET);
    if (NDIV_PRESET < 8 || NDIV_PRESET > 12)
      $fatal(1, "pll_ctrl_cosim: NDIV=%0d is outside 8..12", NDIV_PRESET);
    if (LOCK_PRESET < 0 || LOCK_PRESET > 23)
      $fatal(1, "pll_ctrl_cosim: LOCK_START=%0d is outside 0..23", LOCK_PRESET);
    if (STANDBY && TRACKING)
      $fatal(1, "pll_ctrl_cosim: STANDBY_PRESET and START_TRACKING together");
    if (WAKE_AT != 0 && !STANDBY)
      $fatal(1, "pll_ctrl_cosim: WAKE_EDGE=%0d without STANDBY_PRESET", WAKE_AT);
    if (WAKE_AT != 0 && (WAKE_AT < 3 || WAKE_AT > 1023))
      $fatal(1, "pll_ctrl_cosim: WAKE_EDGE=%0d is outside 3..1023", WAKE_AT);
  end

  // Power-on reset: 1 -> 0 at time 0 (after every process has started), 1 at 1 ps.
  initial begin
    por_n  = 1'b1;
    out_on = 1'b0;
    preset = 21'd0;
    #0 por_n = 1'b0;
    #1 preset = TRACKING ? (codes & ~EN_DIV_BIT) : codes;
`ifndef VERILATOR
    // Icarus only: under d_cosim a Verilator build that calls $test$plusargs hung at
    // the start of the transient (tests/test_rtl.py, ngspice 45, Verilator 5.046)
    if ($test$plusargs("print_preset")) begin
      $display("preset_dout = %b", preset);
      $finish(0);
    end
`endif
    por_n  = 1'b1;
    out_on = 1'b1;
  end

  assign rst_n = por_n & ~rst;

  // The wake write: reg_we high from the rising edge before WAKE_EDGE to WAKE_EDGE, so that
  // pll_ctrl takes the write at that edge (the count and pll_ctrl's flops change at the same
  // edges, so the write is seen over exactly one of them).
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) edges <= '0;
    else if (edges != 10'h3FF) edges <= edges + 1'b1;

  assign wake_we = (WAKE_AT != 0) && (int'(edges) == WAKE_AT - 1);

  pll_ctrl #(
      .BAND_RESET    (BAND_CODE),
      .NDIV_RESET    (NDIV_PRESET),
      .START_TRACKING(TRACKING),
      .START_STANDBY (STANDBY),
      .REGULATE_RESET(REGULATED),
      .LOCK_START    (LOCK_PRESET)
  ) u_ctrl (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .fb         (fb),
      .reg_we     (wake_we),
      .reg_addr   (wake_we ? 4'd0 : 4'd3),
      .reg_wdata  (wake_we ? {3'b000, REGULATED, 4'b1000} : 8'd0),
      .reg_rdata  (reg_rdata),
      .band       (band),
      .icp        (icp),
      .s          (s),
      .hold       (hold),
      .en_cp      (en_cp),
      .en_ring    (en_ring),
      .en_div     (en_div),
      .en_reg     (en_reg),
      .locked     (locked),
      .search_fail(search_fail),
      .ref_ok     (ref_ok),
      .en_bias    (en_bias)
  );

  assign codes = {band, icp, s, hold, en_cp, en_ring, en_div, en_reg, locked, search_fail,
                  ref_ok, en_bias};
  assign dout  = out_on ? (codes ^ (OP_PRESET_ON ? preset : 21'd0)) : 21'd0;

  // reg_rdata (the status word) is not brought out.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_rdata;
  assign unused_rdata = ^reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule

`default_nettype wire
