// pll_model: real-number model of Urtide's analog loop (simulation only; not synthesisable).
//
// What it models, block by block, with the parameters of one corner read from PARAM_FILE
// (model/params/{tt,ss,ff}.txt, written by model/gen_params.py; the format is in that
// file's header and in urtide/model.py, which reads the same file):
//   pfd     tri-state PFD: ref's rising edge sets UP, fb's rising edge sets DN; once both
//           are set, both clear pfd_overlap_s after the later edge (the measured reset
//           overlap). Edges that come while the reset is pending are ignored. The PFD
//           runs whatever the enables are (it has no enable in the circuit either).
//   cp      pump current = sum of the measured currents of the legs set in icp (UP and DN
//           apart, each interpolated linearly in vctrl over the measured points, held
//           at the end values outside them), while en_cp = 1, each times its turn-on
//           fraction: the measured table of UP (DN) against the time since en_cp rose,
//           linear between its points, 1 from its last point on (a pump on from time 0
//           is steady). Within a segment the current is that line in time (the table's
//           points are events), so the filter's input is a ramp and stays exact. At each
//           PFD reset the rest of the measured net charge per cycle,
//           qnet(icp) - (I_up - I_dn) * pfd_overlap_s, goes into C2 at once (switch charge;
//           qnet was measured at aligned edges with pulses pfd_overlap_s wide, so the
//           model's net charge per aligned cycle is the measured one); it is taken with the
//           steady currents, during the turn-on too (the table holds the currents only).
//   lpf     R1 in series with C1, in parallel with C2 (vctrl is the C2 node); hold = 1 ties
//           vctrl to vhold_v through rhold_ohm. Solved exactly between events (a 2x2 linear
//           system with an input linear in time: matrix exponential in closed form).
//   v2i, ring   frequency f(band, vctrl) from the measured band table: a band measured at
//           three or more vctrl points is a piecewise cubic Hermite curve through them
//           (slope at each point from the parabola through it and its neighbours; beyond
//           the end points a straight line with the end slope); two points: a straight
//           line; one point (the band measured at vhold only): that point times the shape
//           f(v)/f(v_point) of the nearest band with three or more points (ties to the
//           lower code). Frequencies are floored at half the band's lowest point: below
//           the control window the V2I's gain device turns off and its floor current
//           alone, 0.67 to 0.77 of its current at vctrl = 0.35 V at every corner with
//           vring held at 0.80 V (bench v2i_window at tt, ss, ff, ss_cold, ff_hot), feeds the
//           ring, so a band's frequency flattens there instead of falling along the end
//           slope. (A tenth, the floor before, let band 31 reach 36.7 MHz at 0 V at
//           ss_cold, where the end slope is steep: the logic bench's unreachable reference
//           10 % below that, 4.1 MHz, was slower than the logic's reference watchdog
//           allows, and the search restarted on a 'stopped' reference.)
//           The ring's phase is the integral of f over time (Gauss-Legendre, 4 points on
//           each piece of at most 10 ns, with vctrl exact at each point; pieces of 2.5 ns
//           moved no phase error of an 80-cycle step run of pll_model_step_tb by more
//           than 1e-20 s). en_ring = 0 stops the ring at once (phase kept) and holds fb
//           low; after en_ring rises the ring runs again ring_start_s later, at f times its
//           wake fraction: the measured table of the ring's frequency over its settled one
//           against the time since the ring's enable came (en_ring's rise with the bias up),
//           the first point's fraction before it, linear between its points, 1 from its last
//           point on (a ring on from time 0 is settled); the quadrature's pieces end at the
//           table's points.
//   bias    en_bias = 0 (the power-down) turns the bias block off: vhold is 0 (hold = 1 then
//           ties vctrl to 0 V through rhold_ohm), the pump carries no current (nor the PFD's
//           switch charge) and the V2I none, so the ring stops (phase kept, fb low) as with
//           en_ring = 0. After en_bias rises the bias's currents and vhold return
//           BIAS_WAKE_S later (a step), and a ring enabled then starts ring_start_s after
//           that. BIAS_WAKE_S (a module parameter, not a measured scalar of the parameter
//           file): 50 ns, the slowest of bench bias_op's wake (en low for 1 us, then high:
//           the pump's bias current at 90 % of its steady value, benches/bias_op.sp) at the
//           five corners, 0.030 / 0.046 / 0.022 us at tt / ss / ff and 0.035 / 0.029 us at
//           ss_cold / ff_hot, rounded up. The logic waits BIAS_CYCLES (1.28 us) after the
//           bias's enable before it starts the ring, so the figure only has to be well
//           under that.
//   divider N = 8 + s (s above 4 acts as 4, as in the circuit), taken at each fb period's
//           start: fb rises div_delay_s after the ring completes N more cycles, and falls
//           four ring periods (at the frequency of the rise) after it rose. en_div = 0
//           holds fb low; after en_div rises the first fb rise comes div_first_cycles ring
//           cycles (plus div_delay_s) later, as measured.
// Edge times are solved, not stepped: the next fb edge is found by Newton's method on the
// integrated phase (to 1e-18 s), each event (a turn-on table's point among them, while UP
// or DN is set) is processed at its exact time, and the
// simulator's delay (rounded to its 1 fs precision) only wakes the model.
//
// Ports (interfaces of the project, section 1): ref_clk, band, icp, s, hold, en_cp,
// en_ring, en_div, en_bias in; fb, vctrl_v (V), fvco_hz (Hz, 0 when the ring is stopped),
// phase_err_s (fb edge minus ref edge of the last pair, s, fb late > 0: updated at each
// PFD reset) out. The real outputs are updated at every event (ref edges, fb edges, PFD
// resets, input changes). An unknown (X or Z) input is taken as 0, with one warning.
//
// Starting state and printing (plusargs; all optional):
//   +model_params=FILE        parameter file in place of PARAM_FILE
//   +model_vctrl0=V           vctrl on both capacitors at time 0 (default vhold_v)
//   +model_fb_first=T         (s) with the ring and divider on from time 0: the divider's
//                             count is set so that, in a free run (no pump current),
//                             fb's first rising edge would come at T; the bench puts its
//                             first ref edge a chosen time before it (the loop bench's
//                             start). Without it the divider starts its first count at 0.
//   +model_print_edges        print 'pll_model edge ref T' and 'pll_model edge fb T'
//                             (s, 15 digits) at every rising edge of ref and fb
//   +model_print_errors       print 'pll_model phase_err TREF ERR' (s) at every PFD reset
// Times: `timescale 1ps/1fs; the model computes in seconds.
// Runs under Icarus 13 (iverilog -g2012) and Verilator 5 (--binary --timing).
// Checked by: tests/test_model.py (phase-step response against urtide/model.py's
// equations, garbled parameter files, standby, the turn-on), bench model (relock with the
// logic).

`timescale 1ps / 1fs
`default_nettype none

module pll_model #(
    parameter string PARAM_FILE = "model/params/tt.txt",
    // the bias's start after en_bias rises (s): see "bias" above
    parameter real   BIAS_WAKE_S = 50.0e-9
) (
    input  logic       ref_clk,
    input  logic [4:0] band,
    input  logic [3:0] icp,
    input  logic [2:0] s,
    input  logic       hold,
    input  logic       en_cp,
    input  logic       en_ring,
    input  logic       en_div,
    input  logic       en_bias,
    output logic       fb,
    output real        vctrl_v,
    output real        fvco_hz,
    output real        phase_err_s
);

  // ------------------------------------------------------------------ constants
  localparam int NBAND = 32;
  localparam int MAXP = 24;           // points a band, a leg or a turn-on table at most
  localparam real INF = 1.0e30;
  localparam real TOL = 2.0e-15;      // events this close to now are due (s): 2 fs
  localparam real PIECE = 10.0e-9;    // longest quadrature piece (s)
  localparam int FB_HIGH_CYCLES = 4;  // fb high time, ring periods

  // ------------------------------------------------------------------ parameters
  real r1, c1, c2, vhold, rhold, t_ovl, t_div, div_first, t_ring_start;
  bit  have_r1, have_c1, have_c2, have_vhold, have_rhold, have_ovl, have_div;
  bit  have_first, have_start;

  real ring_v[NBAND][MAXP];
  real ring_f[NBAND][MAXP];
  real ring_m[NBAND][MAXP];           // slopes df/dv at the points (Hz/V)
  int  ring_n[NBAND];
  int  ring_ref[NBAND];               // band whose shape a one-point band borrows
  real ring_floor[NBAND];

  real leg_v[4][MAXP];
  real leg_up[4][MAXP];
  real leg_dn[4][MAXP];
  int  leg_n[4];

  real ton_t[2][MAXP];                // turn-on tables, [0] UP, [1] DN: time after en_cp
  real ton_f[2][MAXP];                // rose (s), fraction of the steady current
  int  ton_n[2];

  real rw_t[MAXP];                    // the ring's wake table: time after the ring's enable
  real rw_f[MAXP];                    // came (s), fraction of the settled frequency
  int  rw_n;

  real qnet[16];
  bit  have_qnet[16];

  // ------------------------------------------------------------------ state
  real t_s;                 // time of the state below (s)
  real v1, v2;              // C1 and C2 (vctrl) voltages
  real phi;                 // ring cycles since the divider's last count start
  int  n_cur;               // the count in progress (8..12)
  real i_pump;              // pump current at t_s (A, into vctrl)
  real i_ramp;              // its slope over the present segment (A/s)
  real t_cp_on;             // when en_cp rose (-INF: on from time 0, steady)
  real t_knee;              // the turn-on table's next point while UP or DN is set (INF: none)
  bit  hold_q, encp_q, enring_q, endiv_q, ref_q;
  logic [4:0] band_q;
  logic [3:0] icp_q;
  logic [2:0] s_q;
  bit  ring_run;            // the ring oscillates now
  real t_ring_on;           // when a starting ring starts (INF: not starting)
  real t_ring_en;           // when the ring's enable came (-INF: on from time 0, settled)
  bit  enbias_q;            // en_bias as last taken
  bit  bias_on;             // the bias's currents and vhold are up
  real t_bias_on;           // when a starting bias is up (INF: not starting)
  bit  up_q, dn_q;          // PFD state
  real t_up, t_dn;          // when UP and DN were set (s)
  real t_reset;             // pending PFD reset (INF: none)
  real t_cross;             // predicted end of the count in progress (INF: none)
  real t_rise, t_fall;      // pending fb edges (INF: none)
  bit  start_pending;       // +model_fb_first not yet applied
  real fb_first;
  bit  print_edges, print_errors, warned_x;

  // segment coefficients: x(tau) = E(tau) x0 + F(tau) b + G(tau) r, x = [v1, v2], the input
  // b + r tau
  real a11, a12, a21, a22, b1, b2, r1d, r2d, lam1, lam2;
  real k0, k1, k2, ke1, ke2;  // v2 over the segment in closed form (set_v2_form)
  // what the last prediction of t_cross assumed (update_prediction)
  real last_i, last_ramp;
  bit  last_hold, last_run, last_div, jump;
  logic [4:0] last_band;

  // ------------------------------------------------------------------ file reading
  task automatic fail(input string msg);
    $display("pll_model: error: %s", msg);
    $fatal(1, "pll_model: %s", msg);
  endtask

  // Fields are split and checked character by character, not by $sscanf: $sscanf's return value differs between the
  // simulators (Verilator 5.046 returns -1 when the input ends before the last
  // conversion, Icarus the number converted), and "%g" stops at the first character that
  // is not a number (7.5k would read as 7.5).
  bit field_bad;

  // (compared digit by digit: Icarus 13 gave "e" <= "9" true for strings)
  function automatic bit is_digit(input string c);
    return c == "0" || c == "1" || c == "2" || c == "3" || c == "4" || c == "5" || c == "6"
        || c == "7" || c == "8" || c == "9";
  endfunction

  // a decimal number: [sign] digits [. digits] [e|E [sign] digits], some digit before e
  function automatic bit is_number(input string tok);
    int i, n, nd;
    string c;
    n = tok.len();
    i = 0;
    nd = 0;
    if (i < n && (tok.substr(i, i) == "+" || tok.substr(i, i) == "-")) i++;
    while (i < n && is_digit(tok.substr(i, i))) begin i++; nd++; end
    if (i < n && tok.substr(i, i) == ".") begin
      i++;
      while (i < n && is_digit(tok.substr(i, i))) begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < n && (tok.substr(i, i) == "e" || tok.substr(i, i) == "E")) begin
      i++;
      if (i < n && (tok.substr(i, i) == "+" || tok.substr(i, i) == "-")) i++;
      nd = 0;
      while (i < n && is_digit(tok.substr(i, i))) begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic real to_real(input string tok);
    real x;
    int n;
    x = 0.0;
    if (!is_number(tok)) begin
      field_bad = 1;
      return 0.0;
    end
    n = $sscanf(tok, "%g", x);
    return x;
  endfunction

  function automatic int to_int(input string tok, input int lo, input int hi);
    int x, n;
    x = 0;
    if (tok.len() == 0) field_bad = 1;
    for (int i = 0; i < tok.len(); i++) if (!is_digit(tok.substr(i, i))) field_bad = 1;
    if (field_bad) return 0;
    n = $sscanf(tok, "%d", x);
    if (x < lo || x > hi) field_bad = 1;
    return x;
  endfunction

  // the blank-separated fields of a line (at most 6 kept; nf counts them all)
  string fld[6];
  int nf;

  task automatic split(input string line);
    int i, n;
    string c, cur, tab, nl, cr;
    // (Icarus 13 reads the escape \r in a string literal as the letter r: the blanks are
    // made from their codes)
    tab = $sformatf("%c", 8'd9);
    nl = $sformatf("%c", 8'd10);
    cr = $sformatf("%c", 8'd13);
    nf = 0;
    cur = "";
    n = line.len();
    for (int k = 0; k < 6; k++) fld[k] = "";
    for (i = 0; i <= n; i++) begin
      if (i < n) c = line.substr(i, i);
      else c = " ";
      if (c == " " || c == tab || c == nl || c == cr) begin
        if (cur.len() > 0) begin
          if (nf < 6) fld[nf] = cur;
          nf++;
          cur = "";
        end
      end else begin
        cur = {cur, c};
      end
    end
  endtask

  task automatic read_params(input string path);
    int fd, n, k, lineno;
    string line, f0, f1, f2, f3, f4, where;
    real a, b, c;
    bit dup;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open parameter file ", path});
    for (int i = 0; i < NBAND; i++) ring_n[i] = 0;
    for (int i = 0; i < 4; i++) leg_n[i] = 0;
    for (int i = 0; i < 2; i++) ton_n[i] = 0;
    rw_n = 0;
    for (int i = 0; i < 16; i++) have_qnet[i] = 0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0) break;
      lineno++;
      where = $sformatf("%s line %0d", path, lineno);
      split(line);
      n = nf;
      if (n < 1) continue;                       // blank line
      f0 = fld[0];
      f1 = fld[1];
      f2 = fld[2];
      f3 = fld[3];
      f4 = fld[4];
      if (f0.substr(0, 0) == "#") continue;      // comment
      field_bad = 0;
      if (f0 == "scalar") begin
        if (n != 3) fail({where, ": 'scalar NAME VALUE' expected"});
        a = to_real(f2);
        if (field_bad) fail({where, ": ", f2, " is not a number"});
        dup = 0;
        if (f1 == "r1_ohm") begin dup = have_r1; r1 = a; have_r1 = 1; end
        else if (f1 == "c1_f") begin dup = have_c1; c1 = a; have_c1 = 1; end
        else if (f1 == "c2_f") begin dup = have_c2; c2 = a; have_c2 = 1; end
        else if (f1 == "vhold_v") begin dup = have_vhold; vhold = a; have_vhold = 1; end
        else if (f1 == "rhold_ohm") begin dup = have_rhold; rhold = a; have_rhold = 1; end
        else if (f1 == "pfd_overlap_s") begin dup = have_ovl; t_ovl = a; have_ovl = 1; end
        else if (f1 == "div_delay_s") begin dup = have_div; t_div = a; have_div = 1; end
        else if (f1 == "div_first_cycles") begin dup = have_first; div_first = a; have_first = 1; end
        else if (f1 == "ring_start_s") begin dup = have_start; t_ring_start = a; have_start = 1; end
        else fail({where, ": unknown scalar ", f1});
        if (dup) fail({where, ": scalar ", f1, " given twice"});
      end else if (f0 == "ring") begin
        if (n != 4) fail({where, ": 'ring BAND VCTRL_V FREQ_HZ' expected"});
        k = to_int(f1, 0, NBAND - 1);
        a = to_real(f2);
        b = to_real(f3);
        if (field_bad || !(b > 0.0)) fail({where, ": 'ring BAND VCTRL_V FREQ_HZ' expected"});
        if (ring_n[k] >= MAXP) fail({where, ": too many points"});
        if (ring_n[k] > 0 && !(a > ring_v[k][ring_n[k]-1]))
          fail($sformatf("%s: band %0d points not in rising vctrl", where, k));
        ring_v[k][ring_n[k]] = a;
        ring_f[k][ring_n[k]] = b;
        ring_n[k]++;
      end else if (f0 == "leg") begin
        if (n != 5) fail({where, ": 'leg BIT VCTRL_V IUP_A IDN_A' expected"});
        k = to_int(f1, 0, 3);
        a = to_real(f2);
        b = to_real(f3);
        c = to_real(f4);
        if (field_bad || b < 0.0 || c < 0.0)
          fail({where, ": 'leg BIT VCTRL_V IUP_A IDN_A' expected"});
        if (leg_n[k] >= MAXP) fail({where, ": too many points"});
        if (leg_n[k] > 0 && !(a > leg_v[k][leg_n[k]-1]))
          fail($sformatf("%s: leg %0d points not in rising vctrl", where, k));
        leg_v[k][leg_n[k]] = a;
        leg_up[k][leg_n[k]] = b;
        leg_dn[k][leg_n[k]] = c;
        leg_n[k]++;
      end else if (f0 == "turnon") begin
        if (n != 4 || !(f1 == "UP" || f1 == "DN"))
          fail({where, ": 'turnon UP|DN T_S FRACTION' expected"});
        k = (f1 == "UP") ? 0 : 1;
        a = to_real(f2);
        b = to_real(f3);
        if (field_bad) fail({where, ": 'turnon UP|DN T_S FRACTION' expected"});
        if (ton_n[k] >= MAXP) fail({where, ": too many points"});
        if (ton_n[k] == 0 && a != 0.0) fail({where, ": turn-on ", f1, " does not start at 0 s"});
        if (ton_n[k] > 0 && !(a > ton_t[k][ton_n[k]-1]))
          fail({where, ": turn-on ", f1, " points not in rising time"});
        ton_t[k][ton_n[k]] = a;
        ton_f[k][ton_n[k]] = b;
        ton_n[k]++;
      end else if (f0 == "ringwake") begin
        if (n != 3) fail({where, ": 'ringwake T_S FRACTION' expected"});
        a = to_real(f1);
        b = to_real(f2);
        if (field_bad) fail({where, ": 'ringwake T_S FRACTION' expected"});
        if (rw_n >= MAXP) fail({where, ": too many points"});
        if (!(a > ((rw_n > 0) ? rw_t[rw_n-1] : 0.0)))
          fail({where, ": the ring's wake points are not in rising time after 0 s"});
        if (!(b > 0.0)) fail({where, ": the ring's wake fraction is not positive"});
        rw_t[rw_n] = a;
        rw_f[rw_n] = b;
        rw_n++;
      end else if (f0 == "qnet") begin
        if (n != 3) fail({where, ": 'qnet CODE CHARGE_C' expected"});
        k = to_int(f1, 0, 15);
        a = to_real(f2);
        if (field_bad) fail({where, ": 'qnet CODE CHARGE_C' expected"});
        if (have_qnet[k]) fail($sformatf("%s: qnet of code %0d given twice", where, k));
        qnet[k] = a;
        have_qnet[k] = 1;
      end else begin
        fail({where, ": unknown record ", f0});
      end
    end
    $fclose(fd);
    if (!(have_r1 && have_c1 && have_c2 && have_vhold && have_rhold && have_ovl && have_div
          && have_first && have_start))
      fail({path, ": a scalar is missing (r1_ohm c1_f c2_f vhold_v rhold_ohm pfd_overlap_s",
            " div_delay_s div_first_cycles ring_start_s)"});
    if (!(r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && rhold > 0.0 && t_ovl >= 0.0 && t_div >= 0.0
          && div_first > 0.0 && t_ring_start >= 0.0))
      fail({path, ": a scalar is out of range"});
    for (int i = 0; i < 4; i++)
      if (leg_n[i] == 0) fail($sformatf("%s: pump leg %0d has no point", path, i));
    if (ton_n[0] == 0) fail({path, ": the pump's turn-on UP has no point"});
    if (ton_n[1] == 0) fail({path, ": the pump's turn-on DN has no point"});
    if (rw_n == 0) fail({path, ": the ring's wake has no point"});
    prepare_ring(path);
  endtask

  // slopes of the Hermite curves, the borrowed shapes and the floors
  task automatic prepare_ring(input string path);
    int n, best, dmin;
    real h0, h1, d0, d1, lo;
    for (int b = 0; b < NBAND; b++) begin
      n = ring_n[b];
      if (n == 0) fail($sformatf("%s: band %0d has no point", path, b));
      lo = ring_f[b][0];
      for (int i = 1; i < n; i++) if (ring_f[b][i] < lo) lo = ring_f[b][i];
      ring_floor[b] = 0.5 * lo;
      if (n == 2) begin
        d0 = (ring_f[b][1] - ring_f[b][0]) / (ring_v[b][1] - ring_v[b][0]);
        ring_m[b][0] = d0;
        ring_m[b][1] = d0;
      end else if (n >= 3) begin
        for (int i = 0; i < n; i++) begin
          if (i == 0) begin
            h0 = ring_v[b][1] - ring_v[b][0];
            h1 = ring_v[b][2] - ring_v[b][1];
            d0 = (ring_f[b][1] - ring_f[b][0]) / h0;
            d1 = (ring_f[b][2] - ring_f[b][1]) / h1;
            ring_m[b][0] = d0 + (d0 - d1) * h0 / (h0 + h1);
          end else if (i == n - 1) begin
            h0 = ring_v[b][n-2] - ring_v[b][n-3];
            h1 = ring_v[b][n-1] - ring_v[b][n-2];
            d0 = (ring_f[b][n-2] - ring_f[b][n-3]) / h0;
            d1 = (ring_f[b][n-1] - ring_f[b][n-2]) / h1;
            ring_m[b][n-1] = d1 + (d1 - d0) * h1 / (h0 + h1);
          end else begin
            h0 = ring_v[b][i] - ring_v[b][i-1];
            h1 = ring_v[b][i+1] - ring_v[b][i];
            d0 = (ring_f[b][i] - ring_f[b][i-1]) / h0;
            d1 = (ring_f[b][i+1] - ring_f[b][i]) / h1;
            ring_m[b][i] = (h1 * d0 + h0 * d1) / (h0 + h1);
          end
        end
      end
    end
    for (int b = 0; b < NBAND; b++) begin
      ring_ref[b] = b;
      if (ring_n[b] == 1) begin
        best = -1;
        dmin = 1000;
        for (int r = 0; r < NBAND; r++)
          if (ring_n[r] >= 3 && (r > b ? r - b : b - r) < dmin) begin
            best = r;
            dmin = (r > b ? r - b : b - r);
          end
        if (best < 0) fail({path, ": no band has three points to lend its shape"});
        ring_ref[b] = best;
      end
    end
  endtask

  // ------------------------------------------------------------------ ring and pump
  // the curve of a band with two or more points
  function automatic real curve(input int b, input real v);
    int n, i;
    real h, t, t2, t3;
    n = ring_n[b];
    if (v <= ring_v[b][0]) return ring_f[b][0] + ring_m[b][0] * (v - ring_v[b][0]);
    if (v >= ring_v[b][n-1]) return ring_f[b][n-1] + ring_m[b][n-1] * (v - ring_v[b][n-1]);
    i = 0;
    while (i < n - 2 && v > ring_v[b][i+1]) i++;
    h = ring_v[b][i+1] - ring_v[b][i];
    t = (v - ring_v[b][i]) / h;
    t2 = t * t;
    t3 = t2 * t;
    return (2.0 * t3 - 3.0 * t2 + 1.0) * ring_f[b][i] + (t3 - 2.0 * t2 + t) * h * ring_m[b][i]
         + (-2.0 * t3 + 3.0 * t2) * ring_f[b][i+1] + (t3 - t2) * h * ring_m[b][i+1];
  endfunction

  function automatic real f_ring(input int b, input real v);
    real f;
    int r;
    if (ring_n[b] >= 2) f = curve(b, v);
    else begin
      r = ring_ref[b];
      f = ring_f[b][0] * curve(r, v) / curve(r, ring_v[b][0]);
    end
    return (f > ring_floor[b]) ? f : ring_floor[b];
  endfunction

  // The ring's wake fraction at time t (s): the first point's before it, linear between
  // points, 1 from the last point on (and for a ring on from time 0, t_ring_en = -INF).
  function automatic real rw_frac(input real t);
    real tau;
    int i;
    tau = t - t_ring_en;
    if (tau >= rw_t[rw_n-1]) return 1.0;
    if (tau <= rw_t[0]) return rw_f[0];
    i = 0;
    while (tau >= rw_t[i+1]) i++;
    return rw_f[i] + (rw_f[i+1] - rw_f[i]) * (tau - rw_t[i]) / (rw_t[i+1] - rw_t[i]);
  endfunction

  // the running ring's frequency at vctrl v and time t (s): its band's curve times the wake
  function automatic real f_run(input real v, input real t);
    return f_ring(int'(band_q), v) * rw_frac(t);
  endfunction

  function automatic real leg_i(input int k, input bit up, input real v);
    int n, i;
    real w;
    n = leg_n[k];
    if (v <= leg_v[k][0] || n == 1) return up ? leg_up[k][0] : leg_dn[k][0];
    if (v >= leg_v[k][n-1]) return up ? leg_up[k][n-1] : leg_dn[k][n-1];
    i = 0;
    while (i < n - 2 && v > leg_v[k][i+1]) i++;
    w = (v - leg_v[k][i]) / (leg_v[k][i+1] - leg_v[k][i]);
    if (up) return leg_up[k][i] + w * (leg_up[k][i+1] - leg_up[k][i]);
    return leg_dn[k][i] + w * (leg_dn[k][i+1] - leg_dn[k][i]);
  endfunction

  function automatic real pump_i(input logic [3:0] code, input bit up, input real v);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 4; k++) if (code[k]) sum += leg_i(k, up, v);
    return sum;
  endfunction

  // The turn-on of UP (w = 0) or DN (w = 1) at time t (s): the piece of the table that t lies
  // on, taken at t + TOL so that an event at a point starts the next piece (ton_n - 1: at or
  // after the last point), and the fraction and its slope there. Linear between points,
  // 1 from the last point on.
  function automatic int ton_piece(input int w, input real t);
    int i;
    real tau;
    tau = t - t_cp_on + TOL;
    i = 0;
    while (i < ton_n[w] - 1 && tau >= ton_t[w][i+1]) i++;
    return i;
  endfunction

  function automatic real ton_slope(input int w, input real t);
    int i;
    i = ton_piece(w, t);
    if (i == ton_n[w] - 1) return 0.0;
    return (ton_f[w][i+1] - ton_f[w][i]) / (ton_t[w][i+1] - ton_t[w][i]);
  endfunction

  function automatic real ton_frac(input int w, input real t);
    int i;
    i = ton_piece(w, t);
    if (i == ton_n[w] - 1) return 1.0;
    return ton_f[w][i] + ton_slope(w, t) * (t - t_cp_on - ton_t[w][i]);
  endfunction

  // the next point of table w after t (INF: none)
  function automatic real ton_next(input int w, input real t);
    int i;
    i = ton_piece(w, t);
    if (i == ton_n[w] - 1) return INF;
    return t_cp_on + ton_t[w][i+1];
  endfunction

  // ------------------------------------------------------------------ filter segment
  // x' = A x + b with x = [v1, v2]; coefficients for the present inputs
  task automatic set_segment();
    real tr, det, disc;
    a11 = -1.0 / (r1 * c1);
    a12 = 1.0 / (r1 * c1);
    a21 = 1.0 / (r1 * c2);
    a22 = -1.0 / (r1 * c2) - (hold_q ? 1.0 / (rhold * c2) : 0.0);
    b1 = 0.0;
    b2 = i_pump / c2 + ((hold_q && bias_on) ? vhold / (rhold * c2) : 0.0);
    r1d = 0.0;
    r2d = i_ramp / c2;
    tr = a11 + a22;
    det = a11 * a22 - a12 * a21;
    disc = 0.25 * tr * tr - det;
    if (disc < 0.0) disc = 0.0;
    lam1 = 0.5 * tr + $sqrt(disc);
    lam2 = 0.5 * tr - $sqrt(disc);
    // with hold = 0 the determinant is 0: one eigenvalue is exactly 0
    if (!hold_q) begin
      lam1 = 0.0;
      lam2 = tr;
    end
    set_v2_form();
  endtask

  // (exp(lam*tau) - 1) / lam, exact at lam = 0
  function automatic real phi1(input real lam, input real tau);
    real x;
    x = lam * tau;
    if (x > -1.0e-6 && x < 1.0e-6) return tau * (1.0 + x * (0.5 + x / 6.0));
    return ($exp(x) - 1.0) / lam;
  endfunction

  // (exp(lam*tau) - 1 - lam*tau) / lam^2, the integral of exp(lam (tau - u)) u over u from 0
  // to tau; by its series for |lam*tau| < 0.5 (to 16 terms), exact at lam = 0
  function automatic real phi2(input real lam, input real tau);
    real x, sum, term;
    x = lam * tau;
    if (x > -0.5 && x < 0.5) begin
      term = 0.5;
      sum = 0.5;
      for (int k = 3; k < 18; k++) begin
        term = term * x / k;
        sum += term;
      end
      return tau * tau * sum;
    end
    return ($exp(x) - 1.0 - x) / (lam * lam);
  endfunction

  // one component (which = 1: v1, 2: v2) of the state after tau from (x1, x2):
  // E x + F b + G r, E = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2), F the same with
  // (e^(l tau) - 1) / l, G with (e^(l tau) - 1 - l tau) / l^2
  function automatic real propagate(input real tau, input real x1, input real x2,
                                    input int which);
    real e1, e2, f1, f2, g1, g2, d;
    d = lam1 - lam2;
    e1 = $exp(lam1 * tau);
    e2 = $exp(lam2 * tau);
    f1 = phi1(lam1, tau);
    f2 = phi1(lam2, tau);
    g1 = phi2(lam1, tau);
    g2 = phi2(lam2, tau);
    if (which == 1)
      return ((e1 * (a11 - lam2) - e2 * (a11 - lam1)) * x1 + (e1 - e2) * a12 * x2
              + (f1 * (a11 - lam2) - f2 * (a11 - lam1)) * b1 + (f1 - f2) * a12 * b2
              + (g1 * (a11 - lam2) - g2 * (a11 - lam1)) * r1d + (g1 - g2) * a12 * r2d) / d;
    return ((e1 - e2) * a21 * x1 + (e1 * (a22 - lam2) - e2 * (a22 - lam1)) * x2
            + (f1 - f2) * a21 * b1 + (f1 * (a22 - lam2) - f2 * (a22 - lam1)) * b2
            + (g1 - g2) * a21 * r1d + (g1 * (a22 - lam2) - g2 * (a22 - lam1)) * r2d) / d;
  endfunction

  // v2 over the present segment from the state at t_s, in closed form:
  // v2(tau) = k0 + k1 tau + k2 tau^2 + ke1 exp(lam1 tau) + ke2 exp(lam2 tau) (the same as
  // propagate: e, f and g of each eigenvalue gathered by power of tau and exponential)

  task automatic set_v2_form();
    real d, ce1, ce2, cf1, cf2, cg1, cg2;
    d = lam1 - lam2;
    ce1 = (a21 * v1 + (a22 - lam2) * v2) / d;
    ce2 = -(a21 * v1 + (a22 - lam1) * v2) / d;
    cf1 = (a21 * b1 + (a22 - lam2) * b2) / d;
    cf2 = -(a21 * b1 + (a22 - lam1) * b2) / d;
    cg1 = (a21 * r1d + (a22 - lam2) * r2d) / d;
    cg2 = -(a21 * r1d + (a22 - lam1) * r2d) / d;
    ke2 = ce2 + cf2 / lam2 + cg2 / (lam2 * lam2);
    if (lam1 == 0.0) begin
      k0 = ce1 - cf2 / lam2 - cg2 / (lam2 * lam2);
      k1 = cf1 - cg2 / lam2;
      k2 = 0.5 * cg1;
      ke1 = 0.0;
    end else begin
      k0 = -cf1 / lam1 - cf2 / lam2 - cg1 / (lam1 * lam1) - cg2 / (lam2 * lam2);
      k1 = -cg1 / lam1 - cg2 / lam2;
      k2 = 0.0;
      ke1 = ce1 + cf1 / lam1 + cg1 / (lam1 * lam1);
    end
  endtask

  function automatic real v2_at(input real tau);
    return k0 + k1 * tau + k2 * tau * tau + ((ke1 != 0.0) ? ke1 * $exp(lam1 * tau) : 0.0)
         + ke2 * $exp(lam2 * tau);
  endfunction

  // ring cycles over [t_s + ta, t_s + tb] (ta <= tb) on which the wake fraction is one line
  // (Gauss-Legendre, 4 points a piece)
  function automatic real cycles_piece(input real ta, input real tb);
    int np;
    real h, a, sum, tau, x;
    real gx[4], gw[4];
    gx[0] = -0.8611363115940526; gw[0] = 0.3478548451374538;
    gx[1] = -0.3399810435848563; gw[1] = 0.6521451548625461;
    gx[2] = 0.3399810435848563;  gw[2] = 0.6521451548625461;
    gx[3] = 0.8611363115940526;  gw[3] = 0.3478548451374538;
    tau = tb - ta;
    if (tau <= 0.0) return 0.0;
    np = int'(tau / PIECE + 0.5);
    if (np * PIECE < tau) np++;
    if (np < 1) np = 1;
    h = tau / np;
    sum = 0.0;
    for (int p = 0; p < np; p++) begin
      a = ta + p * h;
      for (int g = 0; g < 4; g++) begin
        x = a + 0.5 * h * (gx[g] + 1.0);
        sum += gw[g] * f_run(v2_at(x), t_s + x);
      end
    end
    return 0.5 * h * sum;
  endfunction

  // ring cycles over [t_s + ta, t_s + tb]: the pieces between the wake table's points
  function automatic real cycles_between(input real ta, input real tb);
    real a, bp, sum;
    if (tb == ta) return 0.0;
    if (tb < ta) return -cycles_between(tb, ta);
    a = ta;
    sum = 0.0;
    for (int i = 0; i < rw_n; i++) begin
      bp = t_ring_en + rw_t[i] - t_s;
      if (bp > a && bp < tb) begin
        sum += cycles_piece(a, bp);
        a = bp;
      end
    end
    return sum + cycles_piece(a, tb);
  endfunction

  function automatic real cycles(input real tau);
    return cycles_between(0.0, tau);
  endfunction

  // ------------------------------------------------------------------ events
  // advance the state to time t (s) under the present segment
  task automatic advance(input real t);
    real tau, y1, y2;
    tau = t - t_s;
    if (tau <= 0.0) return;
    if (ring_run) phi += cycles(tau);
    y1 = propagate(tau, v1, v2, 1);
    y2 = propagate(tau, v1, v2, 2);
    v1 = y1;
    v2 = y2;
    // the input's line, from the new start
    i_pump += i_ramp * tau;
    b1 += r1d * tau;
    b2 += r2d * tau;
    t_s = t;
    set_v2_form();
  endtask

  // For benches: both capacitors to v (V) now, as a standby longer than the bench's run
  // leaves them (the bench computes where); called while the ring is stopped, so no fb
  // edge is predicted from the old trajectory. The next event re-predicts (jump).
  task automatic set_vctrl(input real v);
    realtime rt;
    rt = $realtime;
    advance(rt / 1.0e12);
    if (ring_run) fail("set_vctrl while the ring runs");
    v1 = v;
    v2 = v;
    set_v2_form();
    jump = 1;
    set_outputs();
  endtask

  // pump current (at t_s and its slope, each leg sum times its turn-on line), the turn-on's
  // next point and the filter coefficients for the present state
  task automatic resegment();
    real iu, id;
    i_pump = 0.0;
    i_ramp = 0.0;
    t_knee = INF;
    if (encp_q && bias_on) begin
      if (up_q) begin
        iu = pump_i(icp_q, 1'b1, v2);
        i_pump += iu * ton_frac(0, t_s);
        i_ramp += iu * ton_slope(0, t_s);
        t_knee = ton_next(0, t_s);
      end
      if (dn_q) begin
        id = pump_i(icp_q, 1'b0, v2);
        i_pump -= id * ton_frac(1, t_s);
        i_ramp -= id * ton_slope(1, t_s);
        if (ton_next(1, t_s) < t_knee) t_knee = ton_next(1, t_s);
      end
    end
    set_segment();
  endtask

  // A new segment, and a new prediction of the count's end unless the trajectory is the
  // one already predicted (same pump current, hold, band, ring and divider state, and no
  // jump of phase or vctrl since): advancing along it leaves the predicted time valid.
  task automatic update_prediction();
    resegment();
    if (jump || i_pump != last_i || i_ramp != last_ramp || hold_q != last_hold
        || band_q != last_band || ring_run != last_run || endiv_q != last_div) begin
      t_cross = predict_cross();
      last_i = i_pump;
      last_ramp = i_ramp;
      last_hold = hold_q;
      last_band = band_q;
      last_run = ring_run;
      last_div = endiv_q;
      jump = 0;
    end
  endtask

  // time (s) at which the count in progress ends, from the present state
  function automatic real predict_cross();
    real tau, g, f, dtau;
    if (!(ring_run && endiv_q)) return INF;
    if (phi >= n_cur) return t_s;
    // Newton's method on the phase; each step adds the integral over the last correction
    tau = (n_cur - phi) / f_run(v2, t_s);
    g = phi + cycles(tau) - n_cur;
    for (int it = 0; it < 40; it++) begin
      f = f_run(v2_at(tau), t_s + tau);
      dtau = -g / f;
      if (tau + dtau < 0.0) dtau = -tau;
      g += cycles_between(tau, tau + dtau);
      tau += dtau;
      if (dtau < 1.0e-19 && dtau > -1.0e-19) return t_s + tau;
    end
    $display("pll_model: error: the next fb edge was not found in 40 Newton steps");
    $fatal(1, "pll_model: the next fb edge was not found in 40 Newton steps");
    return INF;
  endfunction

  function automatic int n_of_s(input logic [2:0] sv);
    return 8 + ((sv > 3'd4) ? 4 : int'(sv));
  endfunction

  function automatic logic [4:0] known5(input logic [4:0] x);
    return ((^x) === 1'bx) ? 5'd0 : x;
  endfunction

  function automatic bit known1(input logic x);
    return (x === 1'b1);
  endfunction

  task automatic pfd_reset_now();
    real q_rest, iu, id;
    iu = pump_i(icp_q, 1'b1, v2);
    id = pump_i(icp_q, 1'b0, v2);
    if (encp_q && bias_on) begin
      if (!have_qnet[icp_q] && icp_q != 4'd0)
        fail($sformatf("no qnet record for pump code %0d", icp_q));
      q_rest = (icp_q == 4'd0) ? 0.0 : qnet[icp_q] - (iu - id) * t_ovl;
      v2 += q_rest / c2;
      jump = 1;
    end
    phase_err_s = t_dn - t_up;
    if (print_errors) $display("pll_model phase_err %.15e %.15e", t_up, t_dn - t_up);
    up_q = 0;
    dn_q = 0;
    t_reset = INF;
  endtask

  task automatic pfd_edge(input bit is_ref, input real t);
    if (t_reset < INF) return;  // reset pending: the flops are held clear
    if (is_ref) begin
      if (!up_q) begin up_q = 1; t_up = t; end
    end else begin
      if (!dn_q) begin dn_q = 1; t_dn = t; end
    end
    if (up_q && dn_q) t_reset = t + t_ovl;
  endtask

  task automatic set_outputs();
    vctrl_v = v2;
    fvco_hz = ring_run ? f_run(v2, t_s) : 0.0;
  endtask

  // process every internal event due by time now (s)
  task automatic internal_events(input real now);
    real te;
    int which;
    forever begin
      te = INF;
      which = 0;
      if (t_reset < te) begin te = t_reset; which = 1; end
      if (t_rise < te) begin te = t_rise; which = 2; end
      if (t_fall < te) begin te = t_fall; which = 3; end
      if (t_cross < te) begin te = t_cross; which = 4; end
      if (t_ring_on < te) begin te = t_ring_on; which = 5; end
      if (t_bias_on < te) begin te = t_bias_on; which = 7; end
      if (t_knee < te) begin te = t_knee; which = 6; end
      if (which == 0 || te > now + TOL) break;
      advance(te);
      case (which)
        1: pfd_reset_now();
        2: begin
          fb = 1'b1;
          t_rise = INF;
          if (print_edges) $display("pll_model edge fb %.15e", te);
          t_fall = te + FB_HIGH_CYCLES / f_run(v2, te);
          pfd_edge(1'b0, te);
        end
        3: begin
          fb = 1'b0;
          t_fall = INF;
        end
        4: begin
          phi -= n_cur;
          n_cur = n_of_s(s_q);
          t_rise = te + t_div;
        end
        5: begin
          ring_run = 1;
          t_ring_on = INF;
        end
        6: ;  // a turn-on point: the next piece of the line (update_prediction)
        7: begin
          bias_on = 1;
          t_bias_on = INF;
          jump = 1;
          ring_follow(te);
        end
        default: ;
      endcase
      if (which == 4) jump = 1;
      update_prediction();
    end
  endtask

  // the ring after a change of en_ring or of the bias at time now: it runs while both are
  // on; stopped at once (phase kept, fb low), started ring_start_s after both are on (at
  // time 0 at once), its wake counted from when both came on (from time 0: settled)
  task automatic ring_follow(input real now);
    if (!(enring_q && bias_on)) begin
      ring_run = 0;
      t_ring_on = INF;
      fb = 1'b0;
      t_rise = INF;
      t_fall = INF;
    end else if (!ring_run && t_ring_on == INF) begin
      if (now == 0.0) begin
        ring_run = 1;  // on from the start: no start-up delay, settled
        t_ring_en = -INF;
      end else begin
        t_ring_on = now + t_ring_start;
        t_ring_en = now;
      end
    end
  endtask

  // inputs seen now, against the last values taken
  task automatic external_events(input real now);
    logic [4:0] b_n;
    logic [3:0] i_n;
    logic [2:0] s_n;
    bit h_n, ecp_n, er_n, ed_n, eb_n, r_n;
    // (^x === 1'bx, not $isunknown: Icarus 13 gave $isunknown of this concatenation 1
    // with every bit known)
    if (!warned_x && now > 0.0
        && ((^{band, icp, s, hold, en_cp, en_ring, en_div, en_bias, ref_clk}) === 1'bx)) begin
      $display("pll_model: warning: an input is unknown at %.3e s; taken as 0", now);
      warned_x = 1;
    end
    b_n = known5(band);
    i_n = ((^icp) === 1'bx) ? 4'd0 : icp;
    s_n = ((^s) === 1'bx) ? 3'd0 : s;
    h_n = known1(hold);
    ecp_n = known1(en_cp);
    er_n = known1(en_ring);
    ed_n = known1(en_div);
    r_n = known1(ref_clk);
    band_q = b_n;
    icp_q = i_n;
    s_q = s_n;
    hold_q = h_n;
    // the turn-on counts from en_cp's rise; a pump on from time 0 is steady
    if (ecp_n && !encp_q) t_cp_on = (now == 0.0) ? -INF : now;
    encp_q = ecp_n;
    eb_n = known1(en_bias);
    if (eb_n != enbias_q || er_n != enring_q) begin
      if (eb_n != enbias_q) begin
        enbias_q = eb_n;
        jump = 1;
        if (!eb_n) begin
          bias_on = 0;
          t_bias_on = INF;
        end else if (now == 0.0) begin
          bias_on = 1;  // on from the start: no start-up delay
        end else begin
          t_bias_on = now + BIAS_WAKE_S;
        end
      end
      enring_q = er_n;
      ring_follow(now);
    end
    if (ed_n != endiv_q) begin
      endiv_q = ed_n;
      if (!ed_n) begin
        fb = 1'b0;
        t_rise = INF;
        t_fall = INF;
      end else begin
        n_cur = n_of_s(s_q);
        phi = (now == 0.0) ? 0.0 : n_cur - div_first;  // on from the start: count from 0
        jump = 1;
      end
    end
    if (r_n && !ref_q) begin
      if (print_edges) $display("pll_model edge ref %.15e", now);
      pfd_edge(1'b1, now);
    end
    ref_q = r_n;
    // the start: the divider's count placed for fb's first edge at fb_first
    if (start_pending && now == 0.0) begin
      if (ring_run && endiv_q)
        phi = n_cur - (fb_first - t_div) * f_run(v2, 0.0);
      jump = 1;
    end
    update_prediction();
  endtask

  // ------------------------------------------------------------------ the kernel
  event kernel_never;  // never triggered: the kernel's wait when no event is pending

  initial begin : kernel
    string path;
    real t_next, now, d_ps;
    realtime rt_now;
    bit wait_timer;
    path = PARAM_FILE;
    if ($value$plusargs("model_params=%s", path)) ;
    read_params(path);
    v2 = vhold;
    if ($value$plusargs("model_vctrl0=%g", v2)) ;
    v1 = v2;
    start_pending = $value$plusargs("model_fb_first=%g", fb_first);
    if (start_pending && !(fb_first > t_div))
      fail("+model_fb_first must be later than div_delay_s");
    print_edges = $test$plusargs("model_print_edges");
    print_errors = $test$plusargs("model_print_errors");
    warned_x = 0;
    t_s = 0.0;
    phi = 0.0;
    i_pump = 0.0;
    up_q = 0;
    dn_q = 0;
    t_up = 0.0;
    t_dn = 0.0;
    t_reset = INF;
    t_cross = INF;
    t_rise = INF;
    t_fall = INF;
    t_ring_on = INF;
    t_ring_en = -INF;
    i_ramp = 0.0;
    t_cp_on = -INF;
    t_knee = INF;
    encp_q = 0;
    fb = 1'b0;
    phase_err_s = 0.0;
    // the enables as they are at time 0 count as already on: no start-up delay
    enring_q = known1(en_ring);
    endiv_q = known1(en_div);
    enbias_q = known1(en_bias);
    bias_on = enbias_q;
    t_bias_on = INF;
    ring_run = enring_q && bias_on;
    ref_q = 1'b0;
    band_q = known5(band);
    s_q = ((^s) === 1'bx) ? 3'd0 : s;
    n_cur = n_of_s(s_q);
    hold_q = 0;
    jump = 1;
    external_events(0.0);
    set_outputs();
    forever begin
      t_next = t_reset;
      if (t_rise < t_next) t_next = t_rise;
      if (t_fall < t_next) t_next = t_fall;
      if (t_cross < t_next) t_next = t_cross;
      if (t_ring_on < t_next) t_next = t_ring_on;
      if (t_bias_on < t_next) t_next = t_bias_on;
      if (t_knee < t_next) t_next = t_knee;
      wait_timer = (t_next < INF);
      rt_now = $realtime;
      d_ps = t_next * 1.0e12 - rt_now;
      if (d_ps < 0.0) d_ps = 0.0;
      fork
        begin
          /* verilator lint_off ZERODLY */
          if (wait_timer) #(d_ps);
          else @(kernel_never);
          /* verilator lint_on ZERODLY */
        end
        @(ref_clk or band or icp or s or hold or en_cp or en_ring or en_div or en_bias);
      join_any
      disable fork;
      // (Verilator 5.046 truncates $realtime to whole units inside a product: take it
      // into a realtime variable first)
      rt_now = $realtime;
      now = rt_now / 1.0e12;
      internal_events(now);
      advance(now);
      if (now > 0.0) start_pending = 0;
      external_events(now);
      internal_events(now);
      set_outputs();
    end
  end

endmodule

`default_nettype wire
