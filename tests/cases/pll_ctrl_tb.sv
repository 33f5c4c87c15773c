// pll_ctrl_tb: self-checking Icarus bench of rtl/pll_ctrl.sv (first cut: registers
// and lock detector; the band search and its model come later).
//
// Cases: reset values straight out of reset (before any clock edge), with
// parameters out of range too; register writes and reads; N clamping over all 256
// written values; the status register read only; lock with fb at clk_ref's
// frequency (edge count from reset checked), holding, dropping when fb stops and
// relocking; no lock with fb at 15/16 and 17/16 of clk_ref, in both orders and from
// reset; no lock at 1/2 and 2x; lock kept at +-1 % frequency error; reset while
// locked. Every output of every instance is watched for x or z from the first
// reset on: each output port found unknown counts once in unknown_outputs and
// fails the bench.
// Prints one line per failed check, then `failures = N`, `cases = N` and
// `unknown_outputs = N`; ends with $fatal (exit code 1) when anything failed.
// Run by tests/test_rtl.py:
//   iverilog -g2012 -o tb.vvp tests/cases/pll_ctrl_tb.sv rtl/pll_ctrl.sv && vvp -n tb.vvp

`timescale 1ns / 1ps
`default_nettype none

module pll_ctrl_tb;

  localparam real TREF = 20.0;  // ns, 50 MHz

  // main instance: non-default presets
  localparam logic [4:0] BAND_P = 5'd19;
  localparam int NDIV_P = 11;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  // ------------------------------------------------------------------ DUTs
  logic [7:0] rdata;
  logic [4:0] band;
  logic [3:0] icp;
  logic [2:0] s;
  logic hold, en_cp, en_ring, en_div, locked, search_fail;

  pll_ctrl #(
      .BAND_RESET(BAND_P),
      .NDIV_RESET(NDIV_P),
      .EN_RESET  (3'b111)
  ) dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(rdata), .band(band), .icp(icp), .s(s),
      .hold(hold), .en_cp(en_cp), .en_ring(en_ring), .en_div(en_div), .locked(locked),
      .search_fail(search_fail)
  );

  // NDIV_RESET below range (clamps to 8), enables partly off
  logic [7:0] lo_rdata;
  logic [4:0] lo_band;
  logic [3:0] lo_icp;
  logic [2:0] lo_s;
  logic lo_hold, lo_en_cp, lo_en_ring, lo_en_div, lo_locked, lo_search_fail;

  pll_ctrl #(
      .BAND_RESET(5'd0),
      .NDIV_RESET(3),
      .EN_RESET  (3'b010)
  ) dut_lo (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(1'b0), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(lo_rdata), .band(lo_band), .icp(lo_icp),
      .s(lo_s), .hold(lo_hold), .en_cp(lo_en_cp), .en_ring(lo_en_ring),
      .en_div(lo_en_div), .locked(lo_locked), .search_fail(lo_search_fail)
  );

  // NDIV_RESET above range (clamps to 12), default band
  logic [7:0] hi_rdata;
  logic [4:0] hi_band;
  logic [3:0] hi_icp;
  logic [2:0] hi_s;
  logic hi_hold, hi_en_cp, hi_en_ring, hi_en_div, hi_locked, hi_search_fail;

  pll_ctrl #(
      .NDIV_RESET(20)
  ) dut_hi (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(1'b0), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(hi_rdata), .band(hi_band), .icp(hi_icp),
      .s(hi_s), .hold(hi_hold), .en_cp(hi_en_cp), .en_ring(hi_en_ring),
      .en_div(hi_en_div), .locked(hi_locked), .search_fail(hi_search_fail)
  );

  // ------------------------------------------------------------ bookkeeping
  int failures = 0;
  int cases = 0;
  int unknown_outputs = 0;
  string case_name = "";

  task automatic begin_case(input string name);
    cases++;
    case_name = name;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL [%s] %s (at %0t ps)", case_name, what, $time);
    end
  endtask

  // ---------------------------------------------------- unknown-output watch
  // 30 output ports: 10 per instance. Once watching starts (at the first reset),
  // every port is checked every 1 ns and on every change.
  localparam int NPORTS = 30;
  bit [NPORTS-1:0] seen_unknown = '0;
  bit watching = 1'b0;
  string port_names[NPORTS] = '{
      "reg_rdata", "band", "icp", "s", "hold", "en_cp", "en_ring", "en_div", "locked",
      "search_fail", "lo.reg_rdata", "lo.band", "lo.icp", "lo.s", "lo.hold", "lo.en_cp",
      "lo.en_ring", "lo.en_div", "lo.locked", "lo.search_fail", "hi.reg_rdata",
      "hi.band", "hi.icp", "hi.s", "hi.hold", "hi.en_cp", "hi.en_ring", "hi.en_div",
      "hi.locked", "hi.search_fail"
  };

  function automatic bit [NPORTS-1:0] unknown_now();
    return {
      $isunknown(hi_search_fail), $isunknown(hi_locked), $isunknown(hi_en_div),
      $isunknown(hi_en_ring), $isunknown(hi_en_cp), $isunknown(hi_hold), $isunknown(hi_s),
      $isunknown(hi_icp), $isunknown(hi_band), $isunknown(hi_rdata),
      $isunknown(lo_search_fail), $isunknown(lo_locked), $isunknown(lo_en_div),
      $isunknown(lo_en_ring), $isunknown(lo_en_cp), $isunknown(lo_hold), $isunknown(lo_s),
      $isunknown(lo_icp), $isunknown(lo_band), $isunknown(lo_rdata),
      $isunknown(search_fail), $isunknown(locked), $isunknown(en_div),
      $isunknown(en_ring), $isunknown(en_cp), $isunknown(hold), $isunknown(s),
      $isunknown(icp), $isunknown(band), $isunknown(rdata)
    };
  endfunction

  task automatic sample_unknown();
    bit [NPORTS-1:0] u;
    u = unknown_now();
    for (int i = 0; i < NPORTS; i++)
      if (u[i] && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        unknown_outputs++;
        failures++;
        $display("FAIL [%s] output %s is unknown (at %0t ps)", case_name, port_names[i],
                 $time);
      end
  endtask

  always #1 if (watching) sample_unknown();
  always @(rdata, band, icp, s, hold, en_cp, en_ring, en_div, locked, search_fail,
           lo_rdata, lo_band, lo_icp, lo_s, lo_hold, lo_en_cp, lo_en_ring, lo_en_div,
           lo_locked, lo_search_fail, hi_rdata, hi_band, hi_icp, hi_s, hi_hold,
           hi_en_cp, hi_en_ring, hi_en_div, hi_locked, hi_search_fail)
    if (watching) #0 sample_unknown();

  // ---------------------------------------------------------------- clocks
  bit ref_on = 1'b0;
  always #(TREF / 2) clk_ref = ref_on ? ~clk_ref : 1'b0;

  int unsigned ref_edges = 0;  // clk_ref rising edges since the last count reset
  always @(posedge clk_ref) ref_edges++;

  // fb: a clock of period fb_period (ns), on while fb_on
  real fb_period = TREF;
  bit  fb_on = 1'b0;
  initial
    forever begin
      if (fb_on) begin
        #(fb_period / 2) fb = 1'b1;
        #(fb_period / 2) fb = 1'b0;
      end else begin
        fb = 1'b0;
        #0.1;
      end
    end

  task automatic fb_ratio(input real ratio);  // fb frequency / clk_ref frequency
    fb_period = TREF / ratio;
    fb_on = 1'b1;
  endtask

  // ------------------------------------------------------ register helpers
  task automatic wr(input logic [1:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic rd(input logic [1:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #1;
    data = rdata;
  endtask

  function automatic int clamp_n(input int n);
    return (n < 8) ? 8 : (n > 12) ? 12 : n;
  endfunction

  task automatic check_codes(input logic [4:0] b, input int n, input logic [2:0] en,
                             input string what);
    check(band === b, $sformatf("%s: band %0d, expected %0d", what, band, b));
    check(icp === 4'(n), $sformatf("%s: icp %0d, expected %0d", what, icp, n));
    check(s === 3'(n - 8), $sformatf("%s: s %0d, expected %0d", what, s, n - 8));
    check({en_div, en_ring, en_cp} === en,
          $sformatf("%s: {en_div,en_ring,en_cp} %b, expected %b", what,
                    {en_div, en_ring, en_cp}, en));
    check(hold === 1'b0, $sformatf("%s: hold %b", what, hold));
    check(search_fail === 1'b0, $sformatf("%s: search_fail %b", what, search_fail));
  endtask

  // reset and count clk_ref edges from the release
  task automatic do_reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    #3;
    rst_n = 1'b1;
    ref_edges = 0;
  endtask

  // wait for locked to reach `level` within max_edges clk_ref edges; returns the
  // number of edges waited, or -1
  task automatic wait_locked(input bit level, input int max_edges, output int edges);
    int start;
    start = ref_edges;
    edges = -1;
    while (ref_edges - start <= max_edges) begin
      @(posedge clk_ref or locked);
      #0.01;
      if (locked === level) begin
        edges = ref_edges - start;
        return;
      end
    end
  endtask

  // locked must hold `level` for n_edges clk_ref edges
  task automatic hold_locked(input bit level, input int n_edges, input string what);
    int start;
    bit ok;
    start = ref_edges;
    ok = 1'b1;
    while (ref_edges - start < n_edges) begin
      @(posedge clk_ref or locked);
      #0.01;
      if (locked !== level) ok = 1'b0;
    end
    check(ok, $sformatf("%s: locked left %b", what, level));
  endtask

  // ------------------------------------------------------------------ main
  localparam int WIN = 16;

  // After a jump from one wrong frequency to another, the window that holds the
  // jump may count 16 and pass with its neighbour (the frequency passed through
  // the accepted band): allow three windows before locked must stay low.
  task automatic settle();
    repeat (3 * WIN) @(posedge clk_ref);
  endtask
  int e;
  logic [7:0] d;

  initial begin
    // ---- reset values, before any clock edge
    begin_case("reset values before any clock edge");
    #5 rst_n = 1'b0;
    #0.001 watching = 1'b1;  // from 1 ps after the first reset on
    #1;
    sample_unknown();
    check_codes(BAND_P, NDIV_P, 3'b111, "in reset");
    check(locked === 1'b0, "locked in reset");
    rd(2'd0, d); check(d === 8'h07, $sformatf("ctrl reads %h", d));
    rd(2'd1, d); check(d === 8'(BAND_P), $sformatf("band reads %h", d));
    rd(2'd2, d); check(d === 8'(NDIV_P), $sformatf("ndiv reads %h", d));
    rd(2'd3, d); check(d === {BAND_P, 3'b000}, $sformatf("status reads %h", d));
    check(lo_band === 5'd0 && lo_icp === 4'd8 && lo_s === 3'd0,
          $sformatf("NDIV_RESET 3: band %0d icp %0d s %0d", lo_band, lo_icp, lo_s));
    check({lo_en_div, lo_en_ring, lo_en_cp} === 3'b010, "EN_RESET 010");
    check(hi_band === 5'd16 && hi_icp === 4'd12 && hi_s === 3'd4,
          $sformatf("NDIV_RESET 20: band %0d icp %0d s %0d", hi_band, hi_icp, hi_s));
    check({hi_en_div, hi_en_ring, hi_en_cp} === 3'b111, "EN_RESET default");

    // ---- clock running, reset held: codes stay, writes are ignored
    begin_case("reset held with the clock running");
    ref_on = 1'b1;
    repeat (5) @(posedge clk_ref);
    wr(2'd1, 8'd3);
    wr(2'd2, 8'd9);
    #1;
    check_codes(BAND_P, NDIV_P, 3'b111, "reset held");
    rst_n = 1'b1;
    ref_edges = 0;
    repeat (4) @(posedge clk_ref);
    #1;
    check_codes(BAND_P, NDIV_P, 3'b111, "after release");

    // ---- control register
    begin_case("control register");
    wr(2'd0, 8'h00);
    #1 check({en_div, en_ring, en_cp} === 3'b000, "ctrl 00");
    rd(2'd0, d); check(d === 8'h00, $sformatf("ctrl 00 reads %h", d));
    wr(2'd0, 8'h05);
    #1 check({en_div, en_ring, en_cp} === 3'b101, "ctrl 05");
    rd(2'd0, d); check(d === 8'h05, $sformatf("ctrl 05 reads %h", d));
    wr(2'd0, 8'hFA);  // reserved bit 3 and bits 7:4 set: ignored
    #1 check({en_div, en_ring, en_cp} === 3'b010, "ctrl FA");
    rd(2'd0, d); check(d === 8'h02, $sformatf("ctrl FA reads %h", d));
    wr(2'd0, 8'h07);
    #1 check({en_div, en_ring, en_cp} === 3'b111, "ctrl 07");

    // ---- band register
    begin_case("band register");
    for (int v = 0; v < 256; v += 37) begin
      wr(2'd1, 8'(v));
      #1 check(band === 5'(v), $sformatf("band write %0d gives %0d", v, band));
      rd(2'd1, d); check(d === 8'(v % 32), $sformatf("band write %0d reads %0d", v, d));
    end
    wr(2'd1, 8'h1F);
    #1 check(band === 5'd31, "band 31");
    wr(2'd1, 8'h00);
    #1 check(band === 5'd0, "band 0");

    // ---- ndiv register: every written value, clamped to 8..12
    begin_case("ndiv register and clamping");
    for (int v = 0; v < 256; v++) begin
      wr(2'd2, 8'(v));
      #1;
      check(icp === 4'(clamp_n(v)), $sformatf("N write %0d: icp %0d", v, icp));
      check(s === 3'(clamp_n(v) - 8), $sformatf("N write %0d: s %0d", v, s));
      rd(2'd2, d); check(d === 8'(clamp_n(v)), $sformatf("N write %0d reads %0d", v, d));
    end

    // ---- status read only; no write without reg_we
    begin_case("status read only, reg_we needed");
    wr(2'd1, 8'd21);
    wr(2'd2, 8'd10);
    wr(2'd3, 8'hFF);
    #1 check_codes(5'd21, 10, 3'b111, "after status write");
    rd(2'd3, d); check(d === {5'd21, 1'b0, 1'b0, locked}, $sformatf("status reads %h", d));
    @(negedge clk_ref);
    reg_addr  = 2'd1;
    reg_wdata = 8'd5;
    repeat (3) @(negedge clk_ref);
    #1 check(band === 5'd21, "no write without reg_we");

    // ---- lock with fb at clk_ref's frequency, from reset
    begin_case("lock from reset, fb = ref");
    fb_period = TREF;
    @(posedge clk_ref);
    #3 fb_on = 1'b1;  // fb 3 ns after clk_ref
    do_reset();
    check_codes(BAND_P, NDIV_P, 3'b111, "reset after writes");
    wait_locked(1'b1, 5 * WIN, e);
    $display("info: locked rose %0d clk_ref edges after rst_n rose", e);
    check(e == 50, $sformatf("locked rose after %0d edges, expected 50", e));
    rd(2'd3, d); check(d === {BAND_P, 3'b001}, $sformatf("status locked reads %h", d));

    begin_case("lock holds, fb = ref");
    hold_locked(1'b1, 40 * WIN, "fb = ref");

    // ---- fb stops
    begin_case("loss of lock when fb stops");
    @(posedge clk_ref);
    #3 fb_on = 1'b0;
    ref_edges = 0;
    wait_locked(1'b0, 3 * WIN, e);
    $display("info: locked fell %0d clk_ref edges after fb stopped", e);
    check(e >= 1 && e <= 2 * WIN + 3, $sformatf("fall after %0d edges", e));
    hold_locked(1'b0, 10 * WIN, "fb stopped");

    begin_case("relock when fb resumes");
    fb_ratio(1.0);
    wait_locked(1'b1, 4 * WIN, e);
    $display("info: locked rose %0d clk_ref edges after fb resumed", e);
    check(e >= 2 * WIN && e <= 3 * WIN + 3, $sformatf("relock after %0d edges", e));

    // ---- 15/16 then 17/16
    begin_case("fb at 15/16 then 17/16 of ref");
    fb_ratio(15.0 / 16.0);
    wait_locked(1'b0, 3 * WIN, e);
    $display("info: locked fell %0d clk_ref edges after fb went to 15/16", e);
    check(e >= 1 && e <= 2 * WIN + 3, $sformatf("15/16: fall after %0d edges", e));
    hold_locked(1'b0, 40 * WIN, "fb at 15/16");
    fb_ratio(17.0 / 16.0);
    settle();
    hold_locked(1'b0, 40 * WIN, "fb at 17/16 after 15/16");

    // ---- 17/16 then 15/16
    begin_case("fb at 17/16 then 15/16 of ref");
    fb_ratio(1.0);
    wait_locked(1'b1, 4 * WIN, e);
    check(e >= 0, "relock before 17/16");
    fb_ratio(17.0 / 16.0);
    wait_locked(1'b0, 3 * WIN, e);
    $display("info: locked fell %0d clk_ref edges after fb went to 17/16", e);
    check(e >= 1 && e <= 2 * WIN + 3, $sformatf("17/16: fall after %0d edges", e));
    hold_locked(1'b0, 40 * WIN, "fb at 17/16");
    fb_ratio(15.0 / 16.0);
    settle();
    hold_locked(1'b0, 40 * WIN, "fb at 15/16 after 17/16");

    // ---- from reset, off frequency
    begin_case("no lock from reset at 15/16");
    fb_ratio(15.0 / 16.0);
    do_reset();
    hold_locked(1'b0, 40 * WIN, "15/16 from reset");

    begin_case("no lock from reset at 17/16");
    fb_ratio(17.0 / 16.0);
    do_reset();
    hold_locked(1'b0, 40 * WIN, "17/16 from reset");

    begin_case("no lock at 1/2 and 2x");
    fb_ratio(0.5);
    do_reset();
    hold_locked(1'b0, 20 * WIN, "fb at 1/2");
    fb_ratio(2.0);
    settle();
    hold_locked(1'b0, 20 * WIN, "fb at 2x");

    // ---- small frequency errors are accepted
    begin_case("lock kept at +1 % and -1 %");
    fb_ratio(1.01);
    do_reset();
    wait_locked(1'b1, 5 * WIN, e);
    check(e == 50, $sformatf("+1 %%: locked rose after %0d edges", e));
    hold_locked(1'b1, 40 * WIN, "fb at +1 %");
    fb_ratio(0.99);
    hold_locked(1'b1, 40 * WIN, "fb at -1 %");

    // ---- reset while locked
    begin_case("reset while locked");
    fb_ratio(1.0);
    wr(2'd1, 8'd2);
    wr(2'd2, 8'd8);
    wr(2'd0, 8'd0);
    check(locked === 1'b1, "locked before the reset");
    @(negedge clk_ref);
    rst_n = 1'b0;
    #0.5;
    check(locked === 1'b0, "locked falls with rst_n");
    check_codes(BAND_P, NDIV_P, 3'b111, "reset while locked");
    #3 rst_n = 1'b1;
    ref_edges = 0;
    wait_locked(1'b1, 5 * WIN, e);
    check(e == 50, $sformatf("locked rose after %0d edges after reset", e));

    // ---- end
    #10;
    sample_unknown();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0) $fatal(1, "pll_ctrl_tb: %0d failed checks", failures);
    $finish;
  end

endmodule

`default_nettype wire
