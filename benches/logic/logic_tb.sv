// logic_tb: the logic bench's top. One logic_corner harness: pll_ctrl closed around the
// loop model with one corner's committed parameter file, the corner given at run time
// (+corner=NAME +model_params=model/params/NAME.txt; benches/logic.py runs the binary
// once for each corner of urtide.spec.CORNERS). Prints
//   vl_failures = N   failed checks (band table included)
//   vl_cases = N      the cases of the row logic_cases (search and lock at every N,
//                     the unreachable references, the end-band trials that lock,
//                     standby with wake, the latched ring's restarts, the reference
//                     lost while the loop tracks)
//   vl_others = N     the other cases (bad inputs), whose failures count in vl_failures
// and ends with $finish (exit 0) either way: benches/logic.py reads the figures. A
// harness that does not finish within its simulated-time limit counts as a failed
// check (a hang is a failure); a $fatal (e.g. the model's, on a bad parameter file)
// exits non-zero with no figures, which the script reports as a crash.

`timescale 1ps / 1fs
`default_nettype none

module logic_tb;

  localparam real LIMIT_PS = 2.0e9;  // 2 ms of simulated time, far over a whole run

  int f, c, o;
  bit d;

  logic_corner u_corner (.failures(f), .cases(c), .others(o), .done(d));

  int failures;
  bit timed_out;

  initial begin
    timed_out = 1'b0;
    fork
      wait (d);
      begin
        #(LIMIT_PS);
        timed_out = 1'b1;
      end
    join_any
    failures = f;
    if (timed_out) begin
      $display("FAIL [bench] not finished after %0.0f us of simulated time", LIMIT_PS * 1e-6);
      failures++;
    end
    $display("info: simulated time %0.1f us", $realtime * 1e-6);
    $display("vl_failures = %0d", failures);
    $display("vl_cases = %0d", c);
    $display("vl_others = %0d", o);
    $finish;
  end

endmodule

`default_nettype wire
