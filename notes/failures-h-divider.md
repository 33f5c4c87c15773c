# Design failures: the divider's counters at lower simulation cost

Each failure met while redesigning the pulse-swallow counters (cells/swallow.sch, cells/dffs.sch,
cells/dff.sch) and their bench (benches/divider_range.sp): what was seen, its cause, the fix, and
the run. "Scratch run" means a copy of the divider_range stimulus run by hand under build/ with
internal nodes saved; those decks are not committed.

## Divider (cells/swallow.sch, bench divider_range)

- **mc from the set flop's NAND: the count failed at 3.4 GHz at ss.** First cut: three flops of
  the set type, mc taken from the decision flop's slave NAND. Seen: at ss, N = 9, 3.4 GHz, the
  fb period was 10 input periods; mc fell 226 ps after the count edge (rose at 152 ps). Cause:
  the slave's s node rises only once clkb has fallen (its PMOS pass device waits for the clock
  inverter, 63 to 68 ps at ss in that cut), and the NAND then drives the whole mc load (about 2.8 um
  of prescaler gate and 2 fF of route) from a slow input. Fix: the decision flop without set
  (cells/dff.sch), slave gate 0.8 / 1.2 um, an output inverter 2 / 1 um that drives mc, and the
  decision's inverter moved in front of the flop; mc then rose 129 ps and fell 176 ps after the
  count edge (ss, 3.0 GHz, N = 10). An intermediate try, the flop's q through one more inverter
  to mc, made mc rise later (248 ps) and helped nothing. Runs: scratch, ss, 3.0 to 3.6 GHz.
- **The ceiling at ss is the prescaler, not mc.** Seen: with the fix above the count holds up
  to 3.45 GHz at ss and fails at 3.5 GHz (N = 9 to 11; N = 8 and 12 pass). A decision flop
  whose slave is a clocked inverter driving mc made mc fall 47 to 70 ps after the count edge,
  and the count still failed at 3.5 GHz. Cause: in a divide-by-2 cycle after a divide-by-3
  one, tspc_presc's a1 starts at 0.4 V instead of 0 and is 0.53 V at the edge that reads it;
  alone, with mc held high and 20 fF on out, the prescaler divides by 3 up to 3.5 GHz and by 4
  at 3.6 GHz. Not fixed (the prescaler's sizes were left as they are): the margin over the
  3 GHz top of the range is 15 % at ss. Runs: scratch, ss; and the widened scratch sweep of
  divider_range (tt, ss, ff).
- **The decision path came close once the clock-to-mc path was fast.** Seen: with the clocked
  inverter slave above, the decision flop's master node settled 614 ps after the count edge
  at 3.5 GHz, ss (the next count edge at 571 ps). Cause: the complex gate, its inverter and
  the master take 110 to 190 ps each at ss (a fan-out-of-4 inverter takes 110 ps there,
  scratch run). Kept the static-output flop; the master then settles 449 to 515 ps after the
  count edge at 3.0 GHz, before the next count edge at 667 ps. Run: scratch, ss.

## Bench (benches/divider_range.sp)

- **One fb period checked missed miscounts near the limit.** Seen: the first version of the
  counters (six kit flops), in a scratch copy of the new deck at ss, counted right at 3.3 GHz
  at N = 9 and 10 when only the first period after en was checked, and wrong when the second
  was checked too. Cause: the cycles before the first fb edge (reset, then the release) are
  not the steady state, and the marginal timing depends on the cycles before. Fix: the margin
  point (3.3 GHz) and the figures' run check two periods; the 0.3 GHz and 50 N points, far
  from any timing limit, check the first. Runs: scratch decks dr_old_ss (one period, then
  two), ss.
- **The bench took 1003 CPU-s at tt.** Seen: `signoff sim signoff/urtide.toml divider_range
  --corner tt` on the first version, six frequencies and four periods each (load average near
  10). Cause: a run costs about its number of simulated input periods (the edges set the time
  steps, 125 to 180 Newton iterations an input period), and the first version's counters cost
  about twice as much CPU an iteration in that deck (4.0 against 1.8 ms, divider-alone deck, tt). Fix: the new counters, three frequencies (0.3 GHz, 50 N,
  3.3 GHz) with the reasons in the header and a one-off widened sweep recorded there, two
  periods only where they matter, en released after 1.3 input periods: 80, 77 and 79 CPU-s at
  tt, ss and ff (load average 3 to 6).
- **A larger time step moved the limit.** Seen: with the tran step at 1/10 of the input period,
  N = 11 passed 3.5 GHz at ss, which fails at 1/20. Kept 1/20. Run: scratch scan, ss.

## Tool facts met (for the known-here page)

- A deck bench's `cell` list may hold only cells that the deck instantiates: listing dffs and
  dff (which swallow's netlist holds) gave `SIGNOFF ERROR: the deck of bench divider_range does
  not instantiate dffs, dff`. They stand in `[library] cells` only.
- Two `signoff sim` of one bench at once: the second stops with `another run is using
  build/signoff/urtide.sim.divider_range; give another --out`; `--out DIR` runs it apart.
- Newton iterations a simulated ns follow the circuit's events, not its size: the loop deck ran
  196 (first counters) and 194 (new) iterations a ns; what the MOS count changes is the cost of
  each iteration.
