// reset_tb: the logic's reset test, in Icarus (four-state: a flop without a reset
// value, or logic fed by one, shows x). Part of the logic bench (benches/logic.py).
//
// Instances of rtl/pll_ctrl.sv: the defaults (cold start); START_TRACKING with band 19
// and N = 11; N out of range below (3: clamped to 8) with lol_restart 0 and other pump
// codes and the regulated mode out of reset; N out of range above (20: clamped to 12). One
// rtl/pll_ctrl_cosim.sv (default defines), whose dout goes to ngspice.
// Sequence: reset asserted at 5 ns with no clock edge before it; the reset values
// checked before any clock edge; the reference and fb (a 50 MHz clock 3 ns after the
// reference) running with the reset held; the release; 40 us of the start-up, the
// search (fb at the reference's frequency), the release of the loop and lock; every
// register address read; a reset in the middle of a search; 20 us more.
// Watched: every output port of every instance (reg_rdata on every address read),
// every nanosecond and on every change, from the first reset on (the cosim wrapper's
// dout from 1 ps, when it starts to drive). Each port found x or z once counts in
// unknown_outputs and as a failed check.
// Prints one line a failed check, then `failures = N` and `unknown_outputs = N`, and
// ends with $finish (exit 0) either way: benches/logic.py reads the figures.

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

  localparam real TREF = 20.0;  // ns

  logic       clk_ref = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd3;
  logic [7:0] reg_wdata = 8'd0;

  // ------------------------------------------------------------------ DUTs
  localparam int NI = 4;
  logic [7:0] rdata[NI];
  logic [4:0] band[NI];
  logic [3:0] icp[NI];
  logic [2:0] s[NI];
  logic       hold[NI], en_cp[NI], en_ring[NI], en_div[NI], en_reg[NI], locked[NI],
              search_fail[NI], ref_ok[NI], en_bias[NI];

  pll_ctrl d0 (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(rdata[0]), .band(band[0]), .icp(icp[0]), .s(s[0]),
      .hold(hold[0]), .en_cp(en_cp[0]), .en_ring(en_ring[0]), .en_div(en_div[0]),
      .en_reg(en_reg[0]), .locked(locked[0]), .search_fail(search_fail[0]),
      .ref_ok(ref_ok[0]), .en_bias(en_bias[0]));

  pll_ctrl #(.BAND_RESET(5'd19), .NDIV_RESET(11), .START_TRACKING(1'b1)) d1 (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(rdata[1]), .band(band[1]), .icp(icp[1]), .s(s[1]),
      .hold(hold[1]), .en_cp(en_cp[1]), .en_ring(en_ring[1]), .en_div(en_div[1]),
      .en_reg(en_reg[1]), .locked(locked[1]), .search_fail(search_fail[1]),
      .ref_ok(ref_ok[1]), .en_bias(en_bias[1]));

  pll_ctrl #(.BAND_RESET(5'd0), .NDIV_RESET(3), .LOL_RESTART_RESET(1'b0), .REGULATE_RESET(1'b1),
             .ICP_N8(4'd1), .ICP_N9(4'd2), .ICP_N10(4'd4), .ICP_N11(4'd7), .ICP_N12(4'd15)) d2 (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(rdata[2]), .band(band[2]), .icp(icp[2]), .s(s[2]),
      .hold(hold[2]), .en_cp(en_cp[2]), .en_ring(en_ring[2]), .en_div(en_div[2]),
      .en_reg(en_reg[2]), .locked(locked[2]), .search_fail(search_fail[2]),
      .ref_ok(ref_ok[2]), .en_bias(en_bias[2]));

  pll_ctrl #(.BAND_RESET(5'd31), .NDIV_RESET(20)) d3 (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .reg_rdata(rdata[3]), .band(band[3]), .icp(icp[3]), .s(s[3]),
      .hold(hold[3]), .en_cp(en_cp[3]), .en_ring(en_ring[3]), .en_div(en_div[3]),
      .en_reg(en_reg[3]), .locked(locked[3]), .search_fail(search_fail[3]),
      .ref_ok(ref_ok[3]), .en_bias(en_bias[3]));

  logic [20:0] dout;
  pll_ctrl_cosim dc (.din({clk_ref, fb, ~rst_n}), .dout(dout));

  // ------------------------------------------------------------ bookkeeping
  int failures = 0;
  int unknown_outputs = 0;
  string phase = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL [%s] %s (at %0.3f ns)", phase, what, $realtime);
    end
  endtask

  // 13 ports an instance, then the wrapper's dout
  localparam int NP = 13;
  localparam int NPORTS = NP * NI + 1;
  bit [NPORTS-1:0] seen = '0;
  bit watching = 1'b0;
  bit watch_dout = 1'b0;
  string pname[NP] = '{"reg_rdata", "band", "icp", "s", "hold", "en_cp", "en_ring",
                       "en_div", "en_reg", "locked", "search_fail", "ref_ok", "en_bias"};

  task automatic flag(input int k, input bit u);
    if (u && !seen[k]) begin
      seen[k] = 1'b1;
      unknown_outputs++;
      failures++;
      if (k == NPORTS - 1)
        $display("FAIL [%s] output cosim.dout is unknown: x or z (at %0.3f ns)", phase, $realtime);
      else
        $display("FAIL [%s] output d%0d.%s is unknown: x or z (at %0.3f ns)", phase, k / NP,
                 pname[k%NP], $realtime);
    end
  endtask

  task automatic sample_unknown();
    bit [NPORTS-2:0] u;
    for (int i = 0; i < NI; i++)
      u[NP*i +: NP] = {$isunknown(en_bias[i]), $isunknown(ref_ok[i]), $isunknown(search_fail[i]),
                       $isunknown(locked[i]),
                       $isunknown(en_reg[i]),
                       $isunknown(en_div[i]), $isunknown(en_ring[i]), $isunknown(en_cp[i]),
                       $isunknown(hold[i]), $isunknown(s[i]), $isunknown(icp[i]),
                       $isunknown(band[i]), $isunknown(rdata[i])};
    if (|(u & ~seen[NPORTS-2:0]))
      for (int k = 0; k < NPORTS - 1; k++) flag(k, u[k]);
  endtask

  always #1 if (watching) sample_unknown();
  always #1 if (watch_dout) flag(NPORTS - 1, $isunknown(dout));
  always @(dout) if (watch_dout) #0 flag(NPORTS - 1, $isunknown(dout));
  always @(rdata[0], band[0], icp[0], s[0], hold[0], en_cp[0], en_ring[0], en_div[0],
           en_reg[0], locked[0], search_fail[0], rdata[1], band[1], icp[1], s[1], hold[1],
           en_cp[1], en_ring[1], en_div[1], en_reg[1], locked[1], search_fail[1], rdata[2],
           band[2], icp[2], s[2], hold[2], en_cp[2], en_ring[2], en_div[2], en_reg[2],
           locked[2], search_fail[2], rdata[3], band[3], icp[3], s[3], hold[3], en_cp[3],
           en_ring[3], en_div[3], en_reg[3], locked[3], search_fail[3], ref_ok[0], ref_ok[1],
           ref_ok[2], ref_ok[3], en_bias[0], en_bias[1], en_bias[2], en_bias[3])
    if (watching) #0 sample_unknown();

  initial #0.002 watch_dout = 1'b1;  // the wrapper drives dout from 1 ps

  // ---------------------------------------------------------------- clocks
  bit ref_on = 1'b0;
  always #(TREF / 2) clk_ref = ref_on ? ~clk_ref : 1'b0;
  always @(posedge clk_ref) begin
    #3 fb = 1'b1;
    #(TREF / 2) fb = 1'b0;
  end

  // ------------------------------------------------------------------- helpers
  task automatic read_all(input string when);
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #0.5;
      sample_unknown();
    end
    reg_addr = 4'd3;
    #0.5;
  endtask

  // {hold, en_cp, en_ring, en_div}
  function automatic logic [3:0] ctl(input int i);
    return {hold[i], en_cp[i], en_ring[i], en_div[i]};
  endfunction

  task automatic check_reset_values(input string when);
    check(band[0] === 5'd16 && icp[0] === 4'd12 && s[0] === 3'd4 && ctl(0) === 4'b1000,
          $sformatf("%s: d0 band %0d icp %0d s %0d ctl %b", when, band[0], icp[0], s[0], ctl(0)));
    // d1 runs the register block's default pump table: code 12 (1100) at every N
    check(band[1] === 5'd19 && icp[1] === 4'd12 && s[1] === 3'd3 && ctl(1) === 4'b0111,
          $sformatf("%s: d1 band %0d icp %0d s %0d ctl %b", when, band[1], icp[1], s[1], ctl(1)));
    check(band[2] === 5'd0 && icp[2] === 4'd1 && s[2] === 3'd0 && ctl(2) === 4'b1000,
          $sformatf("%s: d2 band %0d icp %0d s %0d ctl %b", when, band[2], icp[2], s[2], ctl(2)));
    check(band[3] === 5'd31 && icp[3] === 4'd12 && s[3] === 3'd4 && ctl(3) === 4'b1000,
          $sformatf("%s: d3 band %0d icp %0d s %0d ctl %b", when, band[3], icp[3], s[3], ctl(3)));
    // ref_ok: 0 out of reset (the fb side has not yet seen the reference's Gray pair move);
    // en_bias: 1 out of reset (the bias on; 0 only in the power-down)
    for (int i = 0; i < NI; i++)
      check(locked[i] === 1'b0 && search_fail[i] === 1'b0 && en_reg[i] === 1'b0 &&
            ref_ok[i] === 1'b0 && en_bias[i] === 1'b1,
            $sformatf("%s: d%0d locked %b search_fail %b en_reg %b ref_ok %b en_bias %b", when,
                      i, locked[i], search_fail[i], en_reg[i], ref_ok[i], en_bias[i]));
  endtask

  logic [7:0] d;

  initial begin
    phase = "before reset";
    #5 rst_n = 1'b0;
    phase = "reset, no clock edge yet";
    #0.001 watching = 1'b1;
    #1;
    sample_unknown();
    check_reset_values("in reset");
    reg_addr = 4'd0; #0.5;
    check(rdata[0] === 8'h08 && rdata[2] === 8'h10, $sformatf("control reads %h, %h", rdata[0], rdata[2]));
    reg_addr = 4'd3; #0.5;
    check(rdata[0] === 8'h04 && rdata[1] === 8'h80,
          $sformatf("status reads %h (busy), %h (code_valid)", rdata[0], rdata[1]));
    read_all("in reset");

    phase = "reset held, clocks running";
    ref_on = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1 check_reset_values("reset held");
    read_all("reset held");

    phase = "start-up after the release";
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 check_reset_values("after the release");
    repeat (2000) @(posedge clk_ref);
    read_all("start-up");
    // with fb at the reference's frequency every step counts 64: the search ends at
    // code 0 and VERIFY passes; d0, d2, d3 run the whole start-up; d1 tracks
    check(locked[0] === 1'b1 && band[0] === 5'd0 && ctl(0) === 4'b0111,
          $sformatf("d0 after 40 us: locked %b band %0d ctl %b", locked[0], band[0], ctl(0)));
    check(locked[1] === 1'b1 && band[1] === 5'd19 && ctl(1) === 4'b0111,
          $sformatf("d1 after 40 us: locked %b band %0d ctl %b", locked[1], band[1], ctl(1)));
    // en_reg: the regulated mode (d2's reset value) while the ring runs, low in d0
    check(en_reg[2] === 1'b1 && en_ring[2] === 1'b1 && en_reg[0] === 1'b0,
          $sformatf("after 40 us: d2 en_reg %b en_ring %b, d0 en_reg %b", en_reg[2], en_ring[2],
                    en_reg[0]));
    // ref_ok: the bench's fb runs at every instance (its own clock, not the ring's), so each
    // fb side has seen the reference's Gray pair move
    for (int i = 0; i < NI; i++)
      check(ref_ok[i] === 1'b1, $sformatf("d%0d after 40 us: ref_ok %b", i, ref_ok[i]));

    phase = "reset during a search";
    reg_we = 1'b0;
    @(negedge clk_ref);
    reg_addr = 4'd0;
    reg_wdata = 8'h09;  // start a new search, all instances
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_addr = 4'd3;
    repeat (300) @(posedge clk_ref);
    #3 rst_n = 1'b0;
    #1 check_reset_values("reset during a search");
    read_all("reset during a search");
    #5 rst_n = 1'b1;
    repeat (1000) @(posedge clk_ref);
    read_all("end");

    #10;
    sample_unknown();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

`default_nettype wire
