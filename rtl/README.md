# rtl: Urtide's control logic

| File | What it is |
|---|---|
| `pll_ctrl.sv` | Synthesisable SystemVerilog of the logic: start-up sequencer, frequency detector, binary band search, lock and loss-of-lock detection, standby and wake, power-down, register block. Its header states the states, their timings and the rules in short, with their reasons; this page has their derivations, the register map's reset parameters and the clock-domain crossings (the map itself is the datasheet's). |
| `pll_ctrl_cosim.sv` | Wrapper for ngspice's `d_cosim`, for simulation only: one input vector `din[2:0] = {clk_ref, fb, rst}`, one output vector `dout[20:0] = {band[4:0], icp[3:0], s[2:0], hold, en_cp, en_ring, en_div, en_reg, locked, search_fail, ref_ok, en_bias}` (ref_ok dout[1]: the fb-domain watchdog's flop, not synchronous to clk_ref, 0 out of reset; en_bias last, dout[0]: the bias block's enable, 1 out of reset; each added after the others, so every earlier node keeps its place). Defines `-DBAND=0..31`, `-DNDIV=8..12`, `-DSTART_TRACKING`, `-DREGULATE` (control bit regulate set out of reset), `-DLOCK_START=0..23` (with START_TRACKING: lock-detector windows held as counted out of reset; the loop bench's step run takes 12), `-DSTANDBY_PRESET` (STANDBY out of reset, code valid), `-DWAKE_EDGE=3..1023` (with STANDBY_PRESET: the wrapper's write of standby = 0 takes effect at that clk_ref rising edge), `-DOP_PRESET`; plusarg `+print_preset` (Icarus). |

Checked by the signoff bench `logic` (`benches/logic.py`: `benches/logic/logic_tb.sv` closed
around the loop model `model/pll_model.sv` at every corner's committed parameters, in a
Verilator binary, and the Icarus reset test `benches/logic/reset_tb.sv`), and by
`tests/test_rtl.py` (lint, latches, the wrapper's presets, the co-simulation deck
`benches/cosim_smoke.sp` with Icarus and Verilator, and the ring's restarts cycle for cycle
with a synthetic ring, `tests/cases/restart_tb.sv`). `make rtl` lints the logic
(`verilator --lint-only -Wall`), checks it for latches (Yosys: `read_slang`, `synth -top
pll_ctrl`, no `$dlatch`) and compiles the wrapper; `make logic` runs the bench through
`signoff sim`.

## Ports

Each port's meaning and clock domain is in the datasheet's *Pins* (docs/datasheet.md, from
the table in docs/sheet/tree.py, checked against this RTL's module header). The ports are
as in the block table, except that `reg_addr` is 4 bits wide (`reg_addr[3:0]`): the
register block has nine registers; and three outputs more, `en_reg` (the ring's supply
regulator on: control bit regulate while `en_ring` is high, a flop loaded with the same
next state as `en_ring`, so it never runs without the ring), `en_bias` (the bias block on,
to spice/pll.spice's pin en_bias: a flop loaded from the next state, 1 out of reset and in
every state but PWRDN, the power-down, below) and `ref_ok` (below). `rst_n` resets every flop asynchronously. Holding
`rst_n` low until vdd is within its range is recommended, no longer a condition: the ring
starts differentially when `en_ring` rises with the supply up (its start-up holds,
spice/ring.spice), and the reset holds `en_ring` low; a ring that comes up latched anyway
(`en_ring` high while the supply ramps or dips) is restarted by the ring's start kicker
within a few hundred ns (cells/ring_kick.sch, bench ring_start) and, failing that, by the
logic (Ring restarts, below), at a cost of 2.64 us a restart.

`ref_ok` (output): the reference seen running by the fb-domain watchdog. It is a flop
clocked by fb, **not synchronous to clk_ref** (nor to any clock of the SoC): bring it into
another domain through a synchroniser. It is 1 from the first move of the reference's Gray
pair that the fb side sees and 0 from the fb edge at which the watchdog's flag rises (16 fb
edges without a move), so it follows a lost reference while it lasts, which the status bit
`ref_lost` (in the clk_ref domain) can only show once the reference is back. Its counts
(Clock domains, below): it falls at the 20th fb edge after the pair's last move (the 21st if
the first synchroniser flop misses the move), at most the 21st fb edge after the
reference's last rising edge; it rises at the 3rd fb edge after the pair's first move (the
4th), which comes at the returning reference's 1st or 2nd rising edge.

Out of reset and without fb. `rst_n` resets it to 0, and it changes only at fb edges: it
rises only once the fb side has seen the pair move, and while fb does not run it keeps its
last value. fb runs only while the ring and the divider run (`en_ring` and `en_div` high:
RING, the search states and TRACK); in BIAS, RESTART, DIV_OFF, RELEASE, WAKE, STANDBY and
FAIL the watchdog cannot count. So after reset `ref_ok` is 0 through BIAS even with a good
reference (the ring is off) and rises once RING has started the ring (within 300 ns of
`en_ring`'s rise: the logic bench checks it at every search from reset); in standby and in
FAIL it shows what the fb side saw when the ring stopped. A reference that stops while fb
does not run is not seen: the logic then stands in that state (it does not clock) with
`ref_ok` at its last value, 0 in BIAS but 1 in the others; those states hold the filter and
keep the pump off, except RELEASE (one cycle: hold 0 with the pump and the divider off, so
a reference that stops in it leaves vctrl floating). Read `ref_ok` while the ring runs, or
as in "No reference at power-up" below.

## Sequencer

From reset: BIAS (64 reference cycles, ring off, filter held at vhold), RING (128 cycles,
ring and divider on, filter held), five search steps (STEP) and one more count, the
nearest-band step (NEAR) or, at code 0, VERIFY, DIV_OFF (the divider stopped for a
cycle), RELEASE (the hold released, the pump and the divider still off, one cycle), TRACK
(the loop runs: the pump and the divider come on at the same rising edge of the
reference). STANDBY, WAKE and FAIL as below; RESTART under Ring restarts; PWRDN under
Power-down. Every
wait is counted in reference cycles; without fb the starts are retried, then the search
ends in the end-band trial at code 0, whose time-out leads to FAIL, and in TRACK the lock
time-out (512 cycles) fires.
Without a reference an fb-domain watchdog (16 fb edges without the reference's Gray pair
moving) forces hold = 1, en_cp = 0 and locked = 0, and drops `ref_ok`; with no reference at
power-up the logic stays in BIAS (No reference at power-up, below).

### States

The outputs {hold, en_cp, en_ring, en_div} of each state; every state output is a flop,
loaded from the next state, so no output glitches on a state change. hold, en_cp and
locked then pass one gate with the fb-domain watchdog's flag (hold forced to 1, en_cp and
locked to 0 while the reference is lost): two flops of two clock domains, which can give
a glitch only where both change at once.

| State | Outputs | What it does, and for how long |
|---|---|---|
| BIAS | 1 0 0 0 | After reset: the bias settles, the filter is held at vhold. A counted wait, BIAS_CYCLES = 64 reference cycles, 1.28 us: the bias reaches 90 % of its currents before its 1 us supply ramp ends, and wakes within 0.15 us, at every corner (bench bias_op). |
| RING | 1 0 1 1 | Ring and divider on, filter held. RING_CYCLES = 128, 2.56 us: C1 follows vhold through R1 and the hold path (the hold switch and vhold's source), 8.75 + 10.0 kOhm into 51.2 pF at tt, a time constant of about 0.97 us (the committed model parameters of tt); 2.6 of them leave 7 % of a start offset, 18 mV of a 0.25 V one after a loss of lock, when the first search step counts; each later step counts 1.36 us later, the last 5.4 us later. At ss_cold the hold path is slower: 9.55 + 16.7 kOhm into 57.9 pF (the committed model parameters of ss_cold), about 1.52 us, so the same wait is 1.7 time constants and leaves 19 % of a start offset, 46 mV of a 0.25 V one, when the first step (the code's top bit) counts, 8 % at the second and under 1 % at the last. Whether the top bit counts the right way with that offset is not run: the logic bench's searches start with vctrl at vhold, the model's start. |
| STEP | 1 0 1 1 | One search step (Frequency detector and band search); five of them, then NEAR, or VERIFY if the code is 0. |
| NEAR | 1 0 1 1 | One more count: the other band of the last pair. |
| VERIFY | 1 0 1 1 | One more count, at code 0 only (is band 0 fast enough?). |
| DIV_OFF | 1 0 1 0 | One reference cycle: the divider is stopped and cleared. |
| RELEASE | 0 0 1 0 | One reference cycle: the hold is released with the pump and the divider still off (vctrl floats at vhold). |
| TRACK | 0 1 1 1 | The loop runs; the lock detector drives `locked`. The pump and the divider come on at the same rising edge of the reference, the one that enters TRACK (the release rule, below). |
| WAKE | 1 0 1 0 | After standby: the ring restarts (WAKE_CYCLES = 2), then RELEASE. |
| STANDBY | 1 0 0 0 | Ring, pump and divider off (the pump's legs: its bias and replica amplifier stay on, so that it turns on within tens of ns at the wake, cells/cp.sch); bias on; the band code is kept and the filter is held at vhold. |
| PWRDN | 1 0 0 0 | The power-down (control bit powerdown): ring, pump, divider and regulator off and the bias off too (`en_bias` 0, its only state with it 0: every current source of the macro off, vhold falls to 0 through RH2 and the held filter with it); the band code is kept. Left when the bit is cleared: BIAS, RING, then with the code valid no search (Power-down, below). |
| FAIL | 1 0 0 0 | The search failed (`search_fail`, the end-band trial below). |
| RESTART | 1 0 0 0 | RESTART_CYCLES = 4 (80 ns), then RING: every entry to RING from a state with en_ring high (a loss of lock with lol_restart = 1, a start write, a lost reference, the restarts below) comes through here; from BIAS, STANDBY and FAIL (en_ring already low) RING follows at once. |

Every state that waits is counted in reference cycles, so nothing waits for an fb edge:
without fb the starts are retried (Ring restarts), then the search counts 0, ends at code 0,
VERIFY counts 0, the end-band trial in band 0 sees no fb edge, its time-out fires and the
sequencer goes to FAIL; in TRACK the lock time-out fires. Without a reference the logic
does not clock: the fb-domain watchdog (Clock domains) then forces the safe outputs.

### The release rule (from a search and on a wake alike)

While the divider is stopped fb is low, and every rising edge of the reference sets the
PFD's UP flip-flop: UP is set, stale, when the divider is released. The divider's first fb
edge comes its first-edge latency L after the release: div_first_cycles = 3.98 ring cycles
plus div_delay (0.33 to 0.62 ns) in the model parameters of the three corners, which the
closed loop makes 6.6 to 10.2 ns at N = 12..8 (the logic bench prints it at every wake; one
run of it printed 6.61 to 9.79 ns at ff, 6.79 to 10.00 at tt, 7.01 to 10.22 at ss; the
pump, on during the first count, speeds the ring a little). The divider is therefore
released at the rising edge E where the pump turns on: fb's first edge comes L after E and
resets the UP that E holds, so the PFD pairs it with E, the pump's first pulse (UP, L long)
has the sign of the true error (fb late), and every later fb edge pairs with the reference
edge before it.

Stated rule: the first fb edge follows the reference edge at which the pump turns on by
less than one reference period, at every N and corner. The start error is +L (fb late),
0.33 to 0.51 of a reference period: under half a period at N = 9..12; at N = 8, the longest
latency, 0.490 (ff), 0.500 (tt) and 0.511 (ss) of a period, where the nearest reference edge
to fb's first edge may be the next one but the PFD, which pairs edges in order, still sees
+L. Its reason is the latency and the logic's clock: a release can only be timed by the
reference's two edges, and only a release at E puts the first fb edge after the edge that
the PFD pairs it with, with margin (9.8 ns or more to the next one) at every N and corner.

The previous rule, a release at the falling edge before E, put the first edge L - 10 ns
from E: before E at N = 9..12 (about -3 ns at N = 12, tt), where it cleared the stale UP
with the pump off; E then set UP again and the PFD paired it with fb's second edge about 17
ns later, so the pump ran 17 ns at full current and fb slipped a cycle (at N = 8 it put the
first edge 0.3 to 0.6 ns after E by the parameters' latency, a margin that a ring 3 to 6 %
fast closes).

Relock from standby with this rule: bench model's relock_us and relock_long_us, and the
logic bench's wakes, print it (the README's results).

## Ring restarts

The ring has a second, static state: a latched common-mode pattern (every phk equal to
ph(k+4)) with no clock. Its start-up holds arm only while `en_ring` is low, so a ring that
comes up latched with `en_ring` high (a supply ramp or dip, a reset released before the
supply is up) stays latched until `en_ring` falls. The logic therefore drops `en_ring`
before every start of a ring that may have run:

- RESTART (hold 1, pump, ring and divider off: {hold, en_cp, en_ring, en_div} = 1000) for
  4 reference cycles (80 ns), then RING. Every entry to RING from a state in which
  `en_ring` is high comes through it: a loss of lock or the lock time-out with
  `lol_restart` = 1, a start write while the ring runs (a start write in RESTART starts
  its 4 cycles anew), a lost reference in the search states or in TRACK, and the two rules
  below. Entries with `en_ring` already low go to RING at once, cycle for cycle as before:
  BIAS after reset, STANDBY (a wake without a valid code, or a start write that ends the
  standby), FAIL (a start write). Why 4 cycles: the holds need a few ns to pull ph0 and
  ph7 low; 80 ns is over ten times that at every corner and costs 3 % of RING's 2.56 us.
  (From FAIL a start write comes one cycle after FAIL's entry at the earliest: 20 ns low.)
- Retry of a start without fb: at RING's end (its 128 cycles), no fb edge in its last 64
  cycles means the start gave no clock: RESTART and RING again, 3 starts in all (2
  restarts, 2.64 us each). A running ring's first fb edge comes within about 25 ns of
  `en_ring` (the ring's first edge 5 to 13 ns after it, the divider's about 10 ns later),
  and fb then runs at 16 MHz or more (RING holds vctrl at vhold: band 31, the slowest, at
  vhold at ss_cold, N = 12, model/params/ss_cold.txt): 20 edges or more in those 64 cycles,
  which start 1.28 us after `en_ring`. A start that sees fb clears the count. After the third start
  without fb the sequence goes on as before: the search counts no fb, ends at code 0, the
  end-band trial sees no fb edge and its time-out leads to FAIL (`search_fail`); a start
  write from FAIL begins a new set of 3 starts.
- Stopped ring in TRACK: 16 windows in a row with no fb edge (delta = 0; fb at its slowest in
  TRACK, about 11 MHz, band 31 at the control window's bottom at ss_cold with N = 12, leaves 4
  at most) restart the ring through RESTART and RING whatever
  `lol_restart` says, and set `lol` as a loss of lock does (not in the end-band trial, where
  no lock was lost). `lol_restart` = 0 keeps the band and the loop for a loop that still
  runs; a latched ring gives no fb however long the loop waits, so keeping it would leave
  the clock stopped for good. With `lol_restart` = 1 the loss of lock itself restarts the
  ring first, at the first window without fb (the 3rd rising edge after the missing edge);
  with 0 the rule does at the 18th. The rule is off when the last RING's starts all gave no
  fb: then the end-band trial's time-out (FAIL) or, in manual mode, the lock time-out
  decides, as before.

No status bit or counter was added: the datasheet's register map (docs/sheet/tree.py) names every
bit of the status word, and the restarts show as `busy` (RESTART counts as a start-up)
and, in TRACK, as `lol`.

## Frequency detector and band search

In short: fb's 5-bit Gray count is sampled on clk_ref's falling edge (exact at lock, where
fb's edges sit on the rising edges) and re-timed on its rising edge; each step counts a
window of 64 reference cycles and keeps its bit when the count exceeds 64 (the ring is too
fast; code 0 is the fastest band). Wrong decisions can only fall within 1/64 = 1.6 % above
the target; the smallest band step of the table, at its slow end (bands 29 to 31 at vhold in
the committed model parameters), is 1.64 % at tt, 1.72 % at ss, 1.73 % at ss_cold, 1.52 % at
ff and 1.53 % at ff_hot, under the detector's 1.6 % at ff and ff_hot (Window W below). After
the five steps a sixth count (NEAR) takes the other band of the last pair (k, k + 1) and
keeps the one whose count is nearer 64: the loop is released in the band of that pair that
runs nearer the target at vhold (the wake starts there too), or in an end band where the
search ended there (600 MHz at ss_cold: band 0, 13.5 % slow at vhold; 400 MHz at ff_hot:
band 31, 8.9 % fast). Search: 6 × 68 cycles = 8.2 us.

### Frequency detector

fb clocks a 5-bit binary counter and its registered Gray code. clk_ref's falling edge
samples the Gray code (first synchroniser flop), its rising edge re-times it (second flop,
half a reference period to settle), and each rising edge takes the difference with the
sample one reference period before: delta = the fb edges in the last reference period,
sampled half a period away from the reference edges. At lock fb's edges sit at the
reference's rising edges, so that sample is exact: delta = 1 in every cycle. In the search
fb's phase is arbitrary and each sample is the count or the count one edge earlier; the sum
of the deltas over a window of W cycles telescopes to the fb edges in W reference periods,
within one.

Window W = WINDOW_CYCLES = 64. A step decides "too fast" when the sum exceeds W. That is
certain when fb is faster than the reference, and a "too slow" decision is certain when fb
is slower than (W + 1)/W of it: the only wrong decisions fall within 1/W = 1.6 % above the
target. The smallest band step of the table, at its high-code, slow end (bands 29 to 31,
between the bands' frequencies at vhold in the committed model parameters), is 1.64 % at tt,
1.72 % at ss and 1.73 % at ss_cold, over 1/W, so there the search ends at most one band from
the code that an exact count would give; at ff (1.52 %) and ff_hot (1.53 %) it is under 1/W,
two adjacent bands of the slow end can both fall inside it, and the binary steps can end two
bands from that code, of which NEAR then moves one. W = 32 (3.1 %) would be over every band
step of the table at every corner; W = 128 would double the search time.

Search time: 5 steps of SETTLE_CYCLES (4) + W cycles = 340 reference cycles, 6.8 us, plus
the sixth count of 68 cycles (NEAR, or VERIFY when the code is 0). Fahim, *Clock Generators
for SOC Processors*, section 3.5.1, gives b reference periods for a b-bit binary search whose
detector counts the oscillator itself for one reference period; this one counts the divided
clock, N = 8..12 times slower, and needs 1/W = 1.6 % where one reference period of the
oscillator would resolve only 1/N, 8 to 12 %: hence a window of 64 periods a step.

The 5-bit count aliases at 32 fb edges a reference period (1.6 GHz), far above fb's top (the
top band divided by 8: about 133 MHz on the drawn ring at ff, 290 MHz at most on the
schematic ring's extension past 0.8 V, End-band trial below); the window sum saturates at
255.

### Band search

Binary search, most significant bit first (Fahim, section 3.5.1): the code starts at 0,
each step sets its bit, lets SETTLE_CYCLES = 4 rising edges pass with the filter held (the
first counted period starts 2.5 periods after the band changed), counts a window, and keeps
the bit if the ring is too fast (code 0 is the fastest band; a higher code adds
capacitance). After the five steps the code k is the highest code whose band, at vhold,
runs faster than the target (within the detector's 1.6 %).

Nearest-band step (NEAR). The search has counted one band of the pair (k, k + 1): k when
the last step kept its bit, k + 1 when it cleared it. NEAR counts the other one and keeps
the band whose count is nearer the window's W (a tie keeps k): the loop is released with
the band that runs nearer the target at vhold, half a band step away at most, not up to a
whole step and the detector's 1.6 % (at ss, N = 10, band 2 ran 0.4 % fast at vhold and band
1, which the binary steps kept, 6 %: the wake from vhold then took 3.00 us in band 1 to
relock). At code 0, VERIFY's count of band 0 and the last step's count of band 1 make the
same choice.

### End-band trial and search_fail

A search that ends at an end code is not yet a failure: final code 31 (band 31 still too
fast at vhold: the target is slower than the slowest band there) or final code 0 with VERIFY
counting fewer than W edges (band 0 too slow at vhold). A target can still lie inside that
band over the control window, with vctrl off vhold (at ff_hot, 400 MHz lies inside bands 30
and 31 over the control window while band 31 runs 441 MHz at vhold: that search ends at code
31 and the trial locks; at ff it ends at band 29: the logic bench at the five corners on the
committed model parameters, `signoff sim signoff/urtide.toml logic`; on an earlier set of
ff's parameters, 400 MHz lay inside bands 30 and 31 there while band 31 ran 408 MHz at
vhold). The sequencer then releases the loop in the end band as after any search (DIV_OFF,
RELEASE, TRACK: the code is not yet valid, `busy` stays 1, a band write is refused) and lets
the lock detector decide.

The trial passes when `locked` rises, which in the trial needs RELOCK_CYCLES = 128 passing
windows in a row (not 24: a steady frequency error e shows 1/(2 e) passing windows before
its first slip, so 128 windows pass only for e under 0.4 %, where 24 would pass up to about
2 %: an end band that falls just short of the target is not taken for a lock). Then
`code_valid` is set, `busy` falls and the loop runs on in TRACK as after any search. The
trial's time-out is the lock time-out, ACQ_TIMEOUT = 512 reference cycles counted from the
rising edge that enters TRACK: if `locked` has not risen 512 cycles after that edge, the
trial fails.

`search_fail`: the end-band trial did not lock within its time-out: the reference lies
beyond what the end band reaches (the logic bench's unreachable references lie 10 % beyond
what it reaches over all of vctrl, 0 V to the supply, which is 35 to 59 % beyond its reach
over the control window at the three corners). A target that the end band reaches only
outside the control window (vctrl under 0.35 or over 0.8 V, where the pump is not matched)
can lock in the trial and is not flagged. The sequencer then goes to FAIL, the safe state:
filter held at vhold, pump off, ring and divider off (no clock of a wrong frequency reaches
the lanes), bias on, band = the end code that failed (0 or 31), `locked` 0, `search_fail` 1
until a new start write.

During the trial the ring runs in the end band with vctrl wherever the pump takes it: the
drawn ring's band 0 runs 871 MHz at tt and 1061 MHz at ff at the top of the V2I's window
(extracted: bench ring_core of signoff/ring.toml, `signoff sim signoff/ring.toml ring_core
--corner C`); on the block schematics, before the ring was drawn, it ran 1.41 and 1.68 GHz
at 0.8 V, and 1.86 and 2.29 GHz at the supply by the model's straight-line extension past
0.8 V (bench model's ring runs on those schematics): each under the 3.3 GHz at which the
divider counts right at every corner (bench divider_range).

## Lock detector

In TRACK the detector's window is one reference period and its tolerance 0: a window passes
when delta = 1 (one fb edge each period). So `locked` is a frequency lock: it counts fb
edges and says nothing of their phase. The benches add their own phase criteria: the loop
bench's `locked` figure also needs every reference-to-feedback phase error under 80 ps over
its window; the logic and model benches time the phase error under 50 ps for 20 reference
cycles.

`locked` rises when LOCK_CYCLES = 24 windows in a row have passed (128 in the end-band
trial); the first rising edge in TRACK only takes a baseline. With fb locked:

- from reset with START_TRACKING (the detector starts at rst_n's rise): at the 27th clk_ref
  rising edge after rst_n rises (2 edges of reset synchroniser, 1 baseline, 24 windows),
  LOCK_START edges sooner with that many windows held as counted (the 15th with 12: the
  co-simulation smoke test);
- from RELEASE: at the 26th rising edge counted from the one that enters TRACK (1 baseline,
  1 period for the first fb edge after the release, 24 windows).

Both are within 30 reference cycles of the detector's start (checked: the logic bench's
synthetic-fb case gives 26, the co-simulation smoke test 27).

`locked` falls at the first window that fails: a missing or extra fb edge (a cycle slip) is
seen by the first falling-edge sample after it, and `locked` falls at the second rising edge
after that sample: within 2.5 reference periods of the slipped edge. A frequency error e
drops it when the phase error has moved by half a reference period, 1/(2 e) periods: at 1 %
from zero phase error, at most 53 reference cycles (50.5 to the half period, 2.5 to the
sample and the state), 1.06 us. After a loss of lock (while the loop stays in TRACK)
`locked` needs RELOCK_CYCLES = 128 passing windows to rise again: longer than the 100
periods between the slips of a steady 1 % error, so such an error never shows `locked` after
its first slip. (A steady error under about 2 % can show `locked` before its first slip,
1/(2 e) periods from zero phase error, right after TRACK is entered; its first slip then
drops it.)

A loss of lock sets the sticky status bit `lol`. The control bit `lol_restart` chooses what
follows: 1 (reset value) restarts the search (RESTART, RING, the steps); 0 keeps the band and
the loop running, and `locked` rises again by the rule above; except for a stopped ring
(Ring restarts, above). Lock time-out: TRACK without `locked` for ACQ_TIMEOUT = 512 cycles
(10.2 us) counts as a loss of lock (`lol` set, then the same policy), except in the end-band
trial of a search, where it is the trial's failure (`search_fail` and FAIL, `lol` not set).
A reference lost during the trial restarts the search, as in the search's other states.

## Standby and wake

Standby (control bit 1) is taken from every state but BIAS (which ends first) and PWRDN (the
power-down, which overrides it: below) at the next
rising edge: ring, pump and divider off and the hold switch closed at that edge, so the
filter is held at vhold for as long as the standby lasts, the band code is kept, the bias
stays on. (A floating vctrl drifts: the running reference keeps the PFD's UP set, and the
off pump leaks through its UP switches; after a long standby it sat at 0.90 to 1.08 V on the
transistors, from where the loop relocked in up to 3.7 us: bench model's standby_vctrl_v.)
A search under way (its end-band trial included) ends there: the code is marked not valid
(status `code_valid` = 0).

Wake (standby = 0) with a valid code (a finished search, or a band written by software):
WAKE starts the ring with the pump off and the filter still held for 2 cycles, RELEASE
releases the hold for one more, and TRACK switches the pump and the divider on at the same
rising edge (the release rule above): the loop starts from vhold in the kept band, as after a
search, and needs no search; the kept band runs within a band step of the target at vhold,
except where the search ended in an end band (600 MHz at ss_cold: band 0, 13.5 % slow; 400 MHz
at ff_hot: band 31, 8.9 % fast), from where the loop and every wake start that far off.
Without a valid code, wake runs the whole search from RING. The relock figure holds for a
standby of any length (the filter is held at vhold throughout; the bias stays on); the
README's results give it (bench model at N = 12, after 5 us and after a standby long enough
to settle), and the logic bench prints its wakes after 1 us. Bench wake (`make wake`) runs the
wake on the transistors from the standby state (the filter at vhold, the reference running)
beside the model's wake from the same state, edge by edge (benches/wake.py), and `make relock`
holds that wake's relock to the same 3 us at tt, ss and ss_cold (longrun/wake.toml; docs/design.md,
the wake on the transistors).

## Power-down

Power-down (control bit 5, `powerdown`, r/w, reset 0, read back in the control word, which
reads `{2'b00, powerdown, regulate, lol_restart, manual, standby, 0}`) is taken from every
state at the next rising edge, over standby, a start write and BIAS: PWRDN, with hold 1 and
`en_cp`, `en_ring`, `en_div`, `en_reg` and `en_bias` 0. `en_bias` is the bias block's
enable (cells/bias.sch: with it low every PMOS of the bias is off and vhold falls to 0
through RH2), so every current source of the macro is off: the pump's legs and its
amplifier, the V2I, the ring, the regulator and the phase buffers' tails all take their
currents from the bias. What is left is leakage and the PFD, which has no enable and keeps
switching with the reference (bench standby's powerdown_power_uw: 1.24 uW at tt, 12.5 uW at
ff_hot). `en_bias` also turns the ring's regulator's pass device off (cells/ldo.sch, port
bias_on), so its MOS output capacitor no longer sits at the full supply; the divider's en
(en_div 0) parks the prescaler's dynamic nodes. At ff_hot what is left is the eight phase
buffers' leakage (0.49 uA each), the regulator's pass device off (2.8 uA into its capacitor's
gate current), the pump's 1.4 uA and the PFD's switching (1.5 uW), each block's supply
measured apart on a copy of the deck (docs/failures.md, the wake). The hold switch stays
closed, so the filter follows vhold down to 0 V. `locked` is 0; the status reads busy 0,
standby 0 (not STANDBY), and `code_valid` as at the write: the band code is kept, valid
unless a search was under way (STEP, NEAR, VERIFY or the end-band trial), which then ends
with the code not valid, as in standby. A band written in PWRDN is taken and marked valid.

Clearing the bit leaves PWRDN at the rising edge that takes the write (as the power-down's
write takes effect at its own edge): `en_bias` rises with BIAS, whose
BIAS_CYCLES = 64 (1.28 us) are the bias's start (its wake is 0.030 / 0.046 / 0.022 us at
tt / ss / ff and 0.035 / 0.029 us at ss_cold / ff_hot, bench bias_op's wake_us: the pump's
bias current at 90 % 1 us after en fell), then RING (128 cycles, ring and divider on, filter
held: C1 comes back from 0 V to vhold, 2.6 of the hold path's time constants at tt, 1.7 at
ss_cold, as after a loss of lock, States above). Then, with the code valid at the clear and
no start written since (the flop `pdkeep`, set at the clear), no search, as in manual mode:
RING, DIV_OFF, RELEASE, TRACK in the kept band; otherwise the whole search from RING. With
standby set at the clear: BIAS, then STANDBY (the wake then as from any standby). A start
write in PWRDN (with the bit cleared in the same write) or in BIAS after it asks for the
whole search. The time from the clear to `locked`: the logic bench prints it at every corner
(case "power-down from lock": BIAS 1.28 us, RING 2.56 us, DIV_OFF and RELEASE, then the
loop's own lock), and bench model prints relock_powerdown_us (N = 12, the model's vctrl set
to 0 V at the end of the power-down; the model's bias returns 50 ns after `en_bias`,
pll_model's BIAS_WAKE_S, within BIAS).

## Register map (clk_ref domain; written at clk_ref's rising edge while reg_we = 1)

reg_rdata is combinational from reg_addr. reg_addr is 4 bits wide (the ports of the block
table give 2). The map itself, each field with its access, reset value and meaning, is kept
in one place: the datasheet's *Register map* (docs/datasheet.md), which `make datasheet`
writes from the table in docs/sheet/tree.py after checking it against this RTL (each
address's localparam, reg_rdata's read-back expression word for word, and each field's reset
value).

Reset values are parameters of `pll_ctrl`: `BAND_RESET` (16), `NDIV_RESET` (12, clamped to
8..12), `LOL_RESTART_RESET` (1), `START_TRACKING` (0), `START_STANDBY` (0), and the pump code table
`ICP_N8`..`ICP_N12` in one marked block at the top of the parameter list: code 1100 (30 uA)
at every N, from the measured oscillator gain (the block's comment gives the figures: this
ring's gain grows in proportion to its frequency, so Icp * Kvco / N is held by a constant
current). `rst_n` resets every flop
asynchronously; the clk_ref domain runs from the third clk_ref rising edge after `rst_n`
rises (two-flop release synchroniser), and takes register writes from then on.

## Clock domains

clk_ref and fb are asynchronous. They cross only here:

- fb -> clk_ref: the 5-bit Gray count (one bit changes per fb edge), first flop on clk_ref's
  falling edge, second on its rising edge (two-flop synchroniser).
- fb -> clk_ref: the watchdog's ref_lost flag, two clk_ref flops; clk_ref -> fb: its
  acknowledge, two fb flops (four-phase handshake).
- clk_ref -> fb: a registered 2-bit Gray count that steps every 2 reference cycles (one bit
  changes at a time), two fb flops, for the watchdog: WD_EDGES = 16 fb edges without a
  change of it mean that the reference has stopped.
- fb -> the SoC: `ref_ok`, a flop of the fb domain on its port (Ports, above), for the SoC's
  own synchroniser: it crosses into no clk_ref flop.

The watchdog. A running reference changes the Gray pair every 40 ns: fb at 200 MHz sees a
change every 8 edges or fewer, 10 with the synchroniser, under 16 (fb at its top: about 133
MHz on the drawn ring at ff, fewer edges still). fb slower than the Gray count's period,
160 ns, can alias with it and raise the flag falsely: that needs fb under 6.25 MHz, far
below the slowest band at the bottom of vctrl's window divided by 12, and ends in a restart.
Detection time: 16 fb edges plus the synchroniser; with the reference stopped the pump pulls
vctrl down and fb slows, so it is longer than 16 fb periods at lock (the logic bench's
reference-stopped case prints it). While the flag is up, hold is forced to 1, en_cp and
locked to 0 (one gate on flop outputs of the two domains, so no glitch): the filter goes to
vhold, the ring runs on in its band. When the reference returns, the clk_ref domain takes
the flag as a loss of lock (search states restart from RING; TRACK follows `lol_restart`),
sets `ref_lost`, and acknowledges.

ref_ok's counts. The pair's registered Gray code steps at every second rising edge of the
reference, so its last move comes at the reference's last rising edge E or at the one
before. The fb side takes a move into its first flop (rg_s1) at the first fb edge after it
(the second, if that edge comes too close for the flop), into the second (rg_s2) at the
next, and sees it at the third, which compares rg_s2 with rg_s3: the watchdog's count
restarts there, counts WD_EDGES = 16 more fb edges without a move, and at the next one the
flag rises and `ref_ok` falls: the 20th fb edge after the move (21st). Counted from E: at
most the 21st; at lock, where fb gives one edge a reference period, no fewer than the 19th
(the move a period before E). The logic bench checks 19 to 21 at every corner (case
"reference lost for 10 us while the loop tracks"); it saw the 19th and the 20th, 0.52 to
0.65 us after E (the pump, on until the flag rises, pulls vctrl down and fb slows). Back,
the pair's first move comes at the reference's 1st or 2nd rising edge and `ref_ok` rises at
the 3rd fb edge after it (4th): no earlier than the 3rd fb edge after the 1st rising edge,
no later than the 4th after the 2nd (checked; the bench saw the 3rd or the 4th after the
1st, 0.04 to 0.08 us after the return). The flag itself clears later, three fb edges after
the clk_ref domain's acknowledge, which comes at the reference's 3rd rising edge: `ref_ok`
can be 1 for a few cycles while hold, en_cp and locked are still forced.

The return in TRACK. With `lol_restart` = 0 the loop runs on in the kept band: the clk_ref
domain takes the flag at the 3rd rising edge as a loss of lock in TRACK (`lol` and
`ref_lost` set; `locked` then needs RELOCK_CYCLES = 128 windows), the flag clears three fb
edges after the acknowledge and the pump comes on, with the filter at vhold and the
divider running, and no search runs. The logic bench's case (N = 11, the reference stopped
for 10 us from lock, four returns a quarter of a period apart, at every corner) checks the
ring and the divider running in the kept band through the stop (the model's vctrl at vhold,
its ring at the band's frequency there), no STEP state, no restart and `locked` within 3 us
of the return; `locked` rose 2.62 to 2.74 us after it (3 cycles and the 128 windows, and up
to 0.12 us more where windows fail while the loop pulls in the phase at which the
reference came back).
With `lol_restart` = 1 (the reset value) the return restarts the search (RESTART, RING, the
steps), as a loss of lock does; RESTART stops fb at the 3rd rising edge, before the fb side
has seen the pair move, so `ref_ok` rises only once the ring runs again in RING (by the 9th
rising edge after the return in the bench's 3 us case at ff, which checks 16).

Resets. rst_n is asynchronous and active low; it resets every flop at once. Its release is
brought into the clk_ref domain by two flops whose output enables every state change there.
The fb domain has no such synchroniser: its counters leave reset at 0, and the first count
changes only bit 0 of each (binary 1, Gray 1), so a release close to an fb edge can only
make that edge count or not.

## No reference at power-up

What the logic does. `rst_n` resets every flop; the clk_ref domain runs only from the third
rising edge of the reference after `rst_n` rises, so with no reference it stays in BIAS
with its reset outputs: hold 1, en_cp, en_ring, en_div and en_reg 0 (pump, ring, divider
and regulator off, the filter held at vhold, the bias on), locked 0, search_fail 0, the
band code and N at their reset values, and the status word (combinational, so it can be
read without the reference) `busy` = 1 with `code_valid` 0. The ring is off in BIAS, so fb
does not run and the watchdog cannot count: its flag stays 0 (the outputs are BIAS's, safe
already, and nothing forces them) and `ref_ok` keeps its reset value 0. No register write
is taken (a write needs a reference edge) and nothing times out: the logic waits as long as
the reference is missing. When the reference starts, the logic starts as after a reset (two
edges of synchroniser, BIAS's 64 cycles, RING, the search) with no new reset, and `ref_ok`
rises in RING: 1.32 us after the reference's first edge `en_ring` rises, and `ref_ok`
follows within 300 ns.

What the SoC does. Keep `rst_n` low (or the PLL powered down) until its reference runs,
where it can. Otherwise read `ref_ok` against a time-out on its own clock, counted from
`rst_n`'s release or from the reference's start, whichever is later: `ref_ok` = 1 within
7 us says that the reference runs and the ring sees it (1.32 us of BIAS, up to three
starts of the ring if it comes up latched, 2.64 us each, Ring restarts, and 300 ns); then
wait for `locked` (or `busy` = 0) as usual. `ref_ok` still 0 then, with `busy` 1, means
that no reference has come: the PLL stands in BIAS, safe, and starts by itself when the
reference comes (or take `rst_n` low again until it does); the one other way to that reading
is a ring that gave no fb in any of its three starts, and that ends in `search_fail` within
28 us (the end-band trial's time-out), which a missing reference never reaches. `ref_ok` =
0 during BIAS is not a lost reference: there the fb side has no clock. The corner case at
reset: a reference that stops in BIAS, or in any state where fb does not run (Ports,
above), is not seen by the watchdog, and `ref_ok` keeps the value it had: 0 in BIAS, where
it never rose, so the reading above still holds.

## Build

Icarus 13.0, the `iverilog` on PATH. ngspice's 13.0 runtime refuses a vvp file made by an
older Icarus.

    mkdir -p build/rtl
    iverilog -g2012 -DBAND=13 -DNDIV=12 -DSTART_TRACKING -o build/rtl/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
    vvp -n build/rtl/pll_ctrl_cosim.vvp +print_preset    # preset_dout = 011011100100011000001

The standby preset of a wake (bench wake), the standby ending at the 4th clk_ref edge:

    iverilog -g2012 -DBAND=13 -DNDIV=12 -DSTANDBY_PRESET -DWAKE_EDGE=4 -o build/rtl/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
    vvp -n build/rtl/pll_ctrl_cosim.vvp +print_preset    # preset_dout = 011011100100100000001

Verilator 5.046 through ngspice's `vlnggen`. vlnggen names its library after the first `*.v`
argument. Given only `.sv` files it writes a hidden `.so`, so copy the wrapper to a `.v` name
first:

    cd build/rtl && cp ../../rtl/pll_ctrl_cosim.sv pll_ctrl_cosim.v
    ngspice vlnggen -- --timing -DBAND=13 -DNDIV=12 -DSTART_TRACKING --top-module pll_ctrl_cosim pll_ctrl_cosim.v ../../rtl/pll_ctrl.sv

This writes `pll_ctrl_cosim.so`. `--timing` is needed for the wrapper's power-on delays.
`+print_preset` is left out of a Verilator build: with it, the library hung at the start of
ngspice's transient (Verilator 5.046, ngspice 45).

## In a deck

    ain [ref fb rst] [ref_d fb_d rst_d] to_logic
    .model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    actrl [ref_d fb_d rst_d]
    + [band4_d band3_d band2_d band1_d band0_d icp3_d icp2_d icp1_d icp0_d s2_d s1_d s0_d
    +  hold_d en_cp_d en_ring_d en_div_d en_reg_d locked_d search_fail_d ref_ok_d en_bias_d] pll_ctrl_cosim
    .model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p
    aout [band4_d ... en_bias_d] [band4 ... en_bias] from_logic
    .model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

For Verilator, use `simulation="./pll_ctrl_cosim.so"` and no `sim_args`.

- A loop started near lock builds the logic with `-DSTART_TRACKING`: TRACK from reset (hold
  0, en_cp, en_ring, en_div 1, the preset codes, code valid), the lock detector counting
  from the start. Without it the logic runs its whole start-up from BIAS (ring off).
- A loop woken from standby (bench wake) builds it with `-DSTANDBY_PRESET -DWAKE_EDGE=K` in
  place of `-DSTART_TRACKING`: STANDBY from reset (hold 1, en_cp, en_ring, en_div 0, the
  preset codes, code valid, the standby bit set); the wrapper's one register write
  (standby 0, lol_restart 1) takes effect at the K-th clk_ref rising edge after the reset's
  release (K >= 3: the logic runs from the third), and the logic's own rules follow: en_ring
  rises at edge K + 1 (WAKE), hold falls at K + 3 (RELEASE), en_cp and en_div rise at K + 4
  (TRACK). Without `-DWAKE_EDGE` the logic stays in standby. The same build around the loop
  model (model/pll_wake_tb.sv) gives the model's wake from that state.
- ngspice resolves the vvp (or `.so`) path against its working folder, not the deck's folder.
  Run the deck from the folder that holds the file (e.g. `build/rtl`).
- If the file is missing, ngspice can hang at the start of the transient. A deck should check
  for the file first, as `benches/cosim_smoke.sp` does with `fopen`.
- In the deck, the first node of a vector is the vector's most significant bit.
- The adc_bridge uses one threshold (`in_low = in_high`), so an edge never passes through U.
  Passing through U would give Verilog two rising edges.
- Keep `delay` larger than ngspice's first time step. With `delay=1p`, d_cosim warned of an
  "impossible delay".

## Operating point

At the operating point, d_cosim drives every output to 0. The Verilog values reach ngspice
only from the first time step: about 60 ps in `benches/cosim_smoke.sp`.

To start from the preset codes at the operating point, compile with `-DOP_PRESET`: dout then
carries each bit XOR its value out of reset. In the d_cosim output list, write `~node` for
exactly the bits that `vvp pll_ctrl_cosim.vvp +print_preset` prints as 1 (most significant
first, in the order of dout). The operating point then has the codes, and no output moves
at the start. A `~` that is missing or extra inverts that bit.
