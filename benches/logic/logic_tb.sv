// logic_tb: the logic bench's top. Three logic_corner harnesses (tt, ss, ff), each
// pll_ctrl closed around the loop model with that corner's committed parameter file,
// run side by side; this top adds up their counts and prints
//   vl_failures = N   failed checks (every harness, band tables included)
//   vl_cases = N      the cases of the row logic_cases (search and lock at every N
//                     and corner, the unreachable references, standby with wake)
//   vl_others = N     the other cases (bad inputs), whose failures count in vl_failures
// and ends with $fatal when a check failed or a harness did not finish within its
// simulated-time limit (a hang is a failure). benches/logic.py compiles and runs it
// in a Verilator binary and prints the bench's figures.

`timescale 1ps / 1fs
`default_nettype none

module logic_tb;

  localparam real LIMIT_PS = 2.0e9;  // 2 ms of simulated time, far over a whole run

  int  f_tt, f_ss, f_ff;
  int  c_tt, c_ss, c_ff;
  int  o_tt, o_ss, o_ff;
  bit  d_tt, d_ss, d_ff;

  logic_corner #(.CORNER("tt"), .PARAM_FILE("model/params/tt.txt"), .PART(0)) u_tt (
      .failures(f_tt), .cases(c_tt), .others(o_tt), .done(d_tt));
  logic_corner #(.CORNER("ss"), .PARAM_FILE("model/params/ss.txt"), .PART(1)) u_ss (
      .failures(f_ss), .cases(c_ss), .others(o_ss), .done(d_ss));
  logic_corner #(.CORNER("ff"), .PARAM_FILE("model/params/ff.txt"), .PART(2)) u_ff (
      .failures(f_ff), .cases(c_ff), .others(o_ff), .done(d_ff));

  int failures;
  bit timed_out;

  initial begin
    timed_out = 1'b0;
    fork
      wait (d_tt && d_ss && d_ff);
      begin
        #(LIMIT_PS);
        timed_out = 1'b1;
      end
    join_any
    failures = f_tt + f_ss + f_ff;
    if (timed_out) begin
      $display("FAIL [bench] not finished after %0.0f us of simulated time (tt %0d, ss %0d, ff %0d done)",
               LIMIT_PS * 1e-6, d_tt, d_ss, d_ff);
      failures++;
    end
    $display("info: simulated time %0.1f us", $realtime * 1e-6);
    $display("vl_failures = %0d", failures);
    $display("vl_cases = %0d", c_tt + c_ss + c_ff);
    $display("vl_others = %0d", o_tt + o_ss + o_ff);
    if (failures != 0) $fatal(1, "logic_tb: %0d failed checks", failures);
    $finish;
  end

endmodule

`default_nettype wire
