// pll_ctrl: Urtide's control logic, first cut.
//
// What it does
//   - Register block, written and read in the clk_ref domain:
//       addr 0  control   bit 0 en_cp, bit 1 en_ring, bit 2 en_div (read/write);
//                         bit 3 reserved for the band search's start (written
//                         value ignored, reads 0); bits 7:4 read 0.
//       addr 1  band      bits 4:0 band code (read/write); bits 7:5 ignored, read 0.
//       addr 2  ndiv      N, 8 bits. A write outside 8..12 is CLAMPED: 0..7 gives 8,
//                         13..255 gives 12. Reads return N. icp = N, s = N - 8.
//       addr 3  status    read only, writes ignored: bit 0 locked, bit 1 search_fail,
//                         bit 2 reads 0, bits 7:3 band.
//     Reset values come from parameters (BAND_RESET, NDIV_RESET, EN_RESET), so the
//     codes are right as soon as reset is asserted. NDIV_RESET is clamped like a write.
//   - Lock detector (frequency comparison), driving `locked`:
//       fb clocks a 6-bit binary counter whose registered Gray code is sampled
//       through two flops in the clk_ref domain (one bit changes per fb edge, so a
//       sample is the count or the count one edge earlier). Every 16 clk_ref cycles
//       (one window) the sampled count is differenced with the previous window's.
//       A window passes when its count c is 16 +-1 (15..17) AND, with the window
//       before, c_prev + c is 32 +-1 (31..33). The pair test is what rejects fb at
//       15/16 or 17/16 of clk_ref: each of those windows counts 15 or 17, but two
//       of them count 30 or 34. (Sampling makes each window's count uncertain by
//       +-1; the uncertainty of the middle sample cancels in the pair.)
//       locked rises at the end of the second passing window in a row and falls at
//       the end of the first window that fails. The first window after reset only
//       takes the baseline count. Timing from rst_n rising, fb at clk_ref's
//       frequency: locked rises at the 50th clk_ref rising edge (2 edges of reset
//       synchroniser, then 3 windows: baseline, first pass, second pass).
//       Accepted: a steady frequency error up to about +-3 % (one edge in 32);
//       rejected: +-6.25 % (one edge in 16) and beyond; in between it may go either
//       way. When fb's frequency passes through the accepted band (e.g. a jump from
//       15/16 straight to 17/16 puts 16 edges in one window), locked may pulse for
//       one window. A 6-bit count aliases only for fb at 79..81 edges a window
//       (about 5x clk_ref), far above what the divider makes.
//   - Resets: rst_n is asynchronous, active low, and resets every flop directly
//     (so a reset is seen on the level of rst_n, from time 0 in a two-state
//     simulator too). Its release is brought into each domain by a two-flop
//     synchroniser (clk_ref, and fb for the fb counter) whose output enables every
//     state change of that domain: at the asynchronous release each flop's D equals
//     its reset value, so a release close to a clock edge changes nothing.
//
// Not built yet (the ports are here so that they slot in): the start-up sequencer,
// the frequency detector and binary band search (hold = 0 and search_fail = 0 in
// this cut), standby entry and wake.
//
// Clocks: clk_ref (50 MHz reference) and fb (the divider's output) are asynchronous
// to each other; the only path between them is the Gray count through the two-flop
// synchroniser (and the fb domain's reset, which is rst_n itself).
//
// Checked by: tests/cases/pll_ctrl_tb.sv (run by tests/test_rtl.py), and in
// co-simulation by benches/cosim_smoke.sp through rtl/pll_ctrl_cosim.sv.

`timescale 1ps / 1ps
`default_nettype none

module pll_ctrl #(
    parameter logic [4:0] BAND_RESET = 5'd16,  // band code out of reset
    parameter int         NDIV_RESET = 12,     // N out of reset (clamped to 8..12)
    parameter logic [2:0] EN_RESET   = 3'b111  // {en_div, en_ring, en_cp} out of reset
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [3:0] icp,
    output logic [2:0] s,
    output logic       hold,
    output logic       en_cp,
    output logic       en_ring,
    output logic       en_div,
    output logic       locked,
    output logic       search_fail
);

  // ---------------------------------------------------------------- constants
  localparam int CW = 6;  // fb counter width

  localparam int NDIV_CLAMPED = (NDIV_RESET < 8) ? 8 : (NDIV_RESET > 12) ? 12 : NDIV_RESET;
  localparam logic [7:0] NDIV_RESET_CODE = NDIV_CLAMPED[7:0];
  // For N in 8..12 (binary 1000..1100), N - 8 is N's three low bits.
  localparam logic [2:0] S_RESET = NDIV_RESET_CODE[2:0];

  // window limits: one window 16 +-1 fb edges, two windows 32 +-1
  localparam logic [CW-1:0] WIN_MIN = 15;
  localparam logic [CW-1:0] WIN_MAX = 17;
  localparam logic [CW:0]   PAIR_MIN = 31;
  localparam logic [CW:0]   PAIR_MAX = 33;

  // s code (N - 8) for a written N, clamped to 8..12
  function automatic logic [2:0] s_of_n(input logic [7:0] n);
    if (n < 8'd8) s_of_n = 3'd0;
    else if (n > 8'd12) s_of_n = 3'd4;
    else s_of_n = n[2:0];
  endfunction

  function automatic logic [CW-1:0] bin2gray(input logic [CW-1:0] b);
    bin2gray = b ^ (b >> 1);
  endfunction

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    gray2bin = b;
  endfunction

  // ------------------------------------------------ reset synchroniser, clk_ref
  logic [1:0] rst_ref_sync;
  logic       run_ref;  // reset released in the clk_ref domain

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_ref_sync <= 2'b00;
    else rst_ref_sync <= {rst_ref_sync[0], 1'b1};

  assign run_ref = rst_ref_sync[1];

  // ------------------------------------------------------------ register block
  logic [2:0] en_q;    // {en_div, en_ring, en_cp}
  logic [4:0] band_q;
  logic [2:0] s_q;     // N - 8

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      en_q   <= EN_RESET;
      band_q <= BAND_RESET;
      s_q    <= S_RESET;
    end else if (run_ref && reg_we) begin
      case (reg_addr)
        2'd0:    en_q <= reg_wdata[2:0];
        2'd1:    band_q <= reg_wdata[4:0];
        2'd2:    s_q <= s_of_n(reg_wdata);
        default: ;  // addr 3: status, read only
      endcase
    end

  always_comb
    case (reg_addr)
      2'd0:    reg_rdata = {5'b00000, en_q};
      2'd1:    reg_rdata = {3'b000, band_q};
      2'd2:    reg_rdata = 8'd8 + {5'b00000, s_q};
      default: reg_rdata = {band_q, 1'b0, search_fail, locked};
    endcase

  assign band        = band_q;
  assign s           = s_q;
  assign icp         = 4'd8 + {1'b0, s_q};
  assign en_cp       = en_q[0];
  assign en_ring     = en_q[1];
  assign en_div      = en_q[2];
  assign hold        = 1'b0;  // band search not built yet
  assign search_fail = 1'b0;  // band search not built yet

  // ------------------------------------------------- fb domain: Gray counter
  logic [1:0]    rst_fb_sync;
  logic          run_fb;  // reset released in the fb domain
  logic [CW-1:0] fb_bin;
  logic [CW-1:0] fb_gray;  // registered: one bit changes per fb edge

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) rst_fb_sync <= 2'b00;
    else rst_fb_sync <= {rst_fb_sync[0], 1'b1};

  assign run_fb = rst_fb_sync[1];

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else if (run_fb) begin
      fb_bin  <= fb_bin + 1'b1;
      fb_gray <= bin2gray(fb_bin + 1'b1);
    end

  // ------------------------------------- clk_ref domain: sample, window, lock
  logic [CW-1:0] gray_s1, gray_s2;  // two-flop synchroniser of the Gray count
  logic [3:0]    win_cnt;           // clk_ref cycle within the window
  logic [CW-1:0] count_last;        // binary fb count at the previous window end
  logic [CW-1:0] c_prev;            // previous window's count
  logic          have_base;         // a baseline count has been taken
  logic          have_prev;         // c_prev holds a real window's count
  logic          locked_q;

  logic [CW-1:0] count_now, c_now;
  logic [CW:0]   pair;
  logic          now_ok, prev_ok, pair_ok;

  assign count_now = gray2bin(gray_s2);
  assign c_now     = count_now - count_last;
  assign pair      = {1'b0, c_prev} + {1'b0, c_now};
  assign now_ok    = (c_now >= WIN_MIN) && (c_now <= WIN_MAX);
  assign prev_ok   = (c_prev >= WIN_MIN) && (c_prev <= WIN_MAX);
  assign pair_ok   = (pair >= PAIR_MIN) && (pair <= PAIR_MAX);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_s1 <= '0;
      gray_s2 <= '0;
    end else if (run_ref) begin
      gray_s1 <= fb_gray;
      gray_s2 <= gray_s1;
    end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      win_cnt    <= '0;
      count_last <= '0;
      c_prev     <= '0;
      have_base  <= 1'b0;
      have_prev  <= 1'b0;
      locked_q   <= 1'b0;
    end else if (run_ref) begin
      win_cnt <= win_cnt + 1'b1;
      if (win_cnt == 4'd15) begin  // end of a window
        count_last <= count_now;
        have_base  <= 1'b1;
        if (have_base) begin
          c_prev    <= c_now;
          have_prev <= 1'b1;
          locked_q  <= have_prev && prev_ok && now_ok && pair_ok;
        end
      end
    end

  assign locked = locked_q;

endmodule

`default_nettype wire
