# Design failures: the loop model, its parameters and bench model

Each entry: what was seen, its cause, the fix, and the run that showed it.

## Real-number model (model/pll_model.sv) under Icarus 13 and Verilator 5.046

- **The model hung at its first internal event.** Seen in the first step run of
  model/pll_model_step_tb.sv (Icarus, stopped by hand after 10 minutes). Cause: the
  kernel treats an event as due when it is within a tolerance of now, and the tolerance was
  2e-18 s while the simulator's precision (timescale 1ps/1fs) rounds every wake-up to 1 fs:
  a wake-up 0.5 fs early found nothing due and re-armed a delay of 0, for ever. Fix: the
  tolerance is 2 fs. The same run then took 2.2 s for 80 reference cycles.
- **Verilator ran the same step run into "Inactive region did not converge".** Cause:
  Verilator 5.046 evaluates `$realtime * 1.0e-12` with `$realtime` truncated to whole
  time units (ps), so the kernel's "now" fell behind the wake-up time and it re-armed a
  zero delay. Seen in a five-line test: `$realtime * 1e-12` gave 1.234e-9 where
  `$realtime / 1e12` and a `realtime` variable gave 1.234568e-9. Fix: `$realtime` is taken
  into a `realtime` variable first. Icarus and Verilator then print the same phase errors
  to 15 digits (tests/test_model.py, test_sv_runs_under_verilator).
- **A timer that could be cancelled was not portable.** Icarus 13: two calls of an
  automatic task that forks a timer (`fork ... join_none`) both saw the second call's
  arguments; Verilator 5.046: `x <= #(d) v` blocked the process for d. Fix: the kernel
  waits with `fork #(d); @(inputs); join_any; disable fork;`, which both run the same.
- **Icarus reported an unknown input with every bit known.** `$isunknown({band, icp, s,
  hold, en_cp, en_ring, en_div, ref_clk})` gave 1 at 200 ns in a standby run with all bits
  0 or 1 (printed with %b). Fix: `(^{...}) === 1'bx`.
- **A garbled parameter file was read as good.** The test with `scalar r1_ohm 7.5k` passed
  in Icarus: `$sscanf(line, "%s %s %g")` read 7.5 and stopped at the k. Further: Verilator
  returns -1 from `$sscanf` when the input ends before the last conversion (Icarus the
  number converted), Icarus reads the escape `\r` in a string literal as the letter r, and
  Icarus compared strings wrongly (`"e" <= "9"` true). Fix: the file reader splits fields
  by hand (blanks made from their character codes) and checks each number against the
  grammar [sign] digits [. digits] [e [sign] digits] digit by digit; every garbled case of
  tests/test_model.py fails in both Python and the SystemVerilog model.

## Relock bench (model/pll_relock_tb.sv)

- **The logic's band went to x during the search (Icarus).** Cause: the bench declared
  `logic rst_n = 1'b0`; a declaration's initial value makes no event, so the fb-domain flops
  (reset asynchronously, clocked only by fb) never saw a falling rst_n and stayed x until
  the count reached the search. Fix: rst_n starts at 1 and falls at 1 ps. (A two-state
  simulator such as Verilator does not show this; an Icarus bench of the logic that starts
  its reset the same way would.)

## Block measurements (urtide/blocks.py) at tt

- **A ring started from en drifts for tens of ns.** In a chained run started by en, the
  period fell 0.3 % a period at 9 to 11 ns and 0.05 % a period at 20 ns (the V2I and the
  bias settling). Fix: the frequency chains start the ring with the deck's `.ic` kick, whose
  runs settle within two periods; ring_start_s comes from a separate short run from en.
- **Ring runs cost three to four times the known figure.** The ring deck (218 MOS with the
  nine phase buffers) took 12 to 19 ms a time point (about 4.5 iterations a point), against
  about 4.4 ms from 20 us a transistor a step, with the machine's load average near 10 (the
  CPU times below are under that load). The first version (separate runs of 6 periods,
  50 steps) needed about 7 s a point: 32 bands at vhold took 237 s. Fix, in steps measured
  at tt: points chained in one transient a group (the ring starts once), one period skipped
  after a step and one measured, `option chgtol=1e-13` (it removed about 60 % of the time
  points of a single run), 25 steps a period at the fastest point of a chain.
- **Cheap ring runs against a finer run (once, tt).** Against urtide.ring.ACCURATE (separate
  runs, 6 periods after 3, 50 steps, default tolerances), a chain of bands 8 to 15 at vhold
  read band 10 0.25 % low and band 15 0.12 % low at 30 steps a period, 0.27 % and 0.19 % low
  at 25; with chgtol 3e-14 at 30 steps, 0.08 % and 0.01 % low at 1.6 times the CPU time.
  The default-tolerance single runs at 30 steps read within 0.02 %. So the cheap runs are
  within 0.3 %, not the 0.2 % hoped for; the bias is nearly the same at the points of one
  band, so the oscillator gain (a difference) moves less.
- **The first period after a band step is long.** Up to 1.6 % at vhold and 5.2 % at 0.35 V
  (bands 15 to 17, four band bits switching); the next periods agree within 0.05 %. Fix:
  one period is skipped after a step; it must agree with the measured one within 15 % (a
  gross check: a ring that stopped or changed mode).
- **The pump's net charge depends on the time step.** PFD driving the pump at aligned
  edges, code 12, tt: 1.127 fC with a 5 ps largest step, 1.149 fC with 20 ps, 0.485 fC with
  50 ps and 3.78 fC with 200 ps; the reset overlap 408.6, 411.6, 429.2 and 490.9 ps. Over
  four cycles (20 ps) the last cycle's charge was 1.103 fC against 1.149 in the second (the
  pump's amplifiers recover over several cycles). Kept: 20 ps, the second cycle (11 to
  14 CPU-s a code), measured at one code and scaled with the code for the others.
- **`echo $&x` in ngspice prints six significant digits.** Figures are printed with
  `print` (numdgt digits) and read by urtide.spice.meas_values. In a control block, `>` in
  a `let` is an output redirect: comparisons use `gt`.

## Relock with the logic (bench model, relock_us)

- **At ss the model never relocks to under 50 ps.** `signoff sim signoff/urtide.toml model
  --corner ss` (logic before its merge at c944d57): after the wake the error settled at
  -68.7 ps and stayed there; the net charge per cycle of the PFD and pump at ss (1.98 fC at
  code 12, 28.9 uA) gives a static offset of -q/I_cp = -68.4 ps, over the 50 ps of the
  row. Cause: the pump's net charge (the same cause as the transistor loop's static phase
  error at ss, which the PFD and pump redesign addresses). Not fixed here: bench model then
  prints no relock_us (its row fails) and says why on stderr; the other rows are judged.
- **After the wake a cycle slips (tt, logic of 3478883).** In standby the reference keeps
  clocking the PFD, so UP is set and stays set (fb has stopped); when the logic turns the
  pump on, UP pumps until fb's first edge, about 17 ns of full current (0.5 pC into C2),
  the ring runs near 690 MHz for some cycles and fb slips a cycle before the loop settles.
  The relock figure took this as a crash at first (urtide.measure.phase_errors refuses a
  slip). Fix in the figure: relock_figures pairs each reference edge with its nearest fb
  edge (urtide.model.nearest_errors), so a slip while settling is taken; relock at tt
  1.48 us with this logic (1.32 us with the logic before it). The kick itself is the PFD's
  behaviour and the logic's wake order: a change for their owners (reset the PFD in
  standby, or enable the pump at fb's first edge).

## Bench model's cost and figures (runs of this branch)

- CPU time a corner, the bench's own count (cpu_s: the script and its children, all in):
  `make model CORNER=tt|ss|ff` after the parameters were regenerated (commit f7e4673):
  115.8 s tt, 100.3 s ss, 119.7 s ff, with the machine's load average near 4; earlier
  runs under a load average near 10 took 127 to 205 s (the first, 205 s, before the window
  points were cut from four to three a band). The ring runs are about two thirds of it.

## The planted circuit fault (not committed: the pump's redesign is not merged here)

- A patched copy (build/faultcopy, `patch -p1`) with the DN source of pump leg 3 drawn with
  7 units in place of 8 (cells/cp.sch, MND3 m=8 to m=7): `signoff sim signoff/urtide.toml
  model --corner tt` gave parameter_drift_pct 12.3 % (worst: the net charge of code 8),
  row model_parameters missed; bw_max 2.70 MHz (2.81 without it), and no relock (the
  error settled at -77.5 ps). With leg 2 drawn with 3 units in place of 4 the drift was
  20.7 %. The same patch applies to the redesigned pump's schematic (offset 13 lines,
  `patch --dry-run`).
