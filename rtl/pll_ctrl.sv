// pll_ctrl: Urtide's control logic. Start-up sequencer, frequency detector, binary
// band search, lock and loss-of-lock detection, standby and wake, power-down, register
// block.
// Synthesisable SystemVerilog; one clock domain for the logic (clk_ref, the 50 MHz
// reference) and a small counter domain on fb (the divider's output).
// This header states the states, their timings and the rules with their reasons in
// short; rtl/README.md has the derivations and the clock crossings, the datasheet the
// register map.
//
// ---------------------------------------------------------------- sequencer states
// Outputs {hold, en_cp, en_ring, en_div} in each state; every state output is a flop,
// loaded from the next state, so no output glitches on a state change (hold, en_cp and
// locked then pass one gate with the fb-domain watchdog's flag: rtl/README, States).
//   BIAS     1 0 0 0  after reset, BIAS_CYCLES = 64 (1.28 us): the bias reaches 90 % of
//                     its currents before its 1 us supply ramp ends, at every corner
//                     (bench bias_op)
//   RING     1 0 1 1  ring and divider on, filter held, RING_CYCLES = 128 (2.56 us):
//                     2.6 time constants of the filter's settling to vhold before the
//                     first search step counts
//   STEP     1 0 1 1  five search steps of SETTLE_CYCLES = 4 + WINDOW_CYCLES = 64
//   NEAR     1 0 1 1  one more count: the other band of the last pair; the nearer is kept
//   VERIFY   1 0 1 1  one more count, at code 0 only (is band 0 fast enough?)
//   DIV_OFF  1 0 1 0  one reference cycle: the divider is stopped and cleared
//   RELEASE  0 0 1 0  one reference cycle: the hold released, pump and divider still off
//   TRACK    0 1 1 1  the loop runs; the pump and the divider come on at the same rising
//                     edge (the release rule); the lock detector drives `locked`
//   WAKE     1 0 1 0  after standby: the ring restarts (WAKE_CYCLES = 2), then RELEASE
//   STANDBY  1 0 0 0  ring, pump and divider off; bias on; band kept; filter at vhold
//   PWRDN    1 0 0 0  power-down (control bit powerdown): ring, pump, divider, regulator
//                     and bias off (en_bias 0, so vhold falls to 0 and the filter with it);
//                     band kept; left through BIAS and RING
//   FAIL     1 0 0 0  the end-band trial did not lock (search_fail): the safe state
//   RESTART  1 0 0 0  RESTART_CYCLES = 4 (80 ns), then RING: every entry to RING from a
//                     state with en_ring high comes through here, since the ring's
//                     start-up holds arm only while en_ring is low; from BIAS, STANDBY
//                     and FAIL RING follows at once
// Every wait is counted in reference cycles, so nothing waits for an fb edge; without a
// reference the logic does not clock, and the fb-domain watchdog forces the safe outputs
// and drops ref_ok (while fb runs: with no reference at power-up the logic stays in BIAS,
// ring off, and ref_ok keeps its reset value 0).
//
// ------------------------------------------------------------------------ rules
// - Release rule: the divider is released at the rising edge where the pump turns on.
//   While it is stopped every reference edge sets the PFD's UP; its first fb edge, 6.6
//   to 10.2 ns later (the logic bench prints it at every wake), resets the UP of that
//   edge, so the pump's first pulse has the sign of the true error (fb late) and no
//   cycle slips.
// - Ring restarts: a latched ring gives no fb and never starts by itself. RING's end
//   with no fb edge in its last RING_QUIET = 64 cycles goes through RESTART to RING
//   again, START_TRIES = 3 starts in all; in TRACK, TRACK_QUIET = 16 windows in a row
//   without fb restart the ring whatever lol_restart says.
// - Frequency detector: fb's 5-bit Gray count, sampled at clk_ref's falling edge (exact
//   at lock) and re-timed at its rising edge. A step keeps its bit ("too fast") when its
//   window's count exceeds W = 64: wrong decisions fall only within 1/W = 1.6 % above the
//   target (the smallest band step, at the table's slow end, is 1.52 to 1.73 % over the
//   corners: rtl/README.md).
// - Band search: binary, most significant bit first, code 0 the fastest band, then NEAR.
//   A search that ends at code 0 or 31 runs the end-band trial: the loop released in
//   that band, passed when locked rises (RELOCK_CYCLES = 128 windows: a frequency error
//   over 0.4 % cannot show them), failed (FAIL) ACQ_TIMEOUT = 512 cycles after TRACK's
//   first edge.
// - Lock: windows of one reference period, tolerance 0. locked rises after LOCK_CYCLES =
//   24 passing windows (the 27th clk_ref rising edge after rst_n with START_TRACKING: 2
//   of reset synchroniser, 1 baseline, 24 windows; the 26th from TRACK's first edge), and
//   after RELOCK_CYCLES = 128 once lock was lost in TRACK; it falls at the first window
//   that fails. A loss of lock sets lol; lol_restart = 1 restarts the search, 0 keeps the
//   band and the loop. TRACK without locked for ACQ_TIMEOUT = 512 cycles is a loss of
//   lock (in the end-band trial, its failure).
// - Standby: taken from every state but BIAS and PWRDN at the next rising edge, the filter
//   held at vhold; a wake with a valid code needs no search (WAKE, RELEASE, TRACK).
// - Power-down: control bit powerdown takes PWRDN from every state (over standby and a
//   start) at the next rising edge; en_bias, a flop 1 out of reset, is 0 only there. A
//   search under way (STEP, NEAR, VERIFY, the end-band trial) leaves the code not valid.
//   Clearing the bit starts the bias again: BIAS (BIAS_CYCLES), RING (RING_CYCLES, the
//   filter back at vhold), then, with the code valid at the clear and no start written
//   since (pdkeep), no search: DIV_OFF, RELEASE, TRACK as in manual mode; else the whole
//   search. Both the entry and the exit take effect at the edge that takes the write.
//   Standby set at the clear: BIAS, then STANDBY.
// - Regulated mode: control bit regulate selects the ring's supply regulator; en_reg is
//   regulate while en_ring is high, a flop loaded with the same next state as en_ring, so
//   the regulator runs only with the ring (off in BIAS, STANDBY, FAIL, RESTART and PWRDN). The
//   search, lock and standby are the same in both modes; a write of the bit takes effect
//   at the next rising edge, and a start write after it searches in the new mode.
// - Registers (written at clk_ref's rising edge while reg_we = 1; reg_rdata
//   combinational): 0 control, 1 band, 2 ndiv, 3 status, 4..8 the pump code table,
//   9..15 read 0. Reset values in the marked block of parameters below.
// - Clocks: clk_ref and fb cross only through the fb Gray count (two flops), the
//   watchdog's ref_lost flag and its acknowledge (two flops each way), and the
//   reference's 2-bit Gray pair (two fb flops; WD_EDGES = 16 fb edges without a change
//   of it: the reference has stopped). The port ref_ok is the fb side's own verdict, a
//   flop on fb: 1 from the first move of the pair it sees, 0 from the edge where the flag
//   rises. rst_n is asynchronous and active low; its release is brought into clk_ref by
//   two flops.
//
// Checked by: the logic bench (benches/logic.py runs benches/logic/logic_tb.sv, closed
// around the loop model, in a Verilator binary, and the Icarus reset test
// benches/logic/reset_tb.sv); in co-simulation by benches/cosim_smoke.sp through
// rtl/pll_ctrl_cosim.sv.

`timescale 1ps / 1ps
`default_nettype none

module pll_ctrl #(
    // ===================== PUMP CODE TABLE: RESET VALUES ======================
    // The pump's icp code (legs 8:4:2:1 of the 2.5 uA unit) for each N, by the law that
    // holds the loop gain Icp * Kvco / N within +-10 % over N = 8..12 at tt, so that the
    // bandwidth does not move with N. This ring's gain at the lock point grows about in
    // proportion to its frequency: Kvco in the two bands next to each target, 430 / 423,
    // 508 / 436, 557 / 526, 640 / 607 and 689 / 657 MHz/V at 400..600 MHz, so Kvco / N
    // stays near 50 MHz/V, and the law is a constant current, not a current proportional
    // to N: code 1100 at every N gives Icp * Kvco / N = 1662 / 1642, 1743 / 1506,
    // 1717 / 1631, 1784 / 1707 and 1759 / 1693 uA * MHz/V at N = 8..12 (1506 to 1784,
    // +-8.4 % about their middle), with Icp 30.6 to 31.1 uA at the lock point (bench model
    // at tt on the ring's extracted layout with eight phase buffers, `signoff sim
    // signoff/urtide.toml model --corner tt`, its per-case lines; the README names the
    // run). The filter (cells/lpf.sch) is sized for this current.
    parameter logic [3:0] ICP_N8  = 4'd12,
    parameter logic [3:0] ICP_N9  = 4'd12,
    parameter logic [3:0] ICP_N10 = 4'd12,
    parameter logic [3:0] ICP_N11 = 4'd12,
    parameter logic [3:0] ICP_N12 = 4'd12,
    // ==========================================================================
    parameter logic [4:0] BAND_RESET        = 5'd16,  // band code out of reset
    parameter int         NDIV_RESET        = 12,     // N out of reset (clamped to 8..12)
    parameter bit         LOL_RESTART_RESET = 1'b1,   // control bit lol_restart out of reset
    parameter bit         REGULATE_RESET    = 1'b0,   // control bit regulate out of reset
    // 1: start in TRACK with the reset codes (the state after a search), code valid;
    // for a loop started near lock (co-simulation). 0: the whole start-up.
    parameter bit         START_TRACKING    = 1'b0,
    // 1: start in STANDBY with the reset codes, the standby bit set and the code valid (the
    // state that a standby after a search leaves), so that a standby = 0 write wakes the loop
    // (WAKE, RELEASE, TRACK); for a wake co-simulated from standby. Not with START_TRACKING.
    // 0: the whole start-up.
    parameter bit         START_STANDBY     = 1'b0,
    // With START_TRACKING: passing windows that the lock detector holds as counted out of
    // reset (0 to LOCK_CYCLES - 1), so that `locked` rises LOCK_START windows sooner in a
    // co-simulated loop started near lock. 0 in the product.
    parameter int         LOCK_START        = 0
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [3:0] icp,
    output logic [2:0] s,
    output logic       hold,
    output logic       en_cp,
    output logic       en_ring,
    output logic       en_div,
    output logic       en_reg,
    output logic       locked,
    output logic       search_fail,
    // en_bias: the bias block on, a flop, 1 out of reset; 0 only in PWRDN, the power-down
    // that control bit powerdown selects: every current source of the macro off.
    output logic       en_bias,
    // ref_ok: the reference seen running by the fb-domain watchdog. A flop clocked by fb,
    // NOT synchronous to clk_ref (bring it into another domain through a synchroniser).
    // Reset to 0 by rst_n; rises at the 3rd fb edge after a move of the reference's Gray
    // pair (two synchroniser flops, then the compare), 4th if the first flop misses it;
    // falls with the watchdog's flag, at the 20th fb edge after the last move (21st), i.e.
    // at most the 21st fb edge after the reference's last rising edge. It changes only at
    // fb edges: while fb does not run (ring or divider off: BIAS, RESTART, DIV_OFF,
    // RELEASE, WAKE, STANDBY, FAIL) it keeps its last value, and out of reset it stays 0
    // until the ring runs and the pair is seen moving (rtl/README.md, Ports).
    output logic       ref_ok
);

  // ------------------------------------------------------------------ timing
  localparam int BIAS_CYCLES   = 64;
  localparam int RING_CYCLES   = 128;
  localparam int SETTLE_CYCLES = 4;
  localparam int WINDOW_CYCLES = 64;
  localparam int WAKE_CYCLES   = 2;
  localparam int LOCK_CYCLES   = 24;
  localparam int RELOCK_CYCLES = 128;
  localparam int ACQ_TIMEOUT   = 512;
  localparam int WD_EDGES      = 16;  // fb edges without a change of the reference's Gray pair
  localparam int RESTART_CYCLES = 4;  // en_ring low before RING (from a state with it high)
  localparam int RING_QUIET    = 64;  // RING: no fb edge in its last 64 cycles: a failed start
  localparam int START_TRIES   = 3;   // starts in all (3 at most: tries_q is 2 bits)
  localparam int TRACK_QUIET   = 16;  // TRACK: 16 windows in a row without fb: a stopped ring

  localparam int STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int TW = 10;  // timer: up to ACQ_TIMEOUT - 1
  localparam int CW = 5;   // fb counter

  localparam logic [TW-1:0] T_BIAS_END = TW'(BIAS_CYCLES - 1);
  localparam logic [TW-1:0] T_RING_END = TW'(RING_CYCLES - 1);
  localparam logic [TW-1:0] T_SETTLE   = TW'(SETTLE_CYCLES);
  localparam logic [TW-1:0] T_STEP_END = TW'(STEP_CYCLES - 1);
  localparam logic [TW-1:0] T_WAKE_END = TW'(WAKE_CYCLES - 1);
  localparam logic [TW-1:0] T_ACQ_END  = TW'(ACQ_TIMEOUT - 1);
  localparam logic [TW-1:0] T_RESTART_END = TW'(RESTART_CYCLES - 1);
  localparam logic [6:0]    Q_RING     = 7'(RING_QUIET);
  localparam logic [6:0]    Q_TRACK    = 7'(TRACK_QUIET);
  localparam logic [1:0]    TRIES_LAST = 2'(START_TRIES - 1);  // tries_q in the last start
  localparam logic [1:0]    TRIES_OUT  = 2'd3;  // every start gave no fb
  localparam logic [7:0]    WIN        = 8'(WINDOW_CYCLES);
  localparam logic [7:0]    NEED_LOCK  = 8'(LOCK_CYCLES);
  localparam logic [7:0]    NEED_RELOCK = 8'(RELOCK_CYCLES);
  localparam logic [5:0]    WD_MAX     = 6'(WD_EDGES);

  // ---------------------------------------------------------------- registers
  localparam logic [3:0] A_CTRL = 4'd0, A_BAND = 4'd1, A_NDIV = 4'd2, A_STATUS = 4'd3;
  localparam logic [3:0] A_ICP8 = 4'd4, A_ICP9 = 4'd5, A_ICP10 = 4'd6, A_ICP11 = 4'd7;
  localparam logic [3:0] A_ICP12 = 4'd8;

  localparam int NDIV_CLAMPED = (NDIV_RESET < 8) ? 8 : (NDIV_RESET > 12) ? 12 : NDIV_RESET;
  localparam logic [2:0] S_RESET = 3'(NDIV_CLAMPED - 8);

  // ------------------------------------------------------------------- states
  typedef enum logic [3:0] {
    ST_BIAS    = 4'd0,
    ST_RING    = 4'd1,
    ST_STEP    = 4'd2,
    ST_VERIFY  = 4'd3,
    ST_DIV_OFF = 4'd4,
    ST_RELEASE = 4'd5,
    ST_TRACK   = 4'd6,
    ST_WAKE    = 4'd7,
    ST_STANDBY = 4'd8,
    ST_FAIL    = 4'd9,
    ST_NEAR    = 4'd10,
    ST_RESTART = 4'd11,
    ST_PWRDN   = 4'd12
  } state_t;

  localparam state_t RESET_STATE = START_TRACKING ? ST_TRACK :
                                   START_STANDBY ? ST_STANDBY : ST_BIAS;

  // {hold, en_cp, en_ring, en_div} of a state
  function automatic logic [3:0] outs_of(input state_t st);
    case (st)
      ST_BIAS:    outs_of = 4'b1000;
      ST_RING:    outs_of = 4'b1011;
      ST_STEP:    outs_of = 4'b1011;
      ST_VERIFY:  outs_of = 4'b1011;
      ST_NEAR:    outs_of = 4'b1011;
      ST_DIV_OFF: outs_of = 4'b1010;
      ST_RELEASE: outs_of = 4'b0010;
      ST_TRACK:   outs_of = 4'b0111;
      ST_WAKE:    outs_of = 4'b1010;
      ST_STANDBY: outs_of = 4'b1000;
      ST_FAIL:    outs_of = 4'b1000;
      ST_RESTART: outs_of = 4'b1000;
      ST_PWRDN:   outs_of = 4'b1000;
      default:    outs_of = 4'b1000;
    endcase
  endfunction

  localparam logic [3:0] RESET_OUTS = outs_of(RESET_STATE);

  function automatic logic [CW-1:0] bin2gray(input logic [CW-1:0] b);
    bin2gray = b ^ (b >> 1);
  endfunction

  function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    gray2bin = b;
  endfunction

  // ================================================================ fb domain
  logic [CW-1:0] fb_bin;
  logic [CW-1:0] fb_gray;  // registered: one bit changes per fb edge

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin + 1'b1;
      fb_gray <= bin2gray(fb_bin + 1'b1);
    end

  // reference watchdog and the ref_lost handshake
  logic [1:0] ref_gray;                  // clk_ref domain: Gray pair, a step every 2 cycles
  logic       ack_q;                     // clk_ref domain: acknowledge of ref_lost
  logic [1:0] rg_s1, rg_s2, rg_s3;       // fb domain
  logic       ack_s1, ack_s2;            // fb domain
  logic [5:0] wd_cnt;                    // fb edges since the last change of the pair
  logic       rl_flag;                   // fb domain: the reference has stopped
  logic       ref_ok_q;                  // fb domain: the pair seen moving (port ref_ok)

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      rg_s1   <= 2'b00;
      rg_s2   <= 2'b00;
      rg_s3   <= 2'b00;
      ack_s1  <= 1'b0;
      ack_s2  <= 1'b0;
      wd_cnt  <= '0;
      rl_flag <= 1'b0;
      ref_ok_q <= 1'b0;
    end else begin
      rg_s1  <= ref_gray;
      rg_s2  <= rg_s1;
      rg_s3  <= rg_s2;
      ack_s1 <= ack_q;
      ack_s2 <= ack_s1;
      if (rg_s2 != rg_s3) wd_cnt <= '0;
      else if (wd_cnt != WD_MAX) wd_cnt <= wd_cnt + 1'b1;
      if (wd_cnt == WD_MAX) rl_flag <= 1'b1;
      else if (ack_s2) rl_flag <= 1'b0;
      // ref_ok: up at a move of the pair, down where the flag rises (a move seen at the
      // edge where the count stands at WD_MAX keeps it up: the reference runs again)
      if (rg_s2 != rg_s3) ref_ok_q <= 1'b1;
      else if (wd_cnt == WD_MAX) ref_ok_q <= 1'b0;
    end

  // ============================================================ clk_ref domain
  // reset release synchroniser
  logic [1:0] rst_ref_sync;
  logic       run;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_ref_sync <= 2'b00;
    else rst_ref_sync <= {rst_ref_sync[0], 1'b1};

  assign run = rst_ref_sync[1];

  // fb count sampler: falling edge, then rising edge; delta over one period
  logic [CW-1:0] smp_n, smp_p, smp_prev;
  logic [CW-1:0] delta;

  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) smp_n <= '0;
    else smp_n <= fb_gray;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      smp_p    <= '0;
      smp_prev <= '0;
    end else begin
      smp_p    <= smp_n;
      smp_prev <= smp_p;
    end

  assign delta = gray2bin(smp_p) - gray2bin(smp_prev);

  // the watchdog's Gray pair and the ref_lost flag brought in
  logic [2:0] ref_div;
  logic       rl_r1, rl_r2;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      ref_div <= 3'b000;
      rl_r1   <= 1'b0;
      rl_r2   <= 1'b0;
      ack_q   <= 1'b0;
    end else begin
      ref_div <= ref_div + 1'b1;
      rl_r1   <= rl_flag;
      rl_r2   <= rl_r1;
      ack_q   <= rl_r2;
    end

  // registered Gray code of ref_div[2:1]: one bit changes every 2 cycles
  logic [1:0] ref_gray_q;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_gray_q <= 2'b00;
    else ref_gray_q <= {ref_div[2], ref_div[2] ^ ref_div[1]};
  assign ref_gray = ref_gray_q;

  // ------------------------------------------------------ state and registers
  state_t     state_q, state_d;
  logic [TW-1:0] timer_q, timer_d;
  logic [4:0] band_q, band_d;
  logic [2:0] bit_q, bit_d;         // search step: the bit under test
  logic [7:0] acc_q, acc_d;         // window sum of the deltas (saturating)
  logic [7:0] cnt_q, cnt_d;         // the last step's count, kept for the nearest-band step
  logic       hi_q, hi_d;           // 1: cnt_q is the count of the slower band of the pair
  logic [7:0] good_q, good_d;       // passing windows in a row (saturating)
  logic       skip_q, skip_d;       // TRACK: first cycle takes the baseline
  logic       lost_q, lost_d;       // TRACK: a loss of lock since entering it
  logic       trial_q, trial_d;     // TRACK: the end-band trial of a search
  logic       locked_q, locked_d;
  logic       fail_q, fail_d;       // search_fail
  logic       valid_q, valid_d;     // code_valid
  logic       standby_q, standby_d;
  logic       manual_q, manual_d;
  logic       pd_q, pd_d;            // control bit powerdown
  logic       pdkeep_q, pdkeep_d;    // PWRDN left with a valid code: no search after RING
  logic       en_bias_q;
  logic       lolr_q, lolr_d;       // lol_restart
  logic       reg_q, reg_d;         // regulate: the ring's supply regulator selected
  logic       en_reg_q;             // en_reg: regulate while en_ring is high
  logic       lol_q, lol_d;         // sticky loss of lock
  logic       refused_q, refused_d; // sticky wr_refused
  logic       rlost_q, rlost_d;     // sticky ref_lost
  logic [6:0] quiet_q, quiet_d;     // cycles in a row with no fb edge (delta = 0), saturating
  logic [1:0] tries_q, tries_d;     // restarts by RING's retry rule; TRIES_OUT: no start gave fb
  logic [2:0] s_q, s_d;             // N - 8
  logic [4:0][3:0] icp_tab_q, icp_tab_d;  // [N - 8]
  logic [3:0] outs_q;               // {hold, en_cp, en_ring, en_div}
  logic [3:0] outs_next;            // outs_of(state_d)

  logic       start_req;
  logic       ev_rl;
  logic       slip, timeout, stopped;
  logic [6:0] quiet_next;
  logic [7:0] acc_next;
  logic       fast;
  logic [4:0] code_final;
  logic       busy, in_standby;

  logic [8:0] acc_sum;
  logic       w_start, w_standby, w_manual, w_lolr, w_reg, w_pd, w_clr_lol, w_clr_refused, w_clr_rlost;
  logic [4:0] w_band;
  logic [3:0] w_icp;
  logic [2:0] w_s;
  logic       w_n_ok;
  logic [3:0] icp8, icp9, icp10, icp11, icp12;  // the table's entries

  assign ev_rl = rl_r2 && !ack_q;
  assign outs_next = outs_of(state_d);

  // cycles in a row without an fb edge, this cycle's delta included
  assign quiet_next = (delta != '0) ? 7'd0 : (quiet_q == 7'h7F) ? quiet_q : quiet_q + 1'b1;

  // the window sum with this cycle's delta, saturating at 255
  assign acc_sum    = {1'b0, acc_q} + {4'b0000, delta};
  assign acc_next   = acc_sum[8] ? 8'hFF : acc_sum[7:0];
  assign fast       = acc_next > WIN;
  assign code_final = fast ? band_q : (band_q & ~(5'd1 << bit_q));

  // a count's distance from the window's WIN edges (the target's count)
  function automatic logic [7:0] off_win(input logic [7:0] c);
    return (c >= WIN) ? (c - WIN) : (WIN - c);
  endfunction

  // fields of a written word
  assign {w_pd, w_reg, w_lolr, w_manual, w_standby, w_start} = reg_wdata[5:0];
  assign {w_clr_rlost, w_clr_refused, w_clr_lol} = reg_wdata[5:3];
  assign w_band = reg_wdata[4:0];
  assign w_icp  = reg_wdata[3:0];
  assign w_s    = reg_wdata[2:0];
  assign {icp12, icp11, icp10, icp9, icp8} = icp_tab_q;
  assign w_n_ok = (reg_wdata >= 8'd8) && (reg_wdata <= 8'd12);

  always_comb begin
    state_d     = state_q;
    timer_d     = timer_q;
    band_d      = band_q;
    bit_d       = bit_q;
    acc_d       = acc_q;
    cnt_d       = cnt_q;
    hi_d        = hi_q;
    good_d      = good_q;
    skip_d      = skip_q;
    lost_d      = lost_q;
    trial_d     = trial_q;
    locked_d    = locked_q;
    fail_d      = fail_q;
    valid_d     = valid_q;
    standby_d   = standby_q;
    manual_d    = manual_q;
    pd_d        = pd_q;
    pdkeep_d    = pdkeep_q;
    lolr_d      = lolr_q;
    reg_d       = reg_q;
    lol_d       = lol_q;
    refused_d   = refused_q;
    rlost_d     = rlost_q;
    quiet_d     = quiet_next;
    tries_d     = tries_q;
    s_d         = s_q;
    icp_tab_d   = icp_tab_q;
    start_req   = 1'b0;
    slip        = 1'b0;
    timeout     = 1'b0;
    stopped     = 1'b0;

    // ---- register writes
    if (reg_we) begin
      case (reg_addr)
        A_CTRL: begin
          start_req = w_start;
          standby_d = w_standby;
          manual_d  = w_manual;
          lolr_d    = w_lolr;
          reg_d     = w_reg;
          pd_d      = w_pd;
        end
        A_BAND: begin
          if (state_q == ST_STEP || state_q == ST_VERIFY || state_q == ST_NEAR || trial_q)
            refused_d = 1'b1;
          else begin
            band_d  = w_band;
            valid_d = 1'b1;
          end
        end
        A_NDIV: begin
          if (w_n_ok) s_d = w_s;
          else refused_d = 1'b1;
        end
        A_STATUS: begin
          if (w_clr_lol) lol_d = 1'b0;
          if (w_clr_refused) refused_d = 1'b0;
          if (w_clr_rlost) rlost_d = 1'b0;
        end
        A_ICP8:  icp_tab_d[0] = w_icp;
        A_ICP9:  icp_tab_d[1] = w_icp;
        A_ICP10: icp_tab_d[2] = w_icp;
        A_ICP11: icp_tab_d[3] = w_icp;
        A_ICP12: icp_tab_d[4] = w_icp;
        default: ;
      endcase
    end

    // ---- the sequencer
    case (state_q)
      ST_BIAS: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == T_BIAS_END) begin
          timer_d = '0;
          tries_d = '0;
          if (standby_q) begin
            state_d  = ST_STANDBY;
            pdkeep_d = 1'b0;
          end else state_d = ST_RING;
        end
      end

      ST_RING: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == T_RING_END && quiet_next >= Q_RING && tries_q < TRIES_LAST) begin
          // no fb edge in the last RING_QUIET cycles: the ring may be latched; start it again
          timer_d = '0;
          tries_d = tries_q + 1'b1;
          state_d = ST_RESTART;
        end else if (timer_q == T_RING_END) begin
          timer_d = '0;
          tries_d = (quiet_next >= Q_RING) ? TRIES_OUT : 2'd0;
          if (manual_q || pdkeep_q) begin
            valid_d  = 1'b1;
            pdkeep_d = 1'b0;
            state_d  = ST_DIV_OFF;
          end else begin
            band_d  = 5'b10000;
            bit_d   = 3'd4;
            acc_d   = '0;
            valid_d = 1'b0;
            state_d = ST_STEP;
          end
        end
      end

      ST_STEP: begin
        timer_d = timer_q + 1'b1;
        if (timer_q >= T_SETTLE) acc_d = acc_next;
        if (timer_q == T_STEP_END) begin
          timer_d = '0;
          acc_d   = '0;
          if (bit_q != 3'd0) begin
            band_d = code_final | (5'd1 << (bit_q - 1'b1));
            bit_d  = bit_q - 1'b1;
          end else begin
            band_d = code_final;
            cnt_d  = acc_next;      // the count of the code just tried, band_q
            hi_d   = !fast;         // not fast: band_q is the slower band of the pair
            if (code_final == 5'd31) begin
              trial_d = 1'b1;  // band 31 still too fast at vhold: the end-band trial
              state_d = ST_DIV_OFF;
            end else if (code_final == 5'd0) begin
              state_d = ST_VERIFY;
            end else begin
              // the nearest-band step counts the other band of the pair (code_final, code_final + 1)
              if (fast) band_d = code_final + 5'd1;
              state_d = ST_NEAR;
            end
          end
        end
      end

      ST_VERIFY: begin
        timer_d = timer_q + 1'b1;
        if (timer_q >= T_SETTLE) acc_d = acc_next;
        if (timer_q == T_STEP_END) begin
          timer_d = '0;
          acc_d   = '0;
          if (acc_next < WIN) begin
            trial_d = 1'b1;  // band 0 still too slow at vhold: the end-band trial
            state_d = ST_DIV_OFF;
          end else begin
            // band 0 against band 1, whose count the last step kept (hi_q = 1 there)
            if (hi_q && off_win(cnt_q) < off_win(acc_next)) band_d = 5'd1;
            valid_d = 1'b1;
            state_d = ST_DIV_OFF;
          end
        end
      end

      ST_NEAR: begin
        // counts the pair's other band; keeps the one whose count is nearer the window's
        // (a tie keeps the faster band, code k)
        timer_d = timer_q + 1'b1;
        if (timer_q >= T_SETTLE) acc_d = acc_next;
        if (timer_q == T_STEP_END) begin
          timer_d = '0;
          acc_d   = '0;
          if (hi_q) begin
            // cnt_q: band k + 1 (band_q + 1); acc_next: band k (band_q)
            if (off_win(cnt_q) < off_win(acc_next)) band_d = band_q + 5'd1;
          end else begin
            // cnt_q: band k (band_q - 1); acc_next: band k + 1 (band_q)
            if (!(off_win(acc_next) < off_win(cnt_q))) band_d = band_q - 5'd1;
          end
          valid_d = 1'b1;
          state_d = ST_DIV_OFF;
        end
      end

      ST_RESTART: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == T_RESTART_END) begin
          timer_d = '0;
          state_d = ST_RING;
        end
      end

      ST_DIV_OFF: state_d = ST_RELEASE;

      ST_RELEASE: begin
        state_d  = ST_TRACK;
        timer_d  = '0;
        good_d   = '0;
        skip_d   = 1'b1;
        lost_d   = 1'b0;
        locked_d = 1'b0;
        quiet_d  = '0;
      end

      ST_WAKE: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == T_WAKE_END) begin
          timer_d = '0;
          state_d = ST_RELEASE;
        end
      end

      ST_TRACK: begin
        if (skip_q) skip_d = 1'b0;
        else if (delta == 5'd1) begin
          if (good_q != 8'hFF) good_d = good_q + 1'b1;
          if ((good_q + 1'b1) >= ((lost_q || trial_q) ? NEED_RELOCK : NEED_LOCK)) begin
            locked_d = 1'b1;
            if (trial_q) begin  // the end-band trial locked: the search is done
              trial_d = 1'b0;
              valid_d = 1'b1;
            end
          end
        end else begin
          good_d = '0;
          if (locked_q) begin
            locked_d = 1'b0;
            slip     = 1'b1;
          end
        end
        timer_d = locked_q ? '0 : timer_q + 1'b1;
        if (!locked_q && timer_q == T_ACQ_END) timeout = 1'b1;
        // a ring that ran in its start and gives no fb now has stopped (latched): restart
        // it whatever lol_restart says; one whose starts all gave none is left to the rules
        stopped = (quiet_next >= Q_TRACK) && (tries_q != TRIES_OUT);
        if (stopped) begin
          if (!trial_q) lol_d = 1'b1;
          state_d  = ST_RESTART;
          timer_d  = '0;
          tries_d  = '0;
          fail_d   = 1'b0;
          locked_d = 1'b0;
          trial_d  = 1'b0;
        end else if (trial_q && timeout) begin  // the end-band trial did not lock: search_fail
          trial_d  = 1'b0;
          fail_d   = 1'b1;
          locked_d = 1'b0;
          timer_d  = '0;
          state_d  = ST_FAIL;
        end else if (slip || timeout) begin
          lol_d = 1'b1;
          if (lolr_q) begin
            state_d  = ST_RESTART;
            timer_d  = '0;
            tries_d  = '0;
            fail_d   = 1'b0;
            locked_d = 1'b0;
          end else begin
            lost_d   = 1'b1;
            good_d   = '0;
            timer_d  = '0;
            locked_d = 1'b0;
          end
        end
      end

      ST_STANDBY: begin
        if (!standby_q) begin
          timer_d = '0;
          tries_d = '0;
          if (valid_q || manual_q) state_d = ST_WAKE;
          else begin
            state_d = ST_RING;
            fail_d  = 1'b0;
          end
        end
      end

      ST_PWRDN: begin
        // left at the edge that takes the clear, through the bias's start (BIAS), then RING;
        // with the band code kept valid, no search follows (pdkeep), as in manual mode,
        // unless a start is written with the clear (below)
        if (!pd_d) begin
          timer_d  = '0;
          tries_d  = '0;
          fail_d   = 1'b0;
          pdkeep_d = valid_q;
          state_d  = ST_BIAS;
        end
      end

      ST_FAIL: ;

      default: begin
        state_d = ST_FAIL;
        fail_d  = 1'b1;
      end
    endcase

    // ---- events, lowest priority first (a later one overrides)
    if (ev_rl) begin
      case (state_q)
        ST_RING, ST_STEP, ST_VERIFY, ST_NEAR, ST_DIV_OFF, ST_RELEASE, ST_WAKE: begin
          rlost_d  = 1'b1;
          state_d  = ST_RESTART;
          timer_d  = '0;
          tries_d  = '0;
          acc_d    = '0;
          locked_d = 1'b0;
          trial_d  = 1'b0;
        end
        ST_TRACK: if (trial_q) begin  // in the end-band trial: the search restarts
          rlost_d  = 1'b1;
          state_d  = ST_RESTART;
          timer_d  = '0;
          tries_d  = '0;
          acc_d    = '0;
          locked_d = 1'b0;
          trial_d  = 1'b0;
        end else begin
          rlost_d  = 1'b1;
          lol_d    = 1'b1;
          locked_d = 1'b0;
          good_d   = '0;
          timer_d  = '0;
          if (lolr_q) begin
            state_d = ST_RESTART;
            tries_d = '0;
            fail_d  = 1'b0;
          end else begin
            state_d = ST_TRACK;
            lost_d  = 1'b1;
            skip_d  = 1'b1;
          end
        end
        default: rlost_d = 1'b1;
      endcase
    end
    // a start written after a power-down asks for the whole search
    if (start_req) pdkeep_d = 1'b0;
    if (start_req && !standby_d && !pd_d && state_q != ST_BIAS && state_q != ST_PWRDN) begin
      // en_ring low (FAIL, STANDBY): RING at once; else through RESTART (anew if under way)
      if (state_q == ST_FAIL || state_q == ST_STANDBY) state_d = ST_RING;
      else state_d = ST_RESTART;
      timer_d  = '0;
      tries_d  = '0;
      acc_d    = '0;
      fail_d   = 1'b0;
      locked_d = 1'b0;
      trial_d  = 1'b0;
    end
    if (standby_d && state_q != ST_STANDBY && state_q != ST_BIAS && state_q != ST_PWRDN) begin
      state_d  = ST_STANDBY;
      timer_d  = '0;
      acc_d    = '0;
      locked_d = 1'b0;
      trial_d  = 1'b0;
      pdkeep_d = 1'b0;
      if (state_q == ST_STEP || state_q == ST_VERIFY || state_q == ST_NEAR || trial_q)
        valid_d = 1'b0;
    end
    if (pd_d && state_q != ST_PWRDN) begin
      // power-down overrides every other state, standby included; the band code is kept
      // (valid unless a search was under way); pdkeep is set at the clear
      state_d  = ST_PWRDN;
      timer_d  = '0;
      acc_d    = '0;
      locked_d = 1'b0;
      trial_d  = 1'b0;
      pdkeep_d = 1'b0;
      if (state_q == ST_STEP || state_q == ST_VERIFY || state_q == ST_NEAR || trial_q)
        valid_d = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state_q   <= RESET_STATE;
      timer_q   <= '0;
      band_q    <= BAND_RESET;
      bit_q     <= 3'd4;
      acc_q     <= '0;
      cnt_q     <= '0;
      hi_q      <= 1'b0;
      good_q    <= START_TRACKING ? 8'(LOCK_START) : '0;
      skip_q    <= 1'b1;
      lost_q    <= 1'b0;
      trial_q   <= 1'b0;
      locked_q  <= 1'b0;
      fail_q    <= 1'b0;
      valid_q   <= START_TRACKING | START_STANDBY;
      standby_q <= START_STANDBY;
      manual_q  <= 1'b0;
      pd_q      <= 1'b0;
      pdkeep_q  <= 1'b0;
      en_bias_q <= 1'b1;
      lolr_q    <= LOL_RESTART_RESET;
      reg_q     <= REGULATE_RESET;
      en_reg_q  <= REGULATE_RESET & RESET_OUTS[1];
      lol_q     <= 1'b0;
      refused_q <= 1'b0;
      rlost_q   <= 1'b0;
      quiet_q   <= '0;
      tries_q   <= '0;
      s_q       <= S_RESET;
      icp_tab_q <= {ICP_N12, ICP_N11, ICP_N10, ICP_N9, ICP_N8};
      outs_q    <= RESET_OUTS;
    end else if (run) begin
      state_q   <= state_d;
      timer_q   <= timer_d;
      band_q    <= band_d;
      bit_q     <= bit_d;
      acc_q     <= acc_d;
      cnt_q     <= cnt_d;
      hi_q      <= hi_d;
      good_q    <= good_d;
      skip_q    <= skip_d;
      lost_q    <= lost_d;
      trial_q   <= trial_d;
      locked_q  <= locked_d;
      fail_q    <= fail_d;
      valid_q   <= valid_d;
      standby_q <= standby_d;
      manual_q  <= manual_d;
      pd_q      <= pd_d;
      pdkeep_q  <= pdkeep_d;
      en_bias_q <= (state_d != ST_PWRDN);
      lolr_q    <= lolr_d;
      reg_q     <= reg_d;
      en_reg_q  <= reg_d & outs_next[1];
      lol_q     <= lol_d;
      refused_q <= refused_d;
      rlost_q   <= rlost_d;
      quiet_q   <= quiet_d;
      tries_q   <= tries_d;
      s_q       <= s_d;
      icp_tab_q <= icp_tab_d;
      outs_q    <= outs_next;
    end

  // ------------------------------------------------------------------ outputs
  always_comb
    case (s_q)
      3'd0:    icp = icp8;
      3'd1:    icp = icp9;
      3'd2:    icp = icp10;
      3'd3:    icp = icp11;
      default: icp = icp12;
    endcase

  assign band        = band_q;
  assign s           = s_q;
  assign hold        = outs_q[3] | rl_flag;
  assign en_cp       = outs_q[2] & ~rl_flag;
  assign en_ring     = outs_q[1];
  assign en_div      = outs_q[0];
  assign en_reg      = en_reg_q;
  assign locked      = locked_q & ~rl_flag;
  assign search_fail = fail_q;
  assign ref_ok      = ref_ok_q;
  assign en_bias     = en_bias_q;

  assign busy = (state_q == ST_BIAS) || (state_q == ST_RING) || (state_q == ST_STEP) ||
                (state_q == ST_VERIFY) || (state_q == ST_NEAR) || (state_q == ST_DIV_OFF) ||
                (state_q == ST_RELEASE) || (state_q == ST_WAKE) || (state_q == ST_RESTART) ||
                (state_q == ST_TRACK && trial_q);
  assign in_standby = (state_q == ST_STANDBY);

  always_comb
    case (reg_addr)
      A_CTRL:   reg_rdata = {2'b00, pd_q, reg_q, lolr_q, manual_q, standby_q, 1'b0};
      A_BAND:   reg_rdata = {3'b000, band_q};
      A_NDIV:   reg_rdata = 8'd8 + {5'b00000, s_q};
      A_STATUS: reg_rdata = {valid_q, in_standby, rlost_q, refused_q, lol_q, busy,
                             search_fail, locked};
      A_ICP8:   reg_rdata = {4'b0000, icp8};
      A_ICP9:   reg_rdata = {4'b0000, icp9};
      A_ICP10:  reg_rdata = {4'b0000, icp10};
      A_ICP11:  reg_rdata = {4'b0000, icp11};
      A_ICP12:  reg_rdata = {4'b0000, icp12};
      default:  reg_rdata = 8'h00;
    endcase

endmodule

`default_nettype wire
