// logic_corner: one corner of the logic bench. pll_ctrl (rtl/pll_ctrl.sv, default
// parameters) closed around the loop model (model/pll_model.sv) with one corner's
// committed parameter file; a reference source; a synthetic fb for the lock detector's
// own cases. Instantiated once by logic_tb; the corner is chosen at run time with the
// plusargs +corner=NAME (tt, ss, ff, or the crossings ss_cold and ff_hot) and
// +model_params=model/params/NAME.txt (the model's own plusarg for its parameter file), so
// that one build serves every corner (benches/logic.py runs it once a corner and adds up
// the counts). The
// references of the end-band cases come from the model itself, by hierarchical
// reference: its ring curve model.f_ring(band, vctrl), its vhold and the last point of
// its pump table.
//
// Cases counted in `cases` (the row logic_cases):
//   search and lock at N = 8..12 (5 a corner): from reset, the whole start-up. Checked:
//     the bias wait (ring off, ref_ok 0 through it), ref_ok up within 300 ns of the ring's
//     start (as in every case that starts from reset through start_search_lock), the
//     filter held and the pump off through the search,
//     five trial codes, most significant bit first, each step setting one bit and
//     keeping the decisions before it; each decision against the model's own ring
//     frequency during that step (kept when the ring is too fast; either way allowed
//     only within the detector's 1/64 above the target); the final code against the
//     band table that this bench measures on the model at vhold (the code's band
//     faster than the target, the next band slower than the target + 1/64), and
//     whether the end-band trial ran (pll_ctrl's busy bit in TRACK: only at an end
//     code, 31, or 0 with band 0 short of the target); the hold released with the pump
//     and the divider off, then the pump and the divider on at the same rising edge;
//     locked rising within the lock time-out (after more than 128 cycles in a trial);
//     the phase error under 50 ps for 20 reference cycles within 3 us after locked
//     rose; locked then held for 2 us; then, whenever it locked, a 1 us standby and a
//     wake: no search, the pump on at the divider's release, fb's first edge after
//     that reference edge within a period (printed), and the phase error under 50 ps
//     for 20 cycles within 3 us of the wake write (printed). At ff_hot, N = 8 (400 MHz)
//     is the end-band trial of band 31 (441 MHz at vhold) that locks.
//   unreachable reference, faster than band 0 (N = 12) and slower than band 31 (N = 8)
//     (2 a corner): a target UNREACH_MARGIN = 10 % beyond the end band's frequency at
//     the end of vctrl's whole range in the model (band 0 at the top of the pump's
//     table, the supply, where the model's UP current is 0; band 31 at 0 V), which is
//     32 to 50 % beyond the band's reach over the control window (printed). Checked:
//     the search's trace, the end code (0 or 31), the release for the end-band trial
//     (busy), no lock, search_fail at the trial's time-out (512 cycles after TRACK's
//     first edge), the safe state (hold 1, pump, ring and divider off, locked 0, not
//     busy, the end code) held for 100 cycles, the hold raised once (at the end of
//     the trial); then the reference back at 50 MHz and a start write: the search runs
//     again and the loop locks.
//   end-band trial that locks, band 0 (N = 12) and band 31 (N = 8) (2 a corner): a
//     target that the end band reaches inside the control window but not at vhold, its
//     frequency halfway from vhold to the window's end (0.8 V for band 0, 0.35 V for
//     band 31), the reference = target / N. Checked: the search's trace, the end
//     code, the trial (busy), locked after more than 128 and fewer than 512 cycles, then
//     busy 0, code_valid 1, no search_fail, locked held for 200 cycles, vctrl inside
//     the control window, the band kept.
//   standby with wake (2 a corner, N = 10, in the direct and in the regulated mode:
//     control bit regulate written after reset and kept by every control write, en_reg
//     on while tracking and after the wake, off in standby): lock, standby for 5 us (ring, pump and
//     divider off within 2 cycles, hold on, band kept, no fb edge, status bits),
//     wake: no search (the band never moves, hold never rises), the pump on at the
//     divider's release, fb's first edge within a period of it, locked rising, and the
//     phase error under 50 ps for 20 cycles within 3 us of the wake write (the
//     specification's relock row; its own figure is the model bench's).
//   the latched ring (5 a corner; the bench's latched ring below: fb silent with en_ring
//     high until en_ring has been low for a reference period and rises again):
//     latched at its first start from power-up, N = 12, no register write; latched at
//     its first two starts, N = 10; latched in TRACK with lol_restart 1 (N = 11) and 0
//     (N = 9); never starting, N = 12. Checked: each restart after RING's 128 cycles
//     (from power-up) with en_ring low for RESTART's 4 cycles, hold 1 and the pump and
//     the divider off; the release exactly the restarts' 132 cycles each after the
//     search's usual 537 from en_ring's first rise; in TRACK en_ring falling at the 3rd
//     rising edge after fb's stop (lol_restart 1: the loss of lock) or the 18th (0: the
//     stopped-ring rule), lol set; then the search's checks, lock, the phase error
//     under 50 ps, locked held. A ring that never starts: 3 starts (2 restarts), the
//     end-band trial at code 0 without a restart in it, search_fail at its time-out, the
//     safe state, no fb edge at all; then the ring mended and a start write: RING at
//     once (no RESTART from FAIL), the search, lock, no restart.
//   the reference lost while the loop tracks (1 a corner, N = 11, lol_restart 0): from
//     lock, the reference stopped for 10 us and back, four times, each return a quarter of
//     a period later. Checked: ref_ok falling at the 19th to 21st fb edge after the
//     reference's last rising edge with hold 1, en_cp 0 and locked 0 forced, and held so
//     for the stop; the ring and the divider running in the kept band at vhold (en_ring,
//     the band code, fb's edges, the model's vctrl and ring frequency); back, ref_ok rising
//     by the 4th fb edge after the reference's 2nd rising edge, no search (no STEP state,
//     no restart, no hold rise, no band move), locked within 3 us of the return, ref_lost
//     and lol set, busy 0, locked held (the case's comment above its task has the counts).
//   the power-down from lock (1 a corner, N = 10): lock; the power-down write (control bit
//     powerdown): en_bias 0, hold 1, the pump, ring, divider and regulator off, locked 0,
//     the band kept, busy 0, standby 0, code_valid 1, the control word read back with the
//     bit; for 10 us no fb edge, the model's ring stopped, vctrl under 10 mV (vhold is 0
//     with the bias off); the clear: en_bias up at the edge that takes it, BIAS (64 cycles:
//     ring off, hold 1), RING, no search (no STEP state, no band move, no hold rise): the release 129
//     cycles after en_ring's rise (RING and DIV_OFF), the pump and the divider on together,
//     not an end-band trial, locked (the time from the clear to locked printed), locked
//     held, code_valid 1.
//   the power-down during a search (1 a corner, N = 11, at the third trial code): the same
//     outputs with code_valid 0; the clear: BIAS, then a whole search (the release 537
//     cycles after en_ring's rise, five trial codes, the search's checks), and lock.
//   Every case: en_bias is 0 exactly in pll_ctrl's state PWRDN, and then with hold 1 and
//     every other enable off (a monitor).
// Other cases (in `others`), by corner to share the run time (none at the crossings):
// tt: N written out of range, a band write during the search, the pump code table; a
// cycle slip with the restart policy; a 1 % frequency error on the lock detector
// (synthetic fb). ss: standby during a search; a cycle slip with the keep-band policy;
// fb stopped at the DUT (the loss of lock's restart and two retries, each start without
// fb; the search ends in the end-band trial at code 0, which sees no fb edge:
// search_fail at its time-out). ff: the reference stopped for 3 us with lol_restart 1
// (ref_ok 0 while it is, up within 16 cycles of its return, which restarts the search:
// the restart policy, which the counted case above does not take); standby during the
// end-band trial of N = 8 (a band write refused in it, then a whole new search on wake).
// Every check that fails prints one line `FAIL [corner: case] what (at t)` and counts
// in `failures`; a case ends with a line `case ... passed` or `case ... MISSED`.

`timescale 1ps / 1fs
`default_nettype none

module logic_corner (
    output int failures,
    output int cases,
    output int others,
    output bit done
);

  localparam real TREF   = 20000.0;  // ps, 50 MHz
  localparam real WIN    = 64.0;     // the detector's window (pll_ctrl header)
  localparam real EPS    = 0.002;    // the bench's own margin on frequencies
  localparam int  ACQ    = 512;      // pll_ctrl's lock time-out, cycles
  localparam int  NEED_TRIAL = 128;  // pll_ctrl: passing windows the end-band trial needs
  // pll_ctrl's restarts of the ring: RING's wait, RESTART's length (en_ring low), the starts
  // in all before the search goes on without fb, TRACK's cycles without fb for a stopped ring
  localparam int  RING_WAIT = 128;
  localparam int  RESTART = 4;
  localparam int  STARTS = 3;
  localparam int  TRACK_QUIET = 16;
  localparam int  BIAS_WAIT = 64;  // pll_ctrl's BIAS
  // RING's entry to the release (hold falls) in a search that ends with NEAR or VERIFY:
  // RING, five steps and one more count of 68 cycles, DIV_OFF
  localparam int  TO_RELEASE = RING_WAIT + 6 * 68 + 1;
  // the control window (V), the pump's matched window (urtide/ring.py, VMIN and VMAX)
  localparam real VWIN_LO = 0.35;
  localparam real VWIN_HI = 0.80;
  // how far the unreachable references lie beyond the end band's reach over vctrl's
  // whole range (0 V to the top of the pump's table): 10 % of the frequency
  localparam real UNREACH_MARGIN = 0.10;

  // the corner (plusargs, checked at time 0 by the sequence below)
  string CORNER = "";
  string param_file = "";
  int    PART = 0;  // which of the other cases: 0 tt, 1 ss, 2 ff, 3 none (the crossings)

  // ---------------------------------------------------------------- reference
  real ref_period = TREF;
  bit  ref_run = 1'b1;
  real ref_jump = 0.0;  // added once to a low phase (a phase step of the reference)
  logic ref_clk = 1'b0;

  always begin
    if (!ref_run) begin
      ref_clk = 1'b0;
      @(posedge ref_run);
    end
    ref_clk = 1'b1;
    #(ref_period / 2.0);
    ref_clk = 1'b0;
    #(ref_period / 2.0 + ref_jump);
    ref_jump = 0.0;
  end

  // ---------------------------------------------------------------- DUT, model
  logic       rst_n = 1'b0;
  // the register port's variables and its tasks wr and rd (clock ref_clk, 1 ps past each
  // event)
`include "reg_bus.svh"
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias;
  logic fb_dut;

  pll_ctrl dut (
      .clk_ref(ref_clk), .rst_n(rst_n), .fb(fb_dut), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .band(band), .icp(icp), .s(s),
      .hold(hold), .en_cp(en_cp), .en_ring(en_ring), .en_div(en_div), .en_reg(en_reg),
      .locked(locked), .search_fail(search_fail), .ref_ok(ref_ok), .en_bias(en_bias)
  );

  // the model's inputs: from the DUT, or from the bench while it measures the bands
  bit         tab_mode = 1'b0;
  logic [4:0] tab_band = 5'd0;
  logic [4:0] m_band;
  logic [3:0] m_icp;
  logic [2:0] m_s;
  logic m_hold, m_en_cp, m_en_ring, m_en_div, m_en_bias;
  bit   ring_en = 1'b0;  // the model's en_ring: the logic's, held low while the ring is latched
  logic fb_model;
  real vctrl_v, fvco_hz, phase_err_s;

  assign m_band    = tab_mode ? tab_band : band;
  assign m_icp     = tab_mode ? 4'd0 : icp;
  assign m_s       = tab_mode ? 3'd0 : s;
  assign m_hold    = tab_mode ? 1'b1 : hold;
  assign m_en_cp   = tab_mode ? 1'b0 : en_cp;
  assign m_en_ring = tab_mode ? 1'b1 : ring_en;
  assign m_en_div  = tab_mode ? 1'b1 : en_div;
  assign m_en_bias = tab_mode ? 1'b1 : en_bias;

  // PARAM_FILE is overridden by the plusarg +model_params (checked below)
  pll_model #(.PARAM_FILE("model/params/tt.txt")) model (
      .ref_clk(ref_clk), .band(m_band), .icp(m_icp), .s(m_s), .hold(m_hold),
      .en_cp(m_en_cp), .en_ring(m_en_ring), .en_div(m_en_div), .en_bias(m_en_bias),
      .fb(fb_model),
      .vctrl_v(vctrl_v), .fvco_hz(fvco_hz), .phase_err_s(phase_err_s)
  );

  // The latched ring: the ring's second, static state (spice/ring.spice: every phk equal to
  // ph(k+4), no clock). A start is a rise of en_ring after it was low for at least one
  // reference period (the ring's holds re-armed); while latch_starts > 0 a start comes up
  // latched and takes one from latch_starts, and with latch_starts = 0 it runs. A rise
  // after less than a period low leaves the ring as it was. A toggle of latch_kick latches
  // a running ring (en_ring high) at once. While it is latched the model's en_ring is held
  // low: its ring stops and fb stays low, with the logic's en_ring high.
  int   latch_starts = 0;
  bit   latch_kick = 1'b0;
  bit   ring_latched = 1'b0;
  int   latched_starts = 0; // starts that came up latched, since rec_start
  bit   kick_last = 1'b0;
  logic en_ring_last = 1'b0;
  real  t_ring_low = 0.0;   // ps: when en_ring last fell

  always @(en_ring, latch_kick) begin
    if (en_ring === 1'b1 && en_ring_last !== 1'b1) begin
      if ($realtime - t_ring_low >= TREF) begin
        ring_latched = (latch_starts > 0);
        if (latch_starts > 0) begin
          latch_starts--;
          latched_starts++;
        end
      end
    end else if (en_ring !== 1'b1 && en_ring_last === 1'b1) begin
      t_ring_low = $realtime;
    end else if (en_ring === 1'b1 && latch_kick != kick_last) begin
      ring_latched = 1'b1;
    end
    kick_last = latch_kick;
    en_ring_last = en_ring;
    ring_en = (en_ring === 1'b1) && !ring_latched;
  end

  // fb into the DUT: 0 the model's, 1 the synthetic one, 2 none (held low)
  int fb_sel = 0;
  logic fb_syn = 1'b0;
  assign fb_dut = (fb_sel == 0) ? fb_model : (fb_sel == 1) ? fb_syn : 1'b0;

  // Synthetic fb: in mode 0 locked to the reference, a rising edge syn_offset after each
  // reference rising edge while en_div is 1 (pll_ctrl releases the divider at the rising
  // edge where the pump turns on: the first such edge is syn_offset after that edge, a
  // locked divider with no first-edge latency); in mode 1 free-running at syn_period from
  // the last locked edge on.
  int  syn_mode = 0;
  real syn_offset = 200.0;
  real syn_period = TREF;

  always begin
    if (syn_mode == 0) begin
      @(posedge ref_clk);
      #(syn_offset);
      if (syn_mode == 0 && en_div) begin
        fb_syn = 1'b1;
        #(TREF / 2.0);
        fb_syn = 1'b0;
      end
    end else begin
      #(syn_period - TREF / 2.0);
      fb_syn = 1'b1;
      #(TREF / 2.0);
      fb_syn = 1'b0;
    end
  end

  // ------------------------------------------------------------- bookkeeping
  string case_name = "";
  int    case_fail_start = 0;

  function automatic real t_us();
    return $realtime * 1e-6;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL [%s: %s] %s (at %0.3f us)", CORNER, case_name, what, t_us());
    end
  endtask

  task automatic begin_case(input string name, input bit counted);
    case_name = name;
    case_fail_start = failures;
    if (counted) cases++;
    else others++;
    $display("case %s: %s (at %0.3f us)", CORNER, name, t_us());
  endtask

  task automatic end_case();
    if (failures == case_fail_start) $display("case %s: %s passed", CORNER, case_name);
    else $display("case %s: %s MISSED (%0d failed checks)", CORNER, case_name,
                  failures - case_fail_start);
  endtask

  task automatic info(input string what);
    $display("info %s: %s: %s", CORNER, case_name, what);
  endtask

  // ---------------------------------------------------------------- monitors
  // Invariants, checked 1 ps after every change of the six enables (they change
  // together at a reference edge, or by the watchdog): the pump never runs while the
  // filter is held, nor without the ring and the divider; the regulator is on exactly
  // while the ring runs in the regulated mode (en_reg = control bit regulate and en_ring,
  // the bit read from the register block's flop); the bias is off exactly in the
  // power-down (pll_ctrl's state PWRDN), and then with hold 1 and every other enable off.
  localparam logic [3:0] ST_PWRDN_CODE = 4'd12;  // pll_ctrl's state ST_PWRDN (its encoding)
  bit monitor_on = 1'b0;
  int bad_hold_cp = 0, bad_cp_off = 0, bad_reg = 0, bad_bias = 0;
  always @(hold, en_cp, en_ring, en_div, en_reg, en_bias) begin
    #1;
    if (monitor_on && rst_n) begin
      if (en_bias !== (dut.state_q != ST_PWRDN_CODE) ||
          (en_bias !== 1'b1 && !(hold === 1'b1 && en_cp === 1'b0 && en_ring === 1'b0 &&
                                 en_div === 1'b0 && en_reg === 1'b0))) begin
        if (bad_bias == 0)
          check(1'b0, $sformatf("en_bias %b in state %0d with hold %b en_cp %b en_ring %b en_div %b en_reg %b",
                                en_bias, dut.state_q, hold, en_cp, en_ring, en_div, en_reg));
        bad_bias++;
      end
      if (en_reg !== (dut.reg_q & en_ring)) begin
        if (bad_reg == 0)
          check(1'b0, $sformatf("en_reg %b with regulate %b and en_ring %b", en_reg, dut.reg_q,
                                en_ring));
        bad_reg++;
      end
      if (hold && en_cp) begin
        if (bad_hold_cp == 0) check(1'b0, "en_cp 1 while hold 1");
        bad_hold_cp++;
      end
      if (en_cp && !(en_ring && en_div)) begin
        if (bad_cp_off == 0) check(1'b0, "en_cp 1 with the ring or the divider off");
        bad_cp_off++;
      end
    end
  end

  // Search recorder: at every falling edge of the reference while the filter is held
  // and the ring runs, the band code (a new entry when it differs from the last one)
  // and the model's ring frequency (the last 60 samples of each entry are averaged).
  // The search's first trial is code 16, which may already be the code at the ring's
  // start: the trials are the entries from the first 16 on. Also counts hold's rising
  // edges, band changes and fb edges.
  localparam int NAVG = 60;
  bit         rec_on = 1'b0;
  int         nrec = 0;
  logic [4:0] rec_code[12];
  real        rec_f[12][NAVG];
  int         rec_n[12];
  int         hold_rises = 0, band_moves = 0, fb_edges = 0, locked_rises = 0;

  always @(band) if (rec_on) band_moves++;
  always @(posedge hold) if (rec_on) hold_rises++;
  always @(posedge locked) if (rec_on) locked_rises++;
  always @(posedge fb_dut) if (rec_on) fb_edges++;

  always @(negedge ref_clk) begin
    if (rec_on && hold && en_ring && rst_n) begin
      if ((nrec == 0 || band != rec_code[nrec-1]) && nrec < 12) begin
        rec_code[nrec] = band;
        rec_n[nrec] = 0;
        nrec++;
      end
      if (band == rec_code[nrec-1]) begin
        rec_f[nrec-1][rec_n[nrec-1] % NAVG] = fvco_hz;
        rec_n[nrec-1]++;
      end
    end
  end

  // en_ring's falls since rec_start: the high stretch before each fall and the low one
  // after it (reference periods; -1 until it ends), and whether 1 ps after the fall the
  // outputs were those of RESTART, FAIL or STANDBY (hold 1, pump and divider off)
  localparam int NLOW = 16;
  int  n_low = 0;
  real hi_len[NLOW], lo_len[NLOW];
  bit  lo_outs[NLOW];
  real t_en_rise = -1.0, t_en_fall = -1.0, t_hold_fall = -1.0, t_en_first = -1.0;
  always @(posedge en_ring)
    if (rec_on) begin
      t_en_rise = $realtime;
      if (t_en_first < 0.0) t_en_first = $realtime;
      if (n_low > 0 && n_low <= NLOW) lo_len[n_low-1] = ($realtime - t_en_fall) / ref_period;
    end
  always @(negedge en_ring)
    if (rec_on && rst_n) begin
      t_en_fall = $realtime;
      if (n_low < NLOW) begin
        hi_len[n_low] = (t_en_rise >= 0.0) ? ($realtime - t_en_rise) / ref_period : -1.0;
        lo_len[n_low] = -1.0;
      end
      n_low++;
      #1;
      if (n_low <= NLOW) lo_outs[n_low-1] = (hold === 1'b1 && en_cp === 1'b0 && en_div === 1'b0);
    end
  always @(negedge hold) if (rec_on) t_hold_fall = $realtime;
  // ref_ok's first rise since rec_start
  real t_refok_first = -1.0;
  always @(posedge ref_ok) if (rec_on && t_refok_first < 0.0) t_refok_first = $realtime;

  task automatic rec_start();
    n_low = 0;
    t_en_rise = -1.0;
    t_en_fall = -1.0;
    t_hold_fall = -1.0;
    t_en_first = -1.0;
    t_refok_first = -1.0;
    latched_starts = 0;
    nrec = 0;
    hold_rises = 0;
    locked_rises = 0;
    band_moves = 0;
    fb_edges = 0;
    rec_on = 1'b1;
  endtask

  // the recorded trials: entries from the first code 16 on
  function automatic int first_trial();
    for (int i = 0; i < nrec; i++) if (rec_code[i] == 5'd16) return i;
    return nrec;
  endfunction

  function automatic int ntrials();
    return nrec - first_trial();
  endfunction

  // mean ring frequency of trial k (Hz), over its last NAVG samples
  function automatic real trial_f(input int k);
    int i, m;
    real sum;
    i = first_trial() + k;
    m = (rec_n[i] < NAVG) ? rec_n[i] : NAVG;
    sum = 0.0;
    for (int j = 0; j < m; j++) sum += rec_f[i][j];
    return (m > 0) ? sum / m : 0.0;
  endfunction

  // First fb edge after the divider's release: its delay from the reference edge at
  // which en_div rose, and whether the pump came on (and the hold was off) at that edge.
  real t_div_on = -1.0;        // ps
  real first_fb_delay = -1.0;  // ps; -1 until fb's first edge after the release
  bit  cp_with_div = 1'b0;
  always @(posedge en_div) begin
    t_div_on = $realtime;
    first_fb_delay = -1.0;
    #1 cp_with_div = (en_cp === 1'b1) && (hold === 1'b0);
  end
  always @(posedge fb_dut)
    if (first_fb_delay < 0.0 && t_div_on >= 0.0) first_fb_delay = $realtime - t_div_on;

  // ------------------------------------------------------------------- helpers
  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // wr, rd: the register port's write and read, from reg_bus.svh (with the DUT's variables)

  // reset, then 3 rising edges: pll_ctrl takes writes from the third edge after rst_n
  task automatic do_reset();
    rst_n = 1'b0;
    #50000;
    rst_n = 1'b1;
    cycles(3);
  endtask

  // wait up to n reference cycles for locked (or search_fail) to take a value
  task automatic wait_locked(input bit v, input int n, output int got);
    got = -1;
    for (int i = 1; i <= n; i++) begin
      @(posedge ref_clk);
      #1;
      if (locked === v) begin
        got = i;
        break;
      end
    end
  endtask

  task automatic wait_fail(input int n, output int got);
    got = -1;
    for (int i = 1; i <= n; i++) begin
      @(posedge ref_clk);
      #1;
      if (search_fail === 1'b1) begin
        got = i;
        break;
      end
    end
  endtask

  // wait up to n cycles for hold to fall (the search released the loop)
  task automatic wait_release(input int n, output int got);
    got = -1;
    for (int i = 1; i <= n; i++) begin
      @(posedge ref_clk);
      #1;
      if (hold === 1'b0 && en_ring === 1'b1) begin
        got = i;
        break;
      end
    end
  endtask

  // Time (us) from now until the phase error has stayed under 50 ps for 20 reference
  // cycles in a row, sampled at the reference's falling edges; -1 if not within n cycles.
  task automatic settle_time(input real t0_us, input int n, output real t_settle_us);
    int run;
    real t_first;
    run = 0;
    t_first = 0.0;
    t_settle_us = -1.0;
    for (int i = 0; i < n; i++) begin
      @(negedge ref_clk);
      if (phase_err_s < 50e-12 && phase_err_s > -50e-12 && locked === 1'b1) begin
        if (run == 0) t_first = t_us();
        run++;
        if (run >= 20) begin
          t_settle_us = t_first - t0_us;
          break;
        end
      end else run = 0;
    end
  endtask

  // locked must stay 1 for n cycles
  task automatic hold_lock(input int n, input string what);
    int drops;
    drops = 0;
    for (int i = 0; i < n; i++) begin
      @(posedge ref_clk);
      #1;
      if (locked !== 1'b1) drops++;
    end
    check(drops == 0, $sformatf("locked fell in %0d of %0d cycles %s", drops, n, what));
  endtask

  // ----------------------------------------------------- the model's band table
  real ftab[32];  // ring frequency at vhold, band by band (Hz)

  task automatic measure_table();
    real sum;
    tab_mode = 1'b1;
    tab_band = 5'd16;
    #3000000;  // 3 us: the held filter settles at vhold
    for (int b = 0; b < 32; b++) begin
      tab_band = 5'(b);
      #200000;
      sum = 0.0;
      for (int k = 0; k < 100; k++) begin
        #1000;
        sum += fvco_hz;
      end
      ftab[b] = sum / 100.0;
    end
    tab_mode = 1'b0;
    $display("info %s: band table at vhold: band 0 %0.1f MHz, band 16 %0.1f MHz, band 31 %0.1f MHz",
             CORNER, ftab[0] * 1e-6, ftab[16] * 1e-6, ftab[31] * 1e-6);
    for (int b = 0; b < 31; b++)
      if (!(ftab[b] > ftab[b+1])) begin
        failures++;
        $display("FAIL [%s: band table] band %0d (%0.1f MHz) not faster than band %0d (%0.1f MHz)",
                 CORNER, b, ftab[b] * 1e-6, b + 1, ftab[b+1] * 1e-6);
      end
  endtask

  // -------------------------------------------------------- search and its checks
  // Checks the search's trace (the codes recorded while the filter was held) and its final
  // code. fref_hz: the reference; n: N; fin: the final code; trial: whether the search
  // ended in the end-band trial (pll_ctrl's busy bit in TRACK, see after_release).
  task automatic check_search(input int n, input real fref_hz, input logic [4:0] fin,
                              input bit trial);
    real target, r, da, db;
    logic [4:0] expect_trial, t4, kbin, other;
    bit d, d4;
    int nt, i0;
    target = n * fref_hz;
    nt = ntrials();
    i0 = first_trial();
    check(nt >= 5, $sformatf("%0d trial codes recorded while held, expected 5", nt));
    kbin = fin;
    if (nt >= 5) begin
      // the binary search's decisions: each from the code that the next step tries; the
      // last one (bit 0) from the code the nearest-band step or VERIFY counts next (the
      // pair's other band: t4 + 1 after a fast t4, t4 - 1 after a slow one), or from the
      // final code where no such step ran (31: the end-band trial)
      t4 = rec_code[i0+4];
      if (nt >= 6) d4 = (rec_code[i0+5] == t4 + 5'd1);
      else d4 = (fin == t4);
      kbin = d4 ? t4 : (t4 & ~5'd1);
      expect_trial = 5'b10000;
      for (int k = 0; k < 5; k++) begin
        check(rec_code[i0+k] == expect_trial,
              $sformatf("trial %0d is code %0d, expected %0d", k, rec_code[i0+k], expect_trial));
        d = kbin[4-k];
        r = trial_f(k) / target;
        check(rec_n[i0+k] >= 40, $sformatf("trial %0d held only %0d cycles", k, rec_n[i0+k]));
        if (r > 1.0 + 1.0 / WIN + EPS)
          check(d == 1'b1, $sformatf("trial %0d (code %0d): ring %0.4f of the target, too fast, but bit %0d cleared",
                                     k, rec_code[i0+k], r, 4 - k));
        if (r < 1.0 - EPS)
          check(d == 1'b0, $sformatf("trial %0d (code %0d): ring %0.4f of the target, too slow, but bit %0d kept",
                                     k, rec_code[i0+k], r, 4 - k));
        if (k < 4) expect_trial = (rec_code[i0+k] & ~(5'd1 << (4 - k))) | (5'(d) << (4 - k)) |
                                  (5'd1 << (3 - k));
      end
      // the five steps, the pair's other band, and the final band if the step went back
      check(nt <= 7, $sformatf("%0d codes recorded while held, expected 5 to 7", nt));
    end
    // the final code, and whether the end-band trial had to run
    if (kbin == 5'd31) begin
      // band 31 too fast at vhold: the last step's decision above checked that
      check(trial && fin == 5'd31, $sformatf("binary search at code 31, final code %0d released %s",
                                             fin, trial ? "in the end-band trial" : "without the end-band trial"));
    end else if (kbin == 5'd0 && trial) begin
      check(fin == 5'd0, $sformatf("end-band trial at code %0d, not 0", fin));
      check(ftab[0] < target * (1.0 + 1.0 / WIN + EPS),
            $sformatf("end-band trial at code 0, but band 0 runs %0.2f MHz at vhold, over the target %0.2f MHz + 1/64",
                      ftab[0] * 1e-6, target * 1e-6));
    end else begin
      // the nearest-band step: of the pair (kbin, kbin + 1), the band that runs nearer the
      // target at vhold, within the detector's resolution on both counts
      check(!trial, $sformatf("end-band trial after the final code %0d, not an end code", fin));
      check(fin == kbin || fin == kbin + 5'd1,
            $sformatf("final code %0d is not of the pair %0d, %0d", fin, kbin, kbin + 5'd1));
      other = (fin == kbin) ? kbin + 5'd1 : kbin;
      da = ftab[fin] / target - 1.0;
      db = ftab[other] / target - 1.0;
      if (da < 0.0) da = -da;
      if (db < 0.0) db = -db;
      check(da <= db + 2.0 / WIN + EPS,
            $sformatf("final band %0d runs %0.2f MHz at vhold, band %0d %0.2f MHz: not the nearer to the target %0.2f MHz",
                      fin, ftab[fin] * 1e-6, other, ftab[other] * 1e-6, target * 1e-6));
      check(ftab[kbin] > target * (1.0 - EPS),
            $sformatf("band %0d of the binary search runs %0.2f MHz at vhold, under the target %0.2f MHz",
                      kbin, ftab[kbin] * 1e-6, target * 1e-6));
      check(ftab[kbin+1] < target * (1.0 + 1.0 / WIN + EPS),
            $sformatf("band %0d runs %0.2f MHz at vhold, over the target %0.2f MHz + 1/64: band %0d was not the highest fast code",
                      kbin + 1, ftab[kbin+1] * 1e-6, target * 1e-6, kbin));
    end
  endtask

  // Called 1 ps after the rising edge at which hold was seen 0 (the release, pump and
  // divider still off). At the next rising edge the pump and the divider come on together
  // (pll_ctrl's TRACK); its busy bit then says whether this is the search's end-band
  // trial (busy until the trial locks). Returns 1 ps after that edge.
  task automatic after_release(output bit trial);
    logic [7:0] d;
    check(en_cp === 1'b0 && en_div === 1'b0,
          $sformatf("in the cycle the hold was released: en_cp %b en_div %b (both 0 expected)",
                    en_cp, en_div));
    @(posedge ref_clk);
    #1;
    check(en_cp === 1'b1 && en_div === 1'b1 && hold === 1'b0,
          $sformatf("one cycle after the release: hold %b en_cp %b en_div %b (pump and divider on together expected)",
                    hold, en_cp, en_div));
    rd(4'd3, d);
    trial = d[2];
  endtask

  // The control register's mode bits that the cases write with every control write
  // (8'h10: the regulated mode; 0: the direct mode, the reset value).
  logic [7:0] ctl_mode = 8'h00;

  // From reset: start-up, search, release, lock (the mode ctl_mode written first when it
  // is not the reset value). Returns through ok whether it locked.
  task automatic start_search_lock(input int n, input bit check_lock, output bit ok);
    int got, e;
    logic [7:0] d;
    logic [4:0] fin;
    bit trial;
    real t_set;
    ok = 1'b0;
    rec_on = 1'b0;
    monitor_on = 1'b0;
    do_reset();
    monitor_on = 1'b1;
    rec_start();
    if (ctl_mode != 8'h00) wr(4'd0, ctl_mode);
    wr(4'd2, 8'(n));
    rd(4'd2, d);
    check(d == 8'(n), $sformatf("ndiv reads %0d after writing %0d", d, n));
    // bias wait: ring off, filter held
    check(en_ring === 1'b0 && hold === 1'b1 && en_cp === 1'b0,
          "after reset: not ring off, hold on, pump off");
    // ref_ok: 0 out of reset and through BIAS (the ring off: no fb, the watchdog stands)
    check(ref_ok === 1'b0, $sformatf("after reset: ref_ok %b (0 expected)", ref_ok));
    e = 0;
    for (int i = 0; i < 300; i++) begin
      @(posedge ref_clk);
      #1;
      if (en_ring === 1'b1) break;
      e++;
    end
    check(e >= 60, $sformatf("the ring came on %0d cycles after reset (bias wait)", e));
    check(t_refok_first < 0.0, "ref_ok rose before the ring came on (in BIAS, without fb)");
    check(hold === 1'b1 && en_div === 1'b1 && en_cp === 1'b0,
          "ring on: not hold on, divider on, pump off");
    // search until the release or the failure
    got = -1;
    for (int i = 1; i <= 800; i++) begin
      @(posedge ref_clk);
      #1;
      if (search_fail === 1'b1 || (hold === 1'b0)) begin
        got = i;
        break;
      end
    end
    check(got > 0, "no release and no search_fail within 800 cycles of the ring's start");
    // ref_ok up once the ring runs: the 3rd fb edge after a move of the pair, which steps
    // every 2 reference cycles; fb's first edge within about 25 ns of en_ring
    check(ref_ok === 1'b1 && t_refok_first > t_en_first && t_refok_first - t_en_first < 300000.0,
          $sformatf("ref_ok %b at the search's end, its first rise %0.1f ns after en_ring's (0 to 300 ns expected)",
                    ref_ok, (t_refok_first - t_en_first) * 1e-3));
    fin = band;
    if (got > 0 && search_fail !== 1'b1) begin
      after_release(trial);
      check_search(n, 1e12 / ref_period, fin, trial);
      if (trial) info($sformatf("final band %0d, released %0d cycles after the ring started: the end-band trial",
                                fin, got));
      else info($sformatf("final band %0d, released %0d cycles after the ring started", fin, got));
      if (check_lock) begin
        wait_locked(1'b1, ACQ + 50, e);
        check(e > 0, "locked did not rise within the lock time-out");
        if (e > 0) begin
          info($sformatf("locked rose %0d cycles after TRACK's first edge", e));
          if (trial) begin
            check(e > NEED_TRIAL && e < ACQ,
                  $sformatf("end-band trial: locked rose %0d cycles after TRACK's first edge, expected %0d to %0d",
                            e, NEED_TRIAL + 1, ACQ - 1));
            rd(4'd3, d);
            check(d[2] == 1'b0 && d[7] == 1'b1 && d[1] == 1'b0,
                  $sformatf("after the end-band trial locked: status %b (busy 0, code_valid 1, search_fail 0)", d));
          end
          settle_time(t_us(), 150, t_set);
          check(t_set >= 0.0, "phase error not under 50 ps for 20 cycles within 3 us of lock");
          if (t_set >= 0.0)
            info($sformatf("phase error under 50 ps %0.3f us after locked rose", t_set));
          hold_lock(100, "after settling");
          check(band == fin, "band moved after the release");
          check(hold_rises == 0, "hold rose again after the search");
          ok = (e > 0) && (t_set >= 0.0);
        end
      end else ok = 1'b1;
    end else if (got > 0) begin
      check(1'b0, $sformatf("search_fail with a reachable reference (end code %0d)", band));
    end
  endtask

  // After a wake write that took effect at t_wake_us: waits (at most 10 reference cycles)
  // for the divider's release and fb's first edge after it; checks that the pump came on
  // at the release's reference edge and that fb's first edge followed that edge within a
  // period (the PFD, whose UP is set, pairs the two); prints the delay.
  task automatic check_wake_release(input real t_wake_us);
    int i;
    bit seen;
    seen = 1'b0;
    for (i = 0; i < 10; i++) begin
      @(posedge ref_clk);
      #1;
      if (t_div_on * 1e-6 > t_wake_us && first_fb_delay >= 0.0) begin
        seen = 1'b1;
        break;
      end
    end
    check(seen, "no divider release and first fb edge within 10 cycles of the wake");
    if (seen) begin
      check(cp_with_div, "the pump did not come on at the reference edge of the divider's release");
      check(first_fb_delay > 0.0 && first_fb_delay < TREF,
            $sformatf("fb's first edge %0.3f ns after the release's reference edge (0 to %0.1f ns expected)",
                      first_fb_delay * 1e-3, TREF * 1e-3));
      info($sformatf("fb's first edge after the wake: %0.3f ns after the reference edge of the release (%0.3f of a period)",
                     first_fb_delay * 1e-3, first_fb_delay / TREF));
    end
  endtask

  // A short standby (1 us) and a wake from lock: no search, and the phase error under
  // 50 ps for 20 cycles within 3 us of the wake write.
  task automatic short_wake();
    logic [4:0] kept;
    real t_wake, t_set;
    kept = band;
    wr(4'd0, 8'h0A);
    #1000000;
    rec_start();
    wr(4'd0, 8'h08);
    t_wake = t_us() - TREF * 1e-6 / 2.0;
    check_wake_release(t_wake);
    settle_time(t_wake, 200, t_set);
    check(t_set >= 0.0 && t_set <= 3.0,
          $sformatf("relock after a 1 us standby took %0.3f us (at most 3 us)", t_set));
    info($sformatf("relock after a 1 us standby: %0.3f us", t_set));
    check(band_moves == 0 && hold_rises == 0 && band == kept, "a search ran on wake");
    rec_on = 1'b0;
  endtask

  // ---------------------------------------------------------------- the cases
  task automatic case_search_lock(input int n);
    bit ok;
    begin_case($sformatf("search and lock, N=%0d", n), 1'b1);
    ref_period = TREF;
    start_search_lock(n, 1'b1, ok);
    // the wake runs whenever the loop locked, also when its phase error did not settle
    if (ok || locked === 1'b1) short_wake();
    end_case();
  endtask

  // The end band's frequency in the model at its extreme over vctrl from v0 to v1 (V):
  // the largest (want_max) or the smallest, on 1001 points (the model's own f_ring).
  function automatic real band_extreme(input int b, input real v0, input real v1,
                                       input bit want_max);
    real x, best;
    best = want_max ? 0.0 : 1.0e30;
    for (int k = 0; k <= 1000; k++) begin
      x = model.f_ring(b, v0 + (v1 - v0) * k / 1000.0);
      if (want_max ? (x > best) : (x < best)) best = x;
    end
    return best;
  endfunction

  // The top of vctrl's range in the model: the last point of the pump's table (the
  // supply), where the model's UP current is 0, so the pump cannot take vctrl past it.
  function automatic real vctrl_top();
    return model.leg_v[0][model.leg_n[0] - 1];
  endfunction

  // Unreachable reference: the end band (0 for a target too fast, 31 too slow) cannot
  // reach it anywhere in vctrl's range (0 V to vctrl_top), by UNREACH_MARGIN. The search
  // ends at the end code, the end-band trial releases the loop, its time-out fires
  // (search_fail at the ACQ-th rising edge of TRACK), and the safe state follows.
  task automatic case_unreachable(input bit too_fast);
    int n, b, rel, got, e;
    real fref, f_win, f_all, vtop;
    bit trial;
    logic [7:0] d;
    string side;
    n = too_fast ? 12 : 8;
    b = too_fast ? 0 : 31;
    vtop = vctrl_top();
    f_win = too_fast ? band_extreme(0, VWIN_LO, VWIN_HI, 1'b1) : band_extreme(31, VWIN_LO, VWIN_HI, 1'b0);
    f_all = too_fast ? band_extreme(0, 0.0, vtop, 1'b1) : band_extreme(31, 0.0, vtop, 1'b0);
    fref = (too_fast ? f_all * (1.0 + UNREACH_MARGIN) : f_all * (1.0 - UNREACH_MARGIN)) / n;
    if (too_fast) side = "faster than band 0";
    else side = "slower than band 31";
    begin_case($sformatf("unreachable reference, %s (N=%0d, %0.3f MHz)", side, n,
                         fref * 1e-6), 1'b1);
    info($sformatf("band %0d reaches %0.1f MHz over the control window (%0.2f to %0.2f V) and %0.1f MHz over 0 to %0.2f V; the target %0.1f MHz is %0.1f %% beyond the window's reach",
                   b, f_win * 1e-6, VWIN_LO, VWIN_HI, f_all * 1e-6, vtop, n * fref * 1e-6,
                   100.0 * (too_fast ? n * fref / f_win - 1.0 : 1.0 - n * fref / f_win)));
    ref_period = 1e12 / fref;
    rec_on = 1'b0;
    do_reset();
    rec_start();
    wr(4'd2, 8'(n));
    wait_release(1200, rel);
    check(rel > 0, "no release for the end-band trial within 1200 cycles of reset");
    if (rel > 0) begin
      check(band == 5'(b), $sformatf("end code %0d, expected %0d", band, b));
      after_release(trial);
      check(trial, "the release after the search is not the end-band trial (busy 0)");
      check_search(n, fref, band, trial);
      wait_fail(ACQ + 10, got);
      check(got == ACQ,
            $sformatf("search_fail rose %0d cycles after TRACK's first edge, expected %0d (the trial's time-out)",
                      got, ACQ));
      check(locked_rises == 0, $sformatf("locked rose %0d times in the failed trial", locked_rises));
      info($sformatf("search_fail %0d cycles after the end-band trial's first edge, end code %0d", got, band));
    end
    if (rel > 0 && got > 0) begin
      // safe state, held
      for (int i = 0; i < 100; i++) begin
        @(posedge ref_clk);
        #1;
        if (!(hold === 1'b1 && en_cp === 1'b0 && en_ring === 1'b0 && en_div === 1'b0 &&
              locked === 1'b0 && search_fail === 1'b1 && band == 5'(b))) begin
          check(1'b0, $sformatf("not in the safe state %0d cycles after search_fail", i));
          break;
        end
      end
      rd(4'd3, d);
      check(d[2] == 1'b0 && d[1] == 1'b1 && d[0] == 1'b0 && d[7] == 1'b0,
            $sformatf("status reads %b after the failure", d));
      check(hold_rises == 1 && fb_edges > 0,
            $sformatf("hold rose %0d times (once expected: the end of the trial)", hold_rises));
      // recovery: reference back at 50 MHz, a start write
      ref_period = TREF;
      cycles(4);
      rec_start();
      wr(4'd0, 8'h09);  // start, lol_restart kept
      check(search_fail === 1'b0, "search_fail still 1 after a start write");
      wait_release(900, e);
      check(e > 0, "no release after the start write with a 50 MHz reference");
      if (e > 0) begin
        after_release(trial);
        check_search(n, 1e12 / ref_period, band, trial);
        wait_locked(1'b1, ACQ + 50, e);
        check(e > 0, "no lock after the start write");
      end
    end
    end_case();
  endtask

  // End-band trial that locks: a target that the end band (0 or 31) reaches inside the
  // control window but not at vhold: the band's frequency halfway from vhold to the
  // window's end (VWIN_HI for band 0 at N = 12, VWIN_LO for band 31 at N = 8). The
  // search ends at the end code, the trial releases the loop and locks; the code is then
  // valid and vctrl inside the window.
  task automatic case_end_trial(input bit at_zero);
    int n, b, rel, e;
    real vstar, target, fref;
    bit trial;
    logic [7:0] d;
    n = at_zero ? 12 : 8;
    b = at_zero ? 0 : 31;
    vstar = (model.vhold + (at_zero ? VWIN_HI : VWIN_LO)) / 2.0;
    target = model.f_ring(b, vstar);
    fref = target / n;
    begin_case($sformatf("end-band trial that locks, band %0d (N=%0d, %0.3f MHz: band %0d at %0.3f V)",
                         b, n, fref * 1e-6, b, vstar), 1'b1);
    ref_period = 1e12 / fref;
    rec_on = 1'b0;
    do_reset();
    rec_start();
    wr(4'd2, 8'(n));
    wait_release(1200, rel);
    check(rel > 0, "no release within 1200 cycles of reset");
    if (rel > 0) begin
      check(band == 5'(b), $sformatf("end code %0d, expected %0d", band, b));
      after_release(trial);
      check(trial, "the release after the search is not the end-band trial (busy 0)");
      check_search(n, fref, band, trial);
      wait_locked(1'b1, ACQ + 10, e);
      check(e > 0, "the end-band trial did not lock");
      check(search_fail === 1'b0, "search_fail in a trial that locks");
      if (e > 0) begin
        check(e > NEED_TRIAL && e < ACQ,
              $sformatf("locked rose %0d cycles after the trial's first edge, expected %0d to %0d", e,
                        NEED_TRIAL + 1, ACQ - 1));
        rd(4'd3, d);
        check(d[2] == 1'b0 && d[7] == 1'b1 && d[1] == 1'b0,
              $sformatf("after the trial locked: status %b (busy 0, code_valid 1, search_fail 0)", d));
        hold_lock(200, "after the trial locked");
        check(vctrl_v > VWIN_LO && vctrl_v < VWIN_HI,
              $sformatf("vctrl %0.4f V at lock, outside the control window", vctrl_v));
        check(band == 5'(b) && hold_rises == 0, "band moved or hold rose after the trial");
        info($sformatf("locked %0d cycles after the trial's first edge; 200 cycles later vctrl %0.4f V, phase error %0.1f ps",
                       e, vctrl_v, phase_err_s * 1e12));
      end
    end
    end_case();
  endtask

  // regulated: the same case in the regulated mode (control bit regulate written after
  // reset and kept by every control write); en_reg checked on in TRACK, off in standby.
  task automatic case_standby_wake(input bit regulated);
    bit ok;
    int e, moves, rises;
    logic [4:0] kept;
    logic [7:0] d;
    real t_wake, t_set;
    begin_case(regulated ? "standby with wake, N=10, regulated mode" : "standby with wake, N=10",
               1'b1);
    ref_period = TREF;
    ctl_mode = regulated ? 8'h18 : 8'h00;  // regulate with lol_restart kept at 1
    start_search_lock(10, 1'b1, ok);
    check(ok, "no lock before standby");
    check(en_reg === regulated, $sformatf("en_reg %b while tracking", en_reg));
    kept = band;
    rd(4'd0, d);
    check(d[4] === regulated, $sformatf("control reads %b", d));
    rd(4'd3, d);
    wr(4'd0, 8'h0A | ctl_mode);  // standby, lol_restart kept
    cycles(1);
    @(negedge ref_clk);
    #1;
    check(en_ring === 1'b0 && en_div === 1'b0 && en_cp === 1'b0 && hold === 1'b1,
          $sformatf("standby: hold %b en_cp %b en_ring %b en_div %b (1 0 0 0 expected)", hold,
                    en_cp, en_ring, en_div));
    check(en_reg === 1'b0, "en_reg on in standby");
    check(locked === 1'b0, "locked in standby");
    check(band == kept, "band changed in standby");
    rd(4'd3, d);
    check(d[6] == 1'b1 && d[7] == 1'b1 && d[2] == 1'b0 && d[3] == 1'b0,
          $sformatf("status in standby reads %b", d));
    cycles(2);
    rec_start();
    #5000000;
    check(fb_edges == 0, $sformatf("%0d fb edges in standby", fb_edges));
    check(fvco_hz == 0.0, "the model's ring runs in standby");
    check(en_ring === 1'b0 && band == kept, "ring on or band moved during standby");
    // wake
    rec_start();
    wr(4'd0, 8'h08 | ctl_mode);
    t_wake = t_us() - TREF * 1e-6 / 2.0;  // the write took effect at the last rising edge
    check_wake_release(t_wake);
    wait_locked(1'b1, 200, e);
    check(e > 0, "locked did not rise within 200 cycles of the wake");
    if (e > 0) info($sformatf("locked rose %0.3f us after the wake write", t_us() - t_wake));
    settle_time(t_wake, 200, t_set);
    check(t_set >= 0.0 && t_set <= 3.0,
          $sformatf("relock to under 50 ps took %0.3f us (at most 3 us)", t_set));
    info($sformatf("relock from the wake write to a phase error under 50 ps: %0.3f us", t_set));
    moves = band_moves;
    rises = hold_rises;
    check(moves == 0 && rises == 0,
          $sformatf("a search ran on wake: %0d band moves, %0d hold rises", moves, rises));
    check(band == kept, "band after the wake differs from the kept code");
    check(en_reg === regulated, $sformatf("en_reg %b after the wake", en_reg));
    hold_lock(100, "after the wake");
    ctl_mode = 8'h00;
    end_case();
  endtask

  // ------------------------------------------------- the latched ring and its restarts
  // Checks the en_ring falls recorded since rec_start, from the first on: k restarts, each
  // after a RING of RING_WAIT cycles with no fb (the first one's high stretch is checked
  // only when first_ring), and each RESTART cycles low with hold 1 and the pump and the
  // divider off.
  task automatic check_restarts(input int k, input bit first_ring, input string when);
    check(n_low == k, $sformatf("%0d falls of en_ring %s, expected %0d restarts", n_low, when, k));
    for (int i = 0; i < k && i < n_low && i < NLOW; i++) begin
      if (i > 0 || first_ring)
        check($rtoi(hi_len[i] + 0.5) == RING_WAIT,
              $sformatf("restart %0d after %0.2f cycles of en_ring high, expected RING's %0d", i + 1,
                        hi_len[i], RING_WAIT));
      check($rtoi(lo_len[i] + 0.5) == RESTART,
            $sformatf("restart %0d held en_ring low %0.2f cycles, expected %0d", i + 1, lo_len[i], RESTART));
      check(lo_outs[i], $sformatf("restart %0d: not hold 1 with the pump and the divider off", i + 1));
    end
  endtask

  // After the release (1 ps after its edge, hold seen 0): the search's checks, lock, the
  // phase error under 50 ps for 20 cycles within 3 us, locked held for 100 cycles.
  task automatic release_to_lock(input int n, output bit ok);
    bit trial;
    int e;
    real t_set;
    logic [4:0] fin;
    ok = 1'b0;
    fin = band;
    after_release(trial);
    check_search(n, 1e12 / ref_period, fin, trial);
    wait_locked(1'b1, ACQ + 50, e);
    check(e > 0, "locked did not rise within the lock time-out");
    if (e > 0 && trial)
      check(e > NEED_TRIAL, $sformatf("end-band trial: locked after %0d cycles", e));
    if (e > 0) begin
      settle_time(t_us(), 150, t_set);
      check(t_set >= 0.0, "phase error not under 50 ps for 20 cycles within 3 us of lock");
      hold_lock(100, "after settling");
      check(band == fin, "band moved after the release");
      ok = t_set >= 0.0;
    end
  endtask

  // A ring that comes up latched at its first nlatch starts from power-up (rst_n released
  // with en_ring's first rise latched, as with the supply still ramping), N = n (0: no
  // register write at all, the reset N = 12). The logic must restart it nlatch times
  // (RING with no fb, RESTART, RING), then search and lock with no other write.
  task automatic case_latched_start(input int nlatch, input int n);
    int rel, nn, to_rel;
    bit ok;
    logic [7:0] d;
    string starts, writes;
    nn = (n == 0) ? 12 : n;
    if (nlatch == 1) starts = "start";
    else starts = "starts";
    if (n == 0) writes = ", no register write";
    else writes = "";
    begin_case($sformatf("ring latched at its first %0d %s from power-up, N=%0d%s", nlatch, starts, nn,
                         writes), 1'b1);
    ref_period = TREF;
    rec_on = 1'b0;
    monitor_on = 1'b0;
    latch_starts = nlatch;
    do_reset();
    monitor_on = 1'b1;
    rec_start();
    if (n != 0) wr(4'd2, 8'(n));
    wait_release(BIAS_WAIT + nlatch * (RING_WAIT + RESTART) + TO_RELEASE + 50, rel);
    check(rel > 0, "no release after the latched starts");
    check(latched_starts == nlatch, $sformatf("bench: %0d starts came up latched, expected %0d",
                                              latched_starts, nlatch));
    check_restarts(nlatch, 1'b1, "before the release");
    if (rel > 0) begin
      // en_ring's first rise (the first RING) to the release: the restarts, then a search
      to_rel = $rtoi((t_hold_fall - t_en_first) / ref_period + 0.5);
      info($sformatf("released %0d cycles after en_ring's first rise (%0d restarts)", to_rel, nlatch));
      check(to_rel == nlatch * (RING_WAIT + RESTART) + TO_RELEASE,
            $sformatf("released %0d cycles after en_ring's first rise, expected %0d", to_rel,
                      nlatch * (RING_WAIT + RESTART) + TO_RELEASE));
      release_to_lock(nn, ok);
      check(ok, "no lock after the restarts");
      rd(4'd3, d);
      check(d[3] == 1'b0 && d[1] == 1'b0 && d[2] == 1'b0 && d[7] == 1'b1,
            $sformatf("status after the restarts and lock reads %b (lol 0, search_fail 0, busy 0, code_valid 1)", d));
      check(hold_rises == 0, $sformatf("hold rose %0d times after the release", hold_rises));
    end
    end_case();
  endtask

  // The ring latches while the loop is locked (fb stops, en_ring high). lol_restart 1: the
  // loss of lock restarts it at once; 0: the stopped-ring rule does, TRACK_QUIET cycles
  // without an fb edge. Either way RESTART, RING, a new search and lock, no register write.
  task automatic case_latch_in_track(input bit restart, input int n);
    bit ok;
    int e, fall, rel;
    logic [7:0] d;
    begin_case($sformatf("ring latched in TRACK (fb stops, en_ring high), lol_restart %0d, N=%0d",
                         restart, n), 1'b1);
    ref_period = TREF;
    latch_starts = 0;
    start_search_lock(n, 1'b1, ok);
    check(ok, "no lock before the ring latched");
    if (!restart) wr(4'd0, 8'h00);  // lol_restart = 0 (no start)
    rd(4'd3, d);
    check(d[3] == 1'b0, "lol set before the ring latched");
    // the ring latches half a period after a reference edge, away from fb's edges: fb's
    // last edge is the one at that reference edge, counted at the next rising edge
    @(negedge ref_clk);
    #1;
    rec_start();
    latch_kick = !latch_kick;
    e = -1;
    fall = -1;
    for (int i = 1; i <= TRACK_QUIET + 40; i++) begin
      @(posedge ref_clk);
      #1;
      if (e < 0 && locked !== 1'b1) e = i;
      if (en_ring === 1'b0) begin
        fall = i;
        break;
      end
    end
    check(e > 0 && e <= 3, $sformatf("locked fell at the %0d th rising edge after the ring latched (at most the 3rd)", e));
    // fb's first missing edge (at the first rising edge) is seen by the falling-edge sample
    // after it, and its window decides at the second rising edge after that sample (pll_ctrl's
    // header): the 3rd. lol_restart 1: that first window without fb restarts the ring; 0:
    // TRACK_QUIET such windows in a row do, at the (TRACK_QUIET + 2) th rising edge
    if (restart)
      check(fall == 3, $sformatf("en_ring fell at the %0d th rising edge after the ring latched (the loss of lock's restart: the 3rd)", fall));
    else
      check(fall == TRACK_QUIET + 2,
            $sformatf("en_ring fell at the %0d th rising edge after the ring latched (the stopped-ring rule: the %0d th)", fall,
                      TRACK_QUIET + 2));
    info($sformatf("en_ring fell at the %0d th rising edge after the ring latched", fall));
    rd(4'd3, d);
    check(d[3] == 1'b1, $sformatf("lol not set by the stopped ring: status %b", d));
    wait_release(RESTART + TO_RELEASE + 50, rel);
    check(rel > 0, "no release after the restart");
    check_restarts(1, 1'b0, "after the ring latched in TRACK");
    if (rel > 0) begin
      release_to_lock(n, ok);
      check(ok, "no lock after the restart");
    end
    rd(4'd3, d);
    check(d[3] == 1'b1, "lol not sticky");
    wr(4'd3, 8'h08);
    if (!restart) wr(4'd0, 8'h08);  // lol_restart back to 1
    end_case();
  endtask

  // A ring that never starts (every start latched): STARTS starts (STARTS - 1 restarts),
  // then the search without fb, the end-band trial at code 0, its time-out, search_fail and
  // the safe state; then the ring mended and a start write: RING at once (en_ring was low
  // in FAIL), a search and lock.
  task automatic case_never_starts();
    int rel, got, e;
    bit trial, ok;
    logic [7:0] d;
    begin_case("ring that never starts: FAIL after its starts; mended, a start write locks (N=12)", 1'b1);
    ref_period = TREF;
    rec_on = 1'b0;
    monitor_on = 1'b0;
    latch_starts = 1000;
    do_reset();
    monitor_on = 1'b1;
    rec_start();
    wait_release(BIAS_WAIT + (STARTS - 1) * (RING_WAIT + RESTART) + TO_RELEASE + 50, rel);
    check(rel > 0, "no release for the end-band trial after the starts without fb");
    check_restarts(STARTS - 1, 1'b1, "before the end-band trial");
    check(latched_starts == STARTS, $sformatf("%0d starts, expected %0d", latched_starts, STARTS));
    check(band == 5'd0, $sformatf("end code %0d without fb, expected 0", band));
    if (rel > 0) begin
      after_release(trial);
      check(trial, "the release without fb is not the end-band trial (busy 0)");
      wait_fail(ACQ + 10, got);
      check(got == ACQ, $sformatf("search_fail rose %0d cycles after the trial's first edge, expected %0d",
                                  got, ACQ));
      check(n_low == STARTS, $sformatf("%0d falls of en_ring up to FAIL, expected %0d (the restarts and FAIL's)",
                                       n_low, STARTS));
    end
    check(fb_edges == 0, $sformatf("%0d fb edges from a ring that never starts", fb_edges));
    for (int i = 0; i < 100; i++) begin
      @(posedge ref_clk);
      #1;
      if (!(hold === 1'b1 && en_cp === 1'b0 && en_ring === 1'b0 && en_div === 1'b0 &&
            search_fail === 1'b1 && locked === 1'b0)) begin
        check(1'b0, $sformatf("not in the safe state %0d cycles after search_fail", i));
        break;
      end
    end
    rd(4'd3, d);
    check(d[1] == 1'b1 && d[2] == 1'b0 && d[3] == 1'b0 && d[7] == 1'b0,
          $sformatf("status in FAIL reads %b (search_fail 1, busy 0, lol 0, code_valid 0)", d));
    // mended: the next start runs
    latch_starts = 0;
    rec_start();
    wr(4'd0, 8'h09);  // start, lol_restart kept
    check(en_ring === 1'b1 && search_fail === 1'b0,
          "the start write from FAIL did not start the ring at its edge (RING at once)");
    wait_release(TO_RELEASE + 50, rel);
    check(rel > 0, "no release after the start write with the ring mended");
    if (rel > 0) begin
      release_to_lock(12, ok);
      check(ok, "no lock after the start write with the ring mended");
    end
    check(n_low == 0, $sformatf("%0d restarts after the ring was mended", n_low));
    end_case();
  endtask

  // -------------------------------------------------------- other cases (robustness)
  task automatic case_registers();
    logic [7:0] d;
    logic [7:0] tab[5];  // the pump code table's reset values, read back
    int e;
    begin_case("N written out of range, band written during the search, pump code table", 1'b0);
    ref_period = TREF;
    rec_on = 1'b0;
    do_reset();
    for (int k = 0; k < 5; k++) begin
      rd(4'(4 + k), tab[k]);
      check(tab[k][7:4] == 4'd0, $sformatf("pump code for N=%0d reads %0d", 8 + k, tab[k]));
    end
    wr(4'd2, 8'd10);
    rd(4'd2, d);
    check(d == 8'd10, $sformatf("ndiv reads %0d after 10", d));
    rd(4'd3, d);
    check(d[4] == 1'b0, "wr_refused set after a valid N");
    for (int k = 0; k < 6; k++) begin
      logic [7:0] bad;
      case (k)
        0: bad = 8'd0;
        1: bad = 8'd7;
        2: bad = 8'd13;
        3: bad = 8'd16;
        4: bad = 8'd128;
        default: bad = 8'd255;
      endcase
      wr(4'd2, bad);
      rd(4'd2, d);
      check(d == 8'd10, $sformatf("N write %0d: ndiv reads %0d, expected 10 (refused)", bad, d));
      check(s == 3'd2 && icp == tab[2][3:0], $sformatf("N write %0d: s %0d icp %0d", bad, s, icp));
      rd(4'd3, d);
      check(d[4] == 1'b1, $sformatf("N write %0d: wr_refused not set", bad));
    end
    wr(4'd3, 8'h10);  // clear wr_refused
    rd(4'd3, d);
    check(d[4] == 1'b0, "wr_refused not cleared by writing 1");
    wr(4'd2, 8'd9);
    rd(4'd2, d);
    check(d == 8'd9 && s == 3'd1 && icp == tab[1][3:0], $sformatf("N write 9: reads %0d", d));
    rd(4'd3, d);
    check(d[4] == 1'b0, "wr_refused set by a valid N");
    // pump code table: a write for N = 9 (its reset values were read above)
    wr(4'd5, 8'hF3);
    rd(4'd5, d);
    check(d == 8'd3 && icp == 4'd3, $sformatf("pump code N=9 written 3: reads %0d, icp %0d", d, icp));
    wr(4'd2, 8'd12);
    check(icp == tab[4][3:0], $sformatf("N=12: icp %0d", icp));
    wr(4'd2, 8'd9);
    check(icp == 4'd3, $sformatf("back to N=9: icp %0d", icp));
    wr(4'd5, tab[1]);
    // band written during the search (its second step): refused
    rec_start();
    for (int i = 0; i < 800; i++) begin
      @(posedge ref_clk);
      if (ntrials() >= 2) break;
    end
    check(ntrials() >= 2, "the search did not reach its second step");
    cycles(10);
    d = {3'b000, band};
    wr(4'd1, 8'd3);
    check(band == d[4:0], $sformatf("band write during the search taken: band %0d", band));
    rd(4'd3, d);
    check(d[4] == 1'b1 && d[2] == 1'b1, $sformatf("band write during the search: status %b", d));
    end_case();
  endtask

  task automatic case_slip(input bit restart);
    bit ok;
    int e, e2;
    logic [4:0] kept;
    logic [7:0] d;
    string policy;
    if (restart) policy = "restart policy";
    else policy = "keep-band policy";
    begin_case($sformatf("loss of lock by a cycle slip and recovery, %s", policy), 1'b0);
    ref_period = TREF;
    if (restart) begin
      start_search_lock(12, 1'b1, ok);
    end else begin
      rec_on = 1'b0;
      do_reset();
      wr(4'd0, 8'h00);  // lol_restart = 0
      wr(4'd2, 8'd12);
      wait_release(900, e);
      wait_locked(1'b1, ACQ + 50, e);
      ok = e > 0;
      cycles(200);
    end
    check(ok, "no lock before the slip");
    kept = band;
    rd(4'd3, d);
    check(d[3] == 1'b0, "lol set before the slip");
    // a reference period stretched by 0.75 of a period: fb slips against it
    @(posedge ref_clk);
    rec_start();
    ref_jump = 0.75 * TREF;
    wait_locked(1'b0, 10, e);
    // the fb edge 20 ns after the last normal reference edge has no reference edge
    // against it: pll_ctrl drops locked at the third rising edge after that edge
    check(e > 0 && e <= 3, $sformatf("locked fell at the %0d th rising edge after the slip (at most the 3rd)", e));
    rd(4'd3, d);
    check(d[3] == 1'b1, "lol not set by the slip");
    if (restart) begin
      wait_release(900, e2);
      check(e2 > 0 && hold_rises == 1, $sformatf("no new search after the slip (%0d hold rises)",
                                                 hold_rises));
      wait_locked(1'b1, ACQ + 50, e2);
      check(e2 > 0, "no relock after the new search");
    end else begin
      wait_locked(1'b1, ACQ + 50, e2);
      check(e2 > 0, "no relock with the kept band");
      if (e2 > 0) info($sformatf("locked rose again %0d cycles after it fell", e2));
      check(e2 >= 128, $sformatf("relocked after %0d cycles, under the 128 windows after a loss", e2));
      check(hold_rises == 0 && band == kept, "a search ran under the keep-band policy");
    end
    rd(4'd3, d);
    check(d[3] == 1'b1, "lol not sticky");
    wr(4'd3, 8'h08);
    rd(4'd3, d);
    check(d[3] == 1'b0, "lol not cleared by writing 1");
    end_case();
  endtask

  task automatic case_freq_error();
    int e, x, rises, dropped, lim;
    logic [7:0] d;
    begin_case("lock detector: exact fb, then 1 % frequency error, both signs (synthetic fb)", 1'b0);
    ref_period = TREF;
    rec_on = 1'b0;
    fb_sel = 1;
    syn_mode = 0;
    do_reset();
    wr(4'd0, 8'h04);  // manual band, lol_restart = 0
    // wait for TRACK's first rising edge (the pump comes on), then count the edges to
    // locked: pll_ctrl's header gives the 26th rising edge counted from that one
    x = -1;
    for (int i = 0; i < 400; i++) begin
      @(posedge ref_clk);
      #1;
      if (en_cp === 1'b1) begin
        x = i;
        break;
      end
    end
    check(x >= 0, "no release in manual mode");
    wait_locked(1'b1, 60, e);
    info($sformatf("locked rose at rising edge %0d counted from TRACK's first", e + 1));
    check(e + 1 == 26, $sformatf("locked rose at edge %0d counted from TRACK's first, expected 26", e + 1));
    for (int sgn = 0; sgn < 2; sgn++) begin
      if (sgn == 1) begin
        syn_mode = 0;  // exact again: locked after 128 windows (a loss came before)
        wait_locked(1'b1, 200, e);
        check(e >= 128, $sformatf("relock after %0d cycles (expected at least 128)", e));
      end
      // fb free-running 1 % fast (then slow), its first edge one period after the last
      @(posedge ref_clk);
      #(syn_offset + 1.0);
      syn_period = (sgn == 0) ? TREF / 1.01 : TREF / 0.99;
      syn_mode = 1;
      wait_locked(1'b0, 80, e);
      info($sformatf("%s1 %%: locked fell %0d cycles after the error started",
                     sgn == 0 ? "+" : "-", e));
      // pll_ctrl: the phase error reaches half a period (from its start, syn_offset),
      // then up to 2.5 periods to the falling-edge sample and through the synchroniser
      lim = $ceil(((sgn == 0) ? (TREF / 2.0 + syn_offset) : (TREF / 2.0 - syn_offset)) /
                  (TREF * 0.01 / ((sgn == 0) ? 1.01 : 0.99)) + 2.5);
      check(e > 0 && e <= lim, $sformatf("1 %% error: locked fell after %0d cycles (at most %0d)", e, lim));
      rises = 0;
      dropped = 0;
      for (int i = 0; i < 1000; i++) begin
        @(posedge ref_clk);
        #1;
        if (locked === 1'b1) rises++;
      end
      check(rises == 0, $sformatf("locked high %0d of 1000 cycles with a steady 1 %% error", rises));
    end
    rd(4'd3, d);
    check(d[3] == 1'b1, "lol not set by the frequency error");
    fb_sel = 0;
    syn_mode = 0;
    end_case();
  endtask

  task automatic case_standby_in_search();
    int e, n;
    bit trial;
    logic [7:0] d;
    real t_set;
    begin_case("standby during a search, then wake (a whole new search)", 1'b0);
    ref_period = TREF;
    rec_on = 1'b0;
    do_reset();
    rec_start();
    wr(4'd2, 8'd11);
    // wait for the third trial code
    for (int i = 0; i < 800; i++) begin
      @(posedge ref_clk);
      if (ntrials() >= 3) break;
    end
    check(ntrials() >= 3, "the search did not reach its third step");
    cycles(10);
    wr(4'd0, 8'h0A);
    @(posedge ref_clk);
    @(negedge ref_clk);
    #1;
    check(en_ring === 1'b0 && en_div === 1'b0 && en_cp === 1'b0 && hold === 1'b1,
          "standby during the search: ring, divider, pump not all off, or hold off");
    rd(4'd3, d);
    check(d[2] == 1'b0 && d[6] == 1'b1 && d[7] == 1'b0,
          $sformatf("status after standby in the search reads %b (busy 0, standby 1, code_valid 0)", d));
    n = band_moves;
    cycles(100);
    check(band_moves == n, "the search went on in standby");
    rec_start();
    wr(4'd0, 8'h08);
    wait_release(900, e);
    check(e > 0, "no release after the wake");
    check(ntrials() >= 5, $sformatf("wake without a valid code: %0d trial codes, expected a whole search", ntrials()));
    if (e > 0) begin
      after_release(trial);
      check_search(11, 1e12 / ref_period, band, trial);
    end
    wait_locked(1'b1, ACQ + 50, e);
    check(e > 0, "no lock after the wake");
    end_case();
  endtask

  // ff only: N = 8 with the target of case_end_trial at band 31 (band 31's frequency
  // halfway from vhold to VWIN_LO: reached in the window, not at vhold), so the search
  // ends at code 31 and runs the end-band trial. (An earlier cut took 400 MHz itself,
  // which band 31 of the schematic ring overshot at ff at vhold; the extracted ring's
  // band 31 does not.)
  task automatic case_standby_in_trial();
    int e, rel;
    bit trial;
    logic [7:0] d;
    real fref;
    begin_case("standby during the end-band trial, then wake (a whole new search)", 1'b0);
    fref = model.f_ring(31, (model.vhold + VWIN_LO) / 2.0) / 8;
    ref_period = 1e12 / fref;
    rec_on = 1'b0;
    do_reset();
    rec_start();
    wr(4'd2, 8'd8);
    wait_release(900, rel);
    check(rel > 0 && band == 5'd31, $sformatf("no release at code 31 (band %0d)", band));
    if (rel > 0) begin
      after_release(trial);
      check(trial, "N = 8 at band 31's target: the release is not the end-band trial");
      cycles(20);
      check(locked === 1'b0, "locked 20 cycles into the trial");
      wr(4'd1, 8'd5);
      rd(4'd3, d);
      check(band == 5'd31 && d[4] == 1'b1, $sformatf("band write in the trial: band %0d, status %b", band, d));
      wr(4'd3, 8'h10);
      wr(4'd0, 8'h0A);
      @(posedge ref_clk);
      #1;
      rd(4'd3, d);
      check(en_ring === 1'b0 && en_cp === 1'b0 && en_div === 1'b0 && hold === 1'b1,
            "standby in the trial: ring, pump, divider not all off, or hold off");
      check(d[2] == 1'b0 && d[6] == 1'b1 && d[7] == 1'b0 && d[1] == 1'b0,
            $sformatf("status after standby in the trial reads %b (busy 0, standby 1, code_valid 0, search_fail 0)", d));
      cycles(50);
      rec_start();
      wr(4'd0, 8'h08);
      wait_release(900, e);
      check(e > 0, "no release after the wake");
      check(ntrials() >= 5, $sformatf("wake after standby in the trial: %0d trial codes, expected a whole search", ntrials()));
      if (e > 0) begin
        after_release(trial);
        check_search(8, 1e12 / ref_period, band, trial);
        wait_locked(1'b1, ACQ + 10, e);
        check(e > NEED_TRIAL, $sformatf("no lock of the end-band trial after the wake (%0d)", e));
      end
    end
    end_case();
  endtask

  task automatic case_fb_stopped();
    bit ok, trial;
    int e;
    logic [7:0] d;
    begin_case("fb stopped while locked: loss of lock, restarts and search without fb, FAIL; fb back, start", 1'b0);
    ref_period = TREF;
    start_search_lock(9, 1'b1, ok);
    check(ok, "no lock before fb stopped");
    @(posedge ref_clk);
    rec_start();
    fb_sel = 2;
    wait_locked(1'b0, 10, e);
    check(e > 0 && e <= 3, $sformatf("locked fell %0d cycles after fb stopped", e));
    // the loss of lock restarts the ring (RESTART, RING); no start gives fb: STARTS starts
    // in all, then the search counts no fb edge: code 0, VERIFY too slow, the end-band
    // trial at code 0 (no fb edge either), its time-out, search_fail
    wait_release(STARTS * (RESTART + RING_WAIT) + TO_RELEASE - RING_WAIT + 100, e);
    check(e > 0, "no release for the end-band trial without fb");
    check_restarts(STARTS, 1'b0, "from fb's stop to the end-band trial (the loss of lock's and the retries)");
    check(band == 5'd0, $sformatf("end code %0d without fb, expected 0", band));
    if (e > 0) begin
      after_release(trial);
      check(trial, "the release without fb is not the end-band trial (busy 0)");
    end
    wait_fail(ACQ + 10, e);
    check(e == ACQ, $sformatf("search_fail rose %0d cycles after the trial's first edge without fb, expected %0d",
                              e, ACQ));
    cycles(2);
    check(hold === 1'b1 && en_cp === 1'b0 && en_ring === 1'b0 && en_div === 1'b0,
          "not in the safe state without fb");
    rd(4'd3, d);
    check(d[3] == 1'b1 && d[1] == 1'b1, $sformatf("status after fb stopped reads %b", d));
    fb_sel = 0;
    wr(4'd0, 8'h09);
    wait_release(900, e);
    check(e > 0, "no release after fb came back");
    wait_locked(1'b1, ACQ + 50, e);
    check(e > 0, "no lock after fb came back");
    end_case();
  endtask

  task automatic case_ref_stopped();
    bit ok, forced;
    int e;
    logic [7:0] d;
    real t0;
    begin_case("reference stopped while locked for 3 us, then back", 1'b0);
    ref_period = TREF;
    start_search_lock(10, 1'b1, ok);
    check(ok, "no lock before the reference stopped");
    @(negedge ref_clk);
    ref_run = 1'b0;
    t0 = t_us();
    forced = 1'b0;
    for (int i = 0; i < 3000; i++) begin
      #1000;
      if (hold === 1'b1 && en_cp === 1'b0 && locked === 1'b0 && ref_ok === 1'b0) begin
        forced = 1'b1;
        info($sformatf("safe outputs forced %0.3f us after the reference stopped", t_us() - t0));
        break;
      end
    end
    check(forced, "hold, en_cp, locked not forced (and ref_ok not 0) within 3 us of the reference stopping");
    #(3000000 - (t_us() - t0) * 1e6);
    check(hold === 1'b1 && en_cp === 1'b0 && locked === 1'b0 && ref_ok === 1'b0,
          "safe outputs not held (or ref_ok not 0) while the reference is stopped");
    rec_start();
    ref_run = 1'b1;
    // lol_restart 1: RESTART at the 3rd rising edge stops fb before the fb side has seen the
    // pair move; ref_ok rises in the RING that follows, once the ring runs again (4 cycles
    // of RESTART, the ring's start, 3 fb edges): within 16 reference cycles of the return
    e = -1;
    for (int i = 1; i <= 16; i++) begin
      @(posedge ref_clk);
      #1;
      if (ref_ok === 1'b1) begin
        e = i;
        break;
      end
    end
    check(e > 0, "ref_ok not 1 within 16 reference cycles of the reference's return (restart policy)");
    if (e > 0) info($sformatf("ref_ok rose by the %0d th rising edge after the reference's return (restart policy)", e));
    cycles(2);
    rd(4'd3, d);
    check(d[5] == 1'b1 && d[3] == 1'b1, $sformatf("status after the reference came back reads %b", d));
    wait_release(900, e);
    check(e > 0 && hold_rises >= 0, "no release after the reference came back");
    wait_locked(1'b1, ACQ + 50, e);
    check(e > 0, "no relock after the reference came back");
    wr(4'd3, 8'h38);
    rd(4'd3, d);
    check(d[5:3] == 3'b000, $sformatf("sticky bits not cleared: status %b", d));
    end_case();
  endtask

  // The reference lost while the loop tracks, with lol_restart 0 (the keep-band policy): a
  // stop of REF_LOST_US, then the reference back; four times from one lock, each return a
  // quarter of a reference period later than the one before (REF_RETURNS), so that the
  // returns meet fb at phases spread over its period. ref_ok's counts (rtl/pll_ctrl.sv, port
  // ref_ok; rtl/README.md, Clock domains): the pair's last move comes at the reference's last
  // rising edge or the one before it, and the flag and ref_ok fall at the 20th fb edge after
  // the move (3 edges of synchroniser and compare, 16 of the watchdog, 1 to set): at the 19th
  // to the 21st fb edge after the last rising edge at lock, one fb edge a reference period
  // there. Back, the pair first moves at the reference's 1st or 2nd rising edge and ref_ok
  // rises at the 3rd fb edge after that move: no earlier than the 3rd fb edge after the 1st
  // rising edge, no later than the 4th after the 2nd. Checked beside them: the safe outputs
  // forced at ref_ok's fall and held while it is 0 (hold 1, en_cp 0, locked 0), the ring and
  // the divider running in the kept band (en_ring and en_div high, the band code unchanged,
  // 40 fb edges or more in every microsecond, the model's vctrl within 5 mV of its vhold and
  // the ring within 0.2 % of the band's frequency there in the bench's band table at the end
  // of the stop); back, no search (no STEP state, no restart: en_ring never falls, hold never
  // rises, the band never moves), locked within 3 us of the reference's return, hold 0 and
  // en_cp 1, ref_lost and lol set and busy 0 (cleared after each return), then locked held.
  localparam real REF_LOST_US = 10.0;
  localparam int  REF_RETURNS = 4;
  localparam int  REF_OK_FALL_MIN = 19;  // fb edges after the reference's last rising edge
  localparam int  REF_OK_FALL_MAX = 21;
  localparam int  REF_OK_RISE_MIN = 3;   // fb edges after the returning reference's 1st edge
  localparam int  REF_OK_RISE_MAX = 4;   // ... after its 2nd
  localparam real RELOCK_REF_US = 3.0;   // locked again within this of the return
  localparam logic [3:0] ST_STEP_CODE = 4'd2;  // pll_ctrl's state ST_STEP (its encoding)

  // fb edges counted, and their count at the reference's last rising edge
  int  fb_total = 0;
  int  fb_at_ref = 0;
  always @(posedge fb_dut) fb_total++;
  always @(posedge ref_clk) fb_at_ref = fb_total;
  // search steps seen (pll_ctrl's state 1 ps after each rising edge)
  bit watch_step = 1'b0;
  int steps_seen = 0;
  always @(posedge ref_clk) #1 if (watch_step && dut.state_q == ST_STEP_CODE) steps_seen++;

  // One stop of REF_LOST_US from lock, the return delay_ps later, and its checks (above).
  task automatic ref_lost_once(input logic [4:0] kept, input real delay_ps, input int r);
    bit fell, rose;
    int e, k, k1, k2, fb0, fb1, fb_r1, fb_r2, bad_safe, bad_run, slice_min, samples;
    logic [7:0] d;
    real t_last, t_fall, t_ret, t_rise, dv, df, v_end, f_end;
    string tag;
    tag = $sformatf("return %0d (%0.0f ns late)", r + 1, delay_ps * 1e-3);
    check(ref_ok === 1'b1 && locked === 1'b1,
          $sformatf("%s, before the stop: ref_ok %b locked %b (both 1 expected)", tag, ref_ok, locked));
    // the stop, after a falling edge: the last rising edge was half a period before
    @(negedge ref_clk);
    ref_run = 1'b0;
    t_last = $realtime - TREF / 2.0;
    fb0 = fb_at_ref;
    // ref_ok's fall, polled every 100 ps (far under an fb period)
    fell = 1'b0;
    for (int i = 0; i < 30000; i++) begin
      #100;
      if (ref_ok !== 1'b1) begin
        fell = 1'b1;
        break;
      end
    end
    t_fall = $realtime;
    k = fb_total - fb0;
    check(fell, $sformatf("%s: ref_ok did not fall within 3 us of the reference's last rising edge", tag));
    if (fell) begin
      check(k >= REF_OK_FALL_MIN && k <= REF_OK_FALL_MAX,
            $sformatf("%s: ref_ok fell at the %0d th fb edge after the reference's last rising edge (%0d to %0d expected)",
                      tag, k, REF_OK_FALL_MIN, REF_OK_FALL_MAX));
      check(hold === 1'b1 && en_cp === 1'b0 && locked === 1'b0,
            $sformatf("%s, at ref_ok's fall: hold %b en_cp %b locked %b (1 0 0 expected)", tag, hold,
                      en_cp, locked));
    end
    // the rest of the stop, sampled every 10 ns; fb's edges counted a microsecond at a time
    bad_safe = 0;
    bad_run = 0;
    slice_min = -1;
    samples = 0;
    fb1 = fb_total;
    while ($realtime < t_last + REF_LOST_US * 1e6) begin
      #10000;
      if (!(ref_ok === 1'b0 && hold === 1'b1 && en_cp === 1'b0 && locked === 1'b0)) bad_safe++;
      if (!(en_ring === 1'b1 && en_div === 1'b1 && band == kept)) bad_run++;
      samples++;
      if (samples % 100 == 0) begin
        if (slice_min < 0 || fb_total - fb1 < slice_min) slice_min = fb_total - fb1;
        fb1 = fb_total;
      end
    end
    check(bad_safe == 0, $sformatf("%s: %0d of %0d samples while the reference was lost not ref_ok 0, hold 1, en_cp 0, locked 0",
                                   tag, bad_safe, samples));
    check(bad_run == 0, $sformatf("%s: %0d of %0d samples while the reference was lost with the ring or the divider off, or the band moved",
                                  tag, bad_run, samples));
    // fb at the band's frequency at vhold over N: about 50 edges a microsecond
    check(slice_min >= 40, $sformatf("%s: %0d fb edges in the slowest microsecond of the stop (at least 40 expected)",
                                     tag, slice_min));
    v_end = vctrl_v;
    f_end = fvco_hz;
    dv = v_end - model.vhold;
    df = f_end / ftab[kept] - 1.0;
    check(dv < 0.005 && dv > -0.005,
          $sformatf("%s: vctrl %0.4f V at the end of the stop, %0.1f mV from vhold", tag, v_end, dv * 1e3));
    check(df < 0.002 && df > -0.002,
          $sformatf("%s: the ring at %0.2f MHz at the end of the stop, %0.3f %% from band %0d's %0.2f MHz at vhold",
                    tag, f_end * 1e-6, df * 100.0, kept, ftab[kept] * 1e-6));
    #(delay_ps);
    // the reference back: its first rising edge now
    rec_start();
    watch_step = 1'b1;
    steps_seen = 0;
    t_ret = $realtime;
    fb_r1 = fb_total;
    ref_run = 1'b1;
    #1;
    @(posedge ref_clk);  // the 2nd
    fb_r2 = fb_total;
    rose = 1'b0;
    for (int i = 0; i < 10000; i++) begin
      if (ref_ok === 1'b1) begin
        rose = 1'b1;
        break;
      end
      #100;
    end
    t_rise = $realtime;
    k1 = fb_total - fb_r1;
    k2 = fb_total - fb_r2;
    check(rose, $sformatf("%s: ref_ok did not rise within 1 us of the reference's return", tag));
    if (rose)
      check(k1 >= REF_OK_RISE_MIN && k2 <= REF_OK_RISE_MAX,
            $sformatf("%s: ref_ok rose at the %0d th fb edge after the returning reference's 1st rising edge, the %0d th after its 2nd (at least the %0d th, at most the %0d th expected)",
                      tag, k1, k2, REF_OK_RISE_MIN, REF_OK_RISE_MAX));
    // relock with the kept band: locked within RELOCK_REF_US of the return
    e = -1;
    while ($realtime < t_ret + RELOCK_REF_US * 1e6) begin
      @(posedge ref_clk);
      #1;
      if (locked === 1'b1) begin
        e = 1;
        break;
      end
    end
    check(e > 0, $sformatf("%s: locked not 1 within %0.1f us of the reference's return", tag, RELOCK_REF_US));
    info($sformatf("%s: ref_ok fell %0.3f us after the reference's last rising edge (the %0d th fb edge after it), vctrl %0.4f V (vhold %0.4f V) and the ring %0.2f MHz at the end of the stop; back, ref_ok rose %0.3f us after the return (the %0d th fb edge after its 1st rising edge), locked %0.3f us after it",
                   tag, (t_fall - t_last) * 1e-6, k, v_end, model.vhold, f_end * 1e-6,
                   (t_rise - t_ret) * 1e-6, k1, (e > 0) ? t_us() - t_ret * 1e-6 : -1.0));
    check(hold === 1'b0 && en_cp === 1'b1 && ref_ok === 1'b1,
          $sformatf("%s, after the relock: hold %b en_cp %b ref_ok %b (0 1 1 expected)", tag, hold, en_cp,
                    ref_ok));
    rd(4'd3, d);
    check(d[5] == 1'b1 && d[3] == 1'b1 && d[2] == 1'b0,
          $sformatf("%s: status after the reference came back reads %b (ref_lost 1, lol 1, busy 0)", tag, d));
    wr(4'd3, 8'h38);
    hold_lock(100, $sformatf("after the relock of %s", tag));
    check(steps_seen == 0, $sformatf("%s: %0d search steps (STEP) after the reference came back", tag, steps_seen));
    check(n_low == 0, $sformatf("%s: en_ring fell %0d times after the reference came back (a restart)", tag, n_low));
    check(hold_rises == 0 && band_moves == 0 && band == kept,
          $sformatf("%s, after the reference came back: %0d hold rises, %0d band moves, band %0d (kept %0d)",
                    tag, hold_rises, band_moves, band, kept));
    watch_step = 1'b0;
    rec_on = 1'b0;
  endtask

  task automatic case_ref_lost_in_track();
    bit ok;
    int n;
    logic [4:0] kept;
    n = 11;
    begin_case($sformatf("reference lost for %0.0f us while the loop tracks, then back (%0d returns): ref_ok, no search, relock (N=%0d, lol_restart 0)",
                         REF_LOST_US, REF_RETURNS, n), 1'b1);
    ref_period = TREF;
    start_search_lock(n, 1'b1, ok);
    check(ok, "no lock before the reference stopped");
    wr(4'd0, 8'h00);  // lol_restart = 0: keep the band and the loop
    cycles(50);
    kept = band;
    for (int r = 0; r < REF_RETURNS; r++) ref_lost_once(kept, r * TREF / 4.0, r);
    wr(4'd0, 8'h08);  // lol_restart back to 1, its reset value
    end_case();
  endtask

  // ------------------------------------------------------------------ the power-down
  localparam real PD_US = 10.0;  // the power-down's length: C1 follows vhold (0 V) down

  // In the power-down (called 1 ps after the edge that took the write, plus a cycle):
  // the bias and every enable off, hold 1, locked 0, the band kept, the status bits
  // (busy 0, standby 0, code_valid as given), the control word read back with powerdown.
  task automatic check_in_powerdown(input logic [4:0] kept, input bit valid, input string when);
    logic [7:0] d;
    check(en_bias === 1'b0 && hold === 1'b1 && en_cp === 1'b0 && en_ring === 1'b0 &&
          en_div === 1'b0 && en_reg === 1'b0 && locked === 1'b0,
          $sformatf("%s: en_bias %b hold %b en_cp %b en_ring %b en_div %b en_reg %b locked %b (0 1 0 0 0 0 0 expected)",
                    when, en_bias, hold, en_cp, en_ring, en_div, en_reg, locked));
    check(band == kept, $sformatf("%s: band %0d, kept %0d", when, band, kept));
    rd(4'd3, d);
    check(d[2] == 1'b0 && d[6] == 1'b0 && d[7] == valid,
          $sformatf("%s: status reads %b (busy 0, standby 0, code_valid %b expected)", when, d,
                    valid));
    rd(4'd0, d);
    check(d == 8'h28, $sformatf("%s: control reads %h (28: powerdown, lol_restart)", when, d));
  endtask

  // After the clear's write (called 1 ps after the edge that took it): en_bias up at that
  // edge (BIAS entered), then BIAS (ring off, hold 1, pump and divider off) for BIAS_WAIT
  // cycles, then RING. Returns the cycles from the write's edge to en_ring's rise.
  task automatic check_pd_exit(output int ring_at);
    int bad;
    ring_at = -1;
    bad = 0;
    check(en_bias === 1'b1 && en_ring === 1'b0,
          $sformatf("at the clear's edge: en_bias %b en_ring %b (1 0 expected: BIAS)", en_bias,
                    en_ring));
    for (int i = 1; i <= BIAS_WAIT + 20; i++) begin
      @(posedge ref_clk);
      #1;
      if (en_ring === 1'b1) begin
        ring_at = i;
        break;
      end
      if (!(en_bias === 1'b1 && hold === 1'b1 && en_cp === 1'b0 && en_div === 1'b0)) bad++;
    end
    check(ring_at == BIAS_WAIT,
          $sformatf("en_ring rose %0d cycles after the clear's edge (BIAS: %0d expected)", ring_at,
                    BIAS_WAIT));
    check(bad == 0, $sformatf("in BIAS after the power-down: %0d cycles without en_bias 1, hold 1, pump and divider off", bad));
  endtask

  // Power-down from lock (N = 10): the power-down write; the bias, the ring, the pump, the
  // divider and the regulator off, hold 1, the band kept (code_valid 1), busy 0, for
  // PD_US (no fb edge, the model's ring stopped, vctrl following vhold to 0 V); the clear:
  // BIAS (BIAS_WAIT cycles), RING (RING_WAIT cycles), no search (no STEP state, the band
  // never moves, hold never rises), the release (DIV_OFF, RELEASE: hold falls RING_WAIT + 1
  // cycles after en_ring's rise), the pump and the divider on together (not an end-band
  // trial), locked; the time from the clear to locked printed; locked held.
  task automatic case_powerdown();
    bit ok, trial;
    int e, ring_at, rel;
    logic [4:0] kept;
    logic [7:0] d;
    real t_clear, t_lock;
    begin_case("power-down from lock, N=10, then cleared: BIAS, RING, no search, locked again", 1'b1);
    ref_period = TREF;
    start_search_lock(10, 1'b1, ok);
    check(ok, "no lock before the power-down");
    kept = band;
    wr(4'd0, 8'h28);  // powerdown, lol_restart kept
    cycles(1);
    #1;
    check_in_powerdown(kept, 1'b1, "power-down");
    rec_start();  // from here: no fb edge, no band move, no hold rise
    #(PD_US * 1.0e6);
    check(fb_edges == 0, $sformatf("%0d fb edges in the power-down", fb_edges));
    check(fvco_hz == 0.0, "the model's ring runs in the power-down");
    check(vctrl_v < 0.01, $sformatf("vctrl %0.4f V after %0.0f us of power-down (vhold 0: under 10 mV expected)",
                                    vctrl_v, PD_US));
    check(band_moves == 0 && hold_rises == 0, "the band moved or hold rose in the power-down");
    check_in_powerdown(kept, 1'b1, "end of the power-down");
    info($sformatf("vctrl %0.4f V at the end of %0.0f us of power-down", vctrl_v, PD_US));
    // the clear
    rec_start();
    steps_seen = 0;
    watch_step = 1'b1;
    wr(4'd0, 8'h08);
    t_clear = t_us() - 1.0e-6;  // the edge that took the write
    check_pd_exit(ring_at);
    wait_release(RING_WAIT + 20, rel);
    check(rel == RING_WAIT + 1,
          $sformatf("hold fell %0d cycles after en_ring's rise (RING and DIV_OFF: %0d expected; a search takes %0d)",
                    rel, RING_WAIT + 1, TO_RELEASE));
    if (rel > 0) begin
      after_release(trial);
      check(!trial, "the release after the power-down is an end-band trial (busy 1)");
      wait_locked(1'b1, ACQ + 50, e);
      check(e > 0, "locked did not rise within the lock time-out after the power-down");
      if (e > 0) begin
        t_lock = t_us() - 1.0e-6;
        info($sformatf("power-down cleared: en_ring %0d cycles, the release %0d cycles, locked %0d cycles after TRACK's first edge; from the clear to locked %0.3f us",
                       ring_at, ring_at + rel, e, t_lock - t_clear));
        hold_lock(100, "after the power-down");
      end
    end
    watch_step = 1'b0;
    check(steps_seen == 0, $sformatf("%0d search steps (STEP) after the power-down's clear", steps_seen));
    check(band_moves == 0 && hold_rises == 0 && band == kept,
          $sformatf("a search ran after the power-down: %0d band moves, %0d hold rises, band %0d (kept %0d)",
                    band_moves, hold_rises, band, kept));
    rd(4'd3, d);
    check(d[7] == 1'b1 && d[2] == 1'b0 && d[0] == 1'b1,
          $sformatf("status after the relock reads %b (code_valid 1, busy 0, locked 1)", d));
    rec_on = 1'b0;
    end_case();
  endtask

  // Power-down during a search (N = 11, at its third trial code): the code is not valid
  // (code_valid 0); the power-down's outputs as above; the clear: BIAS, then a whole
  // search (five trial codes), checked as every search, and lock.
  task automatic case_powerdown_in_search();
    int e, ring_at;
    bit trial;
    begin_case("power-down during a search, N=11, then cleared: BIAS and a whole new search", 1'b1);
    ref_period = TREF;
    rec_on = 1'b0;
    monitor_on = 1'b0;
    do_reset();
    monitor_on = 1'b1;
    rec_start();
    wr(4'd2, 8'd11);
    for (int i = 0; i < 800; i++) begin
      @(posedge ref_clk);
      if (ntrials() >= 3) break;
    end
    check(ntrials() >= 3, "the search did not reach its third step");
    cycles(10);
    wr(4'd0, 8'h28);
    cycles(1);
    #1;
    check_in_powerdown(band, 1'b0, "power-down in the search");
    #(PD_US * 1.0e6);
    check_in_powerdown(band, 1'b0, "end of the power-down in the search");
    rec_start();
    wr(4'd0, 8'h08);
    check_pd_exit(ring_at);
    wait_release(TO_RELEASE + 20, e);
    check(e == TO_RELEASE,
          $sformatf("hold fell %0d cycles after en_ring's rise (a whole search: %0d expected)", e,
                    TO_RELEASE));
    check(ntrials() >= 5, $sformatf("%0d trial codes after the power-down in a search, expected a whole search", ntrials()));
    if (e > 0) begin
      after_release(trial);
      check_search(11, 1e12 / ref_period, band, trial);
      wait_locked(1'b1, ACQ + 50, e);
      check(e > 0, "no lock after the power-down in a search");
    end
    rec_on = 1'b0;
    end_case();
  endtask

  // ------------------------------------------------------------------ sequence
  initial begin
    failures = 0;
    cases = 0;
    others = 0;
    done = 1'b0;
    rst_n = 1'b0;
    if (!$value$plusargs("corner=%s", CORNER))
      $fatal(1, "logic_corner: no +corner=NAME (tt, ss, ff, ss_cold or ff_hot)");
    if (CORNER == "tt") PART = 0;
    else if (CORNER == "ss") PART = 1;
    else if (CORNER == "ff") PART = 2;
    else if (CORNER == "ss_cold" || CORNER == "ff_hot") PART = 3;
    else $fatal(1, "logic_corner: +corner=%s is not tt, ss, ff, ss_cold or ff_hot", CORNER);
    if (!$value$plusargs("model_params=%s", param_file) ||
        param_file != {"model/params/", CORNER, ".txt"})
      $fatal(1, "logic_corner: +model_params must be model/params/%s.txt", CORNER);
    case_name = "band table";
    measure_table();
    for (int n = 8; n <= 12; n++) case_search_lock(n);
    case_unreachable(1'b1);
    case_unreachable(1'b0);
    case_end_trial(1'b1);
    case_end_trial(1'b0);
    case_standby_wake(1'b0);
    case_standby_wake(1'b1);
    case_latched_start(1, 0);
    case_latched_start(2, 10);
    case_latch_in_track(1'b1, 11);
    case_latch_in_track(1'b0, 9);
    case_never_starts();
    case_ref_lost_in_track();
    case_powerdown();
    case_powerdown_in_search();
    case (PART)
      0: begin
        case_registers();
        case_slip(1'b1);
        case_freq_error();
      end
      1: begin
        case_standby_in_search();
        case_slip(1'b0);
        case_fb_stopped();
      end
      2: begin
        case_ref_stopped();
        case_standby_in_trial();
      end
      default: ;  // the crossings: the cases of every corner only
    endcase
    rst_n = 1'b0;
    done = 1'b1;
  end

endmodule

`default_nettype wire
