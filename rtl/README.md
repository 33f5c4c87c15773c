# rtl: Urtide's control logic

| File | What it is |
|---|---|
| `pll_ctrl.sv` | Synthesisable SystemVerilog of the logic: start-up sequencer, frequency detector, binary band search, lock and loss-of-lock detection, standby and wake, register block. Its header has the states, windows, tolerances and timings, the register map and the clock-domain crossings; this page sums them up. |
| `pll_ctrl_cosim.sv` | Wrapper for ngspice's `d_cosim`, for simulation only: one input vector `din[2:0] = {clk_ref, fb, rst}`, one output vector `dout[17:0] = {band[4:0], icp[3:0], s[2:0], hold, en_cp, en_ring, en_div, locked, search_fail}`. Defines `-DBAND=0..31`, `-DNDIV=8..12`, `-DSTART_TRACKING`, `-DOP_PRESET`; plusarg `+print_preset` (Icarus). |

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

As in the block table, except that `reg_addr` is 4 bits wide (`reg_addr[3:0]`): the
register block has nine registers. `rst_n` resets every flop asynchronously. Holding
`rst_n` low until vdd is within its range is recommended, no longer a condition: the ring
starts differentially when `en_ring` rises with the supply up (its start-up holds,
spice/ring.spice), and the reset holds `en_ring` low; a ring that comes up latched anyway
(`en_ring` high while the supply ramps or dips) is restarted by the ring's start kicker
within a few hundred ns (cells/ring_kick.sch, bench ring_start) and, failing that, by the
logic (Ring restarts, below), at a cost of 2.64 us a restart.

## Sequencer

From reset: BIAS (64 reference cycles, ring off, filter held at vhold), RING (128 cycles,
ring and divider on, filter held), five search steps (STEP) and one more count, the
nearest-band step (NEAR) or, at code 0, VERIFY, DIV_OFF (the divider stopped for a
cycle), RELEASE (the hold released, the pump and the divider still off, one cycle), TRACK
(the loop runs: the pump and the divider come on at the same rising edge of the
reference). STANDBY, WAKE and FAIL as below; RESTART under Ring restarts. Every
wait is counted in reference cycles; without fb the starts are retried, then the search
ends in the end-band trial at code 0, whose time-out leads to FAIL, and in TRACK the lock
time-out (512 cycles) fires.
Without a reference an fb-domain watchdog (16 fb edges without the reference's Gray pair
moving) forces hold = 1, en_cp = 0 and locked = 0.

Why the divider comes on with the pump: while it is stopped, fb is low and every
reference edge sets the PFD's UP flip-flop. Released at the edge where the pump turns on,
the divider's first fb edge comes its first-edge latency later (6.6 to 10.2 ns at N = 12..8
in the logic bench's wakes: 0.33 to 0.51 of a reference period, the most at N = 8, ss),
resets that UP and is paired with that edge: the loop starts with fb late by the latency,
and the pump's first pulse has the right sign. Released half a period earlier (the
previous rule), the first fb edge came before that reference edge at N = 9..12 and cleared
the stale UP with the pump off, so the PFD paired the reference edge with fb's second
edge, about 17 ns later: a pump kick of 17 ns at full current and a slipped cycle.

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
  and fb then runs at 17 MHz or more: 21 edges or more in those 64 cycles, which start
  1.28 us after `en_ring`. A start that sees fb clears the count. After the third start
  without fb the sequence goes on as before: the search counts no fb, ends at code 0, the
  end-band trial sees no fb edge and its time-out leads to FAIL (`search_fail`); a start
  write from FAIL begins a new set of 3 starts.
- Stopped ring in TRACK: 16 windows in a row with no fb edge (delta = 0; fb at its slowest,
  17 MHz, leaves 2 at most) restart the ring through RESTART and RING whatever
  `lol_restart` says, and set `lol` as a loss of lock does (not in the end-band trial, where
  no lock was lost). `lol_restart` = 0 keeps the band and the loop for a loop that still
  runs; a latched ring gives no fb however long the loop waits, so keeping it would leave
  the clock stopped for good. With `lol_restart` = 1 the loss of lock itself restarts the
  ring first, at the first window without fb (the 3rd rising edge after the missing edge);
  with 0 the rule does at the 18th. The rule is off when the last RING's starts all gave no
  fb: then the end-band trial's time-out (FAIL) or, in manual mode, the lock time-out
  decides, as before.

No status bit or counter was added: the register map of `docs/datasheet.py` names every
bit of the status word, and the restarts show as `busy` (RESTART counts as a start-up)
and, in TRACK, as `lol`.

## Frequency detector and band search

fb's 5-bit Gray count is sampled on clk_ref's falling edge (exact at lock, where fb's edges
sit on the rising edges) and re-timed on its rising edge; each step counts a window of 64
reference cycles and keeps its bit when the count exceeds 64 (the ring is too fast; code 0
is the fastest band). Wrong decisions can only fall within 1/64 = 1.6 % above the target,
under the smallest band step of the table (at its slow end, in the committed model
parameters). After the five steps a sixth count (NEAR) takes the other band of the last
pair (k, k + 1) and keeps the one whose count is nearer 64: the loop is released in the
band that runs nearer the target at vhold (the wake starts there too). Search: 6 × 68
cycles = 8.2 us.

A search that ends at an end code (final code 31 with band 31 still too fast at vhold, or
code 0 with VERIFY counting under 64) runs the end-band trial: the loop is released in
that band as after any search, with the code not yet valid and `busy` still 1, and the
lock detector decides. The trial passes when `locked` rises, which in the trial needs 128
passing windows in a row (a frequency error over 0.4 % cannot show them); it fails when
`locked` has not risen 512 reference cycles after the edge that enters TRACK (the lock
time-out). Only then is `search_fail` raised: the safe state FAIL holds the filter at
vhold with the pump, ring and divider off and the band at the failing end code, until a
start write. (At ff_hot, 400 MHz lies inside bands 30 and 31 over the control window while
band 31 runs 441 MHz at vhold: that search ends at code 31 and the trial locks; at ff it
ends at band 29: the logic bench at the five corners on the committed model parameters of
3b9c44b.)

## Lock detector

In TRACK: a window of one reference period, tolerance 0 (one fb edge each period). So
`locked` is a frequency lock: it counts fb edges and says nothing of their phase. The
benches add their own phase criteria: the loop bench's `locked` figure also needs every
reference-to-feedback phase error under 80 ps over its window; the logic and model benches
time the phase error under 50 ps for 20 reference cycles.
`locked` rises after 24 passing windows (128 in the end-band trial): with START_TRACKING at
the 27th clk_ref rising edge after the reset is released, from RELEASE at the 26th edge
counted from TRACK's first; both within 30 reference cycles. It falls within 2.5 reference periods of a slipped fb edge,
and for a 1 % frequency error within 53 cycles from zero phase error. After a loss of lock
in TRACK, 128 passing windows are needed (longer than the 100-cycle slip period of a 1 %
error). A loss of lock (or the lock time-out) sets the sticky `lol` bit; `lol_restart`
chooses between a new search (1, reset value: RESTART, RING, the search) and keeping the
band with the loop running (0), except for a stopped ring (Ring restarts, above).

## Standby and wake

Standby (control bit 1) turns ring, pump and divider off and closes the hold switch at
the next rising edge: the filter is held at vhold for as long as the standby lasts, the
band code is kept, the bias stays on. (A floating vctrl drifts: the running reference
keeps the PFD's UP set, and the off pump leaks through its UP switches; on the
transistors it settled at 0.90 to 1.08 V, from where the loop relocked in up to 3.7 us.)
A search under way (its end-band trial included) ends (code not valid). Wake with a valid
code: WAKE (ring on, filter still held, 2 cycles), RELEASE (hold open, 1 cycle), TRACK
(pump and divider on at the same edge, as above): no search; the loop starts from vhold
in the kept band, as after a search. Without a valid code, wake runs the whole search.
The relock figure holds for a standby of any length (the filter is held at vhold
throughout; the bias stays on); the README's results give it (bench model at N = 12, after
5 us and after a standby long enough to settle), and the logic bench prints its wakes
after 1 us.

## Register map (clk_ref domain; written at clk_ref's rising edge while reg_we = 1)

| addr | name | bits |
|---|---|---|
| 0 | control | 0 start (write 1: restart, a new search or the manual band: through RESTART when `en_ring` is high or in RESTART, RING at once from FAIL or STANDBY; ignored in BIAS and in standby; reads 0), 1 standby, 2 manual (no search: use the band register), 3 lol_restart (reset `LOL_RESTART_RESET` = 1); 7:4 read 0 |
| 1 | band | 4:0 the band code; a write sets it and marks it valid at once, except during a search (its end-band trial included), when it is refused and `wr_refused` set |
| 2 | ndiv | N = 8..12 (s = N - 8; icp = the table's code for N); a write outside 8..12 is refused (N unchanged) and sets `wr_refused` |
| 3 | status | 0 locked, 1 search_fail, 2 busy (start-up or restart (RESTART), search with its end-band trial, or wake under way), 3 lol (sticky), 4 wr_refused (sticky), 5 ref_lost (sticky), 6 in standby, 7 code_valid; write 1 to bits 3..5 to clear them |
| 4..8 | pump code table | 3:0 the icp code for N = 8, 9, 10, 11, 12 |
| 9..15 | | read 0, writes ignored |

Reset values are parameters of `pll_ctrl`: `BAND_RESET` (16), `NDIV_RESET` (12, clamped to
8..12), `LOL_RESTART_RESET` (1), `START_TRACKING` (0), and the pump code table
`ICP_N8`..`ICP_N12` in one marked block at the top of the parameter list: code 1100 (30 uA)
at every N, from the measured oscillator gain (the block's comment gives the figures: this
ring's gain grows in proportion to its frequency, so Icp * Kvco / N is held by a constant
current). `rst_n` resets every flop
asynchronously; the clk_ref domain runs from the third clk_ref rising edge after `rst_n`
rises (two-flop release synchroniser), and takes register writes from then on.

## Clock domains

clk_ref and fb cross only through: the fb Gray count (falling-edge flop, then rising-edge
flop in the clk_ref domain), the watchdog's ref_lost flag (two clk_ref flops) and its
acknowledge (two fb flops), and the reference's 2-bit Gray pair into the watchdog (two fb
flops). The watchdog's flag gates hold, en_cp and locked through one gate each.

## Build

Icarus 13.0, the `iverilog` on PATH. ngspice's 13.0 runtime refuses a vvp file made by an
older Icarus.

    mkdir -p build/rtl
    iverilog -g2012 -DBAND=13 -DNDIV=12 -DSTART_TRACKING -o build/rtl/pll_ctrl_cosim.vvp rtl/pll_ctrl_cosim.sv rtl/pll_ctrl.sv
    vvp -n build/rtl/pll_ctrl_cosim.vvp +print_preset    # preset_dout = 011011100100011100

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
    +  hold_d en_cp_d en_ring_d en_div_d locked_d search_fail_d] pll_ctrl_cosim
    .model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p
    aout [band4_d ... search_fail_d] [band4 ... search_fail] from_logic
    .model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

For Verilator, use `simulation="./pll_ctrl_cosim.so"` and no `sim_args`.

- A loop started near lock builds the logic with `-DSTART_TRACKING`: TRACK from reset (hold
  0, en_cp, en_ring, en_div 1, the preset codes, code valid), the lock detector counting
  from the start. Without it the logic runs its whole start-up from BIAS (ring off).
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
