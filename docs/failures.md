# Design failures

Each failure met while designing Urtide: what was seen (in bold), its cause, the fix, and the
run that showed it, named by bench, corner and command (`signoff sim signoff/urtide.toml BENCH
--corner C` after `make netlist`; C is tt, ss or ff). A "scratch run" is a deck run outside
signoff under build/ (a copy of a bench's deck with more nodes saved or a part changed, or a
smaller deck named by what it held); it is not committed, and its figures are not those of a
committed bench. "Not fixed" marks what is still open. Simulator, kit and sign-off quirks met
on the way are in the last section, *Tool facts met*.

## Behavioural loop (benches/loop_behavioural.sp, plain ngspice)

- **PFD reset wired to the flip-flops' set input.** Seen on reading the deck after its
  first run, before its waveforms were analysed. Cause: the XSPICE d_dff takes its ports as
  data, clk, set, reset, and the reset net had been given third. Fix: reset on the fourth
  port; the next run (ref 400 ps late) settled from -408 ps to within 25 ps in about 0.7 us.

## PFD-to-pump interface (cells/pfd.sch, cells/cp.sch, the fb driver in spice/pll.spice; bench pfd_cp_offset)

Bench pfd_cp_offset (`signoff sim signoff/urtide.toml pfd_cp_offset --corner C`) gives the
zero of the net charge per reference cycle against the input offset, the static phase error
that the loop settles to.

- **The zero of the net charge sat at -64 ps at ss.** Cause: in the kit flip-flop Q comes one
  inverter after Q_N; the PFD took up and dn from Q_N and upb and dnb from Q, so each pair was
  skewed by 52 to 65 ps at ss (scratch skew run, 50 % crossings), and the pump, whose UP output
  switch sat on the late line (upb) and DN's on the early line (dn), lengthened UP and
  shortened DN. Run: the first run of pfd_cp_offset on the old PFD and pump, reference through
  50 ohm, fb through a drive-4 buffer (the divider's slow edge taken out). Fix: the pump's
  window is made of the edges that turn each pair's conducting switch off (up and upb rising
  for UP, dnb and dn falling for DN); the PFD makes them through like gates in both flops
  (up = inv(Q_N), upb = inv(Q); dn = inv(inv(Q)), dnb = inv(inv(Q_N))) and slows each Q_N by
  two dummy inverter loads, so each pair's edges cross within 11 ps at tt, ss and ff (scratch
  skew run). Zero after the fix (pump code 1100, the drive-2 fb driver, pfd_cp_offset): -9.1 ps
  ss, +2.2 ps tt, +10.8 ps ff.
- **Cross-coupled inverters on the PFD's pairs moved the zero from -64 to -72 ps at ss.** With
  a pair of kit inverters cross-coupled on each output pair (old line assignment) the set
  edges lined up within 3 ps, but the reset edges stayed 13 to 26 ps apart (scratch runs of
  pfd_cp_offset). Cause: the net charge follows like edges (both rising for UP, both falling
  for DN), not the pair's crossing, and the fight between the latch and the drivers changes
  those edges unequally. Not used.
- **Both output switches on the late line of their pairs: 0.22 fC at ss but 0.75 fC at ff.**
  Equal pair skews on UP and DN (40 ps, ideal-source scratch deck); with skewed but
  structurally different UP and DN drivers the zero moved between -14 and +24 ps at ss
  (scratch variants). Cause: UP (PMOS pair) and DN (NMOS pair) answer a given skew
  differently, and differently at each corner. Fix: pairs that cross together (above), with
  the structural symmetry kept for what is left.
- **Minimum steering switches had 0.16 V (PMOS) and 0.14 V (NMOS) of overdrive at ss.** PMOS
  0.3/0.13 um at out = 0.35 V, NMOS 0.2/0.13 um at out = 0.80 V (operating point with the kit
  model's threshold, scratch run), so each pair steered as soon as either gate moved. Fix:
  PMOS 0.15/0.26 um and NMOS 0.15/0.3 um per unit (the longer devices have a lower threshold
  in this kit): at least 0.31 V and 0.24 V at ss, the PMOS's source node at 0.92 V at
  out = 0.80 V, under the 0.94 V compliance. The zero with equal input edges then stays within
  -5.5 .. +4.9 ps over out = 0.35 .. 0.80 V at tt, ss and ff, against -11.8 .. +5.8 ps with
  minimum switches (scratch runs, code 1100).
- **The fb driver's strength moved the zero: +13.6 ps at ff with sg13g2_buf_4, -28.7 ps at ss
  with sg13g2_buf_1.** The buf_4's fb edge (35 ps 10-90 % at ff, 64 ps at ss) ran ahead of the
  reference's 80 ps; the buf_1's was 143 ps at ss (code 1100). Cause: a slower clock edge
  delays a kit flop's clock-to-Q, about 0.4 ps per ps of 10-90 % time at ss and ff. Fix: a
  drive-2 driver (40 to 83 ps over the corners), made of two sg13g2_buf_1 in parallel (next
  note). Not fixed: the reference's edge in the bench is the same at every corner and the fb
  edge is not, so this residual (most of the +13 ps at ff) stays; a PFD input stage with a
  smaller slew sensitivity was not found (kit buffers on both PFD inputs left it unchanged:
  +8.7 against +8.1 ps at ff, scratch runs).
- **The loop bench could not find the fb driver's kit cell: `unknown subckt: xpll.xfbdrv
  xpll.fb_div fb vdd 0 sg13g2_buf_2`.** Run: `signoff sim signoff/urtide.toml loop --corner ss
  --at ndiv=12`, in its first-edge run. Cause: a command bench gets only the kit standard
  cells that its listed leaf cells use (*Tool facts met*), and no leaf cell uses
  sg13g2_buf_2. Fix: the driver is two sg13g2_buf_1 in parallel (pfd_cp_offset at code 1000:
  -8.0 / +4.6 / +13.3 ps at ss / tt / ff, against -7.4 / +4.9 / +13.3 ps with sg13g2_buf_2).
  A single drive-2 cell needs a leaf cell that carries it.
- **The loop's first-edge run found no operating point at ss and tt** (dynamic gmin, true gmin
  and source stepping all failed, "Transient op failed, timestep too small"; with
  `.options rshunt=1e10`, a scratch configuration, it converged but fb sat at 0.055 V and never
  rose). Run: `signoff sim signoff/urtide.toml loop --corner ss --at ndiv=12` (and tt). Cause:
  kit cells take their output first (`sg13g2_buf_1 X A VDD VSS`); the fb driver lines had the
  divider's output as X, so the two buffers drove fb_div against the divider's flop and left fb
  undriven. The line before them, `xholdb hold holdb vdd vss sg13g2_inv_1`, had the same slip:
  the inverter drove the logic's hold line against its bridge and left holdb, the gate of the
  hold switch's PMOS, floating (0.59 V in an operating point of the former loop deck at tt,
  scratch run). Fix: output first in both lines (`xholdb holdb hold ...`, `xfbdrv0 fb fb_div
  ...`). The scratch trials made before the cause was found (PFD, filter and driver swapped one
  at a time) are void: all had the reversed lines.
- **At ff the zero moved from +7.9 ps with a 20 ps time step to +12.4 ps with 10 ps** (the fb
  edge read 40.5 against 34.6 ps; pfd_cp_offset at ff). Cause: the fb edge (35 ps) is under two
  steps long. Fix: a 10 ps step; fewer swept cycles (one warm-up cycle and seven offsets, 30 ps
  apart) keep the bench near two CPU-minutes.
- **A dc sweep of a second filter in pfd_cp_offset started with "Dynamic gmin stepping
  failed"** and model range warnings. Cause: the whole deck's operating point without the
  transient's initial conditions (flip-flops, pump amplifiers). Fix: the filter's leakage is
  measured in cp_match, whose dc operating point converges directly (lpf_leak_pa).

## Loop filter (cells/lpf.sch; the loop equations of Fahim, Clock Generators for SOC Processors, section 2.3; bench loop)

- **The first filter's peaking was over the specification's limit at tt: 1.54 dB at N = 12,
  about 2.1 dB at N = 8.** R1 7.5 kOhm, C1 40 pF, C2 2 pF with Icp = 2.5 uA x N (690 MHz/V at
  N = 12; scratch run of the loop equations). Cause: the ring's gain grows with frequency, so
  Icp proportional to N made the loop gain at N = 8 about 0.66 of N = 12's. Fix: one pump code
  at every N, since Kvco/N is 54 MHz/V within 1 % over N at tt (ring_bands), and a filter with
  more damping (next note).
- **Too much damping left the transistor loop at ss unsettled: locked = 0,
  static_phase_error_ps = 73.4.** The first redesign (code 1000, R1 11.0 kOhm, C1 69.9 pF,
  C2 1.75 pF: at most 0.90 dB in the equations), run at code 1100 (the logic's table then),
  went from +250 ps through -176 ps, was still -88 ps off 60 reference cycles after the start
  and -63 ps at the end; a fit of the tail gave -5 to -15 ps as its end, with a time constant
  of 1.0 to 1.1 us. At tt the same filter locked (24.8 ps, still settling). Run: `signoff sim
  signoff/urtide.toml loop --corner ss --at ndiv=12`. Cause: the loop bench's preset vctrl was
  about 4 mV off the locked value at ss, and C1 must be moved by that much through R1: the
  tail's phase error is about T_ref * dV / (Icp * R1) and decays with R1*C1 (0.95 us at ss);
  with the peaking held, that time constant only shrinks with a higher bandwidth. Fix: code
  1100, R1 8.75 kOhm, C1 59.9 pF, C2 1.50 pF: at most 1.06 dB, 2.6 to 3.5 MHz, R1*C1 0.53 us tt,
  0.64 us ss. In the transistor loop (`signoff sim signoff/urtide.toml loop --corner C --at
  ndiv=12`, code 1100): ss locked = 1, static_phase_error_ps = 56.6 over the last 20 cycles,
  still settling (-45 ps at the end; a fit of the tail ends at -16 to -23 ps with a time
  constant of 0.55 to 0.63 us); tt locked = 1, 17.7 ps, still settling (-10 ps at the end; fit
  -1 to -4 ps). Not fixed: at ss the 80-cycle run ends before the tail has settled; the
  preset's vctrl error (about 4 mV at ss) sets the tail.

## Divider (cells/swallow.sch, cells/dffs.sch, cells/dff.sch; bench divider_range)

Runs of the pulse-swallow counters' redesign; the scratch runs are copies of the
divider_range stimulus with internal nodes saved.

- **The count failed at 3.4 GHz at ss (N = 9: an fb period of 10 input periods).** First cut:
  three flops of the set type, mc taken from the decision flop's slave NAND; mc fell 226 ps
  after the count edge (rose at 152 ps). Cause: the slave's s node rises only once clkb has
  fallen (its PMOS pass device waits for the clock inverter, 63 to 68 ps at ss in that cut),
  and the NAND then drives the whole mc load (about 2.8 um of prescaler gate and 2 fF of route)
  from a slow input. Fix: the decision flop without set (cells/dff.sch), slave gate
  0.8 / 1.2 um, an output inverter 2 / 1 um that drives mc, and the decision's inverter moved in
  front of the flop: mc rose 129 ps and fell 176 ps after the count edge (ss, 3.0 GHz, N = 10).
  The flop's q through one more inverter to mc made mc rise later (248 ps) and helped nothing.
  Runs: scratch, ss, 3.0 to 3.6 GHz.
- **With that fix the count failed at 3.5 GHz at ss (N = 9 to 11; N = 8 and 12 pass; 3.45 GHz
  holds).** A decision flop whose slave is a clocked inverter driving mc made mc fall 47 to
  70 ps after the count edge, and the count still failed at 3.5 GHz: the ceiling is the
  prescaler, not mc. Cause: in a divide-by-2 cycle after a divide-by-3 one, tspc_presc's a1
  starts at 0.4 V instead of 0 and is 0.53 V at the edge that reads it; alone, with mc held
  high and 20 fF on out, the prescaler divides by 3 up to 3.5 GHz and by 4 at 3.6 GHz. Not
  fixed (the prescaler's sizes are as they were): the margin over the 3 GHz top of the range is
  15 % at ss. Runs: scratch, ss; and the widened scratch sweep of divider_range (tt, ss, ff).
- **With the clocked-inverter slave the decision path came close: the master settled 614 ps
  after the count edge at 3.5 GHz, ss (next count edge at 571 ps).** Cause: the complex gate,
  its inverter and the master take 110 to 190 ps each at ss (a fan-out-of-4 inverter takes
  110 ps there, scratch run). Kept the static-output flop: the master settles 449 to 515 ps
  after the count edge at 3.0 GHz, before the next count edge at 667 ps. Run: scratch, ss.
- **Checking one fb period missed miscounts near the limit.** The first version of the
  counters (six kit flops) counted right at 3.3 GHz at N = 9 and 10 at ss when only the first
  period after en was checked, and wrong when the second was checked too. Cause: the cycles
  before the first fb edge (reset, then the release) are not the steady state, and the
  marginal timing depends on the cycles before. Fix: the margin point (3.3 GHz) and the
  figures' run check two periods; the 0.3 GHz and 50 N points, far from any timing limit,
  check the first. Runs: scratch decks dr_old_ss (one period, then two), ss.
- **divider_range took 1003 CPU-s at tt** (`signoff sim signoff/urtide.toml divider_range
  --corner tt` on the first version, six frequencies and four periods each, load average near
  10). Cause: a run costs about its number of simulated input periods (the edges set the time
  steps, 125 to 180 Newton iterations an input period), and the first version's counters cost
  about twice as much CPU an iteration (4.0 against 1.8 ms, divider-alone deck, tt). Newton
  iterations a simulated ns follow the circuit's events, not its size (the loop deck ran 196
  with the first counters and 194 with the new ones); the MOS count sets the cost of each. Fix:
  the new counters, three frequencies (0.3 GHz, 50 N, 3.3 GHz; reasons and a one-off widened
  sweep in the bench's header), two periods only where they matter, en released after 1.3
  input periods: 80, 77 and 79 CPU-s at tt, ss and ff (load average 3 to 6).
- **With a tran step of 1/10 of the input period, N = 11 passed 3.5 GHz at ss**, which fails at
  1/20. Kept 1/20. Run: scratch scan, ss.

## Control logic (rtl/pll_ctrl.sv; bench logic)

Bench logic: `python3 benches/logic.py`, run as `make netlist rtl && signoff sim
signoff/urtide.toml logic` (no corners: it runs tt, ss and ff on the committed model
parameters model/params/{tt,ss,ff}.txt; logs in build/signoff/urtide.sim.logic/spec/logic/).
The notes up to the bench's CPU time were run on the loop model's first cut with provisional tt
parameters (ss and ff from development copies scaled from tt, not committed); the notes from the
wake kick on, on the generated parameters.

- **The reference watchdog did not force hold, en_cp and locked within 3 us of the reference
  stopping** (logic bench, case "reference stopped", ff). Cause: the watchdog counted 32 fb
  edges without a change of a reference toggle; with the reference gone the PFD holds DN, the
  pump pulls vctrl down, and the model's ring slows towards its floor (a tenth of the band's
  lowest point), so 32 fb edges took longer than 3 us. The development stub model had clamped
  vctrl and hidden it. Fix: 16 fb edges, and a registered 2-bit Gray count of the reference (a
  step every 2 cycles) in place of the toggle, so that a slow fb aliases with it only under
  6.25 MHz. The safe outputs were then forced 0.58 us after the stop with the development ff
  copy, 0.725 us with the model's provisional ff file.
- **On wake the model's phase error started at +9 to +14 ns (N = 12..8) and relock to under
  50 ps took 1.20 to 1.30 us** (development run of the wake sequence, model at tt). Cause: the
  model's divider gives its first fb edge 5.6 ring cycles after en_div rises (provisional
  parameter div_first_cycles), 0.47 to 0.7 of a reference period at N = 12..8; the sequencer
  had assumed a full count. Fix then: en_div from a flop on clk_ref's falling edge, releasing
  the divider half a period before the pump comes on (first errors -0.27 to +3.8 ns, relock
  0.24 to 1.14 us; logic bench 0.60 to 1.14 us after a 1 us standby at N = 12..8). Superseded
  by the wake kick (below), on the measured latency.
- **A cycle slip dropped locked at the third rising edge after the last normal reference edge,
  and a 1 % error from a +200 ps start after 53 cycles** (logic bench), where the header said
  the first or second edge and 51 cycles. Cause: the header left out the falling-edge sample's
  half period and the state register. Fix: the header states 2.5 reference periods from the
  slipped edge, and 53 cycles for 1 % from zero phase error; the bench computes its bound from
  the start phase.
- **Every search case of the first logic bench failed "trial 0 is code ..."** once writes were
  taken. Cause: the recorder logged band changes, and the first trial code (16) is the reset
  code, so it made no change. Fix: the recorder logs the band at every falling edge while the
  filter is held; the trials are the entries from the first code 16 on.
- **"ndiv reads 12 after writing 8" in every case of the first logic bench run.** Cause: the
  bench wrote at the first rising edge after rst_n rose; pll_ctrl takes writes from the third
  (two-flop release synchroniser), as stated. Fix: the bench waits three edges after a reset.
- **The logic bench's Verilator build of three harnesses (one per corner) was 15 MB of C++ and
  87 s of CPU** (at the default optimisation with the development stub; 72 s at -O1; with the
  model, -O0 build 69 s + run 43 to 69 s, -O1 build 165 s + run 11 s; machine load 7 to 10).
  Fix: one harness built once and run once a corner with the model's `+model_params` plusarg;
  C++ at -O0. The whole bench: 98 s of CPU with the model's provisional tt, ss, ff files (build
  50 s, three runs 38 s, reset test 10 s: benches/logic.py's own report of its child processes
  inside `signoff sim signoff/urtide.toml logic`, machine load 11; `/usr/bin/time -v` of that
  signoff sim: 95 s user, 5 s system). The Icarus reset test first took 17 s (a `$sformatf` for
  every port every nanosecond); it builds the unknown mask first and formats only a new unknown
  port: 6 to 9 s.
- **The wake kick: fb's first edge came about 3 ns before the reference edge at N = 12 (tt),
  the pump ran 17 ns at full current, and fb slipped a cycle.** Seen with the generated
  parameters and the falling-edge release: the PFD paired that reference edge with fb's
  second edge about 17 ns later. Relock by urtide.model.run_relock on model/params (logic of
  that time): tt 0.88 / 1.28 / 1.48 us at N = 8 / 10 / 12, ff 0.96 / 1.02 us at N = 10 / 12
  (ff N = 8: no lock, the search failed). Cause: in standby (and while the divider is stopped)
  the reference keeps setting the PFD's UP; the divider's first-edge latency (3.98 ring cycles
  plus 0.33 to 0.62 ns) is under half a period at N = 9..12, so a release half a period before
  the edge put fb's first edge before it. Fix: the divider is released at the rising edge where
  the pump turns on (TRACK's first edge; en_div is a plain rising-edge output, the
  falling-edge flop is gone; the old DIV_ON state is RELEASE: hold off, pump and divider off).
  fb's first edge comes the latency after that edge and pairs with it: logic bench 6.61 to
  9.79 ns at ff, 6.79 to 10.00 ns at tt, 7.01 to 10.22 ns at ss (N = 12..8), 0.33 to 0.51 of a
  period. At N = 8 it is 0.490 (ff), 0.500 (tt), 0.511 (ss) of a period: not under half a
  period at ss; the PFD still pairs it with the edge where the pump turns on (within one
  period, as the rule states). Relock after the fix: bench model relock_us (N = 12) 1.28 us tt,
  0.94 us ff, none at ss; logic bench (1 us standby, N = 8..12) 1.18 to 1.34 us tt, 0.96 to
  1.40 us ff; run_relock on model/params tt 1.16 / 1.32 us, ff 1.38 / 0.94 us at N = 8 / 12. At
  N = 8 it is slower than before (start error +10 ns in place of about +0.4 ns), but the old
  rule's 0.3 to 0.6 ns margin at N = 8 was closed by a ring 3 to 6 % fast.
- **search_fail with a reachable reference at ff, N = 8 (end code 31).** Logic bench, case
  "search and lock, N=8" at ff; also "unreachable reference, slower than band 31" at ff: no
  release after the start write with a 50 MHz reference (the recovery at N = 8 failed the same
  way); 2 of the 12 failed checks of that run. Cause: the search raised search_fail whenever it
  ended at code 31 (band 31 still too fast at vhold) or at code 0 with VERIFY too slow; at ff
  band 31 runs 408 MHz at vhold, so 400 MHz was flagged, although it lies inside bands 30 and
  31 over the control window (the loop locks there with vctrl under vhold). Fix: the end-band
  trial (rtl/pll_ctrl.sv, header "band search"): an end code releases the loop in that band
  (code not valid, busy 1, band writes refused); the trial passes when `locked` rises, which in
  the trial needs 128 passing windows (so a frequency error over 0.4 % cannot pass); it fails
  when `locked` has not risen 512 reference cycles after the edge that enters TRACK (the lock
  time-out), and only then is search_fail raised and FAIL taken. After the fix: ff N = 8 ends
  at code 31, the trial locks 129 cycles after TRACK's first edge, relock after a 1 us standby
  1.40 us.
- **The bench's unreachable references were reachable in the end band** (e.g. ff, N = 8,
  48.479 MHz, a 387.8 MHz target, inside band 31's 296 to 489 MHz over the control window at
  ff), so the end-band trial would lock and the case could not test search_fail. Cause: the
  references lay 5 % beyond the end band's frequency at vhold, not beyond what the band reaches
  with vctrl free. Fix: 10 % beyond the end band's frequency at the end of vctrl's whole range
  in the model (band 0 at the last point of the pump's table, the supply, where the model's UP
  current is 0; band 31 at 0 V), from model.f_ring: 35 to 59 % beyond the band's reach over the
  control window (printed by the bench: tt 45.0 and 57.9 %, ss 35.2 and 51.9 %, ff 50.0 and
  59.0 %). New cases, the end-band trial that locks at both ends at every corner (target: the
  end band halfway from vhold to the window's end): all 6 passed, locked 129 to 146 cycles
  after TRACK's first edge.
- **The lock detector case saw locked at edge 27 in place of 26 (tt).** Cause: the synthetic
  fb had been made to skip its edge at the release's own reference edge. Fix: the synthetic fb
  gives its first edge syn_offset after the release's edge.
- **`search_fail rose at edge 513 of TRACK, expected 512` (tt and ff).** Cause: the bench
  expected the trial's time-out one edge early; it fires 512 cycles after TRACK's first edge.
  Fix: the checks count from that edge.
- **Not fixed (not the logic's): 15 failed checks of the logic bench, all at ss.** (Fixed
  later by the PFD-to-pump redesign, *PFD-to-pump interface* above: the logic bench has
  had no failure at ss since; 0 at the five corners in the clean-clone CI of 5245e97.) The model's
  static phase error at ss (about -63 to -69 ps, from the pump's net charge) keeps every ss case
  that waits for a phase error under 50 ps from passing: search and lock N = 8..12 (phase error
  not under 50 ps within 3 us of lock; relock after a 1 us standby), standby with wake N = 10 (3
  checks) and fb stopped (2 checks: the lock before fb stops). While they stand, row logic_bench
  fails without the planted fault too; the fault itself was checked on a patched copy
  (build/faultcopy, `patch -p1 < tests/faults/search_lsb_inverted.patch`, `signoff sim
  signoff/urtide.toml logic`): 132 failed checks against 15 without it. The net charge is the
  cause of the transistor loop's ss error too (*Closed loop on transistors*); the committed
  model parameters (model/params, generated at commit 97c671e) were measured before the
  PFD-to-pump redesign. Since fixed: with the parameters regenerated after the ring's drift fix
  (`make model-params`, commit 5077be8) the ss cases pass, and the bench runs with 0 failures.
- **The reset test failed 4 checks after the pump table became code 1100 at every N:** `in reset:
  d1 band 19 icp 12 s 3 ctl 0111` (`signoff sim signoff/urtide.toml logic`, commit fb73a90's
  tree). Cause: benches/logic/reset_tb.sv still expected the old table's code for N = 11 (icp
  = 11) from its instance on the default table. Fix: it expects the register block's code 12.

- **The logic bench failed 10 checks at ff on the extracted ring's parameters**: its case
  "standby during the end-band trial" took 400 MHz at N = 8 as a target that band 31
  overshoots at ff at vhold, which held for the schematic ring; the extracted ring's band 31
  reaches 400 MHz, so the search ended at band 5 and no trial ran. Fix: the case takes band
  31's end-band target as the end-band trial case does (0 failures, 30 cases).

## Loop model and its parameters (model/pll_model.sv, urtide/blocks.py, model/gen_params.py; bench model)

Bench model: `signoff sim signoff/urtide.toml model --corner C` (`make model CORNER=C`).

- **The model hung at its first internal event** (first step run of
  model/pll_model_step_tb.sv, Icarus, stopped after 10 minutes). Cause: the kernel treats an
  event as due when it is within a tolerance of now, and the tolerance was 2e-18 s while the
  simulator's precision (timescale 1ps/1fs) rounds every wake-up to 1 fs: a wake-up 0.5 fs
  early found nothing due and re-armed a delay of 0, for ever. Fix: a 2 fs tolerance; the same
  run then took 2.2 s for 80 reference cycles. The simulator quirks met in the model (Icarus 13,
  Verilator 5.046) are in *Tool facts met*.
- **A ring started from en drifts for tens of ns** (urtide/blocks.py, tt): in a chained run
  started by en, the period fell 0.3 % a period at 9 to 11 ns and 0.05 % a period at 20 ns (the
  V2I and the bias settling). Fix: the frequency chains start the ring with the deck's `.ic`
  kick, whose runs settle within two periods; ring_start_s comes from a separate short run from
  en.
- **Ring runs cost three to four times the known figure**: the ring deck (218 MOS with the nine
  phase buffers) took 12 to 19 ms a time point (about 4.5 iterations a point), against about
  4.4 ms from 20 us a transistor a step, at a machine load average near 10. The first version
  (separate runs of 6 periods, 50 steps) needed about 7 s a point: 32 bands at vhold took
  237 s. Fix, in steps measured at tt: points chained in one transient a group (the ring starts
  once), one period skipped after a step and one measured, `option chgtol=1e-13` (it removed
  about 60 % of the time points of a single run), 25 steps a period at the fastest point of a
  chain.
- **The cheap ring runs are within 0.3 %, not the 0.2 % hoped for** (once, tt). Against
  urtide.ring.ACCURATE (separate runs, 6 periods after 3, 50 steps, default tolerances), a chain
  of bands 8 to 15 at vhold read band 10 0.25 % low and band 15 0.12 % low at 30 steps a period,
  0.27 % and 0.19 % low at 25; with chgtol 3e-14 at 30 steps, 0.08 % and 0.01 % low at 1.6 times
  the CPU time. The default-tolerance single runs at 30 steps read within 0.02 %. The bias is
  nearly the same at the points of one band, so the oscillator gain (a difference) moves less.
- **The first period after a band step is long**: up to 1.6 % at vhold and 5.2 % at 0.35 V
  (bands 15 to 17, four band bits switching); the next periods agree within 0.05 %. Fix: one
  period is skipped after a step; it must agree with the measured one within 15 % (a gross
  check: a ring that stopped or changed mode).
- **The pump's net charge depends on the time step.** PFD driving the pump at aligned edges,
  code 12, tt: 1.127 fC with a 5 ps largest step, 1.149 fC with 20 ps, 0.485 fC with 50 ps and
  3.78 fC with 200 ps; the reset overlap 408.6, 411.6, 429.2 and 490.9 ps. Over four cycles
  (20 ps) the last cycle's charge was 1.103 fC against 1.149 in the second (the pump's
  amplifiers recover over several cycles). Kept: 20 ps, the second cycle (11 to 14 CPU-s a
  code), measured at one code and scaled with the code for the others. (The parameters now
  measure the net charge at codes 8 and 12 and put the others on the line through them:
  model/params header.)
- **Not fixed in the committed parameters: at ss the model never relocks to under 50 ps.**
  (Fixed later by the same redesign: bench model's relock_us at ss is 0.42 us in the
  clean-clone CI of 5245e97.)
  `signoff sim signoff/urtide.toml model --corner ss` (logic before its merge at c944d57): after
  the wake the error settled at -68.7 ps and stayed there; the net charge per cycle of the PFD
  and pump at ss (1.98 fC at code 12, 28.9 uA) gives a static offset of -q/I_cp = -68.4 ps, over
  the 50 ps of the row. Cause: the pump's net charge, the same as the transistor loop's static
  phase error at ss, which the PFD-to-pump redesign addresses. Bench model then prints no
  relock_us (its row fails) and says why on stderr; the other rows are judged.
- **After the wake a cycle slipped (tt, logic of 3478883), and the relock figure took it as a
  crash.** In standby the reference keeps clocking the PFD, so UP is set and stays set (fb has
  stopped); when the logic turns the pump on, UP pumps until fb's first edge, about 17 ns of
  full current (0.5 pC into C2), the ring runs near 690 MHz for some cycles and fb slips a
  cycle before the loop settles; urtide.measure.phase_errors refuses a slip. Fix in the figure:
  relock_figures pairs each reference edge with its nearest fb edge
  (urtide.model.nearest_errors), so a slip while settling is taken: relock at tt 1.48 us with
  this logic (1.32 us with the logic before it). The kick itself was fixed in the logic's wake
  order (*Control logic*, the wake kick).
- **Bench model's CPU time, the bench's own count** (cpu_s: the script and its children):
  `make model CORNER=tt|ss|ff` after the parameters were regenerated (commit f7e4673): 115.8 s
  tt, 100.3 s ss, 119.7 s ff, at a machine load average near 4; earlier runs under a load
  average near 10 took 127 to 205 s (the first, 205 s, before the window points were cut from
  four to three a band). The ring runs are about two thirds of it.
- **The planted circuit fault** (a pump leg of the wrong weight), now `[[fault]]
  fault_circuit_model_row` (tests/faults/cp_dn_leg_short.patch: MND3, the largest DN leg,
  m = 8 to m = 7). Before it was committed it ran on a patched copy (build/faultcopy,
  `patch -p1`) of the pump before its redesign: `signoff sim signoff/urtide.toml model --corner
  tt` gave parameter_drift_pct 12.3 % (worst: the net charge of code 8), row model_parameters
  missed; bw_max 2.70 MHz (2.81 without it), and no relock (the error settled at -77.5 ps).
  With leg 2 drawn with 3 units in place of 4 the drift was 20.7 %.
- **No relock at ff: "the phase error was under 50 ps for the last 0 edges only"**, the last
  ten errors 6.9 ps and then -19993.1 ps (`make model-params`, bench model at ff, commit
  fb73a90 with the ring's drift fix). Cause: the relock run ended 3 ps after a reference edge,
  before that edge's fb; urtide.model.relock_figures paired it with the fb a period earlier.
  Fix: reference edges after fb's last edge (by more than half a period) are left out, as those
  before its first already were; a test with the last fb edge removed (tests/test_model.py).

## Ring (spice/ring.spice, cells/band_bank.sch; bench ring_bands)

- **The ring woke into a static common-mode state.** Seen in the ring's start-up runs at ss:
  every phk settled equal to ph(k+4) and nothing oscillated. Cause: the pattern is stable
  because each stage's weak cross-coupled latch cannot pull its two outputs apart against the
  main inverters; the first cut's holds (on ph0 and ph3) let go at once with en. Fix: holds on
  ph0 and ph7, released only when vring has risen, which starts the ring in its differential
  mode (spice/ring.spice, start-up notes). Benches without the holds' sequence start the ring
  with `.ic` on ph0 low and ph4 high.
- **The ring bench and the loop picked different bands for 600 MHz: band 9 and band 10, from
  the same deck.** benches/ring_bands.py took the band whose range has 600 MHz nearest its
  geometric middle, benches/loop.py the band whose frequency at the middle of the control
  window is nearest 600 MHz. Cause: two rules in two files; the loop bench loaded the ring bench
  by file path. Fix: urtide/ring.py holds the ring deck, its frequency measurement and one rule,
  serving_band: of the two adjacent bands whose window middles (fmin + fmax) / 2 bracket the
  target, the one where the target's linearly interpolated vctrl is nearer the middle of the
  window. Both benches call it: band 10 at tt (`signoff sim signoff/urtide.toml ring_bands
  --corner tt`, and the loop bench's preset).
- **`run c3v0: not settled (599.9 then 607.1 MHz)`** (`signoff sim signoff/urtide.toml
  ring_bands --corner ss`, two single-period halves); the loop bench's band search at ss failed
  the same way (`608.7 then 605.6 MHz`, measured from 3.4 ns). Cause: the ring settles from its
  kick over about 10 ns (ss, band 3, vctrl 0.35 V: 622, 613, 610, 609, 608, 608 MHz period by
  period, scratch run of the ring deck with a 33 ps step), and with 30 steps a period a linear
  crossing can be 27 ps off (that run read 1.667 ns where the 33 ps run read 1.640 ns). Fix:
  table and search runs skip at least 4 ns, measure four periods and take halves of two periods
  within 1 % (urtide.ring TABLE, SEARCH).
- **The ring runs faster the longer it runs: 599.74 MHz over 10 to 20 ns after the start,
  600.31 MHz over 80 to 90 ns, 600.6 to 600.7 MHz from 300 ns on** (scratch run of the ring
  deck at tt, band 10, vctrl 0.5636 V, 33 ps step, one transient of 400 ns, 10 ns windows; a
  numerical wobble of about +-0.1 MHz between windows); a time constant of about 80 ns. The
  open loop deck (the loop deck with the PFD's fb input tied low and the reference low, scratch
  copy of spice/pll.spice) follows the same curve within 0.1 MHz over 20 ns windows up to 140
  ns. Effect: the ring bench measures 5 to 15 ns after the start, so it read the ring 0.15 %
  (0.9 MHz, about 1.4 mV of vctrl) slow against the ring after 300 ns at tt, and the loop
  tracked that drift from its preset: the 1.5 mV at tt and 4 mV at ss between the preset and
  the settled vctrl, the slow tails of the lock transient, and the ss loop that missed its
  static phase error (140 ps) and its lock (cause first put on the floating plates alone).
  Two causes, measured apart (scratch runs of the ring deck at tt, band 10, vctrl 0.5636 V,
  300 ns, frequency in 10 ns windows, with the cells changed in scratch copies):
  - the bias block's reference recovering from the phase buffers' kick: the nine buffers'
    tail gates (about 3 pF) hung on the core's own gate line vbp; once the ring ran, vbp fell
    by 1.0 mV over about 300 ns and ib_v2i (the V2I's floor) rose by 0.6 mV with it, which
    made most of the drift (608.0 to 609.0 MHz; an `.ic` on vbp does not help, as the shift
    comes after the start). With the buffers on a separate diode fed from the core (cells
    bias, MP7/MN3), ib_v2i stayed at its settled value from the start and the drift fell to
    608.90 to 609.02 MHz;
  - the band bank's switched-off bottom plates, which float: the operating point leaves them
    at 0 V, the ring's swing pumps them through the off switches' junctions and they settle by
    leakage (0.10 to 0.17 V over 180 ns on one node's plates). With a minimum PMOS from each
    plate to its node, gated by the same bit (cells band_bank, MH0..MH4), the drift left was
    the bias's.
  Fix: both. With both, the ring deck (band 8, vctrl 0.56 V, 250 ns) holds its frequency
  within 0.003 % from 5 ns after the start on at tt (5 ns windows) and from 10 ns on at ss
  (10 ns windows; 0.002 %); the first window carries the kick's own start. The holds' junctions lowered the band frequencies by about 0.4 %
  (band 10, tt); the bias draws 20 uA more (166 uW at tt).

- **The chained band runs read a band up to 1.1 % low after a step that switched capacitors
  off.** Bench model's ring table came from chains that skipped one period after each band
  step and measured the next; a scratch chain of the ring deck at tt, 0.35 V, with long
  segments gave after 15 -> 16 the periods 308.9, 310.9, 311.7, 312.1, 312.3, 312.4, 312.5,
  312.6 MHz (after 2 -> 3, a bit switched on only: 489.9, 490.2, 490.3, flat), and the
  one-period chain read band 16 1.1 % and band 4 0.7 % under bench ring_bands's single runs.
  Cause: a capacitor switched off has its bottom plate taken to its node's level by the
  minimum PMOS that holds it, over a few periods, longer the more capacitance is switched
  off. It had decided the search's band at tt: band 4 read 2.45 % fast at vhold in the
  committed parameters, 2.8 % in a settled table, where band 5 runs 1.6 % slow. Fix: one band
  table for every bench (urtide.ring.band_table) whose settle after a step grows with the
  capacitance switched off (BAND_TABLE), within 0.20 % of its convergence run at tt; the
  committed parameters regenerated on it; the search's band for 600 MHz at tt is now 5, its
  relock 0.88 us (`signoff sim signoff/urtide.toml model --corner tt`, the run that wrote
  the committed parameters of 2ddc0e7).

## Ring's loads, the V2I and the ring configuration (cells/v2i.sch, spice/pll.spice, urtide.ring.ring_node_loads; benches v2i_window, ring_spacing; signoff/ring.toml, bench ring_core)

- **The V2I's floor current was 8 to 9 % low: 343 / 320 / 396 uA at tt / ss / ff against
  6 x 60 uA meant** (iout at vctrl = 0, the floor alone, vring 0.80 V; the DC points of
  v2i_window, `signoff sim signoff/urtide.toml v2i_window --corner C`, run on the earlier cut
  with its netlist in a scratch copy of the deck). Cause: the floor leg MF had its enable switch
  MSF (4/0.13 um) in its source, 9.6 mV at tt, and the diode MB that it mirrors had none, so MF
  ran at a Vgs 9.6 mV short of MB's. Fix: MSB, an always-on copy of the switch (gate at vdd) in
  MB's source, and MSF made three of it (m = 3) as MF is three MB: the two drops are 3.30 and
  3.47 mV at tt, 4.20 and 4.32 mV at ss, and the floor is 373 / 347 / 432 uA. The window's low
  end rose by about 5.6 % (tt, vring 0.80 V: 514 to 543 uA), its high end by 2.7 %. The MV
  leg's switch MSV has no mirror to match; it adds 4.7 to 5.9 % to RV (msv_share_pct), a loss
  of gain that the measured gain includes.
- **The divider's clock buffer loaded two of the eight ring nodes: the largest adjacent-spacing
  error at the lane loads was 1.24 / 1.72 / 0.97 ps at tt / ss / ff** (0.87 / 1.01 / 0.79 ps at
  the ring nodes, the long spacings 3->4 and 7->0 around the loaded stage; ring_spacing, nominal
  devices, 600 MHz, `signoff sim signoff/urtide.toml ring_spacing --corner C`, on a scratch
  copy with the dummies taken out). Cause: the ninth phase buffer (xbufd) puts one more buffer
  input on ph0 and ph4 only; two headers disagreed on what it cost (phase_buf: 3.4 ps for a
  1 kOhm source; spice/ring.spice: within 0.1 deg). Fix: a cap_cmim of 1.36 um x 1.36 um (about
  3.0 fF) on each of the other six nodes (no transistor added to the loop), sized by matching
  the buffers' own input (dummies of 2.5, 3.0 and 3.5 fF in scratch runs at tt: 0.45, 0.37 and
  0.55 ps at the lane loads): 0.41 / 0.71 / 0.33 ps at the lane loads and 0.34 / 0.61 / 0.32 ps
  at the nodes. The same bench on a copy without the ring's own hold dummies (xmd*, tt):
  2.26 ps at the lane loads, 1.52 ps at the nodes: the hold dummies are needed too.
- **At ss the V2I's top current is 5 % short of its held-vring figure** (no failure; for the
  record). v2i_window at ss: 0.949 mA into a held 0.80 V, 0.904 mA when it drives the ring
  (vring 0.917 V, vdd 1.14 V: the output mirror MPO has 0.22 V left). The window that ring_core
  feeds is the driven one; the range row is still met on the schematic at ss (band_margin_pct
  16.01 %, ring_core). Not changed: it narrows the window's top at the slow corner only.

## Ring layout (layout/ring.tcl; signoff/ring.toml, bench ring_core)

- **Phases coupled unevenly, 0.1 to 3.8 fF a pair.** The two bank rows' Metal2 stubs sat
  0.3 um apart across the phase bus (signoff extract, tree of e37277b). Fix: a vss guard
  0.5 um to each side of every stub, and the stage pins 2 um apart.
- **The b1 and b2 bottom plates shorted.** The cap_cmim generator's bottom-plate tab reaches
  half a spacing past the end of an array, so two arrays stacked 0.6 um apart touched. Fix:
  the b1 and b0 units moved 0.6 and 0.9 um up.
- **Magic: "can't overlap between subcells".** A Via1 placed on a generator's own contact.
  Fix: Metal1 run out of the device first, the via beside it.
- **TopMetal1 spacing errors** (kit's KLayout deck): a strap 1.58 um from the units' top
  plates. Fix: moved.
- **en shorted to enb** (LVS): a via stack's Metal2 pad sat on the enable inverter's drain.
  Fix: moved.
- **The extracted ring is slower than the schematic's** by about 0.6 at band 0 (band 0 at
  0.35 V: 517 MHz extracted against 870 MHz on the schematic, tt; ss 462 against 830 MHz), as
  expected of an extraction: each phase node carries 77 fF of wiring (52 fF of it to vss, the
  bus tracks between their vss shields), against the 5 fF that the schematic estimated. The
  targets stay inside two adjacent bands at every corner (ring_core: margin 19 / 9.6 / 21 %,
  layout of a7d17e8), the loop's gain at the serving band barely moves (bench model at tt on
  the extraction: bandwidth 2.62 to 3.15 MHz, peaking 0.95 dB, against 2.74 to 3.18 MHz and
  0.93 dB), so neither the ring nor the filter was resized.
- **ring_bands measured no band at tt on the extraction:** `measure tc_ when(WHEN) : out of
  interval` (signoff sim ... ring_bands --corner tt, layout of a7d17e8). Cause: the first
  band's run was sized for a ring of 545 MHz at least (guess 1.2 GHz, margin 2.2), and the
  extracted band 0 ran at 517 MHz at 0.35 V. Fix (c9c84c5): guess 0.9 GHz, margin 2.6 (350 MHz
  to 2.3 GHz); tt then gave 5 targets, margin 19 %.

- **The extraction cost 1.5 to 2.5 times the schematic's CPU.** Magic extracts each finger as
  a device: 276 MOS instances against 92 devices of the schematic (ring_core 155 CPU-s against
  60, the loop 20.6 against 14.2 CPU-minutes at tt, layout of a7d17e8), past CI's budget.
  Merging the extraction's parallel fingers into one device of ng fingers is not exact with
  this kit: its wrapper treats a device's as/ad and the fringe capacitance per finger, and a
  scratch run of the ring deck with the fingers merged ran 7 % fast (4 % slow without
  pre_layout=0). Fix: fewer, wider fingers in the schematic and the layout (stage PMOS 2 x 7.5
  um, b4 2 x 6 um, b3 and b2 one finger, the 4 um holds and dummies one finger): 156 MOS
  instances, ring_core 52 to 63 CPU-s a corner, ring_bands 3.3 CPU-minutes at tt (layout of
  8781776).
- **Two-finger drains on the outer contacts.** The first redraw kept the rule that even
  contacts are drains, so the stage PMOS's drain took both end diffusions: each node's
  junction grew to 10.75 um2 and 72.4 um. Fix: the drain on the middle contact (8.50 um2,
  56.8 um).
- **The phase bus's 0.3 um gaps to its shields.** Each node's wiring was 75 fF, 51 fF of it to
  vss. A bus pitch of 0.8 um (0.6 um gaps) gave 66.5 to 67.2 fF (0.7, 0.9, 1.0 and 1.2 um
  gave more, the stubs growing longer): band 0 at tt from 517 to 554 MHz at 0.35 V.

## Noise budget (urtide/noise.py; benches budget and model)

- **The jitter estimate was 18.4 / 18.6 / 16.2 ps at tt / ss / ff** (bench budget, schematic
  ring, tree of b5e38dd), over the specification's 12 ps. Cause: the bias block's current
  noise (MP1, MN1, MN2, R1 of the beta multiplier), multiplied by 18 in the V2I (3 in MF, 6 in
  the output mirror), was 70 to 76 % of rj^2, the V2I's own 23 to 28 %, the ring stages under
  1 %. Fix: an RC low-pass (rppd 40 kohm, 10 pF NMOS gate capacitor, about 0.4 MHz) between
  MB's gate and MF's in the V2I: 8.3 ps at tt, 9.6 ps at ss (bench budget on the extraction of
  the first layout). The V2I's output mirror (MPD, its flicker and thermal noise) is now the
  largest source.
- **Kicks read by window means came out 8 % short** (linearity check 1.118): a kick's shift
  settles with a slow mode of about 0.52 periods. Fix: each kick's settled level fitted as
  L + B exp(-t / tau), tau from the last kick's long tail (linearity 1.007).
- **The white level of a device held by DC sources rises as f^2 above about 1 GHz.** Fix: the
  white level is the least value over 1 to 10 GHz, not the top of the sweep.
- **`wrdata` of a noise plot with per-device contributions mislabels its columns** (645 names
  for 565 columns: r3_cmc names hold blanks). Fix: `write` in ASCII raw format.
- **`pytest.approx`'s default absolute tolerance (1e-12) passes any two noise densities.**
  Fix: every comparison of densities gives abs=0.
- **With 97 kicks the kicked run's last crossing moved past the cut**, and the two runs'
  counts differed. Fix: crossings paired by index from the start.

- **The V2I's filter switch, a PMOS with its gate at 0 V, stayed off** at ibias's 0.46 V
  (its body at vdd): 1.28 us after a 1 us supply ramp ibf was at 0.26 V, and the V2I's
  current still 10 % short at 6 us (tt; a scratch deck of bias and V2I). Fix: an NMOS switch
  driven by enb from a small inverter: 0.1 % (tt) and 0.25 % (ss) short at 3.84 us, the end
  of the logic's BIAS and RING waits.
- **The budget's linearity check failed at ss once the phases' wire estimates were in**:
  `not linear: the kick of 2 q shifted the crossings by 0.968 times twice the kick of q
  (within 3% needed)` (bench model at ss, tree of e4af646, kicks one cycle apart). Half the
  charge gave 0.951 and 24 kicks 0.967, so the error was the kicks' short windows, not
  nonlinearity. Fix: kicks two cycles apart (rj 10.4 ps at ss; 8 kicks two cycles apart
  gave 10.5 ps).

## Eight phases under mismatch (bench ring_phases, spice/pll.spice's loads)

- **The spacing row is missed: 15.9 ps, the worst of 20 samples at tt, 8 of them over 10 ps**
  (`signoff sim signoff/urtide.toml ring_phases --corner tt`, schematic ring, tree of 57e32bb;
  nominal devices 0.35 ps). Scratch decks with the kit's mismatch left on in one group of
  devices at a time (6 seeds a group; mm_ok=0 on the rest), rms spacing error at the lane
  loads: all devices 6.3 ps, the phase buffers alone 4.7 ps (each of their stages about 2 ps,
  half of it the kit's per-device 2 nm length and 4 nm width deviation, which does not shrink
  with W or m and bites the L = 0.13 um devices), the ring stages alone 2.8 ps (their main
  inverters), the band banks nil. Resizes of the phase buffer alone (buffer mismatch only, 6
  seeds): mirror at 4 times the area 4.84 ps, inverters at twice the width 4.26 ps, tail x 2
  and feedback resistor / 2 5.65 ps, inverters at L = 0.18 um 4.49 ps, the whole cell x 2
  3.48 ps (+3 mW over 16 buffers): none reaches the 2.4 ps the buffer's share would need.
  Open: both the phase buffer and the ring stage's main inverters need less mismatch.
- **Only the divider's buffer loaded ph0 and ph4.** Fix: seven dummy phase buffers, one on
  each other ordered pair, so every node is the inp of two buffers and the inn of two (nominal
  spacing 0.35 ps against 0.51 ps with the 3 fF dummies; +1.41 mW at tt, 600 MHz). The ring
  ran slower (band 10's middle 606 to 597 MHz) and the committed model parameters drifted 2.2
  to 3.1 %, over the 2 % row: regenerated.
- **At 60 steps a period the lane crossings moved 1 to 2 ps from period to period.** Fix: 120
  steps a period (240 agreed within 0.1 ps).
- **A settling tolerance of 0.25 ps failed 5 of 20 samples**: under mismatch the lane spacings
  move up to 0.33 ps between periods. Fix: 1 ps.
- **ngspice .control:** a `let` made between a `tran` and `destroy all` dies with that run's
  plot (state must live in the const plot); `meas` prints `name = value` lines that signoff
  takes as figures (the deck finds crossings with vector operations instead); signoff strips
  the deck's indentation; an unbounded `while` in a scratch copy ran 182 transients (the deck
  bounds its runs by count).
- **Kit mismatch model:** mm_ok=0 on one device changes every other device's random draw (the
  group attribution is statistical); a `.param` after the model libraries overrides the kit's
  mismatch sizes; dl and dw are drawn once a device, whatever its W and m.

- **The spacing bench took about 72 s a sample on the extraction** (clean-clone CI of
  e2f5240: 20 samples, about 24 CPU-minutes): its band search started at band 15 with the
  schematic ring's period law (code + 11) and looked at five bands (ten runs, about 60 % of a
  sample). Fix: the search starts at band 4 with the extracted ring's law (code + 19): about
  40 s a sample (`signoff sim ... ring_phases --corner tt --samples 2`, machine shared).

## CI budget

- **The clean-clone CI of e2f5240 took 132.5 CPU-minutes and 28.9 minutes** (budget 120 and
  30), with other runs on the machine beside it. Its parts: the three loop corners about 17
  CPU-minutes each, ring_bands about 6 each, bench model about 5 each and as much again in
  the circuit fault's rerun, the 20 spacing samples about 24. Fixes: the loop bench's model
  comparison measures only what a step in the preset band reads
  (gen_params.measure_for_step, not the 32-band vhold sweep and the window runs of nine other
  bands), the spacing bench's search (above), the noise budget's band and vctrl from bench
  model's fresh set instead of a preset search of its own.
## Block swaps (bench loop_swaps, now removed)

Bench loop_swaps ran the behavioural loop, at the loop's values of that time, with one block
at a time on transistors (variants side by side, not one swap on top of the other). Its
findings: no swap broke lock; in the second run (20 % hysteresis) every variant but div locked,
settled in 0.765 to 0.825 us with a mean error over the last 20 cycles of 6.5 ps (vco: bias,
v2i, ring, nine buffers) to 25.6 ps (pfd), 22.3 ps all behavioural; div locked in the first
run (about -8 ps in its last cycles).

- **The lpf variant stalled at 0.907 us** (first run: 9119 progress lines at 9.07455e-07 s).
  Cause: a bridge into the behavioural blocks with equal low and high thresholds (vdd/2): a
  node resting at the threshold makes the event loop toggle without advancing. Fix: 20 %
  hysteresis (0.4 and 0.6 vdd) in that development deck; the lpf variant then locked. The IP's
  loop deck keeps vdd/2 on ref and fb, whose edges are driven and do not rest at the threshold.
- **The div variant aborted in the second run**: `Timestep too small; time = 2.86093e-07 ...`,
  the trouble node being the supply source's current, with the hysteresis bridges. Not fixed:
  the bench is gone; the whole transistor loop (bench loop) runs this divider without it.

## Closed loop on transistors (bench loop, `signoff sim signoff/urtide.toml loop --corner C --at ndiv=12`)

- **The loop at ss did not lock: its phase error settled near -111 ps, over the 80 ps limit.**
  Run: `signoff sim signoff/urtide.toml loop --corner ss` (80 cycles; the last 20 from -130 to
  -114 ps, fitted to -111 ps with a time constant of 13 cycles); at tt the same figure was -62
  ps and at ff -23 ps, all with fb early. Cause, found and measured by bench pfd_cp_offset
  (*PFD-to-pump interface*): the PFD's output pairs were skewed (52 to 65 ps at ss) against the
  pump's switch orientation, which lengthened UP and shortened DN (zero of the net charge at
  -64 ps at ss with the divider's slow edge taken out), and the PFD's two inputs had unequal
  edges (a slower clock edge delays a kit flop's clock-to-Q, about 0.4 ps per ps of 10-90 %
  time at ss and ff). Fix: the PFD's pairs made of like edges and delay-matched, steering
  switches with the overdrive they need at ss, and a drive-2 fb driver: zero -9.1 / +2.2 /
  +10.8 ps at ss / tt / ff; with the final filter the loop at ss locks (locked = 1,
  static_phase_error_ps = 56.6, still settling). Not fixed: at ss the run ends before the tail
  has settled (*Loop filter*). Earlier figures in this note are not from a committed bench: a
  timing of the PFD's UP and DN commands (upb 43 ps after dn at zero phase error, widths 416.1
  and 413.6 ps, tt) came from benches/pfd_reset.sp with extra measurements, run outside signoff
  in a scratch folder. The pump's net charge with UP and DN pulsed together on aligned edges
  (benches/cp_match.sp before it was driven by the PFD's own edges: 0.23, 0.88 and 1.51 fC at
  ff, tt, ss) accounted for 7, 28 and 50 ps.
- **The band preset search stopped: `measure tc_ when(WHEN): out of interval`** (first run of
  the bench, 5 s in). Cause: the search measured each band with a time window sized for
  600 MHz, and a band running near 300 MHz at mid-window vctrl did not give its six periods
  inside it. Fix then: windows four times longer. Now the preset's band comes from
  urtide.ring.serving_band (*Ring*), reading the window's ends of four to six bands from
  SEARCH runs, each run's window from the frequency guessed for its band (benches/loop.py,
  preset); the fixed margin of four is gone.
- **The divider's first period was N - 1 in one run:** in the convergence run at tt the phase
  error was +249.6 ps at the first reference edge and -1465.6 ps at the second (fb one ring
  period early), then the loop pulled back over about 10 cycles and locked; the run with the
  bench's own numerics started +247.7 ps, +204.6 ps. Cause: with -DOP_PRESET en_div was 1 from
  the operating point, so the divider's counters started in whatever state the operating point
  gave their latches (fb's first edge at 4.05 ns in one start run and 9.06 ns in another whose
  vctrl preset differed by 10 uV). Fix (later, commit a4941de): with -DSTART_TRACKING the
  preset of en_div is 0 at the operating point and en_div rises at 1 ps, so the divider counts
  from its reset state (rtl/pll_ctrl_cosim.sv, "Operating point"); no run after it is recorded
  here.

- **With the redesigned PFD, pump and filter the ss loop still missed: locked = 0, static phase
  error 140 ps, step_error_pct 69 % (32 % at tt)** (`signoff sim signoff/urtide.toml loop
  --corner ss --at ndiv=12`, commit fb73a90's tree before the ring's drift fix). Cause: the
  preset vctrl, read from the ring bench 5 to 19 ns after the ring starts, was 4 mV above the
  vctrl that the loop settled to (0.568 against 0.564 V; 1.5 mV at tt): the ring drifted for
  hundreds of ns after its start (*Ring*, the ring's slow drift), and the loop's slow tail
  (R1*C1 about 0.6 us at ss) carried that frequency error through the run. Fix: the drift's
  two causes (the bias block's output diode, the band bank's plate holds). Then, on commit
  5077be8's tree: preset and settled vctrl equal to the millivolt at every corner, static
  phase error 10 / 20 / 10 ps, step_error_pct 5 / 4 / 6 % at tt / ss / ff, locked at all three.

- **The model's step response started without the transistor loop's small frequency step.**
  The model started at its own lock point; the transistor loop starts at its ring deck's
  vctrl, a fraction of a mV from where its loop settles, which adds a frequency step to the
  phase step, so row model_agreement compared unlike starts. Fix: the model starts at its
  lock point plus the transistor loop's preset less its settled vctrl (benches/loop.py,
  model_errors; urtide.model.step_start). step_error_pct 5 and 10 % at tt and ff before,
  5 and 5 % after (`signoff sim signoff/urtide.toml loop --corner C --at ndiv=12`, the tree
  of 3b9c44b with the change).

- **The static phase error was read on the step's slow tail: static_phase_settled = 0 at tt,
  ss and ff.** The loop's one run of 38.5 reference cycles took the figure over its last 10,
  where the error still moved by 0.7 to 1.2 ps a cycle (`signoff sim signoff/urtide.toml loop
  --corner C --at ndiv=12`, the clean-clone CI of 274bc07: 1.2 ps a cycle at tt), so row
  static_phase_error read 30 ps at ss from a tail, not the settled error. Cause: the 300 ps
  phase step charges C1, and the loop gives that charge back with the zero's time constant
  (R1 C1, about 22 reference cycles), far longer than the run. Fix: a second, settled run
  (benches/loop.py): both filter capacitors at the vctrl that the step run's
  window gives for 50 MHz * N (its mean vctrl corrected by its drift and the oscillator's
  gain, urtide.measure.settled_vctrl), fb's first edge at the pump's zero offset (bench
  pfd_cp_offset's deck, run in the bench). First run (tt, on the tree of aabe400): the step
  run's window at -23.3 ps moving 0.74 ps a cycle, the settled run's window 10 ps (printed)
  moving -0.1 ps a cycle, static_phase_settled = 1. At ss, in the clean-clone CI of 2ddc0e7,
  the settled run's own start took about 8 cycles to settle (its window from edge 4 moved
  -0.7 ps a cycle: static_phase_settled = 0, its last 6 edges flat at -11.9 ps within 0.1
  ps): the run before the window is now 8 cycles long (benches/loop.py, SETTLED_LEAD).

## Loop bench: cost and numerics (benches/loop.py)

The loop deck's first cost failure, the XSPICE cut of trtol, is in *Tool facts met*.

- **The first-edge run simulated 50 ns after the edge it looked for:** it ran 2.2 N / f + 10 ns
  = 54 ns of the whole loop, and fb's first rising edge came at 4.05 ns (tt, band 10). Cause: a
  fixed stop time, sized for a divider that starts counting from zero; the divider's reset
  state is its terminal count, so its first edge comes after a few input clocks. Fix: `stop
  when v(fb) > vdd/2` ends the run at the edge (the runner's handling of the stop: *Tool facts
  met*); the waveform up to the stop is the same as that of the deck run on without the stop
  (fb's first edge at 4.0513 ns in both, scratch run at tt). Start run: 557 iterations, 7 s
  (was 1.5 minutes).
- **The 33 ps step put the pump's charge 0.6 fC a cycle off:** the loop bench at tt with a
  33 ps largest step and chgtol 1e-13 gave a static phase error of 67.69 ps, its convergence run
  (16.5 ps, every tolerance halved: `URTIDE_LOOP_CONVERGENCE=1 signoff sim signoff/urtide.toml
  loop --corner tt --at ndiv=12`) 55.92 ps; reference spur -72.67 against -75.49 dBc. Cause:
  the PFD's and the pump's pulses (about 0.47 ns a cycle) integrated with 33 ps steps. A
  scratch deck of bias + pfd + cp + lpf (+ v2i as vctrl's load), the reference a pulse through
  50 ohm and fb from two kit buffers on a sine (no breakpoint at fb, as in the loop), fb 62 ps
  early, tt: net charge per cycle -0.430 fC with a 4.1 ps step, -0.419 fC with 8.25 ps,
  -0.457 fC with 16.5 ps, +0.169 fC with 33 ps (0.6 fC = 20 ps of phase at 30 uA); chgtol
  (1e-13 or 1e-14) changed nothing there, the largest step binds every time point. The fb
  crossing itself read 2.9 ps early at 33 ps. Fix: the reference is a PWL with extra corners on
  its flat parts every 66 ps from 300 ps before to 750 ps after each rising edge
  (benches/loop.py, ref_source): -0.463 fC in the same deck with 33 ps (7.7 % more time points,
  9 % more iterations). Corners every 33 ps were worse (-0.26 fC, and unsteady from cycle to
  cycle): each corner restarts ngspice's step small and at first order.
- **The reference's corners put a numerical spur on clk0: -62.55 dBc with the 33 ps step,
  -72.01 dBc in its convergence run** (loop bench at tt; 16.5 ps, tolerances halved); without
  the corners -72.67 and -75.49 dBc. Cause: the corners make the time step short for about 1 ns
  of every reference cycle, and the ring's numerical phase error follows the step, so it is
  modulated at 50 MHz; -62.5 dBc is a phase modulation of about 0.4 ps at 600 MHz. Not fixed
  (nothing cheap found): the spur is printed to 10 dB (`-60`), the static phase error (59.96
  against 57.86 ps) to 10 ps. The specification's limit for the spur is -32 dBc.

Runs of the loop bench with these numerics, before the PFD-to-pump and filter redesign
(figures as printed then; each `signoff sim signoff/urtide.toml loop --corner C --at ndiv=12`,
with `URTIDE_LOOP_CONVERGENCE=1` for the convergence runs; user time from `/usr/bin/time -v`,
machine shared with other runs):

| run | numerics | locked | static phase error | spur | power | settle | CPU (user) |
|---|---|---|---|---|---|---|---|
| tt | 33 ps, chgtol 1e-13, 73 cycles | 1 | 67.69 ps | -72.67 dBc | 4.002 mW | 0.88 us | 1940 s |
| tt convergence | 16.5 ps, tolerances halved | 1 | 55.92 ps | -75.49 dBc | 3.997 mW | 0.42 us | 3229 s |
| tt | 33 ps + reference corners, 71.5 cycles | 1 | 59.96 ps | -62.55 dBc | 4.001 mW | 0.72 us | 1577 s |
| tt convergence | 16.5 ps + corners, tolerances halved | 1 | 57.86 ps | -72.01 dBc | 3.997 mW | 0.72 us | 2827 s |
| ss | 33 ps + corners, 71.5 cycles | 0 | 124.72 ps | -59.76 dBc | 3.365 mW | (over 80 ps to the end) | 1661 s |
| ff | 33 ps + corners, 71.5 cycles, printed to the supported digits | 1 | 30 ps | -60 dBc | 4.89 mW | 0.56 us | 1688 s |

At ss the error undershot to -345 ps at the 16th edge and ended at -115 ps, still rising (the
ss static phase error of *Closed loop on transistors*, since found). The settling figures of
this table use the old definition, one reference period early (*Runner and measurements*).

## Runner and measurements (urtide/spice.py, urtide/measure.py, the benches' error handling)

Found by a test with a known answer or by a mutation of the code (a change made to the file,
the tests run, the file restored from git; `python3 -m pytest tests` at each step, no bench
run), except where a run is named.

- **A time-out escaped as subprocess.TimeoutExpired.** The benches catch SpiceError,
  ValueError and OSError, so a timed-out run ended in a traceback, not the bench's failure line
  (the exit code was non-zero all the same). Fix: run() raises SpiceError.
- **The loop's settling time was one reference cycle early.** benches/loop.py's settle_us was
  the last reference edge with an error of 80 ps or more; the loop is settled from the next
  edge. Fix: urtide.measure.loop_figures gives settle_s, the time from the first reference edge
  to the first edge from which every error stays under 80 ps and the edges pair one to one up
  to the window's end. Every settling figure made with the old definition reads one reference
  period (20 ns) early.
- **A loop that started with fb early passed the start check.** benches/loop.py tested
  abs(initial error) >= 200 ps, so -300 ps (fb early) passed. Fix: loop_figures requires the
  error at the first reference edge to be +200 ps or more (fb late), and the first edge to have
  an fb edge within half a period.
- **No test caught a spur without its window, a spur at twice the reference, or the power of
  the whole run:** mutations of urtide/measure.py and of the loop's figures passed every test.
  Fix: known-answer tests (a clean 600 MHz clock 40 ppm off its bin, read under -100 dBc with
  the Hann window, about -66 dBc without; sidebands at 50 and 100 MHz of unequal level, in both
  orders; a supply current that changes at the window's start).
- **ring_spacing's first run crashed after its 6-minute preset** on a mistyped vector name
  (`KeyError: 'v(ph4'`), which the bench's error handler did not list, so Python printed a
  traceback (exit 1, not a pass). Fix: the name, and KeyError among the errors that the bench
  reports as a failure.

- **Bench model at tt lost the kit's models in the clean-clone CI of 040c9e3**: `Unknown model
  type psp103va` in the noise budget's pump deck, then `Unable to find definition of model`,
  so every model row at tt gave no value and the circuit fault could catch nothing. Cause:
  the runner wrote `.spiceinit` before every ngspice run, and two runs sharing a folder (the
  budget's noise decks, two at a time) raced: one read the file while the other had
  truncated it. Fix (ccc9cc0): `.spiceinit` written once per folder content, atomically
  (another name, then os.replace).

## Tool facts met

Each: the quirk, what it broke, and the way round.

### ngspice 45

- **XSPICE devices cut the truncation-error tolerance trtol from 7 to 1** ("Reducing trtol to 1
  for xspice 'A' devices"). Broke: the loop deck with the co-simulated logic ran at about
  100 minutes for 1.66 us (second run of bench loop, tt; the 54 ns first-edge run alone took
  180 s): the time points tripled (830 against 303 over the first 6 ns). Way round: `set
  xtrtol=7` in the deck's control block keeps the analog default; over 54 ns the first fb edges
  moved by at most 21 ps in 53 ns (0.04 %) and the ring period by 0.3 ps in 2.41 ns. The whole
  loop then took about 55 minutes on one core (`signoff sim signoff/urtide.toml loop --corner
  tt`); its present run time is in the bench's comment in signoff/urtide.toml.
- **At a met `stop when` ngspice prints `doAnalyses: pause requested` (plain deck) or
  `doAnalyses: Too many iterations without convergence` (the loop deck, with XSPICE devices,
  even with no time point rejected), then `tran simulation interrupted`.** Broke: the runner's
  log scan refused any `doAnalyses` line, so a deck that stops on purpose could not pass. Way
  round: run(..., expect_stop=True) in urtide/spice.py accepts exactly the two lines right
  after the condition, whatever doAnalyses says, still fails on any other error line or exit
  code, and fails when the deck did not stop (the event never came); without it a stop stays
  an error. Tested both ways; benches/loop.py's first-edge run uses it.
- **A mistyped control line and a `print` of a missing vector only warn:** a deck with `sett
  xtrtol=7` ran, exited 0 and echoed its end marker (`sett: no such command available in
  ngspice`, the setting not made); a `print` of a vector that does not exist printed only
  `Warning from checkvalid: ...`. Broke: the runner passed both. Way round: both patterns in
  urtide/spice.py's log scan; tests/test_spice.py runs each deck and must see SpiceError.
- **With `.options klu` the loop deck's operating point prints `Warning: singular matrix: check
  node xpll.xdiv.xswallow.xm1.net6`** before gmin stepping succeeds (KLU's first factorisation;
  Sparse does not report it). Broke: urtide/spice.py refuses any `singular matrix` line. Way
  round: the loop deck runs with Sparse (KLU was worth about 3 %).
- **`echo $&x` prints six significant digits; in a control block `>` in a `let` is an output
  redirect.** Broke: figures' digits and comparisons in the block measurements. Way round:
  figures printed with `print` (numdgt digits) and read by urtide.spice.meas_values;
  comparisons use `gt`.

- **After `resume`, a met 'stop when' prints "simulation interrupted" without the analysis's
  name** (bench ring_start's decision times: the first run at tt failed on the runner's log
  check, which knew only "tran simulation interrupted"). Fix: the runner takes the line with
  or without the name right after a met condition (urtide/spice.py, _STOP_TAIL; test).
  `stop when` conditions stay until `delete all`: without it every `resume` stopped again at
  once.

### Icarus Verilog 13

- **Icarus 13 refused the first register block:** `iverilog -g2012` errors on a whole
  unpacked-array assignment from an assignment pattern (the type of `icp_tab_q` doesn't match
  the context type) and on an enum from `?:` ("This assignment requires an explicit cast" on
  `state_d = cond ? ST_A : ST_B`), and many `sorry: constant selects in always_* processes`
  warnings. Way round: the pump code table is a packed array; enum assignments use if/else;
  the fields of a written word, the window sum and the table's entries are continuous
  assignments outside `always_comb`. Lint (Verilator -Wall) and Yosys stay clean.
- **Two calls of an automatic task that forks a timer (`fork ... join_none`) both saw the
  second call's arguments.** Broke: a cancellable timer in the real-number model. Way round
  (portable to Verilator too): the kernel waits with `fork #(d); @(inputs); join_any; disable
  fork;`.
- **`$isunknown({band, icp, s, hold, en_cp, en_ring, en_div, ref_clk})` gave 1 at 200 ns in a
  standby run with every bit 0 or 1** (printed with %b). Broke: the model's unknown-input
  check. Way round: `(^{...}) === 1'bx`.
- **A declaration's initial value makes no event.** Broke: model/pll_relock_tb.sv declared
  `logic rst_n = 1'b0`; the fb-domain flops (reset asynchronously, clocked only by fb) never
  saw a falling rst_n and stayed x until the count reached the search, and the logic's band
  went to x. Way round: rst_n starts at 1 and falls at 1 ps. A two-state simulator such as
  Verilator does not show this; an Icarus bench of the logic that starts its reset the same way
  would.

### Icarus 13 and Verilator 5.046: the parameter reader

- **`$sscanf` and string handling differ or are wrong:** with `scalar r1_ohm 7.5k`,
  `$sscanf(line, "%s %s %g")` read 7.5 and stopped at the k in Icarus, so a garbled parameter
  file was read as good; Verilator returns -1 from `$sscanf` when the input ends before the
  last conversion (Icarus the number converted); Icarus reads the escape `\r` in a string
  literal as the letter r, and compared strings wrongly (`"e" <= "9"` true). Way round: the
  model's file reader splits fields itself (blanks made from their character codes) and
  checks each number against the grammar [sign] digits [. digits] [e [sign] digits] digit by
  digit; every garbled case of tests/test_model.py fails in both Python and the SystemVerilog
  model.

### Verilator 5.046

- **A comment whose first word is `verilator` is a directive:** the header line `// Verilator,
  closed around ...` stopped `verilator --lint-only -Wall rtl/pll_ctrl.sv` with
  `%Error-BADVLTPRAGMA: Unknown verilator comment`. Way round: no comment line of rtl/ or
  benches/logic/ starts with that word.
- **`$test$plusargs` hung the co-simulation:** tests/test_rtl.py::test_cosim_smoke_verilator
  timed out (600 s), ngspice hanging at the start of the transient with the vlnggen library of
  the wrapper, while the Icarus build of the same wrapper ran. Found by removing parts of the
  wrapper: the `+print_preset` block alone made the Verilator library hang under d_cosim
  (ngspice 45); why was not found. Way round: the block is left out of a Verilator build
  (`ifndef VERILATOR`); `+print_preset` is a vvp feature. The test passed again
  (tests/test_rtl.py, 18 passed).
- **`$realtime * 1.0e-12` is evaluated with `$realtime` truncated to whole time units (ps):**
  a five-line test gave 1.234e-9 where `$realtime / 1e12` and a `realtime` variable gave
  1.234568e-9. Broke: the model's step run stopped with "Inactive region did not converge" (the
  kernel's "now" fell behind the wake-up time and re-armed a zero delay). Way round:
  `$realtime` is taken into a `realtime` variable first; Icarus and Verilator then print the
  same phase errors to 15 digits (tests/test_model.py, test_sv_runs_under_verilator).
- **`x <= #(d) v` blocked the process for d.** Broke: the model's timer; way round: the
  fork/join_any timer above.

### signoff

- **A deck bench's `cell` list may hold only cells that the deck instantiates:** listing dffs
  and dff (which swallow's netlist holds) gave `SIGNOFF ERROR: the deck of bench divider_range
  does not instantiate dffs, dff`. Way round: they stand in `[library] cells` only.
- **A command bench gets only the kit standard cells that its listed leaf cells use.** Broke:
  the loop bench's first-edge run (`unknown subckt ... sg13g2_buf_2`, *PFD-to-pump interface*).
  Way round: the fb driver is two sg13g2_buf_1, a cell the leaf cells use.
- **Two `signoff sim` runs of one bench at once refuse to share a folder, at one corner or at
  different corners:** `another run is using build/signoff/urtide.sim.divider_range; give
  another --out` (and the same for ring_bands). The run folder is per bench, not per corner.
  Way round: `--out build/signoff/NAME` for each run started beside another.
- **signoff takes no figure from a command bench that exits non-zero or prints a FATAL line.**
  Broke: `signoff run signoff/urtide.toml --only faults` gave "fail fault_logic: no item of
  spec:logic_bench went from pass to fail (error logic_bench: 1 of 1 runs gave no value: ...
  the command of bench logic exited with 1)", and after the script exited 0, "... printed:
  FATAL: .../reset_tb.sv:223: reset_tb: 1 failed checks": the planted bug's failed checks
  counted as a run without a value, which is no catch. Way round: both SV benches end with
  $finish whatever their checks gave, and benches/logic.py exits 0 once it has printed its
  figures (a crash, a missing file or a missing figure is still exit 2 with no figures). The
  next `signoff run --only faults`: "PASS faults 1 of 1". This departs from a bench that exits
  non-zero on a failed check: with signoff, that would make the failures figure unreadable.
- **A row that fails with no pending row stops the whole CI: `FAIL spec ... fail ring_range:
  ring has no layout yet; met on the schematic`**, `SIGNOFF FAIL ring`, make exit 2 after
  158 s (the clean-clone CI of the commit before 5077be8). Cause: signoff/ring.toml's row had
  no `ring:spec:ring_range` row in signoff/pending. Fix: the row is listed, with its figures on
  the schematic.
- **A stretch row is a note, not a fail, so its pending row is refused:** `fail
  pending/jitter_stretch: nothing fails under the pending row urtide:spec:jitter_stretch:
  remove the row` (clean-clone CI of 64ae8d7). Fix: the jitter row's reason says that
  jitter_stretch has no value either; the stretch row has no row of its own.
- **`signoff run signoff/urtide.toml --only faults` later started a clean run of every row**
  (`--only =spec`, with the transistor loop benches, -j 8), stopped after 20 minutes. Way
  round: the fault was checked on a patched copy with `signoff sim` (*Control logic*, the
  failed checks at ss).

## The logic's flow (bench flow: flow/, urtide/flow.py)

- **-16.6 ns of setup slack on the outputs `hold` and `en_cp`, and the flow's repair gave up
  (RSZ-0062)** on the first run of the stock flow. Cause: OpenSTA subtracts a port's output
  delay from a `set_max_delay` that ends at that port, so the 2 ns bound of the control
  outputs minus their 18 ns output delay left -16 ns. Fix: each bound is 2 ns plus that port's
  own output delay (flow/pll_ctrl.sdc). Bench flow then gave setup 0.358 ns, hold 0.100 ns, 0
  routing violations (`signoff sim signoff/urtide.toml flow`, commit ad619f8).

## The second circuit fault (fault_circuit)

- **No cheap bench with a row held the ring's slips without crashing.** The first candidate,
  the band bank's MIM unit drawn at a quarter of its area in both the schematic and
  layout/ring.tcl, broke the drawing (TopMetal1 too near the smaller plates, 48 DRC errors;
  LVS: cap top plates on the phase ports) and ring_core's runs measured nothing (scratch
  worktree, `signoff run signoff/ring.toml`, 18 CPU-minutes). A slip that reorders the
  bands (bit order, a missing array) makes ring_core's guesses from the bands before go wrong,
  and a run that measures too few periods is a crash, which signoff does not count as a catch.
  The fault went to the bias instead: its start-up device gated by vbn leaves the bias at zero
  current (bias_op: ib_cp 0.0003 / 0.001 / 0.0003 uA at tt / ss / ff), which two of the
  project's own rows on bench bias_op (2 CPU-s a corner) catch.

## The drawn PFD (layout/pfd.tcl, signoff/pfd.toml)

- **LVS refused the schematic's wire-load capacitors** (CW1..CW11 of cells/pfd.sch, the
  estimates that the loop's schematic PFD carries) as ideal elements. Fix: the drawn PFD's
  schematic is the sheet's netlist without them (`make pfd-netlist`, which fails if a
  capacitor remains). Found then: the extraction's loads exceed the sheet's estimates (qu/qd
  2.9 against 2 fF, qun/qdn 3.0 against 1 fF, the reset line about 8 against 3 fF); the loop
  of signoff/urtide.toml still holds the schematic PFD with the sheet's estimates (not
  changed here: every loop figure and the model's parameters would move).
- **Metal2 notches (M2.b)**: a Via1 and a Via2 pad on a 0.2 um wire. Fix: stubs drawn 0.3 um
  wide, as wide as the pads; a stacked via's 0.4 um pad too near its neighbour's: the output
  tracks moved 0.5 um off the pin.
- **ngspice `.control`: `>` is a redirect** ("ambiguous output redirect"). Fix: `gt`/`lt`.
- **A bench that holds an undrawn cell fails an analog configuration's rows** ("cp has no
  layout yet"). Fix: bench pfd_pulse loads the PFD with the pump's input switch devices
  themselves, their other terminals at the pump's tt node voltages (the bench's header).
- **UP/DN asymmetry in the first drawing** (window skew -1.7 / -2.4 / -1.3 ps at tt / ss / ff):
  vdd straps crossed only the UP tracks, DN's inverter pairs were joined on Metal2 under the
  qd track, and only qu's reset line crossed its own Q_N track. Fix: straps across all three
  rows, DN's pairs joined on Metal1, qd's line across its Q_N track too: -1.4 / -2.0 / -1.1
  ps (`signoff run signoff/pfd.toml`, tree of 792331a).

## The spacing row, third attempt (cells/phase_buf.sch; bench ring_phases)

- **Attempt 3 met the row: 9.3 ps, the worst of 20 samples at tt (2.7 to 9.3 ps, mean 6.4,
  sigma 1.8; 17.0 ps with 7 over 10 before)** (`signoff sim signoff/urtide.toml ring_phases
  --corner tt`, tree of 77d6774, extracted ring). Cause of the miss: the phase buffer's timed
  (rising) lane edge spread 3.2 ps per copy, mostly the kit's per-instance 2 nm length
  deviation on its L = 0.13 um PMOS (2.4 to 2.9 % of current per 2 nm; 0.9 to 1.0 % at
  0.2 um) and the mirror's high gm/I: MP3 1.5, M2 1.4, MP1 1.4, M4 1.3, M3 1.1, MN2 1.0 ps
  (a deterministic deck with one kit sigma of each device's dl, dw, delvto and factuo in its
  own copy, at tt, inputs replayed from the ring's nodes). Fix: the timed edge's PMOS at
  L = 0.2 um, a long mirror (L = 0.8 um), a 240 uA tail, a 3.5/0.2 um pair: 1.6 ps per copy.
  Costs: loop power 5.47 to 9.06 mW at tt (the row's limit 14), the ring about 9 % slower
  (ring_bands' margin 21 / 4 / 21 % at tt / ss / ff against 20 / 13 / 20; the stretch row's
  bound is 3 %: a pair of 4/0.2 um would have crossed it), the model's parameters
  regenerated (the old set drifted 9.4 to 10.7 %). The margin to the row is 0.7 ps.
- **A 40-copy Monte Carlo of one seed reads a sigma only to about +-11 %**: single-knob
  resizes of the buffer sat inside that noise (one run read 2.6 ps where the deterministic
  deck gave 3.2). Fix: the deterministic sensitivity deck for design choices, the bench for
  the row.
- **Rejected on the way:** one inverter after the D2S (the lane swung 0.04 to 1.11 V with a
  4 mV/ps edge); two inverters with the output on M2's side (the timed edge then runs through
  the mirror turning off: 4.1 to 5.1 ps); each finger a separate instance (2.73 ps per copy,
  about 30 instances a buffer instead of 11: every transient slower).
- **The band search from band 4 measured three bands a sample on the slower ring.** Fix: it
  starts at band 1 (bands 0 and 1 serve 600 MHz at tt): about 21 CPU-s a sample.
- **`signoff sim` without `-j` runs a bench's samples on every core** (eight ngspice runs at
  once, on a shared machine). Way round: `signoff sim -j 2`.
- **The extracted ring has a systematic spacing pattern of 1.6 to 1.8 ps** with nominal
  devices (spacings 2->3, 3->4, 6->7, 7->0), the same with either buffer: a fixed part of the
  row's budget, from the drawn ring.
- **ring_core's stand-in loads were the old buffer's input** (cap_cmim 1.36 um, 3.0 fF) after
  the resize. Fix: urtide.ring.DUMMY_LOAD is cap_cmim 2.17 um (about 7.4 fF: the ring deck
  ran 553.2 MHz with four a node against 553.0 MHz with the buffers themselves).

## CI's time

- **CI went over its budget on this machine as its speed fell over the hours of these runs: 33.0
  minutes and 127.4 CPU-minutes** (clean-clone CI of e2abb9b), against 21.9 and 84.3 on
  c214f49 and 29.8 and 102.4 on daa517d, the same circuits and benches each time and every
  figure the same; the loop's transient at tt took 533, 687 and 869 s of ngspice's own time in
  those three runs. Not fixed: the CPU budget holds on the machine's faster hours only. The
  largest parts are the loop (three corners, 10 to 18 CPU-minutes each), bench model (six
  runs with the circuit fault), ring_bands and the 20 spacing samples.
- **The loop's third corner started 3.8 minutes after the others** (signoff starts one run a
  core, in row order: ring_bands, model and two loop corners fill the eight cores) and ended
  the spec group. Fix: `make signoff` gives signoff `-j` one more than the cores
  (SIGNOFF_JOBS): 26.6 minutes and 127.1 CPU-minutes on f539996 (the same slow hour as
  e2abb9b's 33.0 and 127.4 without it). It was reverted once on the reading that it cost the
  CPU; the run without it showed the same CPU, so it was put back.
- **Bench ring_bands timed out at 15 minutes in the clean-clone CI of 27ec810** (8-core
  machine of this kind, Intel Xeon at 2.0 GHz: 56 / 61 / 52 of its 64 runs done at tt / ss /
  ff; the whole CI 50.7 minutes and 205.6 CPU-minutes). Cause: each bench's time-out had been
  set from runs on faster or quieter machines, with little margin over its wall time in a
  whole CI. Fix: every bench's minutes is at least three times its wall time in a whole
  clean-clone CI (ring_bands 60, loop 120, model and budget 40, flow 25, logic 15, ring_core
  20); every bench run records its own CPU and wall time and .ci/run prints them in one
  table against each time-out (urtide/usage.py). Tried and taken back: the loop bench's
  lock detector preset to rise 12 edges sooner, for 36.5 reference cycles a run, not 48.5
  (918 against 1105 CPU-s at tt, the same figures on the sixteen-buffer ring). On the
  eight-buffer ring its window sat on the step's slow tail: at ss the error went from -43
  ps at cycle 15 to -25 ps at cycle 36, and the window's mean, the static phase error, read
  -34 ps. Not fixed here: the CPU budget; the README gives the CI's figures and the levers
  left.

- **A clean-clone CI of the tree before f06b359 failed in bench ring_core: NameError on
  run_main**, which the bench called without importing it (the change that gave every
  bench its usage record). The tests imported each bench's module but never ran one. Fix: the import, and
  a test that starts every command bench without signoff's environment and expects its own
  failure message and its usage record.
- **A clean-clone CI ran two simulations at a time** (the CI of f06b359, stopped after 10
  minutes with only ring_bands running). Cause: make exported OMP_NUM_THREADS = 1 for the
  benches' numpy, and nproc honours it, so SIGNOFF_JOBS (nproc + 1) came out 2. Fix: make
  exports OPENBLAS_NUM_THREADS = 1 only (numpy's import took 1.0 CPU-s with a thread a core
  and 0.3 with one).
- **CI's CPU over its budget, with every figure recorded**: the clean-clone CI of c00377b
  (sixteen phase buffers) 31.3 minutes and 161.0 CPU-minutes, SIGNOFF PASS on each
  configuration; of b772bcd (eight buffers, the nearest-band step) 29.7 minutes and 147.1
  CPU-minutes, and of 06f0f58 29.6 and 142.3, SIGNOFF OPEN on signoff/urtide.toml (only the
  open list's two targets failed).
  Not fixed: the 120 CPU-minutes (the README names the levers left; open list ci_budget).

- **The fourth attempt on CI's CPU: the loop's window of 20 reference cycles, then 10.** The
  loop ran 48.5 reference cycles, the lock detector's 27 edges, a margin and a window of 20.
  Its waveforms in the clean-clone CI of 06f0f58, cut at 38.5 cycles and read with a
  10-cycle window, gave the same lock, spur, power and settling to the digits printed and
  static phase errors of 10 / 30 / 10 ps at tt / ss / ff, against the 10 / 20 / 10 ps it
  printed. The error is still on the step's slow tail there, so the shorter run reads a
  larger error (window means 10.0 / 27.5 / 11.3 ps against 6.2 / 23.7 / 9.2 ps; scratch
  read of those files with urtide.measure.loop_figures). Taken: 38.5 cycles (benches/loop.py).
  A run of the loop at ss (`signoff sim signoff/urtide.toml loop --corner ss --at ndiv=12`,
  the tree of 1346bb5 with the change) printed 30 ps in 769 CPU-s against 936 s for the
  CI's 48.5 cycles. The clean-clone CI of 5245e97 (the crossings' V2I and filter, and
  signoff/pvt.toml run beside the others at the lowest priority): 24.8 minutes and 154.1
  CPU-minutes, the loop 41.4 of them (54.2 before), signoff/pvt.toml 29.1. Not fixed: the
  120 CPU-minutes (open list ci_budget).

- **Three benches of signoff/pvt.toml took over a third of their time-out** in the clean-clone
  CI of c659f60 (ring_bands 21.8 of 60 minutes, ring_core 14.6 of 40, model 18.5 of 60, all
  at ss_cold), which ran 28.5 minutes and 177.0 CPU-minutes against 24.8 and 154.1 for the
  same circuits in the CI of 5245e97: every bench took about 15 % more CPU (the loop at tt
  15.7 against 13.6 CPU-minutes), the machine's speed again, and pvt's benches wait for a
  core at the lowest priority. Fix: minutes 90, 60 and 75. The clean-clone CI of dbbc5d3:
  28.6 minutes and 171.1 CPU-minutes, every bench's longest run at most 23 % of its
  time-out; of f6dad98 (the same benches and circuits) 30.4 minutes and 190.8 CPU-minutes,
  at most 27 %. Not fixed: the 120 CPU-minutes, and on the machine's slower hours the 30
  minutes (open list ci_budget).

- **The ring's start bench added a third to CI's CPU: 253.9 CPU-minutes and 34.4 minutes**
  (clean-clone CI of c8a8d71, against 190.8 and 30.4 in that of f6dad98). Bench ring_start
  runs six transient cases a corner at five corners, 68.8 CPU-minutes (10.2 to 17.2 a corner),
  and signoff/pvt.toml's share ended last at the lowest priority, 33.4 wall-minutes. Two
  cuts of it: the 2 us ramp with the enable high moved from band 0 at 0.80 V to band 31 at
  0.35 V (the slowest ring, fewer periods through the ramp), and its row at the crossings
  restricted to ss_cold and ff_hot (signoff/pvt.toml had also run it at tt, 13.6 CPU-minutes,
  in the CI of 7e856ab). Not met: listed in signoff/pending (ci_budget) with the levers left.

## Standby (rtl/pll_ctrl.sv; bench model)

- **After a long standby the relock took 3.74 / 3.56 / 2.80 us at tt / ss / ff**, against
  3 us (row relock_long_standby, `signoff sim signoff/urtide.toml model --corner C` on the
  tree of 3b7d660). Cause: standby left vctrl floating, and the running reference, with fb
  stopped, keeps the PFD's UP set, so the off pump's UP switches connect its leaking legs to
  vctrl: the standby state's operating point on the transistors put vctrl at 1.046 / 0.904 /
  1.083 V. The benches had passed because their standbys were 1 and 5 us long and the model
  held vctrl exactly through standby. Fix: the logic holds the filter at vhold in STANDBY
  and WAKE (hold on; RELEASE opens it), so the wake starts from vhold in the kept band, as
  after a search: standby_vctrl_v 0.573 / 0.543 / 0.602 V, relock_long_us 2.20 / 2.96 / 1.60
  us, relock_us 2.20 / 2.94 / 1.60 us (the same command on the tree of 28b218c). Not fixed:
  the margin at ss is 0.04 us; the loop's slow tail (the filter's zero, R1 C1 = 0.64 us at
  ss) sets it.

## The output side (cells/phase_buf.sch, spice/pll.spice; bench ring_phases)

- **A CMOS pseudo-differential phase buffer missed the spacing row: 23.0 ps, 14 of 20
  samples over 10 ps** (an input inverter on each phase, PMOS 1/0.2 um and NMOS 2/0.2 um,
  then three inverters; no tail and no bias; `signoff sim signoff/urtide.toml ring_phases
  --corner tt` with eight of them; the ring's own nodes 1.8 to 5.4 ps). It drew 202 / 185 /
  226 uW at tt / ss / ff at 600 MHz with the lane load (phase_buf_drive), against 522 / 411 /
  657 uW for the D2S. Cause: each input inverter switches where its input crosses its own
  threshold, set by two small devices near their threshold voltage on a slow node edge, not
  where phk crosses ph(k+4): the adjacent spacings spread with a sigma of 5 to 8 ps. (A
  cross-coupled NMOS-input level shifter, tried first in scratch decks, failed outright at
  ss, -20 C with a 0.77 V input swing: its PMOS load won against the input NMOS.) Fix: the
  D2S with its feedback inverter stays, eight of them, with an enable (the next entry).
- **The D2S buffer with its tail gated drew 65 to 77 uA each in standby** (bench standby: 0.80
  / 0.49 / 1.48 mW for the loop at tt / ss / ff, against the project's 0.5 mW). The second
  attempt on the output side: eight D2S buffers, each with a switch on its tail's gate and
  d2s held high in standby. Cause: with the ring stopped the inputs sit at 0 V, so the PMOS
  pair conducts from the d2s pull-up through the tail node into the mirror's diode. Fix (the
  third attempt): a footer under the mirror's two sources instead of the tail switch, so the
  pull-up's path ends there: 0.143 / 0.127 / 0.173 mW (the same bench), the lanes at 0 V.
  Spacing (bench ring_phases, 20 samples at tt): 9.9 ps worst with the tail switch, 9.8 ps
  with the footer (2.8 to 9.8, sigma 1.7): the specification's row met, the project's 8 ps
  target not (the three attempts: 23.0, 9.9, 9.8 ps). Power (bench loop at tt, N = 12):
  5.62 mW, against 9.06 with sixteen buffers; the 5 mW target is not met: the eight tails
  (240 uA each, what the spread of 1.6 ps a buffer needs; 200 and 100 uA gave 2.0 and 2.4
  ps) are about 4 mW of it, and the CMOS buffer that would draw a third of that missed the
  spacing row (the three attempts: that buffer, not run in the loop; the D2S with the tail
  switch; the D2S with the footer).
- **The wake from vhold relocked in 3.02 us at ss, N = 10** (the logic bench's standby case,
  on the parameters of the eight-buffer ring: 3.00 us in model/pll_relock_tb). Cause: the
  band search keeps the highest code that counts faster than the target; band 2 ran 0.4 %
  fast at vhold, inside the detector's 1/64, so the search kept band 1, 6 % fast, and the
  wake from vhold started a band step away. Fix: a nearest-band step after the binary steps
  (rtl/pll_ctrl.sv, ST_NEAR): the relock from vhold is at most 2.62 us over N = 8 to 12 at
  tt, ss, ff (model/pll_relock_tb, committed parameters; 2.24 us at ss, N = 10, band 2).
- **The ring's start run saw five crossings at ss, six needed** (bench model: "5 crossings, 6
  needed"). Cause: the V2I's 0.7 um output mirror starts the ring about 2 ns later (its
  first crossing 6.4 ns after en at ss). Fix: the start run is 24 ns long, not 18.
- **The pump's DC sweep met a singular matrix at ss** (bench model, pump_legs) once the vbp
  load stand-in had been taken out of the pump's deck for buffers that no longer used vbp.
  Fix: the D2S buffers use vbp again, and the deck keeps its stand-in load.

## The crossings of process, supply and temperature (signoff/pvt.toml; benches ring_bands, ring_core, model, logic)

The corners of signoff/pvt.limits.toml: ss_cold (ss, 1.14 V, -20 C, wcs passives) and ff_hot
(ff, 1.26 V, 105 C, bcs). Runs named `pvt` below are `signoff sim signoff/pvt.toml BENCH --corner
C`, on the tree of 1346bb5 with the changes of this section, or on scratch copies of it with a
trial's sizes.

- **At ss_cold 600 MHz lay in no band, and bench ring_bands stopped instead of printing its
  count** ("band 0 ... is the nearest to 600.0 and does not hold it"). The table (pvt): band 0
  320 .. 620 MHz, band 1 300 .. 590 MHz, so 4 targets in two bands, margin -2 %; at ff_hot
  5 targets, 14 %. Cause of the stop: the 600 MHz point's band came from
  urtide.ring.serving_band, which fails when no band holds the target. Fix: the range figures
  come from the table first, and the 600 MHz point is measured only when some band holds 600
  MHz (benches/ring_bands.py, table_figures and point_band; a planted case in
  tests/test_ring_bands.py and tests/test_ring_core.py). Cause of the range: the bias
  block's unit current is constant-gm, so it falls at slow and cold and rises at fast and
  hot: the V2I's floor, 3 x ibias mirrored 1:6, was 254 uA at ss_cold and 564 uA at ff_hot
  (v2i_window, pvt), about 14 and 31 uA of ibias. The floor's share of the ring current
  sets the bottom of the range at ff_hot (400 MHz in bands 30 and 31) and the gain's share
  the top at ss_cold (600 MHz in bands 0 and 1). Fix: the floor 3.5 x ibias (MB two units,
  MF seven) and RV 11 um (1.35 mA/V at tt against 1.14), after four trials (band_margin_pct
  at ss_cold / ff_hot, ring_bands, pvt): 3.5 x and 12 um 5 / 10 %; 3 x and 11 um 4 / 15 %; 3.5
  x and 11 um 8 / 8 % (taken); 4 x and 12 um 7 / 6 %. ring_bands then gave 20 / 15 / 21 % at
  tt / ss / ff (`signoff sim signoff/urtide.toml ring_bands --corner C`), and ring_core 19.59
  / 15.02 / 20.40 % (signoff/ring.toml) and 13.38 / 5.45 % at ss_cold / ff_hot (pvt), all with
  5 targets. 600 MHz at ss_cold lies in band 0 at vctrl 0.668 V.
- **ring_core's first run missed band 0 at ss_cold** ("tc_ ... out of interval", then every
  run after it, which guess from it): its window, 1 GHz within 2.2 times, did not reach the
  ring alone at 0.40 mA, about 390 MHz. Fix: within 3 times.
- **The pump's legs deck met a singular matrix at ff_hot** (bench model, pvt: "singular
  matrix: check node n.xdut.xrz.nr1#i1", the first iteration of a leg's DC sweep; gmin
  stepping then converged). Cause: inside the pump, the node between the amplifier's
  compensation capacitor and its zero resistor is tied in DC by that resistor alone. Fix:
  ngspice's rshunt of 1e12 ohm in that deck (urtide/blocks.py, LEG_RSHUNT): 1.3 pA a node,
  a millionth of a unit leg's current.
- **Relock from standby took 3.04 us at ss_cold** against the row's 3 us (bench model, pvt, on
  the V2I above and the filter's C1 of 48 units). Cause: the wake starts from vhold, 0.544 V,
  and 600 MHz locks in band 0 at 0.672 V, so the ring starts 90 MHz slow; once the frequency
  is caught the phase error, up to half a reference period, decays with R1 C1 (0.63 us
  there): from 9.4 ns at 0.32 us after the wake to 50 ps at 3.04 us. The model's equations and
  relock run on that corner's fresh set, C1 scaled (scratch runs of urtide.model.loop_figures
  and run_relock): 0.85 of C1 2.54 us with a peaking of 1.35 dB at ff, 0.80 2.36 us with 1.42
  dB (limit 1.5). Fix: C1 41 units (cells/lpf.sch); bench model then gave relock 1.74 / 0.40 /
  1.36 / 2.56 / 1.28 us and peaking 1.11 / 1.00 / 1.34 / 1.05 / 1.30 dB at tt / ss / ff /
  ss_cold / ff_hot.
- **The logic bench's unreachable reference at ss_cold restarted the search forever**
  (`signoff sim signoff/urtide.toml logic`: "no release for the end-band trial within 1200
  cycles of reset"). Cause: the case puts the reference 10 % below band 31's reach over vctrl's
  whole range in the model, and the model let band 31 fall along its end slope to 36.7 MHz at
  0 V (a floor of a tenth of the band's lowest point): the 4.1 MHz reference was slower than
  the logic's watchdog allows against fb in the search's first band (16 fb edges in two
  reference cycles), which took it for a stopped reference. Fix: the model floors a band at
  half its lowest point, as the V2I's floor current alone, 0.67 to 0.77 of its current at
  0.35 V (v2i_window at the five corners), holds the ring below the window
  (model/pll_model.sv, urtide.model.RING_FLOOR_SHARE): the reference at ss_cold is 10.6 MHz,
  and the bench has no failure at any of the five corners.

## Start-up with the supply (spice/ring.spice's start-up holds; fixed by the start kicker, cells/ring_kick.sch, and the logic's ring restarts)

- **With en high while vdd ramps, the ring comes up in its latched common-mode pattern and
  stays there** (known from spice/ring.spice's start-up notes; reproduced on the tree of
  5245e97). Scratch decks of the ring deck of urtide.ring (bias, V2I, the extracted ring and
  its loads, tt, band 10, vctrl held at 0.575 V, en and the band lines following the supply
  from 0 V, no initial condition): after a 200 ns ramp and after a 2 us ramp, ph0 = ph4
  (0.737 and 0.785 V) and no crossing of ph0 - ph4 in the last 100 ns of a run 300 ns past
  the ramp, vring 0.761 / 0.812 V. Cause: the start-up holds arm only while en is low or
  vrlow is high, and vrlow, an inverter from vdd on vring, stays low when vring rises with
  the supply. Not fixed: the logic's reset sequence starts the ring with en rising after its
  bias wait, which starts it differentially once the supply is up (rtl/README: hold rst_n
  low until vdd is up); a ramp or a dip with en high, or a release of rst_n before the
  supply is up, leaves a latched ring. Fixed later, in two layers: the start kicker
  (cells/ring_kick.sch, between en_ring and the ring's en in spice/pll.spice) holds the ring
  for about 10 ns once fb has stopped for a few hundred ns while the divider counts, and the
  logic restarts the ring (RESTART, en_ring low for 4 cycles) on every entry to RING with the
  ring running, retries a start without fb, and restarts a ring that stops in TRACK
  (rtl/README, Ring restarts). Bench ring_start (row start_failures) runs the oscillator path
  with the kicker at every corner; the logic bench's latched-ring cases run the logic alone.
- **The kicker's first cut timed out sooner with fb stopped high than low, and kicked a
  running fb at 8 MHz** (one switched capacitor, emptied while fb was high and shared with the
  timer while it was low; scratch transients of the cell with the bias block and fb from a
  source): 245 ns stopped high against 354 ns stopped low at tt, and x reached the trip point
  with fb at 8 MHz at tt and ff_hot. Cause: stopped high, the timer charged its own 97 fF alone;
  stopped low, with the switched 48 fF too, and a running fb's long low phase charged both.
  Fix: two switched capacitors, one for each level of fb, each of about 100 fF against the
  timer's 20 fF: the same time-out either way (274 / 317 / 219 / 390 / 185 ns at tt / ss / ff
  / ss_cold / ff_hot), and fb at 8 MHz takes x to 0.52 V at most (ff_hot) against the 0.73 V
  threshold.
- **The kicker's second cut kicked again 63 ns later at ss_cold** (its kick was the Schmitt
  trigger's output while x fell from the upper to the lower threshold through a weak device):
  the kick ended at the lower threshold, and the switched capacitor then shared its charge back
  into x, which began its next time-out from about 0.55 V. Fix: a stretch node (y, drained
  through a long device) sets the kick's length, 6 to 16 ns over the corners, and the kick
  empties x at once, so each time-out starts from 0 V.
- **A DC operating point with the kicker enabled does not converge** ("Transient op failed",
  the first ring_start runs of the dip, which start from an operating point at full supply
  with fb static): with fb static its timer has no DC state but its trip point, where the
  kick empties it. Fix: decks that start from an operating point with en_div high set the
  timer empty (.ic v(xkick.x)=0: bench ring_start's dip, bench loop), the state that a
  running fb keeps it in.
- **Trap integration failed in three of the thirty ring_start runs** (timestep too small at the
  bias block's vbn or vbpc after a kick or the dip: ff and ff_hot, band 31 at 0.35 V after the
  200 ns ramp; ss_cold, the dip), and at ff_hot still with a 200 ps step; Gear with a 500 ps
  step then failed once (ss_cold, band 31 at 0.35 V, the 200 ns ramp, at xbias.vbpc). Fix:
  bench ring_start integrates with Gear and a 200 ps largest step (its header), which ran
  every case at the five corners; with the 2 us ramp moved to band 31 at 0.35 V it failed once
  more at tt (the clean-clone CI of 327ffd9: xbias.vbpc at 2.03 us), and rshunt 1e12 ohm ran
  that deck where gmin 1e-10 and itl4 100 did not; the bench takes it too (five corners, no
  failure, scratch runs of the bench).
- **The same 2 us ramp stopped again, at ff: 'timestep too small' at 1.786 us, trouble with
  node en** (the clean-clone CI of 2ddc0e7, the bench on the oscillator harness, before its
  first decision time). Scratch runs of that deck: with the bench's Schmitt trigger's current
  set to 0 it stopped at 1.920 us, the same node; with a 100 ps largest step it ran to its
  decision; with Gear's order held at 2, as it was, at 1.786 us again. Cause not found
  beyond the deck's sensitivity to its numerics. Fix: a case that stops so runs once more
  with the largest step halved (benches/ring_start.py, RETRY_TSTEP); in the CI of d0ec9c3
  that case at ff ran so to its decision, every other case at the five corners with 200 ps.
- **The model's net charge per cycle was not converged** (found reading bench model's digits:
  urtide.blocks.pfd_pump, the PFD driving the pump with aligned edges): with a 20 ps largest
  step it gave 0.57 fC at code 1100 at tt, where a 10 ps step gave 0.04 to 0.07 fC, as did
  tighter tolerances. Fix: a 10 ps step (PFD_MAX_STEP); the tighter tolerances were tried as
  well and dropped, since with them the deck's operating point failed at ss_cold. The model
  parameters of the five corners were measured again with it.
- **With the drawn PFD in the loop the kit's standard cells went missing** (bench loop at tt:
  "unknown subckt ... sg13g2_buf_1", the fb driver of spice/pll.spice): signoff brings the kit
  cells of the schematics it holds, and the PFD's extraction brings none, so the cells that
  the level above and the block decks place themselves were no longer in the netlist. Fix:
  every deck that places kit cells includes the kit's netlist of them (urtide.spice.KIT_CELLS).
- **At ff_hot the ring released by en at the bottom of the window stayed held** (bench ring_start,
  band 0 at 0.35 V, en rising 100 ns after a 200 ns ramp): ph0 at 0.14 V and ph4 at 0.57 V
  for 188 ns after en, vring near the trip point of the ring's vrlow detector (0.51 to 0.58 V
  over the corners), whose holds then stay partly on; the kicker's kick started it. Not
  changed in the ring (its vrlow inverter is inside the drawn block); the logic releases the
  ring at vhold, the middle of the window, and the kicker covers the bottom.
- **With the drawn PFD the transistor loop at ss started with DN set** (the clean-clone CI of
  the kicker's commit: bench loop at ss, step_error_pct 605 against 5 before, static phase
  error 50 ps against 30): the loop deck starts from a DC operating point, where the PFD's two
  flip-flops take whatever state the solver finds; the schematic PFD's came out reset, the
  extraction's with DN set at ss, so the pump pulled vctrl from 0.557 to 0.466 V before the
  first reference edge and the phase error rose to 1.96 ns before the loop pulled it back.
  Fix: the loop deck sets both flip-flop outputs (qu, qd) in its initial condition, so the
  reset NAND clears both in the operating point, and the loop starts with UP and DN low (a
  scratch rerun of that deck: vctrl moved 0.7 mV before the first reference edge).

## The supply (cells/bias.sch; benches bias_op, supply_push)

- **The bias moved its unit currents by 50 to 83 %/V of vdd** (bench bias_op's supply
  figures on the cut before, ib_cp 54.5 %/V at tt, 81.3 at ss), and every current of the
  macro with them: about 40 % of the ring's 31 to 58 %/V of supply pushing (bench
  supply_push, commit 1ba0a26). Cause: channel-length modulation, MN2's and MP2's drains
  followed vdd while their diodes did not. Fix: PMOS cascodes on a line that follows vdd, a
  regulated cascode on MN2, vbp trimmed by a replica of its test device (bfdafda). Shown by:
  `signoff sim signoff/urtide.toml bias_op --corner C`, unit_supply_pct_per_v 0.229 / 0.655 /
  0.229 %/V at tt / ss / ff (0.98 %/V at most at the crossings, by hand on their headers).
  The unit currents moved with the new core (ss +11.6 %, ff -9.5 %, ss_cold +6.6 %, ff_hot
  -5.2 %), so the model parameters were regenerated; figures in other files that quote the
  bias's currents at the crossings (cells/v2i.sch's 14 to 31 uA) predate it.

## The regulated mode (cells/ldo.sch, cells/v2i.sch; benches supply_push, ldo_loop)

Scratch runs here are copies of bench supply_push's decks (the ring deck of urtide.ring in
the regulated mode at the corner's 600 MHz point of the direct mode: band and vctrl of
urtide.preset.search_preset) with one source split or one device changed; "the LDO's pin" is
the regulator's supply pin vdd_ro, which the deck's ammeter feeds.

- **The regulated mode pushed the ring 3.4 %/V at ss_cold** (`signoff sim signoff/pvt.toml
  supply_push --corner ss_cold`, tree of d0f9c0d; 0.94 %/V at ss, -0.6 at tt), while the
  regulator's own pin moved it 1.2 MHz/V (scratch runs, the LDO's pin alone +-20 mV). Cause:
  the enable alone, +-20 mV, moved it 35 MHz/V: the V2I's leg switch MSF took its gate from
  en at the logic's level (vdd) and its matched copy MSB from the V2I's supply, now vreg, 70
  mV lower at ss_cold (scratch runs on d0f9c0d); the unmatched drops changed the floor's 3.5 x ibias with vdd. Fix: the
  leg switches take the enable through a second inverter on the V2I's supply (eni,
  cells/v2i.sch, 889ea73). Shown by: the same scratch runs on 889ea73, the enable alone 4.6
  MHz/V, everything on vdd -9.9 MHz/V (-1.7 %/V); bench supply_push's figures on the tree
  are in its header.
- **A singular matrix in the direct mode's operating point** (`signoff sim signoff/pvt.toml
  supply_push --corner ff_hot`, the direct mode's run at vdd - 20 mV, d0f9c0d: ngspice's
  "singular matrix: check node n.xosc.xldo.xrz.nr1#i2", which the runner fails). Cause: with
  the regulator off, o1 and the node between RZ and CZ hang on the pull-up MPU alone, which
  the operating point's homotopy passes through off; the resistor's inner node then floats.
  Fix: CZ from o1 to the middle node, RZ from there to vss (the same series impedance), so
  the resistor always sees vss (889ea73). Shown by: the same deck with the new cell, no
  warning; operating points of the ring deck in both modes at the five corners and vdd
  -60 / 0 / +60 mV from nominal, none (scratch runs).
- **A 5 mV tone at 10 MHz in the regulated mode: 11 ps at tt, 24 ps at ss, 18 ps at
  ss_cold** (supply_push's tie_5mv_10mhz_reg_ps, the commands above on d0f9c0d; the
  project's own row supply_tie_regulated asks at most 10 ps; the direct mode's 32 to 73 ps).
  Cause, by splitting the supply at tt (10 mV at 10 MHz, scratch runs on d0f9c0d): on the
  LDO's pin alone 40.5 MHz/V (10.7 + 39.1j: it leads the tone by 75 degrees), on every other
  supply line 6.9; of the regulator's own devices only the pass device and its replica (MP,
  M6) carry it: with those two on a clean supply 1.7 MHz/V, with every other device of the
  regulator clean 39.9. The regulator's loop passes 0.10 V/V of the tone at 10 MHz at tt
  and 0.15 at ss (bench ldo_loop's error figure), near its unity-gain frequency of 14 to 20
  MHz, and the V2I's mirror, with 0.2 x vring across it, turns that into the pushing.
  Attempts, each the LDO's pin alone at tt (40.5 MHz/V before): a 2 pF cap_cmim from the
  pass gate to vdd 52; the replica doubled (M6 6 units, 1:20) 39; both 48; the output
  capacitor doubled (MCO 200 units) 38; the pass device at L = 0.2 um (185 units, M6 5) 61;
  M5 at 8/1 um and at 4/0.5 um (its output conductance cut 4 to 8 times) 40 each. Then on
  bench ldo_loop's AC decks (tree of 889ea73, the error figure |vreg - 1.2 vring| per volt of
  vdd at 10 MHz, the 600 MHz point; ff 0.066, ss 0.145 before): RZ 1.5 and 2 times, ff 0.045
  and 0.034 with the phase margin at 47 and 34 deg; the amplifier's tail and folds doubled,
  ff 0.045 at 51 deg; the replica at 1:10 and 1:5 with its driver's limit ML scaled (I5 4 and
  8 times, 0.1 and 0.24 mW more), ff 0.029 and 0.019 at 72 and 76 deg, but ss 0.36 and 0.77
  (MCG, which holds M6's drain at vreg, runs out of headroom with the pass in triode; with
  MCG and MSD scaled as well, ss 0.13 but its DC loop gain down from 38 to 22 dB); the pass
  device doubled (240 units, the replica kept at 1:40), ff 0.12 and ss 0.22. None taken: no
  change helped at ff and ss together with the margins kept. Not fixed:
  supply_tie_regulated stays on the open list with its figures.
- **The first planted regulator bug caught nothing** (the clean-clone CI of b6f4320: "no item
  of spec:ldo_phase_margin went from pass to fail"). Cause: that patch took CZ straight to
  vss, which left the loop with 3 deg of margin (bench ldo_loop's AC deck at ff): unstable,
  the regulator oscillated in the bench's ring-load transients, whose two half-windows then
  disagreed, so the bench gave no figure at tt and ss instead of a failing one. Fix: a bug
  that keeps the loop stable and its margin under the row, RZ twice as long
  (tests/faults/ldo_zero_resistor_doubled.patch). Shown by: `signoff sim signoff/urtide.toml
  ldo_loop --corner C` on a patched copy, 34.5 / 38.1 deg at tt / ss.
- **Bench model failed at ss on the standby's operating point** (the same CI: "singular
  matrix: check node n.xlpf.xr1.nr1#i2" in standby_op, urtide/blocks.py). Cause: the
  operating point's homotopy passed through a state with the filter's R1 unconnected; the
  deck holds no regulator, so the V2I's new enable inverter changed the matrix's order, not
  the circuit there. Fix: a first guess (.nodeset) for vctrl and the filter's inner node at
  vhold's level. Shown by: the deck of that CI at the five corners, no warning, vctrl
  within 1e-10 V of the run without it where that ran.
- **Row model_parameters drifted 3.1 and 4.1 % at ss_cold and ff_hot** (the same CI; at
  most 2 %): the ring's start time ring_start_s, after the V2I's enable gained an inverter
  and the V2I and the ring a regulator's pass device in their supply. Fix: the committed
  parameters regenerated at the five corners (`make model-params`).
- **The regulated loop did not lock within the step run** (`signoff sim signoff/urtide.toml
  loop --corner tt --at ndiv=12 --at mode=1` on 6ba3bda: "the spectrum peaks at 605 MHz, not
  at 600"). Cause: the preset's vctrl came from the direct mode's ring deck, where the
  regulated ring runs about 7 % slower, so the loop started far off in frequency. Fix: the
  preset from the ring deck in the regulated mode (urtide.ring.vctrl_for measures the
  window's ends there, 74c25e0). Shown by: the same command on 74c25e0, locked within 0.1
  us.
- **signoff/pvt.toml failed at ff_hot on the preset's operating point** (the clean-clone CI
  of 74c25e0, benches budget and supply_push: "singular matrix: check node
  n.xosc.xbias.xrh1.nr1#i2"; the regenerated model parameters had moved the preset's
  vctrl, and with it the homotopy's path). Cause: as above, an rppd's inner node left
  unconnected in an intermediate state of the operating point's homotopy. Fix: rshunt 1e12
  ohm in the ring decks' options, as bench ring_start and the pump's leg decks have it
  (de7f3fc). Shown by: that deck with it, no warning and the same periods within 1e-5.
- **Row phase_spacing missed, 10.8 ps at tt, sample 8 of 20** (the clean-clone CIs of
  b6f4320, 74c25e0 and de7f3fc; at most 10 ps; 8.6 ps worst in that of 63955dc). Cause: the
  ring and the phase buffers are unchanged, but the regulator's and the V2I's new devices
  moved the order in which ngspice draws each device's mismatch, so every sample is a new
  draw (mean 6.3 against 5.9 ps), and the worst of 20 lies near the bound in either draw.
  Fixed later by the buffer at 480 uA (the spacing row's margin, below).

## The spacing row's margin (cells/phase_buf.sch; bench ring_phases, make spacing-mc)

Scratch runs (outside the project) unless a note names a bench: a deck of 120 copies of the
buffer with the kit's mismatch, all driven by one replayed ring-node record, gives the
buffer's own sigma (the cell's header); reruns of bench ring_phases' sample decks with one
part's mismatch off give the shares (now benches/spacing_shares.py).
- **The buffer's spread was larger than its header said**: 1.93 ps sigma on the rising edge,
  not 1.6. Cause: the linear estimate left M1 and RF out; dl/dw and delvto/factuo gave
  1.46 and 1.48 ps each alone. Fix: the header states the simulated figure and its method.
- **Twice the tail current alone gave little** (1.93 to 1.82 ps, +0.12 mW). Cause: MT has
  about 0.1 V across it and acts as a resistor; half the spread is dl drawn once an
  instance. Fix: with it, MP1 and MP3 as four one-finger instances: 1.59 ps.
- **The falling edge spread 6.2 ps and the duty went to 54 %** with the tail doubled. Cause:
  MN1 (3.2/0.13 um) pulls x1 down against the larger RF current. Fix: MN1 6/0.13 um, 2
  fingers: 2.99 ps, 50.6 % (scratch deck; bench phase_buf_drive 50.9 to 51.1 % at tt).
- **A pair of twice the gate area** (1.20 ps) slowed the ring by two bands at tt (band 2 for
  4 in bench ring_phases' deck on the same samples). Cause: 14 fF more on each ring node;
  range_margin_goal has 10 % at ss_cold. Not kept: the pair keeps its 3.5/0.2 um.
- **A resistor ring between the eight buffers' d2s (or x1) nodes** (phase averaging) made
  the spread worse: sample 1 of the CI draw 3.6 to 4.8 ps at 5 kOhm, 10.8 ps at 1.5 kOhm.
  Cause: both are low-impedance nodes of I1's feedback; the coupling moves their levels.
  Not kept.
- **A longer mirror** (M3/M4 3/1.6 um, the same area, twice the overdrive) spread 1.94 ps
  against 1.81. Cause: nm slower with the same gate area at a longer L. Not kept.
- **The buffers amplify the ring's error**: with mismatch on the ring alone, the lanes spread
  1.23 times the ring nodes' differential crossings (2.0 against 1.5 ps), whatever the
  buffer's sizes (1.21 to 1.29 over four cuts). Cause: the ring's single-ended edges spread
  about 6 ps and the converter leaks their common mode into delay; an ideal tail source
  (a diagnostic only) gave 1.13. Not fixed: the ring's main NMOS carry most of its share.
- **The regulated DC pushing at ss_cold moved from -1.6 to -1.97 %/V** with the buffer of
  480 uA (signoff/pvt.toml's supply_pushing_regulated, within 2 %/V: met by 0.03 %/V). Cause:
  the buffer (the old one with the new parameters: -1.6, the same point), not its input
  capacitance (3.1 against 4.1 fF/V at tt). The pair's body on its tail: -2.3. Not fixed.
- **The same row at ff in signoff/urtide.toml went from -1.3 to -2.3 %/V** (the row is open
  at tt and ss already). Its band moved too, 12 to 11 on the new parameters; the two causes
  were not run apart.
