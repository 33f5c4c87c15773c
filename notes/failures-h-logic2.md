# Design failures met while repairing the control logic on the generated model parameters

Each: symptom, cause, fix, and the run that showed it. "Logic bench" is `make netlist rtl &&
signoff sim signoff/urtide.toml logic` (no corners; it runs tt, ss and ff on the committed
parameters model/params/{tt,ss,ff}.txt); its per-corner logs are in
build/signoff/urtide.sim.logic/spec/logic/tt/.

## A search that ended at an end code was taken as a failure (search_fail at ff, N = 8)
- Symptom: logic bench on main, case "search and lock, N=8" at ff: `search_fail with a
  reachable reference (end code 31)`; also "unreachable reference, slower than band 31"
  at ff: no release after the start write with a 50 MHz reference (the recovery at N = 8
  failed the same way). 2 of the 12 failed checks of that run.
- Cause: the search raised search_fail whenever it ended at code 31 (band 31 still too fast
  at vhold) or at code 0 with VERIFY too slow. At ff band 31 runs 408 MHz at vhold, so
  400 MHz was flagged, although 400 MHz lies inside bands 30 and 31 over the control
  window (the loop locks there with vctrl under vhold).
- Fix: the end-band trial (rtl/pll_ctrl.sv, header "band search"): an end code releases
  the loop in that band (code not valid, busy 1, band writes refused); the trial passes
  when `locked` rises, which in the trial needs 128 passing windows (so a frequency error
  over 0.4 % cannot pass); it fails when `locked` has not risen 512 reference cycles after
  the edge that enters TRACK (the lock time-out), and only then is search_fail raised and
  FAIL taken. Logic bench after the fix: ff N = 8 ends at code 31, the trial locks 129
  cycles after TRACK's first edge, relock after a 1 us standby 1.40 us.

## The bench's unreachable references were reachable in the end band
- Symptom: with the end-band trial, the old references (5 % beyond the end band's
  frequency at vhold: e.g. ff, N = 8, 48.479 MHz, a 387.8 MHz target) lie inside band 31's
  reach over the control window (296 to 489 MHz at ff), so the trial would lock and the
  case could not test search_fail.
- Cause: the margin was taken from the band's frequency at vhold, not from what the band
  reaches with vctrl free.
- Fix: the references lie 10 % beyond the end band's frequency at the end of vctrl's whole
  range in the model (band 0 at the last point of the pump's table, the supply, where the
  model's UP current is 0; band 31 at 0 V), from the model's own curve (model.f_ring):
  35 to 59 % beyond the band's reach over the control window (printed by the bench: tt
  45.0 and 57.9 %, ss 35.2 and 51.9 %, ff 50.0 and 59.0 %). New cases, the end-band
  trial that locks at both ends at every corner (target: the end band halfway from vhold
  to the window's end): all 6 passed, locked 129 to 146 cycles after TRACK's first edge.

## The wake kick: fb's first edge cleared the stale UP before the reference edge
- Symptom (reported on main with the generated parameters): on wake the divider, released
  at a falling edge of the reference, gave its first fb edge about 3 ns before the next
  rising edge at N = 12 (tt); the PFD paired that reference edge with fb's second edge
  about 17 ns later and the pump ran 17 ns at full current; fb slipped a cycle.
  Relock by urtide.model.run_relock on model/params (main's logic): tt 0.88 / 1.28 /
  1.48 us at N = 8 / 10 / 12, ff 0.96 / 1.02 us at N = 10 / 12 (ff N = 8: no lock, the
  search failed).
- Cause: in standby (and while the divider is stopped) the reference keeps setting the
  PFD's UP; the divider's first-edge latency (3.98 ring cycles plus 0.33 to 0.62 ns) is
  under half a period at N = 9..12, so a release half a period before the edge put fb's
  first edge before it.
- Fix: the divider is released at the rising edge where the pump turns on (TRACK's first
  edge; en_div is now a plain rising-edge output, the falling-edge flop is gone; the old
  DIV_ON state is RELEASE: hold off, pump and divider off). fb's first edge comes the
  latency after that edge and pairs with it: logic bench 6.61 to 9.79 ns at ff, 6.79 to
  10.00 ns at tt, 7.01 to 10.22 ns at ss (N = 12..8), 0.33 to 0.51 of a period. At
  N = 8 it is 0.490 (ff), 0.500 (tt), 0.511 (ss) of a period: not under half a period
  at ss; the PFD still pairs it with the edge where the pump turns on (the rule as
  stated: within one period). Relock after the fix: bench model relock_us (N = 12) 1.28 us
  tt, 0.94 us ff, none at ss; logic bench (1 us standby, N = 8..12) 1.18 to 1.34 us tt,
  0.96 to 1.40 us ff; run_relock on model/params tt 1.16 / 1.32 us, ff 1.38 / 0.94 us at
  N = 8 / 12. At N = 8 it is slower than before (start error +10 ns in place of about
  +0.4 ns), but the old rule's 0.3 to 0.6 ns margin at N = 8 was closed by a ring 3 to 6 %
  fast.

## Bench slips while building the cases
- The synthetic fb was first made to skip its edge at the release's own reference edge;
  the lock detector case then saw locked at edge 27 in place of 26 (tt). Put back: the
  synthetic fb gives its first edge syn_offset after the release's edge.
- The trial's time-out was first expected one edge early (`search_fail rose at edge 513
  of TRACK, expected 512`, tt and ff): the time-out fires 512 cycles after TRACK's first
  edge; the checks count from that edge.

## Open, not the logic's
- ss: the model's static phase error (about -63 to -69 ps, from the pump's net charge)
  keeps every ss case that waits for a phase error under 50 ps from passing: in the logic
  bench, 15 failed checks, all at ss: search and lock N = 8..12 (phase error not under
  50 ps within 3 us of lock; relock after a 1 us standby), standby with wake N = 10 (3
  checks) and, among the other cases, fb stopped (2 checks: the lock before fb stops).
- signoff's fault check: `signoff run signoff/urtide.toml --only faults` started a clean
  run of every row (`--only =spec`, with the transistor loop benches, -j 8); it was stopped
  after 20 minutes. The fault was checked on a patched copy instead (build/faultcopy,
  `patch -p1 < tests/faults/search_lsb_inverted.patch`, `signoff sim ... logic`): 132
  failed checks against 15 without it. While the ss failures stand, row logic_bench also
  fails without the fault.
