# Design failures

Short notes of each design failure met in Urtide: the symptom (in bold), its cause, the fix (or
"Not fixed"), and the run that shows it: bench and corner (`signoff sim signoff/urtide.toml BENCH
--corner C` after `make netlist`, shortened to `BENCH --corner C`; C is tt, ss or ff), or a
scratch run (a deck run outside signoff under build/, not committed; its figures are not a
committed bench's). Tool quirks met on the way are in the section *Tool facts met*.

## Behavioural loop (benches/loop_behavioural.sp, plain ngspice)

- **PFD reset wired to the flip-flops' set input** (seen on reading the deck after its first run).
  Cause: the XSPICE d_dff takes data, clk, set, reset, and the reset net was given third. Fix:
  reset on the fourth port; the next run (ref 400 ps late) settled from -408 ps to within 25 ps in
  about 0.7 us.

## PFD-to-pump interface (cells/pfd.sch, cells/cp.sch, the fb driver in spice/pll.spice; bench pfd_cp_offset)

Bench pfd_cp_offset gives the zero of the net charge per reference cycle against the input
offset: the static phase error that the loop settles to.

- **The zero of the net charge sat at -64 ps at ss** (first run of pfd_cp_offset). Cause: up/dn
  came from Q_N, upb/dnb from Q (one inverter later): pairs skewed 52 to 65 ps at ss lengthened UP
  and shortened DN. Fix: like edges through like gates, each Q_N slowed by two dummy inverter
  loads (pairs within 11 ps): -9.1 ps ss, +2.2 ps tt, +10.8 ps ff (pfd_cp_offset, code 1100).
- **Cross-coupled inverters on the PFD's pairs moved the zero from -64 to -72 ps at ss** (scratch
  runs of pfd_cp_offset): set edges within 3 ps, reset edges 13 to 26 ps apart. Cause: the net
  charge follows like edges, not the pair's crossing, and the latch's fight moves them unequally.
  Not used.
- **Both output switches on the late line of their pairs: 0.22 fC at ss but 0.75 fC at ff**
  (ideal-source scratch deck). Cause: UP (PMOS pair) and DN (NMOS pair) answer a given skew
  differently, and differently at each corner. Fix: pairs that cross together (above).
- **Minimum steering switches had 0.16 V (PMOS) and 0.14 V (NMOS) of overdrive at ss**, so each
  pair steered as soon as either gate moved. Fix: PMOS 0.15/0.26 um, NMOS 0.15/0.3 um per unit
  (at least 0.31 V and 0.24 V at ss): zero within -5.5 .. +4.9 ps over out = 0.35 .. 0.80 V at tt,
  ss, ff, against -11.8 .. +5.8 ps (scratch runs, code 1100).
- **The fb driver's strength moved the zero: +13.6 ps at ff with sg13g2_buf_4, -28.7 ps at ss
  with sg13g2_buf_1.** Cause: a slower clock edge delays a kit flop's clock-to-Q, about 0.4 ps per
  ps of 10-90 % time at ss and ff. Fix: a drive-2 driver, two sg13g2_buf_1 in parallel. Not fixed:
  the residual at ff (most of the +13 ps): the bench's reference edge is the same at every corner.
- **The loop bench could not find the fb driver's kit cell: `unknown subckt ... sg13g2_buf_2`**
  (`loop --corner ss --at ndiv=12`). Cause: a command bench gets only the kit cells that its leaf
  cells use. Fix: two sg13g2_buf_1 in parallel (pfd_cp_offset at code 1000: -8.0 / +4.6 / +13.3
  ps at ss / tt / ff, against -7.4 / +4.9 / +13.3 ps with sg13g2_buf_2).
- **The loop's first-edge run found no operating point at ss and tt** (`loop --corner ss --at
  ndiv=12`, and tt). Cause: kit cells take their output first; the fb driver lines drove fb_div
  and left fb undriven, and `xholdb` left holdb floating. Fix: output first in both lines
  (`xholdb holdb hold ...`, `xfbdrv0 fb fb_div ...`); scratch trials made before are void.
- **At ff the zero moved from +7.9 ps with a 20 ps time step to +12.4 ps with 10 ps**
  (pfd_cp_offset at ff). Cause: the fb edge (35 ps) is under two steps long. Fix: a 10 ps step.
- **A dc sweep of a second filter in pfd_cp_offset started with "Dynamic gmin stepping failed".**
  Cause: the whole deck's operating point without the transient's initial conditions. Fix: the
  filter's leakage is measured in cp_match, whose dc operating point converges (lpf_leak_pa).

## Loop filter (cells/lpf.sch; the loop equations of Fahim, Clock Generators for SOC Processors, section 2.3; bench loop)

- **The first filter's peaking was 1.54 dB at N = 12, about 2.1 dB at N = 8 at tt** (R1 7.5 kOhm,
  C1 40 pF, C2 2 pF, Icp = 2.5 uA x N; scratch run of the loop equations). Cause: the ring's gain
  grows with frequency, so N = 8's loop gain was about 0.66 of N = 12's. Fix: one pump code at
  every N (Kvco/N 54 MHz/V within 1 % over N at tt, ring_bands) and more damping (next note).
- **Too much damping left the ss loop unsettled: locked = 0, static_phase_error_ps = 73.4** (R1
  11.0 kOhm, C1 69.9 pF, C2 1.75 pF). Cause: the preset's vctrl, about 4 mV off at ss, moves C1
  through R1, a tail of R1*C1 (0.95 us). Fix: R1 8.75 kOhm, C1 59.9 pF, C2 1.50 pF, code 1100: ss
  locked = 1, 56.6 ps (`loop --corner ss --at ndiv=12`). Not fixed: the ss tail outlasts the run.

## Divider (cells/swallow.sch, cells/dffs.sch, cells/dff.sch; bench divider_range)

Scratch runs here are copies of the divider_range stimulus with internal nodes saved.

- **The count failed at 3.4 GHz at ss (N = 9)**: mc, from the decision flop's slave NAND, fell
  226 ps after the count edge. Cause: the slave's s node waits for clkb, and the NAND drives mc's
  load from a slow input. Fix: decision flop without set (cells/dff.sch), an output inverter 2 / 1
  um driving mc: mc rose 129 ps and fell 176 ps after the edge (scratch, ss, 3.0 GHz, N = 10).
- **The count then failed at 3.5 GHz at ss (N = 9 to 11; 3.45 GHz holds).** Cause: the prescaler:
  in a divide-by-2 cycle after a divide-by-3, tspc_presc's a1 starts at 0.4 V and is 0.53 V at the
  edge that reads it. Not fixed: a 15 % margin over the 3 GHz top of the range at ss (scratch, ss;
  the widened scratch sweep of divider_range).
- **With a clocked-inverter slave the master settled 614 ps after the count edge at 3.5 GHz, ss
  (next count edge at 571 ps).** Cause: the gate, its inverter and the master take 110 to 190 ps
  each at ss. Kept the static-output flop: it settles 449 to 515 ps after the edge at 3.0 GHz,
  before the next at 667 ps (scratch, ss).
- **Checking one fb period missed miscounts near the limit** (3.3 GHz, N = 9 and 10, ss). Cause:
  the cycles before the first fb edge are not the steady state. Fix: the margin point (3.3 GHz)
  checks two periods; 0.3 GHz and 50 N check the first (scratch decks dr_old_ss, ss).
- **With a tran step of 1/10 of the input period, N = 11 passed 3.5 GHz at ss**, which fails at
  1/20. Kept 1/20 (scratch scan, ss).

## Control logic (rtl/pll_ctrl.sv; bench logic)

Bench logic: `make netlist rtl && signoff sim signoff/urtide.toml logic` (tt, ss and ff on
model/params/{tt,ss,ff}.txt). Notes before the wake kick ran on provisional model parameters.

- **The reference watchdog did not force hold, en_cp and locked within 3 us of the reference
  stopping** (case "reference stopped", ff). Cause: with the reference gone the ring slows, and 32
  fb edges took longer than 3 us. Fix: 16 fb edges and a registered 2-bit Gray count of the
  reference: safe outputs forced 0.725 us after the stop (the model's provisional ff file).
- **On wake the model's phase error started at +9 to +14 ns (N = 12..8), relock 1.20 to 1.30 us**
  (development run, tt). Cause: the divider's first fb edge comes 5.6 ring cycles after en_div;
  the sequencer assumed a full count. Fix then: en_div from a falling-edge flop (logic bench 0.60
  to 1.14 us). Superseded by the wake kick (below).
- **A cycle slip dropped locked at the third rising edge, and a 1 % error from +200 ps took 53
  cycles**, where the header said the first or second edge and 51. Cause: the header left out the
  falling-edge sample's half period and the state register. Fix: the header states 2.5 reference
  periods and 53 cycles; the bench computes its bound from the start phase.
- **Every search case of the first logic bench failed "trial 0 is code ..."**. Cause: the
  recorder logged band changes, and the first trial code (16) is the reset code. Fix: the band is
  logged at every falling edge while the filter is held.
- **"ndiv reads 12 after writing 8" in every case of the first logic bench run.** Cause: the bench
  wrote at the first rising edge after rst_n rose; pll_ctrl takes writes from the third. Fix: the
  bench waits three edges after a reset.
- **The wake kick: fb's first edge came about 3 ns before the reference edge at N = 12 (tt), the
  pump ran 17 ns at full current, and fb slipped a cycle.** Cause: the release half a period
  before that edge, with the divider's latency under half a period. Fix: release at TRACK's first
  edge: fb's first edge 0.33 to 0.51 of a period after it (logic bench); relock_us 1.28 us tt.
- **search_fail with a reachable reference at ff, N = 8 (end code 31).** Cause: the search flagged
  code 31, although 400 MHz lies inside bands 30 and 31 over the control window. Fix: the end-band
  trial (rtl/pll_ctrl.sv, "band search"): locked within 512 cycles of TRACK, or search_fail. After
  it ff N = 8 locks 129 cycles after TRACK's first edge (logic bench).
- **The bench's unreachable references were reachable in the end band** (ff, N = 8, 48.479 MHz).
  Cause: they lay 5 % beyond the end band at vhold. Fix: 10 % beyond the end band's reach over
  vctrl's whole range in the model; new end-band trial cases: all 6 passed, locked 129 to 146
  cycles after TRACK's first edge.
- **The lock detector case saw locked at edge 27 in place of 26 (tt).** Cause: the synthetic fb
  skipped its edge at the release's edge. Fix: its first edge syn_offset after that edge.
- **`search_fail rose at edge 513 of TRACK, expected 512` (tt and ff).** Cause: the bench expected
  the time-out one edge early. Fix: the checks count from TRACK's first edge.
- **15 failed checks of the logic bench, all at ss.** Cause: the model's static phase error at ss
  (about -63 to -69 ps, the pump's net charge). Fixed by the PFD-to-pump redesign, with parameters
  regenerated after the ring's drift fix (`make model-params`, commit 5077be8): 0 failures (0 at
  the five corners in the clean-clone CI of 5245e97).
- **The reset test failed 4 checks after the pump table became code 1100 at every N**: `in reset:
  d1 band 19 icp 12 s 3 ctl 0111` (commit fb73a90's tree). Cause: reset_tb.sv expected the old
  table's code (icp = 11) for N = 11. Fix: it expects code 12.
- **The logic bench failed 10 checks at ff on the extracted ring's parameters**: the extracted
  band 31 reaches 400 MHz at N = 8, so "standby during the end-band trial" ran no trial. Fix: the
  case takes band 31's end-band target as the end-band trial case does (0 failures, 30 cases).

## Loop model and its parameters (model/pll_model.sv, urtide/blocks.py, model/gen_params.py; bench model)

Bench model: `signoff sim signoff/urtide.toml model --corner C` (`make model CORNER=C`).

- **The model hung at its first internal event** (model/pll_model_step_tb.sv, Icarus). Cause: an
  event tolerance of 2e-18 s against the 1 fs precision: a wake-up 0.5 fs early re-armed a delay of
  0 for ever. Fix: a 2 fs tolerance; the run then took 2.2 s for 80 reference cycles.
- **A ring started from en drifts for tens of ns** (tt): the period fell 0.3 % a period at 9 to 11
  ns, 0.05 % a period at 20 ns. Fix: the frequency chains start the ring with the deck's `.ic`
  kick (settled within two periods); ring_start_s comes from a separate short run from en.
- **The cheap ring runs are within 0.3 %, not 0.2 %** (tt, against urtide.ring.ACCURATE): band 10
  0.27 % and band 15 0.19 % low at 25 steps a period; chgtol 3e-14 at 30 steps gave 0.08 % and
  0.01 % at 1.6 times the CPU time. Kept at 25 steps: the oscillator gain (a difference) moves less.
- **The first period after a band step is long**: up to 1.6 % at vhold, 5.2 % at 0.35 V; the next
  agree within 0.05 %. Fix: one period skipped, which must agree within 15 % with the measured one.
- **The pump's net charge depends on the time step** (code 12, tt: 1.127 / 1.149 / 0.485 / 3.78 fC
  with a 5 / 20 / 50 / 200 ps step; later 0.57 fC at code 1100 with 20 ps, 0.04 to 0.07 fC with 10
  ps). Fix: a 10 ps step (urtide.blocks.pfd_pump, PFD_MAX_STEP; tighter tolerances failed the
  operating point at ss_cold); the parameters of the five corners measured again with it.
- **At ss the model never relocked to under 50 ps** (`model --corner ss`, logic before c944d57):
  the error settled at -68.7 ps. Cause: the pump's net charge (1.98 fC at code 12, 28.9 uA: -68.4
  ps). Fixed by the PFD-to-pump redesign: relock_us at ss 0.42 us (clean-clone CI of 5245e97).
- **After the wake a cycle slipped (tt, logic of 3478883), and the relock figure took it as a
  crash.** Cause: UP pumps about 17 ns of full current before fb's first edge, and
  urtide.measure.phase_errors refuses a slip. Fix: relock_figures pairs each reference edge with
  its nearest fb edge (urtide.model.nearest_errors): 1.48 us at tt. The kick: *Control logic*.
- **The planted circuit fault** (fault_circuit_model_row, cp_dn_leg_short.patch: MND3 m = 8 to
  m = 7), on a patched copy (`model --corner tt`): parameter_drift_pct 12.3 %, row
  model_parameters missed, bw_max 2.70 MHz (2.81 without it), no relock (-77.5 ps).
- **No relock at ff: "the phase error was under 50 ps for the last 0 edges only"** (`make
  model-params`, commit fb73a90). Cause: the run ended 3 ps after a reference edge, paired with the
  fb a period earlier. Fix: reference edges after fb's last edge (by more than half a period) are
  left out; a test with the last fb edge removed (tests/test_model.py).

## Ring (spice/ring.spice, cells/band_bank.sch; bench ring_bands)

- **The ring woke into a static common-mode state** (start-up runs at ss): every phk equal to
  ph(k+4). Cause: each stage's weak latch cannot pull its outputs apart; the first holds (ph0, ph3)
  let go at once with en. Fix: holds on ph0 and ph7, released only when vring has risen; benches
  without them start the ring with `.ic` on ph0 low and ph4 high.
- **The ring bench and the loop picked different bands for 600 MHz: band 9 and band 10.** Cause:
  two rules in two files. Fix: one rule, urtide.ring.serving_band, which both benches call: band
  10 at tt (`ring_bands --corner tt`, and the loop bench's preset).
- **`run c3v0: not settled (599.9 then 607.1 MHz)`** (`ring_bands --corner ss`). Cause: the ring
  settles from its kick over about 10 ns, and with 30 steps a period a crossing can be 27 ps off.
  Fix: table and search runs skip at least 4 ns, measure four periods and take halves of two
  periods within 1 % (urtide.ring TABLE, SEARCH).
- **The ring's slow drift: 599.74 MHz at 10 to 20 ns after the start, 600.6 to 600.7 MHz from 300
  ns** (scratch, tt, band 10); the loop tracked it from its preset. Causes: vbp, shared with the
  buffers' tail gates, fell 1.0 mV over 300 ns; the bank's off plates floated. Fix: cells bias'
  MP7/MN3, band_bank's holds MH0..MH4: within 0.003 % from 5 ns at tt, 10 ns at ss (ring deck).
- **The chained band runs read a band up to 1.1 % low after a step that switched capacitors off.**
  Cause: the plate holds take an off plate to its node's level over a few periods; it decided the
  search's band at tt (band 4, 2.45 % fast at vhold). Fix: one band table (urtide.ring.band_table),
  its settle growing with the capacitance switched off: band 5, relock 0.88 us (tt, of 2ddc0e7).

## Ring's loads, the V2I and the ring configuration (cells/v2i.sch, spice/pll.spice, urtide.ring.ring_node_loads; benches v2i_window, ring_spacing; signoff/ring.toml, bench ring_core)

- **The V2I's floor current was 8 to 9 % low: 343 / 320 / 396 uA at tt / ss / ff against 6 x 60
  uA** (v2i_window). Cause: the enable switch MSF in MF's source (9.6 mV at tt), none in MB's.
  Fix: MSB, an always-on copy in MB's source, and MSF m = 3: 373 / 347 / 432 uA. The MV leg's
  switch MSV adds 4.7 to 5.9 % to RV (msv_share_pct), which the measured gain includes.
- **The divider's clock buffer loaded two of the eight ring nodes: spacing error 1.24 / 1.72 /
  0.97 ps at tt / ss / ff at the lane loads** (ring_spacing, nominal devices). Cause: the ninth
  buffer (xbufd) on ph0 and ph4 only. Fix: a cap_cmim of 1.36 um x 1.36 um (about 3.0 fF) on each
  of the other six nodes: 0.41 / 0.71 / 0.33 ps at the lane loads.
- **At ss the V2I's top current is 5 % short of its held-vring figure** (no failure): 0.949 mA
  into a held 0.80 V, 0.904 mA into the ring (vring 0.917 V, MPO with 0.22 V left). Not changed:
  the range row is still met at ss (band_margin_pct 16.01 %, ring_core).
- **Bench v2i_window stopped on "singular matrix" at n.xbias.xrh1.nr1#i2** (no row reads it, so
  CI never ran it). Cause: its dc deck had no shunt for the kit rppd's internal nodes. Fix:
  `.options rshunt=1e12`, as the other dc decks (`signoff sim signoff/urtide.toml v2i_window
  --corner tt` runs).

## Ring layout (layout/ring.tcl; signoff/ring.toml, bench ring_core)

- **Phases coupled unevenly, 0.1 to 3.8 fF a pair** (signoff extract, tree of e37277b). Cause: the
  bank rows' Metal2 stubs 0.3 um apart across the phase bus. Fix: a vss guard 0.5 um to each side
  of every stub, and the stage pins 2 um apart.
- **The b1 and b2 bottom plates shorted.** Cause: the cap_cmim generator's bottom-plate tab reaches
  half a spacing past an array's end. Fix: the b1 and b0 units moved 0.6 and 0.9 um up.
- **Magic: "can't overlap between subcells".** Cause: a Via1 on a generator's own contact. Fix:
  Metal1 run out of the device first, the via beside it.
- **TopMetal1 spacing errors** (kit's KLayout deck): a strap 1.58 um from the units' top plates.
  Fix: moved.
- **en shorted to enb** (LVS): a via stack's Metal2 pad on the enable inverter's drain. Fix: moved.
- **The extracted ring is slower than the schematic's**: band 0 at 0.35 V 517 against 870 MHz at
  tt. Cause: 77 fF of wiring on each phase node against the 5 fF estimated. Not resized: the
  targets stay in two adjacent bands (ring_core margin 19 / 9.6 / 21 %, layout of a7d17e8); bench
  model at tt: 2.62 to 3.15 MHz, 0.95 dB, against 2.74 to 3.18 MHz and 0.93 dB.
- **ring_bands measured no band at tt on the extraction: `measure tc_ when(WHEN) : out of
  interval`** (layout of a7d17e8). Cause: the first run was sized for 545 MHz at least, and the
  extracted band 0 ran at 517 MHz. Fix (c9c84c5): guess 0.9 GHz, margin 2.6: 5 targets, margin 19 %.
- **The extraction cost 1.5 to 2.5 times the schematic's CPU**: 276 MOS instances against 92
  devices; merged fingers are not exact with this kit (the ring deck 7 % fast, scratch). Fix:
  fewer, wider fingers (stage PMOS 2 x 7.5 um, b4 2 x 6 um, b3, b2, the holds and dummies one
  finger): 156 MOS instances (layout of 8781776).
- **Two-finger drains on the outer contacts**: each node's junction 10.75 um2 and 72.4 um. Fix:
  the drain on the middle contact (8.50 um2, 56.8 um).
- **The phase bus's 0.3 um gaps to its shields**: 75 fF a node, 51 fF of it to vss. A pitch of 0.8
  um (0.6 um gaps) gave 66.5 to 67.2 fF, band 0 at tt from 517 to 554 MHz at 0.35 V.

## Noise budget (urtide/noise.py; benches budget and model)

- **The jitter estimate was 18.4 / 18.6 / 16.2 ps at tt / ss / ff** (bench budget, tree of
  b5e38dd), over 12 ps. Cause: the bias block's current noise, times 18 in the V2I, was 70 to 76 %
  of rj^2. Fix: an RC low-pass (rppd 40 kohm, 10 pF NMOS gate, about 0.4 MHz) between MB's gate and
  MF's: 8.3 ps at tt, 9.6 ps at ss (bench budget, extraction of the first layout).
- **Kicks read by window means came out 8 % short** (linearity 1.118). Cause: a slow mode of about
  0.52 periods. Fix: each kick's level fitted as L + B exp(-t / tau) (linearity 1.007).
- **The white level of a device held by DC sources rises as f^2 above about 1 GHz.** Fix: the
  least value over 1 to 10 GHz.
- **`wrdata` of a noise plot with per-device contributions mislabels its columns** (645 names for
  565 columns). Fix: `write` in ASCII raw format.
- **`pytest.approx`'s default absolute tolerance (1e-12) passes any two noise densities.** Fix:
  abs=0 in every comparison of densities.
- **With 97 kicks the kicked run's last crossing moved past the cut.** Fix: crossings paired by
  index from the start.
- **The V2I's filter switch, a PMOS with its gate at 0 V, stayed off** at ibias's 0.46 V: the
  current 10 % short at 6 us (tt, scratch deck of bias and V2I). Fix: an NMOS switch driven by enb:
  0.1 % (tt) and 0.25 % (ss) short at 3.84 us, the end of the logic's BIAS and RING waits.
- **The budget's linearity check failed at ss: 0.968 times twice the kick of q** (bench model at
  ss, tree of e4af646). Cause: the kicks' short windows, not nonlinearity (half the charge 0.951).
  Fix: kicks two cycles apart (rj 10.4 ps at ss).

## Eight phases under mismatch (bench ring_phases, spice/pll.spice's loads)

- **The spacing row is missed: 15.9 ps, the worst of 20 samples at tt, 8 of them over 10 ps**
  (`ring_phases --corner tt`, tree of 57e32bb). Cause (scratch, one group's mismatch at a time):
  the phase buffers 4.7 ps rms, the ring stages 2.8 ps; the best buffer resize (the cell x 2) 3.48
  ps. Open: both the phase buffer and the ring stage's main inverters need less mismatch.
- **Only the divider's buffer loaded ph0 and ph4.** Fix: seven dummy phase buffers (nominal
  spacing 0.35 ps against 0.51 ps with the 3 fF dummies; +1.41 mW at tt); the ring ran slower and
  the model parameters, drifted 2.2 to 3.1 %, were regenerated.
- **At 60 steps a period the lane crossings moved 1 to 2 ps from period to period.** Fix: 120 steps
  a period (240 agreed within 0.1 ps).
- **A settling tolerance of 0.25 ps failed 5 of 20 samples** (spacings move up to 0.33 ps between
  periods under mismatch). Fix: 1 ps.
- **ngspice .control:** a `let` between a `tran` and `destroy all` dies with that run's plot;
  `meas` lines read as figures (the deck uses vector operations); signoff strips the deck's
  indentation; an unbounded `while` ran 182 transients (the deck bounds its runs by count).
- **Kit mismatch model:** mm_ok=0 on one device changes every other device's draw; a `.param`
  after the model libraries overrides the kit's mismatch sizes; dl and dw are drawn once a device.

## CI budget

No design failure is recorded here; CI's budget is on the open list (ci_budget).

## Block swaps (bench loop_swaps, now removed)

Bench loop_swaps ran the behavioural loop with one block at a time on transistors: no swap broke
lock (second run: 6.5 to 25.6 ps over the last 20 cycles, 22.3 ps all behavioural).

- **The lpf variant stalled at 0.907 us.** Cause: bridges with equal low and high thresholds
  (vdd/2): a node resting there toggles the event loop. Fix: 20 % hysteresis (0.4 and 0.6 vdd);
  it then locked. The IP's loop keeps vdd/2 on ref and fb, whose edges are driven.
- **The div variant aborted in the second run: `Timestep too small; time = 2.86093e-07 ...`**
  (with the hysteresis bridges). Not fixed: the bench is gone; bench loop runs this divider.

## Closed loop on transistors (bench loop, `signoff sim signoff/urtide.toml loop --corner C --at ndiv=12`)

- **The loop at ss did not lock: its phase error settled near -111 ps, over the 80 ps limit**
  (`loop --corner ss`; -62 ps tt, -23 ps ff, fb early). Cause: the PFD's skewed pairs and unequal
  input edges (*PFD-to-pump interface*). Fix: that redesign (-9.1 / +2.2 / +10.8 ps at ss / tt /
  ff); with the final filter ss locks (56.6 ps, still settling; *Loop filter*).
- **The band preset search stopped: `measure tc_ when(WHEN): out of interval`.** Cause: a time
  window sized for 600 MHz, with a band near 300 MHz. Fix: urtide.ring.serving_band (*Ring*), each
  SEARCH run's window from the frequency guessed for its band (benches/loop.py, preset).
- **The divider's first period was N - 1 in one run** (tt: +249.6 ps, then -1465.6 ps). Cause:
  with -DOP_PRESET en_div was 1 from the operating point, the counters in any state. Fix (commit
  a4941de): -DSTART_TRACKING, en_div 0 at the operating point, rising at 1 ps (no run recorded).
- **With the redesigned PFD, pump and filter the ss loop still missed: locked = 0, 140 ps,
  step_error_pct 69 %** (fb73a90). Cause: the preset vctrl 4 mV above the settled one (0.568
  against 0.564 V): the ring's slow drift (*Ring*). Fix: its two causes; on 5077be8: 10 / 20 / 10
  ps, step_error_pct 5 / 4 / 6 % at tt / ss / ff, locked at all three.
- **The model's step response started without the transistor loop's small frequency step.** Fix:
  the model starts at its lock point plus the preset less the settled vctrl (step_start):
  step_error_pct 5 and 10 % at tt and ff before, 5 and 5 % after (tree of 3b9c44b).
- **The static phase error was read on the step's slow tail: static_phase_settled = 0 at tt, ss
  and ff** (clean-clone CI of 274bc07). Cause: C1 gives the step's charge back with R1 C1, about 22
  reference cycles. Fix: a second, settled run, led in by 8 cycles (SETTLED_LEAD, after the ss
  run of the CI of 2ddc0e7): tt on aabe400 10 ps, static_phase_settled = 1.

## Loop bench: cost and numerics (benches/loop.py)

The XSPICE cut of trtol is in *Tool facts met*.

- **The 33 ps step put the pump's charge 0.6 fC a cycle off**: static phase error 67.69 ps at tt,
  55.92 ps in the convergence run. Cause: the pump's pulses (about 0.47 ns a cycle) on 33 ps steps
  (scratch deck: -0.430 fC at 4.1 ps, +0.169 fC at 33 ps). Fix: reference corners every 66 ps from
  300 ps before to 750 ps after each rising edge (ref_source): -0.463 fC at 33 ps.
- **The reference's corners put a numerical spur on clk0: -62.55 dBc with the 33 ps step, -72.01
  dBc in its convergence run** (-72.67 and -75.49 dBc without). Cause: the ring's numerical phase
  error follows the step, modulated at 50 MHz. Not fixed: the spur is printed to 10 dB (`-60`), the
  static phase error to 10 ps; the limit is -32 dBc.

## Runner and measurements (urtide/spice.py, urtide/measure.py, the benches' error handling)

Found by a known-answer test or a mutation of the code (`python3 -m pytest tests`), except where
a run is named.

- **A clean-clone CI failed in bench ring_core: NameError on run_main**, called without its
  import. Cause: the tests imported each bench's module but never ran one. Fix: the import, and
  a test that starts every command bench without signoff's environment and expects its own
  failure message and its usage record.
- **A time-out escaped as subprocess.TimeoutExpired**, a traceback, not the bench's failure line.
  Fix: run() raises SpiceError.
- **The loop's settling time was one reference cycle early.** Fix: urtide.measure.loop_figures's
  settle_s; every settling figure made with the old definition reads 20 ns early.
- **A loop that started with fb early passed the start check** (abs(error) >= 200 ps). Fix: the
  first reference edge's error must be +200 ps or more, with an fb edge within half a period.
- **No test caught a spur without its window, a spur at twice the reference, or the power of the
  whole run.** Fix: known-answer tests of each.
- **ring_spacing's first run crashed after its 6-minute preset: `KeyError: 'v(ph4'`**, a traceback.
  Fix: the name, and KeyError among the errors the bench reports as a failure.
- **Bench model at tt lost the kit's models in the clean-clone CI of 040c9e3: `Unknown model type
  psp103va`.** Cause: two runs sharing a folder raced on `.spiceinit`, written before every run.
  Fix (ccc9cc0): `.spiceinit` written once per folder content, atomically (os.replace).

## Tool facts met

Each: the quirk, what it broke, and the way round.

### ngspice 45

- **XSPICE devices cut the truncation-error tolerance trtol from 7 to 1.** Broke: the loop deck
  with the co-simulated logic (about 100 minutes for 1.66 us, tt). Way round: `set xtrtol=7`; the
  first fb edges moved by at most 21 ps in 53 ns (0.04 %), the ring period by 0.3 ps in 2.41 ns.
- **At a met `stop when` ngspice prints `doAnalyses: pause requested` or `... Too many iterations
  without convergence`, then `tran simulation interrupted`.** Broke: the runner's log scan. Way
  round: run(..., expect_stop=True) accepts exactly the two lines after the condition, and fails
  when the deck did not stop.
- **A mistyped control line (`sett xtrtol=7`) and a `print` of a missing vector only warn.** Broke:
  the runner passed both. Way round: both patterns in the runner's log scan (tests/test_spice.py).
- **With `.options klu` the loop deck's operating point prints `Warning: singular matrix`.**
  Broke: the runner refuses it. Way round: the loop deck runs with Sparse (KLU: about 3 %).
- **`echo $&x` prints six significant digits; in a control block `>` is an output redirect**
  ("ambiguous output redirect"). Way round: figures printed with `print` (numdgt digits), read by
  urtide.spice.meas_values; comparisons use `gt` and `lt`.
- **After `resume`, a met 'stop when' prints "simulation interrupted" without the analysis's
  name** (bench ring_start at tt). Fix: the runner takes it with or without the name (_STOP_TAIL;
  test). `stop when` conditions stay until `delete all`.

### Icarus Verilog 13

- **Icarus 13 refused the first register block** (`iverilog -g2012`: an unpacked-array assignment
  pattern, an enum from `?:`). Way round: the pump code table is a packed array; enum assignments
  use if/else; several assignments are continuous, outside `always_comb`.
- **Two calls of an automatic task that forks a timer both saw the second call's arguments.** Way
  round: `fork #(d); @(inputs); join_any; disable fork;`.
- **`$isunknown({...})` gave 1 in a standby run with every bit 0 or 1.** Broke: the model's
  unknown-input check. Way round: `(^{...}) === 1'bx`.
- **A declaration's initial value makes no event**: `logic rst_n = 1'b0` left the fb-domain flops
  x, and the band went to x. Way round: rst_n starts at 1 and falls at 1 ps.

### Icarus 13 and Verilator 5.046: the parameter reader

- **`$sscanf` and string handling differ or are wrong** (`7.5k` read as 7.5, -1 returns, `\r`,
  string compares). Way round: the model's reader splits fields itself and checks each number
  digit by digit; every garbled case of tests/test_model.py fails in Python and the SV model.

### Verilator 5.046

- **A comment whose first word is `verilator` is a directive** (`%Error-BADVLTPRAGMA`). Way round:
  no comment line of rtl/ or benches/logic/ starts with that word.
- **`$test$plusargs` hung the co-simulation** (test_cosim_smoke_verilator timed out; cause not
  found). Way round: the `+print_preset` block is left out of a Verilator build (`ifndef
  VERILATOR`); tests/test_rtl.py then passed.
- **`$realtime * 1.0e-12` truncates `$realtime` to whole ps.** Broke: the model's step run
  ("Inactive region did not converge"). Way round: `$realtime` into a `realtime` variable first.
- **`x <= #(d) v` blocked the process for d.** Broke: the model's timer; way round: the
  fork/join_any timer above.

### signoff

- **A deck bench's `cell` list may hold only cells that the deck instantiates** (`does not
  instantiate dffs, dff`). Way round: they stand in `[library] cells` only.
- **Two `signoff sim` runs of one bench at once refuse to share a folder** (the folder is per
  bench, not per corner). Way round: `--out build/signoff/NAME` for each run beside another.
- **signoff takes no figure from a command bench that exits non-zero or prints a FATAL line**, so a
  planted bug's failed checks were no catch. Way round: the SV benches end with $finish, and
  benches/logic.py exits 0 once it has printed its figures: "PASS faults 1 of 1".
- **A row that fails with no pending row stops the whole CI: `fail ring_range: ring has no layout
  yet`** (clean-clone CI of the commit before 5077be8). Fix: the row is listed in signoff/pending.
- **A stretch row is a note, not a fail, so its pending row is refused** (clean-clone CI of
  64ae8d7). Fix: the jitter row's reason covers jitter_stretch; the stretch row has no row.
- **`signoff run signoff/urtide.toml --only faults` later started a clean run of every row.** Way
  round: the fault checked on a patched copy with `signoff sim` (*Control logic*).

## The logic's flow (bench flow: flow/, urtide/flow.py)

- **-16.6 ns of setup slack on the outputs `hold` and `en_cp` (RSZ-0062).** Cause: OpenSTA
  subtracts a port's 18 ns output delay from its 2 ns `set_max_delay`. Fix: each bound is 2 ns plus
  that port's output delay (flow/pll_ctrl.sdc): setup 0.358 ns, hold 0.100 ns, 0 routing
  violations (`signoff sim signoff/urtide.toml flow`, commit ad619f8).

## The second circuit fault (fault_circuit)

- **No cheap bench with a row held the ring's slips without crashing**: a MIM unit at a quarter
  area gave 48 DRC errors and ring_core measured nothing, and a crash is no catch. Fix: the fault
  went to the bias (its start-up device gated by vbn: ib_cp 0.0003 / 0.001 / 0.0003 uA at tt / ss
  / ff), which two rows on bench bias_op catch.

## The drawn PFD (layout/pfd.tcl, signoff/pfd.toml)

- **LVS refused the schematic's wire-load capacitors** (CW1..CW11 of cells/pfd.sch). Fix: the
  drawn PFD's schematic is the netlist without them (`make pfd-netlist`). The extraction's loads
  exceed the estimates (qu/qd 2.9 against 2 fF); the loop still holds the schematic PFD.
- **Metal2 notches (M2.b)**: a Via1 and a Via2 pad on a 0.2 um wire. Fix: stubs 0.3 um wide, as
  the pads; the output tracks moved 0.5 um off the pin.
- **A bench that holds an undrawn cell fails an analog configuration's rows** ("cp has no layout
  yet"). Fix: bench pfd_pulse loads the PFD with the pump's input switch devices themselves.
- **UP/DN asymmetry in the first drawing** (window skew -1.7 / -2.4 / -1.3 ps at tt / ss / ff).
  Cause: straps, DN's joins and reset lines differed between UP and DN. Fix: straps across all
  rows, DN's pairs on Metal1, qd's line across its Q_N track: -1.4 / -2.0 / -1.1 ps (`signoff run
  signoff/pfd.toml`, tree of 792331a).

## The spacing row, third attempt (cells/phase_buf.sch; bench ring_phases)

- **Attempt 3 met the row: 9.3 ps, the worst of 20 samples at tt (17.0 ps with 7 over 10 before)**
  (`ring_phases --corner tt`, 77d6774). Cause of the miss: the rising lane edge spread 3.2 ps a
  copy, mostly the kit's 2 nm length deviation at L = 0.13 um. Fix: that PMOS at L = 0.2 um, mirror
  L = 0.8 um, a 240 uA tail, a 3.5/0.2 um pair: 1.6 ps a copy; loop power 5.47 to 9.06 mW at tt.
- **A 40-copy Monte Carlo of one seed reads a sigma only to about +-11 %.** Fix: a deterministic
  sensitivity deck for design choices, the bench for the row.
- **Rejected:** one inverter after the D2S (the lane swung 0.04 to 1.11 V); two inverters with the
  output on M2's side (4.1 to 5.1 ps); each finger a separate instance (2.73 ps a copy).
- **The extracted ring has a systematic spacing pattern of 1.6 to 1.8 ps** with nominal devices
  (spacings 2->3, 3->4, 6->7, 7->0), with either buffer. Not fixed: a fixed part of the row's
  budget, from the drawn ring.
- **ring_core's stand-in loads were the old buffer's input** (cap_cmim 1.36 um, 3.0 fF). Fix:
  urtide.ring.DUMMY_LOAD is cap_cmim 2.17 um (about 7.4 fF: the ring deck 553.2 MHz with four a
  node against 553.0 MHz with the buffers themselves).

## Standby (rtl/pll_ctrl.sv; bench model)

- **After a long standby the relock took 3.74 / 3.56 / 2.80 us at tt / ss / ff**, against 3 us
  (row relock_long_standby, tree of 3b7d660). Cause: vctrl floated in standby (1.046 / 0.904 / 1.083
  V). Fix: the filter held at vhold in STANDBY and WAKE: relock_long_us 2.20 / 2.96 / 1.60 us
  (28b218c). Not fixed: the margin at ss is 0.04 us (R1 C1 = 0.64 us at ss).

## The output side (cells/phase_buf.sch, spice/pll.spice; bench ring_phases)

- **A CMOS pseudo-differential phase buffer missed the spacing row: 23.0 ps, 14 of 20 samples over
  10 ps** (`ring_phases --corner tt`), at 202 uW against the D2S's 522 uW at tt. Cause: each input
  inverter switches at its own threshold, not where phk crosses ph(k+4): sigma 5 to 8 ps. Fix: the
  D2S stays, eight of them, with an enable.
- **The D2S buffer with its tail gated drew 65 to 77 uA each in standby** (bench standby: 0.80 /
  0.49 / 1.48 mW at tt / ss / ff, against 0.5 mW). Cause: the PMOS pair conducts from the pull-up
  into the mirror's diode. Fix: a footer under the mirror's sources: 0.143 / 0.127 / 0.173 mW.
- **The spacing and power targets missed after three attempts: 23.0, 9.9, 9.8 ps (8 ps asked),
  5.62 mW at tt (5 mW asked)** (ring_phases, 20 samples at tt; bench loop at tt, N = 12). Cause:
  the eight 240 uA tails are about 4 mW, and the CMOS buffer missed the row. Not fixed (the
  specification's spacing row met).
- **The wake from vhold relocked in 3.02 us at ss, N = 10** (logic bench, standby case). Cause: the
  search kept band 1, 6 % fast, as band 2 ran 0.4 % fast, inside the detector's 1/64. Fix: a
  nearest-band step (ST_NEAR): at most 2.62 us over N = 8 to 12 at tt, ss, ff (model/pll_relock_tb).
- **The ring's start run saw five crossings at ss, six needed** (bench model). Cause: the V2I's 0.7
  um output mirror starts the ring about 2 ns later. Fix: the start run is 24 ns long, not 18.
- **The pump's DC sweep met a singular matrix at ss** (bench model, pump_legs) without the vbp load
  stand-in. Fix: the D2S buffers use vbp again, and the deck keeps its stand-in load.

## The crossings of process, supply and temperature (signoff/pvt.toml; benches ring_bands, ring_core, model, logic)

Corners: ss_cold (ss, 1.14 V, -20 C, wcs passives), ff_hot (ff, 1.26 V, 105 C, bcs). "pvt" runs
are `signoff sim signoff/pvt.toml BENCH --corner C` on the tree of 1346bb5 with these changes.

- **Bench ring_bands stopped instead of printing its count** ("band 0 ... is the nearest to 600.0
  and does not hold it", ss_cold). Cause: urtide.ring.serving_band fails when no band holds the
  target. Fix: the range figures come from the table first, the 600 MHz point only when a band
  holds it (table_figures, point_band; planted cases in tests/test_ring_bands.py).
- **At ss_cold 600 MHz lay in no band: 4 targets, margin -2 %** (pvt; ff_hot 14 %). Cause: the
  constant-gm unit current: the V2I's floor 254 uA at ss_cold, 564 uA at ff_hot. Fix: the floor
  3.5 x ibias (MB two units, MF seven), RV 11 um: ring_bands 20 / 15 / 21 % at tt / ss / ff,
  ring_core 13.38 / 5.45 % at ss_cold / ff_hot (pvt), all with 5 targets.
- **ring_core's first run missed band 0 at ss_cold** ("tc_ ... out of interval"). Cause: its window,
  1 GHz within 2.2 times, missed the ring at about 390 MHz. Fix: within 3 times.
- **The pump's legs deck met a singular matrix at ff_hot** (bench model, pvt). Cause: the node
  between the amplifier's compensation capacitor and its zero resistor, tied in DC by the resistor
  alone. Fix: rshunt of 1e12 ohm in that deck (urtide/blocks.py, LEG_RSHUNT).
- **Relock from standby took 3.04 us at ss_cold** against 3 us (bench model, pvt). Cause: the wake
  from vhold (0.544 V) starts 90 MHz slow, then the phase decays with R1 C1 (0.63 us). Fix: C1 41
  units: relock 1.74 / 0.40 / 1.36 / 2.56 / 1.28 us, peaking 1.11 / 1.00 / 1.34 / 1.05 / 1.30 dB
  at tt / ss / ff / ss_cold / ff_hot (bench model).
- **The logic bench's unreachable reference at ss_cold restarted the search forever** ("no release
  for the end-band trial within 1200 cycles of reset"). Cause: the model let band 31 fall to 36.7
  MHz at 0 V; the 4.1 MHz reference looked stopped. Fix: a band floored at half its lowest point
  (RING_FLOOR_SHARE): the reference 10.6 MHz, no failure at the five corners.

## Start-up with the supply (spice/ring.spice's start-up holds; fixed by the start kicker, cells/ring_kick.sch, and the logic's ring restarts)

- **With en high while vdd ramps, the ring comes up latched, ph0 = ph4** (scratch, tree of 5245e97,
  200 ns and 2 us ramps). Cause: vrlow stays low when vring rises with the supply, so the holds do
  not arm. Fix: the start kicker (a hold of about 10 ns once fb has stopped) and the logic's
  restarts (RESTART): bench ring_start (row start_failures) at every corner.
- **The kicker's first cut timed out sooner with fb stopped high than low (245 against 354 ns at
  tt), and kicked a running fb at 8 MHz.** Cause: one switched capacitor shared with the timer.
  Fix: two, one for each level of fb: 274 / 317 / 219 / 390 / 185 ns at tt / ss / ff / ss_cold /
  ff_hot, and fb at 8 MHz takes x to 0.52 V at most against the 0.73 V threshold.
- **The kicker's second cut kicked again 63 ns later at ss_cold.** Cause: the switched capacitor
  shared its charge back into x after the kick. Fix: a stretch node (y) sets the kick's length, 6
  to 16 ns, and the kick empties x at once, so each time-out starts from 0 V.
- **A DC operating point with the kicker enabled does not converge** ("Transient op failed").
  Cause: with fb static the timer has no DC state but its trip point. Fix: decks that start from
  an operating point with en_div high set `.ic v(xkick.x)=0` (ring_start's dip, bench loop).
- **Trap integration failed in three of the thirty ring_start runs** (timestep too small at vbn or
  vbpc). Fix: Gear and a 200 ps largest step; after a tt failure (clean-clone CI of 327ffd9),
  rshunt 1e12 ohm too (five corners, no failure, scratch runs of the bench).
- **The 2 us ramp stopped at ff: 'timestep too small' at 1.786 us, node en** (clean-clone CI of
  2ddc0e7). Cause not found beyond the deck's sensitivity to its numerics. Fix: a case that stops
  so runs once more with the largest step halved (RETRY_TSTEP): run to its decision in the CI of
  d0ec9c3.
- **With the drawn PFD in the loop the kit's standard cells went missing** ("unknown subckt ...
  sg13g2_buf_1"). Cause: the PFD's extraction brings no kit cells. Fix: every deck that places kit
  cells includes the kit's netlist of them (urtide.spice.KIT_CELLS).
- **At ff_hot the ring released by en at the bottom of the window stayed held** (ring_start, band 0
  at 0.35 V: ph0 0.14 V, ph4 0.57 V for 188 ns). Cause: vring near vrlow's trip point. Not changed
  in the ring: the logic releases it at vhold, and the kicker covers the bottom.
- **With the drawn PFD the transistor loop at ss started with DN set** (step_error_pct 605): the
  pump pulled vctrl from 0.557 to 0.466 V before the first reference edge. Fix: the loop deck sets
  qu and qd in its initial condition, so the reset NAND clears both (scratch rerun: 0.7 mV).
- **The start kicker's header gave its timer 40 times the longest fb period in operation**; its
  own figures give 2.0 to 4.3 (T_wd 185 to 390 ns against fb's 91 ns at 11 MHz). Cause: a
  figure not derived from the cell's own. Fix: the header states the margin in fb's frequency; bench
  kick_margin (rows kick_false, kick_stopped) holds it at every corner.
- **Bench kick_margin stopped at ss_cold: "timestep too small" at xbias.vcn** (fb stopped high).
  Cause: no shunt for the kit rppd's internal nodes. Fix: `.options method=gear rshunt=1e12`
  (`signoff sim signoff/pvt.toml kick_margin --corner ss_cold` runs).

## The supply (cells/bias.sch; benches bias_op, supply_push)

- **The bias moved its unit currents by 50 to 83 %/V of vdd** (ib_cp 54.5 %/V at tt, 81.3 at ss).
  Cause: channel-length modulation in MN2 and MP2. Fix: PMOS cascodes, a regulated cascode on MN2,
  vbp trimmed by a replica (bfdafda): `bias_op --corner C`, unit_supply_pct_per_v 0.229 / 0.655 /
  0.229 %/V at tt / ss / ff; the model parameters regenerated.

## The regulated mode (cells/ldo.sch, cells/v2i.sch; benches supply_push, ldo_loop)

Scratch runs here are copies of bench supply_push's decks with one source split or one device
changed; "the LDO's pin" is the regulator's supply pin vdd_ro.

- **The regulated mode pushed the ring 3.4 %/V at ss_cold** (`signoff sim signoff/pvt.toml
  supply_push --corner ss_cold`, d0f9c0d). Cause: the enable alone, 35 MHz/V: MSF's gate at vdd,
  MSB's at vreg. Fix: the leg switches take the enable through an inverter on the V2I's supply
  (eni, 889ea73): the enable alone 4.6 MHz/V, all on vdd -9.9 MHz/V (-1.7 %/V), scratch runs.
- **A singular matrix in the direct mode's operating point** (pvt supply_push at ff_hot, d0f9c0d).
  Cause: with the regulator off the resistor's inner node floats. Fix: CZ from o1 to the middle
  node, RZ from there to vss (889ea73): no warning at the five corners, both modes (scratch runs).
- **A 5 mV tone at 10 MHz in the regulated mode: 11 / 24 / 18 ps at tt / ss / ss_cold** (d0f9c0d;
  row supply_tie_regulated: 10 ps). Cause: the pass device and its replica (MP, M6): the LDO's pin
  alone 40.5 MHz/V at tt. Not fixed: none of pass-gate cap, replica, both, output cap, pass L = 0.2
  um (61), M5, RZ, amplifier, replica ratio, pass x 2 helped at ff and ss with the margins kept.
- **The first planted regulator bug caught nothing** (clean-clone CI of b6f4320). Cause: CZ to vss
  left 3 deg of margin and the regulator oscillated: no figure. Fix: RZ twice as long
  (ldo_zero_resistor_doubled.patch): 34.5 / 38.1 deg at tt / ss (`ldo_loop`, a patched copy).
- **Bench model failed at ss on the standby's operating point** (singular matrix at
  n.xlpf.xr1.nr1#i2). Cause: the homotopy passed through R1 unconnected. Fix: a .nodeset for vctrl
  and the filter's inner node at vhold: no warning at the five corners.
- **Row model_parameters drifted 3.1 and 4.1 % at ss_cold and ff_hot** (at most 2 %): ring_start_s
  moved with the V2I's new inverter and the pass device. Fix: regenerated (`make model-params`).
- **The regulated loop did not lock** (`loop --corner tt --at ndiv=12 --at mode=1`, 6ba3bda: peak at
  605 MHz). Cause: the preset from the direct mode, where the regulated ring runs about 7 % slower.
  Fix: the preset from the regulated ring deck (74c25e0): locked within 0.1 us.
- **signoff/pvt.toml failed at ff_hot on the preset's operating point** (clean-clone CI of
  74c25e0, singular matrix at an rppd's inner node). Fix: rshunt 1e12 ohm in the ring decks'
  options (de7f3fc): no warning, the same periods within 1e-5.
- **The regulated DC pushing read -2.0 %/V at ss_cold and met its row, where the converged figure is
  -3.5 %/V** (bench supply_push at 50 steps a period; the gate of branch i30 read -2.1 on the same
  ring side). Cause: a difference of 0.5 MHz between two runs, below the 50-step runs' error. Fix:
  100 steps a period: -3.48 %/V (both trees within 0.03), -3.57 at 200 steps with tighter
  tolerances; tt / ss / ff / ff_hot -3.4 / -3.4 / -2.4 / -1.2. Where it comes from at ss_cold
  (one set of lines held at 1.14 V a run): the buffers' D2S tails -6.0 %/V, the enables +0.9,
  the regulator's pin +0.3, the rest +1.3. Not fixed: the open list.
- **The buffers' input pair with its body on its tail** (scratch, the two DC decks at ss_cold,
  100 steps): -3.69 %/V against -3.45, no help: the tail follows vdd, so the pair's Vsg and its
  load on the ring nodes follow it whatever the body. I1's PMOS on a fixed supply (d2s's level
  fixed): -3.71, no help. Not kept.
- **The buffers' inputs AC-coupled** (scratch, the same decks: 30 fF from each ring node to its
  pair gate, 1 Mohm or 200 kohm from the gate to a bias at vdd - 0.63 V, both ideal elements, so
  the pair's operating point follows vdd with its tail): +1.92 / +1.95 %/V at ss_cold, against
  -3.45, and the ring 1.0 to 1.5 % faster (less load on its nodes). What is left is the enables' and the
  regulator's share. Not in the cells: the kit's capacitors and resistors, the bias line, and
  the spacing row's spread with such an input are not yet run.
- **The AC-coupled inputs in the cell** (branch i38: cap_cmim 4.42 um, about 30 fF; rhigh 0.5 x 68
  um, about 200 kohm, to vbp, which sits near the bias that the scratch runs took): bench
  supply_push +0.94 %/V at tt and +1.9 at ss_cold, but the 10 MHz tone's error 21 ps at ss_cold
  against 18, and bench phase_buf_drive finds no edge (its inputs start 0.7 V apart from the
  operating point, and the coupling holds that for its 8 ns). At 50 kohm (about 2 ns): +0.99 /
  +2.0 %/V at tt / ss_cold, but the tone's error 15 / 23 ps against 13 / 18, the duty at 1.5 GHz
  60 % (phase_buf_drive), and bench ring_phases' record does not settle (a spacing moves 6 ps
  over its chains). Not kept: the DC pushing is mended, the tone and the lanes are not.
- **Row phase_spacing missed, 10.8 ps at tt, sample 8 of 20** (clean-clone CIs of b6f4320, 74c25e0,
  de7f3fc). Cause: the new devices moved ngspice's mismatch draw (mean 6.3 against 5.9 ps). Fixed
  later by the buffer at 480 uA (the spacing row's margin, below).

## The spacing row's margin (cells/phase_buf.sch; bench ring_phases, make spacing-mc)

Scratch runs unless a bench is named: 120 mismatched copies of the buffer on one replayed
ring-node record give its sigma; reruns with one part's mismatch off give the shares.

- **The buffer's spread was larger than its header said**: 1.93 ps sigma, not 1.6. Cause: the
  linear estimate left M1 and RF out. Fix: the header states the simulated figure and its method.
- **Twice the tail current alone gave little** (1.93 to 1.82 ps). Cause: MT acts as a resistor;
  half the spread is dl, drawn once an instance. Fix: with it, MP1 and MP3 as four one-finger
  instances: 1.59 ps.
- **The falling edge spread 6.2 ps and the duty went to 54 % with the tail doubled.** Cause: MN1
  (3.2/0.13 um) against RF's larger current. Fix: MN1 6/0.13 um, 2 fingers: 2.99 ps, 50.6 %
  (bench phase_buf_drive 50.9 to 51.1 % at tt).
- **A pair of twice the gate area (1.20 ps) slowed the ring by two bands at tt.** Cause: 14 fF more
  on each ring node. Not kept: the pair keeps its 3.5/0.2 um.
- **A resistor ring between the eight buffers' d2s (or x1) nodes made the spread worse** (3.6 to
  4.8 ps at 5 kOhm). Cause: the coupling moves the levels of I1's feedback nodes. Not kept.
- **A longer mirror (M3/M4 3/1.6 um) spread 1.94 ps against 1.81.** Cause: slower with the same
  gate area at a longer L. Not kept.
- **The buffers amplify the ring's error 1.23 times (2.0 against 1.5 ps)**, 1.21 to 1.29 over four
  cuts. Cause: the converter leaks the ring's single-ended edges' common mode into delay. Not fixed.
- **The regulated DC pushing at ss_cold moved from -1.6 to -1.97 %/V with the buffer of 480 uA**
  (signoff/pvt.toml's supply_pushing_regulated, within 2 %/V: met by 0.03 %/V). Cause: the buffer,
  not its input capacitance. Not fixed.
- **The same row at ff in signoff/urtide.toml went from -1.3 to -2.3 %/V**; its band moved too, 12
  to 11; the two causes were not run apart.
- **The pair as four one-finger instances a side (the same gate area) gave 1.48 ps against 1.59**
  (falling edge 3.14 against 2.99), within the deck's sampling error (about 6.5 % at 120 copies);
  with M3, M4 and MN2 split too, 1.58 ps and 12 ps slower (their junctions). Cause: the pair's dl
  is a small share. Not kept: 32 more devices in every deck for about 4 % on a spacing.

## The wake (cells/cp.sch, model/pll_model.sv; bench model)

Scratch runs unless a bench is named: a turn-on deck (the bias block into the pump, code 1100, UP
or DN static, out held at 0.55 V, en rising from a 100 ps edge through 1 kOhm; gear, 1 ns step).
- **UP came on 169 / 185 / 252 ns after en (t50) and overshot +61 / 56 / 48 % (tt / ss /
  ss_cold); DN in 7 to 15 ns.** Cause: en sat in the bias path; XAM's 0.5 uA bias came up late,
  vpu slewed down from vdd and passed its level while fr sat near 0 V. Fix: the legs deselected by
  NAND(icp_k, en), the bias and XAM always on: UP t50 11 / 12 / 21 ns, +21 / 14 / 5 %.
- **Precharging vpu and fr while en is low** (transmission gates, XAM's bias cut in standby): UP
  t50 9 / 9 / 17 ns but within 2 % at 89 / 110 / 171 ns against 77 / 101 / 130, +10 % at ss_cold
  against +5 %, six more devices. Not kept.
- **The UP gates' kick on vpu (about 175 mV) sets the remaining overshoot.** A 1 to 4 pF capacitor
  from vpu to vdd cut the replica loop's phase margin from 67 to 51 / 41 / 32 deg at tt; MPG of
  0.15/1 um removed the overshoot but moved t50 to 29 ns. Not kept.
- **The model's pump came on at once**, so relock read a pump the transistors do not have. Fix:
  bench model measures the turn-on into the parameters' turnon records, and model/pll_model.sv
  follows them (relock 0.98 against 0.92 us at tt with a steady pump on the same set).
- **The power-down's first cut kept its no-search flag through a standby and missed a band
  written while powered down; a start written with the clear was lost.** Cause: the flag was
  set on entry. Fix: set at the clear from code_valid, cleared by a start, a standby and RING's
  end; the clear takes effect at its write's edge (the logic bench's power-down cases).
- **The datasheet's pin table lost en_bias and ref_ok**: the port comment held ");", which ends
  the module header for its parser. Fix: reworded (tests/test_datasheet.py's drift case).
- **The power-down draws 7.85 uW at ff and 17.0 uW at ff_hot against 5 uW** (bench standby).
  Cause: the regulator's MOS output capacitor at the full supply, the PFD still switching with
  the reference, the prescaler's dynamic nodes mid-rail, the pump's and buffers' leakage.
  First attempt: the regulator's pass off in the power-down (port bias_on), the prescaler's q1
  and q2b parked low (port en), cp_amp's mirrors parked (MPNB, MNNC): 1.24 / 1.52 / 1.35 uW at
  tt / ss / ff, met, 12.5 uW at ff_hot, missed (bench standby; ss_cold 1.0 uW once the deck took
  its operating point by gmin stepping, noopiter). What is left at ff_hot (scratch split, uW):
  the eight buffers 4.96 (0.62 each: the off device of each inverter with the full supply
  across it, MN2 alone 0.33 uA), the regulator 3.75 (the pass off still leaks 2.8 uA into MCO's
  gate current, vreg at 1.14 V), the pump 1.73, the PFD 1.49, the bias 0.29, the divider 0.20.
  The buffers and the regulator alone exceed 5 uW: the open list.

## The V2I's floor at a wake (cells/v2i.sch, model/pll_model.sv; benches osc_wake, wake, model)

Bench osc_wake's figures are those of its runs (`signoff sim signoff/urtide.toml osc_wake
--corner C`, signoff/pvt.toml for ss_cold and ff_hot), on scratch copies of the tree for the cuts
not kept; the frequency's deviation from the settled one, vctrl held at vhold.
- **Relock from standby on the transistors took 2.96 / 3.78 / 3.62 us at tt / ss / ss_cold
  against the model's 1.04 / 2.16 / 2.50 us** (the whole loop woken from the standby state at
  N = 12 and run on until its error stayed under 50 ps; fb early by 60 ps to 1 ns for
  microseconds after the frequency was caught). Cause: MRS, which shorts the V2I's filter
  resistor RF in standby, opened at en's rise while MSF closed; MF's channel then formed from
  its gate's charge, ibf stepped down by 5 to 8 mV and came back through RF and its capacitor
  (1 us), and the loop tracked the ring's creep with a standing error. Bench osc_wake on that
  cut at tt: -2.12 / -1.19 / -0.72 / -0.17 % at 20 ns / 0.5 / 1 / 2.9 us after en. The benches
  had missed it: the model's ring ran its settled band curve from ring_start_s on, bench wake
  compared within 0.25 ns over 1.1 us, and bench loop starts with the enables high.
- **First fix, MRS released 250 ns after en by a ramp of its gate** (MRP, MRE, MRD from the bias
  current, MCR 5/5 um): the step came back with the bias diode's time constant (45 ns at tt)
  through MRS, but ibf was still 0.18 mV low at the release: -0.06 % at 0.5 us, -0.02 % at 2 us
  at tt with lane 0's buffer alone. MCR 7/7 um, the release at about 0.5 us at tt: within
  0.02 % from 0.5 us on at tt.
- **With all eight buffers the ring drifted by -0.09 % from 0.5 to 2.9 us after any start**, a
  wake or a start with the enables high and the ring kicked alike (the buffers' tails on the
  bias's vbp line, whose trim loop settles over microseconds): not the V2I's. Bench osc_wake
  loads the ring with lane 0's buffer and kit capacitors for the other inputs (the wake's own
  deviation with one and with eight agreed within 0.1 % of the frequency over 0.5 us).
- **At ff_hot the ring ran 0.11 % fast 200 to 500 ns after the release**, coming back over 1 us.
  Cause: the filter capacitor, an NMOS gate capacitor, leaked 8 nA through RF at 105 C, so ibf sat
  0.8 mV under ibias in operation, while the short held it at ibias. Fix: a cap_cmim of 10 pF
  (CF, 6600 um2): within 0.03 % at ff_hot. The noise budget moved with it (bench budget, the
  clean-clone CIs of ed215e0 and a378526): the bias block's share through the V2I 18.0 / 18.2 /
  17.2 % to 15.5 / 14.1 / 13.0 % at tt / ss / ss_cold (18.4 and 19.8 % at ff and ff_hot, unmoved),
  rj 7.7 / 8.1 / 9.2 to 7.4 / 7.7 / 8.6 ps; a MOS gate capacitor holds less as its gate nears
  threshold, as at the slow corners, so its filter's corner rose there (a reading of the
  device, not simulated apart).
- **At ss, MRS of 2/0.13 um was barely on** (1.14 V on its gate, 0.43 V with body effect on its
  source: about 13 kohm), so ibf lagged ibias by 0.4 mV at the release: -0.095 % at 0.5 us. At
  8 um its gate's fall after it had opened coupled onto CF through its overlap: -0.066 % at
  2.9 us at ss_cold. Taken: 4 um, within 0.037 / 0.048 / 0.052 / 0.031 / 0.027 % from 0.5 to 2 us
  at tt / ss / ff / ss_cold / ff_hot (row wake_creep, at most 0.1 %; the clean-clone CI of a378526).
- **What stays: the step's first hundreds of ns** (1.1 / 1.2 / 0.9 / 1.6 / 1.0 % slow 20 ns after
  en, 0.49 / 0.65 / 0.34 / 0.67 / 0.42 % at TRACK, in that CI). The model now follows it: bench model
  measures the ring's frequency after en from the standby's operating point into the parameters'
  ringwake table (urtide.blocks.ring_wake), and model/pll_model.sv scales the ring by it from the
  ring's enable on (relock 1.12 / 2.16 / 1.38 / 2.48 / 1.22 us at tt / ss / ff / ss_cold / ff_hot
  on the fresh sets of `make model-params`, against 1.04 / 2.16 / 1.38 / 2.50 / 1.18 in the
  clean-clone CI of ed215e0).
- **The first clean-clone CI of these V2I changes (23be276) failed at two operating points**:
  the V2I's noise deck at ff_hot (bench budget: a singular matrix at the bias's rppd inner
  node n.xbias.xrh1.nr1#i2) and the regulated mode's DC run at ss_cold (bench supply_push:
  xosc.vreg and vsense#branch), each in the first plain Newton attempt before gmin stepping
  solved it, a warning that the runner fails. Cause: the V2I's new devices moved that attempt's
  path (the same supply_push deck with the V2I before met none, nor with any one of its
  changes taken back). Fix: the noise decks take the ring deck's rshunt of 1e12 ohm
  (urtide/noise.py) and supply_push's DC points noopiter, as bench standby's decks do; the
  reruns gave the same figures.
