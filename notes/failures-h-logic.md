# Design failures met while building the control logic and its bench

Each: symptom, cause, fix, and the run that showed it. "Logic bench" is `python3
benches/logic.py` (signoff bench `logic`); the model is the loop model's first cut with its
provisional tt parameters (ss and ff parameter files were development copies scaled from
tt, not committed, while the model's own were not there yet).

## A comment that starts with the word Verilator is a Verilator directive
- Symptom: `verilator --lint-only -Wall rtl/pll_ctrl.sv` stopped with
  `%Error-BADVLTPRAGMA: Unknown verilator comment`.
- Cause: a header line `// Verilator, closed around ...`; Verilator 5.046 reads a comment
  whose first word is `verilator` as a directive.
- Fix: no comment line of rtl/ or benches/logic/ starts with that word.

## Icarus 13 refused the first register block
- Symptom: `iverilog -g2012` errors: the type of the variable `icp_tab_q` doesn't match the
  context type (an unpacked array loaded from an assignment pattern), and "This assignment
  requires an explicit cast" on `state_d = cond ? ST_A : ST_B`; many `sorry: constant
  selects in always_* processes` warnings.
- Cause: Icarus 13 does not take whole unpacked-array assignments or an enum from `?:`, and
  warns on constant part-selects read inside `always_comb`.
- Fix: the pump code table is a packed array; enum assignments use if/else; the fields of
  a written word, the window sum and the table's entries are continuous assignments outside
  `always_comb`. Lint (Verilator -Wall) and Yosys stay clean.

## `$test$plusargs` hung the co-simulation under Verilator
- Symptom: `tests/test_rtl.py::test_cosim_smoke_verilator` timed out (600 s): ngspice hung at
  the start of the transient with the vlnggen library of the new wrapper; the Icarus build
  of the same wrapper ran.
- Cause: found by removing parts of the wrapper: the `+print_preset` block
  (`$test$plusargs`) alone made the Verilator library hang under d_cosim (ngspice 45,
  Verilator 5.046). Why, not found.
- Fix: the block is left out of a Verilator build (`ifndef VERILATOR`); `+print_preset` is a
  vvp feature. The test passed again (tests/test_rtl.py, 18 passed).

## The reference watchdog was too slow when the reference stopped
- Symptom: logic bench, case "reference stopped" (ff): hold, en_cp and locked were not
  forced within 3 us of the reference stopping.
- Cause: the watchdog counted 32 fb edges without a change of a reference toggle. With the
  reference gone the PFD holds DN, the pump pulls vctrl down, and the model's ring slows
  towards its floor (a tenth of the band's lowest point), so 32 fb edges took longer than
  3 us. The development stub model had clamped vctrl and hidden it.
- Fix: 16 fb edges, and a registered 2-bit Gray count of the reference (a step every 2
  cycles) in place of the toggle, so that a slow fb aliases with it only under 6.25 MHz.
  The case then passed (safe outputs forced 0.58 us after the stop with the development
  ff copy, 0.725 us with the model's provisional ff file).

## Releasing the divider at a rising edge started the loop half a period off
- Symptom: on wake from standby the model's phase error started at +9 to +14 ns (N = 12..8)
  and relock to under 50 ps took 1.20 to 1.30 us (development run of the wake sequence,
  model at tt).
- Cause: the model's divider gives its first fb edge 5.6 ring cycles after en_div rises
  (provisional parameter div_first_cycles), 0.47 to 0.7 of a reference period at N = 12..8;
  the sequencer had assumed a full count (one reference period).
- Fix: en_div comes from a flop on clk_ref's falling edge, so the divider is released half a
  period before the rising edge at which the pump comes on: the first errors were -0.27 to
  +3.8 ns and the relock 0.24 to 1.14 us in the same development run; the logic bench
  prints 0.60 to 1.14 us after a 1 us standby at N = 12..8. To revisit when the divider's
  first-count latency is measured (it sets which edge is best).

## A failed check hid the bench's figures from signoff (`tool:` kind of find)
- Symptom: `signoff run signoff/urtide.toml --only faults`: "fail fault_logic: no item of
  spec:logic_bench went from pass to fail (error logic_bench: 1 of 1 runs gave no value:
  ... the command of bench logic exited with 1)". After the script exited 0, the same run
  gave "... the command of bench logic printed: FATAL: .../reset_tb.sv:223: reset_tb: 1
  failed checks".
- Cause: signoff takes no figure from a command bench that exits non-zero or prints a
  FATAL line (the $fatal that the SV benches called on a failed check); the planted bug's
  failed checks then counted as a run without a value, which is no catch.
- Fix: both SV benches end with $finish whatever their checks gave, and benches/logic.py
  exits 0 once it has printed its figures (a crash, a missing file or a missing figure is
  still exit 2 with no figures). The next `signoff run --only faults`: "PASS faults 1 of 1".
  This departs from a bench that exits non-zero on a failed check: with signoff, that would
  make the failures figure unreadable.

## Stated lock-detector timings were short by one or two cycles
- Symptom: logic bench: a cycle slip dropped locked at the third rising edge after the
  last normal reference edge (the header said the first or second); a 1 % error from a
  +200 ps start dropped it after 53 cycles (the header said 51).
- Cause: the header left out the falling-edge sample's half period and the state register.
- Fix: the header states 2.5 reference periods from the slipped edge, and 53 cycles for 1 %
  from zero phase error; the bench computes its bound from the start phase.

## The first logic bench could not see the first search step
- Symptom: every search case failed "trial 0 is code ..." once writes were taken.
- Cause: the recorder logged band changes, and the first trial code (16) is the reset code,
  so it made no change.
- Fix: the recorder logs the band at every falling edge while the filter is held; the
  trials are the entries from the first code 16 on.

## Bench writes right after reset were ignored
- Symptom: "ndiv reads 12 after writing 8" in every case of the first logic bench run.
- Cause: the bench wrote at the first rising edge after rst_n rose; pll_ctrl takes writes
  from the third (two-flop release synchroniser), as stated.
- Fix: the bench waits three edges after a reset.

## Bench CPU time
- The Verilator build of three harnesses (one per corner, different parameters) was 15 MB
  of C++: 87 s of CPU at the default optimisation (development stub), 72 s at -O1; with the
  model, -O0 build 69 s + run 43 to 69 s, -O1 build 165 s + run 11 s (machine shared, load
  7 to 10).
- Fix: one harness built once and run once a corner with the model's `+model_params`
  plusarg; C++ at -O0. Whole bench 98 s of CPU with the model's provisional tt, ss, ff
  files (build 50 s, three runs 38 s, reset test 10 s: `benches/logic.py`'s own report of
  its child processes inside `signoff sim signoff/urtide.toml logic`, machine load 11;
  `/usr/bin/time -v` of that signoff sim: 95 s user, 5 s system).
- The Icarus reset test first took 17 s (a `$sformatf` for every port every nanosecond); it
  now builds the unknown mask first and formats only a new unknown port: 6 to 9 s.
