# Urtide: the design

The design narrative behind the README's table: the pump's law, the two drawn blocks, the
noise budget, the logic's flow, and what the datasheet's results mean. Each
figure names the run that made it; each block's file header gives its topology and the
reason for each size, and docs/failures.md each design failure with its cause and fix.

## The pump's law (the register block's pump code table)

The register block holds a pump code for each N, chosen so that the loop
gain Icp·Kvco/N stays within ±10 % over N = 8..12 at tt, and with it the bandwidth. This
ring's gain at the lock point grows about in proportion to its frequency (463 / 370, 467 /
440, 563 / 500, 578 / 487 and 623 / 615 MHz/V in the two bands next to 400..600 MHz at tt),
so Kvco/N stays near 50 MHz/V, and the law comes out as a **constant current, not a current
proportional to N**: code 1100 (about 31 uA at the lock point) at every N gives Icp·Kvco/N
from 1382 to 1784 uA·MHz/V over both bands near each target (±12.7 % about their middle,
outside the ±10 % aim since the crossings' V2I; ±8.4 % before). Figures from bench model
at tt on the ring's extracted layout and the PFD's schematic (its per-case lines in the
clean-clone CI that Results names, before the loop took the drawn PFD); the table and its
figures, from before the crossings' V2I, are in `rtl/pll_ctrl.sv`'s header.

## The drawn ring

![ring layout](layout.png)

`layout/ring.tcl` draws the ring with its band switches in Magic on the kit's device
generators (`make layout`, build/layout/ring.gds, 113 × 121.7 um; the GDS is built, never
committed); `make layout-png` draws the PNG above from it (`layout/plot_layout.py`, KLayout's
Python module). The floorplan, with the reason for each choice in the script's header: the
four stages as a 2 × 2 folded ring at the left (each hop a neighbour), the eight phase nodes
as one Metal3 bus of equal tracks with vss shields, every connection to a node a Metal2 stub
of the same length across the whole bus, each node's band bank beside the bus (two mirrored
rows of four, each with its node's start-up hold or the matching dummy), the 25 × 25 um vring
decoupling MIM over the upper stages, vring and vss as wide Metal4 spines. `signoff run
signoff/ring.toml` checks it: zero errors in the kit's KLayout DRC deck, an LVS match with
the schematic (Magic and netgen, 173 devices, 17 ports), capacitance extraction, and row
ring_range on the extracted ring alone. Every phase node carries 66.5 to 67.2 fF of extracted
wiring (42.0 to 43.4 fF of it to vss; `signoff extract signoff/ring.toml ring`, layout of
8781776), against the 5 fF that the schematic estimated: the extracted ring runs at about
0.62 of the schematic's speed in band 0 (bench ring_bands at tt, band 0 at 0.35 V: 540 MHz on
the extraction, tree of c8f2e7b, against 870 MHz on the schematic, tree of 0d9c2aa; both
before the phase buffers' resize and the crossings' V2I: band 0 spans 570 to 910 MHz at tt
over the window in the CI of 5245e97), and every target still lies inside two adjacent bands
at every corner. The fault `fault_layout`
(`tests/faults/bank_b0_gate_on_b1.patch`: every bank's b0 switch and plate hold on the b1
line) must fail LVS.

For the chip's integration, `make lef` writes the ring's LEF abstract (`layout/ring_lef.tcl`
in Magic: the block's size, each port's labelled metal as its pin with its direction and
use, everything else under obstructions); the committed copy `lef/ring.lef` must equal the
built one, and signoff checks the abstract against the layout (`signoff run
signoff/ring.toml`, checks lef and rebuilt: PASS in the clean-clone CI that the README's Results names).
The phases and vring are ANALOG pins: a router must
take each phase only to its buffers with equal wires, and vring only to the V2I.

## The ring's start

The ring has a second, static state, every phk equal to ph(k+4) (a latched common-mode pattern:
the four single-ended paths make an even loop), and its start-up holds, which pull ph0 and ph7
low so that it starts as a travelling edge, arm only while its en is low (`spice/ring.spice`).
A ring given its enable while the supply ramps or dips can come up latched and, with en still
high, stay there (docs/failures.md, Start-up with the supply). Two layers start it again, each
on its own:

- The start kicker (`cells/ring_kick.sch`), between the logic's en_ring and the ring's en in
  `spice/pll.spice`: a timer on fb that two switched capacitors empty at every fb edge,
  whichever level fb stops at, and that trips after a few hundred ns without an edge while the
  divider counts; the trip holds the ring's en low for about 10 ns and empties the timer, so a
  ring that does not start is kicked again a whole time-out later. It needs neither the logic
  nor the reference. Its sizes and their reasons, with the scratch runs that measured its
  time-outs, kick lengths and the fb rate it leaves alone, are in its schematic.
- The logic (`rtl/README.md`, Ring restarts): RESTART (en_ring low for 4 reference cycles) on
  every entry to RING with the ring running, a retry of a start that gives no fb edge (three
  starts in all before the search goes on to FAIL), and a restart of a ring that stops in
  TRACK whatever lol_restart says. The logic bench's latched-ring cases hold these with the
  loop model and no kicker.

Bench ring_start (`benches/ring_start.py`, row start_failures at every corner of
`signoff/urtide.toml` and `signoff/pvt.toml`) runs the oscillator path with the kicker (bias,
V2I, extracted ring, lane 0's phase buffer, divider at N = 12, fb driver) through supply ramps
of 200 ns and 2 us with the enable high and low, a dip to 0.6 V and back, and bands 0, 10 and
31 at both ends of the control window; each case ends at the first check (every 5 ns after
the supply and the enable are up) that finds the ring running and fb risen, and is judged on
that stretch (the bench's header). In the clean-clone CIs of 64069ef and 016542b: no failure at any of
the five corners; every case with the enable high through a 200 ns ramp came up latched and
was kicked once, running 0.22 / 0.31 / 0.41 / 0.43 / 0.24 us after the ramp at ff / tt / ss
/ ss_cold / ff_hot (the bias's start, then the kicker's time-out); at ff_hot the enable
rising after the 200 ns ramp with band 0 at 0.35 V was kicked once too (running 0.20 us
after it), every other case needed no kick. At ff the 2 us ramp with the enable high ran
with a 100 ps largest step, its retry after 'timestep too small' (docs/failures.md). The
longest stretch to a verdict after a 2 us ramp: at ss_cold, band 31 at 0.35 V with the
enable high, 175 ns (11 periods and one fb edge, the bias still settling; cases.txt of that
run folder).

## The drawn PFD

![PFD layout](layout_pfd.png)

`layout/pfd.tcl` draws the PFD (`cells/pfd.sch`) in Magic from the kit's standard cells as the
kit ships them (sg13g2_stdcell's GDS, read unchanged), every wire drawn by the script (`make
pfd-layout`, build/layout/pfd.gds, 23.0 × 12.0 um, 275 um2; built, never committed); `make
layout-png` draws the PNG above (`docs/layout_pfd.png`). Three rows share their rails: the UP
row (XFU on ref, its two Q_N dummies, XUPB and XUP) on top, the DN row (XFD on fb, its dummies,
XDN1/XDN and XDNB1/XDNB) at the bottom, the same row translated, and between them the cells
that the flops share (the reset NAND under both Q outputs, the reset buffer under both RESET_B
pins, the tie cell). The pump's UP window (up rising to upb rising) and DN window (dnb falling
to dn falling) leave from the same columns on the same Metal3 to the right edge, and each flop
output has the same Metal3 and Metal2 as its counterpart in the other row; the reasons are in
the script's header. Extracted, each line and its counterpart differ by 0.02 fF or less (qu /
qd 2.92 / 2.93 fF, qun / qdn 3.03 / 3.04 fF, up / dnb 0.65 / 0.65 fF, upb / dn 0.89 / 0.91 fF;
62.4 fF of wiring in all; `signoff run signoff/pfd.toml`, tree of 792331a).

Its configuration is `signoff/pfd.toml` (kind analog), the project's own: no locked limits
file exists for the drawn PFD, so the file holds the kind, the kit, the loop's three corners
and its rows. Its schematic is `cells/pfd.sch`'s netlist without the sheet's wire-load
estimates (`make pfd-netlist`, build/pfd/pfd.spice), which LVS refuses as ideal elements and
the extraction replaces. Bench pfd_pulse (`benches/pfd_pulse.sp`) runs the extracted PFD
alone at zero phase error: ref and fb through kit buffers, each line loaded by the pump's 15
steering switches at the pump's operating point, the pump's own 3 fF fan-out estimate and the
loop deck's 4 fF for the route to the pump; two reference cycles. Rows
(`signoff run signoff/pfd.toml`, tree of 792331a, tt / ss / ff; to the digits that the bench's
time-step run supports, 1 ps for the pulse and 0.1 ps for the skews):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| reset_pulse: UP/DN overlap at zero phase error | 250 to 750 ps | 420 | 600 | 301 |
| width_skew: up width minus dn width | -12 to 12 ps | -8.2 | -10.7 | -9.4 |
| window_skew: the pump's UP window minus its DN window | -5 to 5 ps | -1.4 | -2.0 | -1.1 |

On the schematic, bench pfd_reset (the whole pump as the load, `signoff sim
signoff/urtide.toml pfd_reset --corner C` in the configuration of the tree of 75fa5da) gives a reset pulse of 407 /
576 / 294 ps and a width skew of -6.6 / -9.5 / -7.8 ps; pfd_pulse's deck on that schematic
(a scratch run) gives window skews of +0.8 / +1.1 / +0.7 ps. The width skew is there on
the schematic already (Q comes one inverter after Q_N in the kit flop, and DN has one inverter
more than UP); the pump's net charge follows the windows (`cells/pfd.sch`'s header), whose
skew the extraction moves by about -2 to -3 ps, the drawn block's part of the loop's static
offset. Its CPU and wall time: the usage table of `.ci/run` (Commands). The fault `fault_pfd_ports`
(`tests/faults/pfd_up_dn_ports_swapped.patch`: the ports up and dn labelled on each other's
track) fails LVS.

In `signoff/urtide.toml` the PFD is given with its layout as the ring is (a `[[cell]]` with
parasitics = "c" on the same schematic, build/pfd/pfd.spice), so every bench there that
holds it simulates its extraction: the loop, standby, the model's block runs of the PFD and
the pump (and with them the overlap that the noise budget's gated pump source takes from the
model parameters, once those are made again) and the block benches pfd_reset, pfd_cp_offset
and cp_match; `signoff/pfd.toml` holds its DRC, LVS
and rows. At tt, on the extraction against the schematic with its wire-load estimates (the
configuration before the PFD's `[[cell]]`; `signoff sim CONFIG BENCH --corner tt`, both on
the tree of 75fdef0 with that table added, scratch runs): pfd_reset's reset pulse 420
against 407 ps, its width skew -6.5 against -6.6 ps and its gain through zero 1.010 against
1.011; pfd_cp_offset's zero of the net charge +2.2 against +2.3 ps (gain 31.7 against 32.0
uA); cp_match's net charge per cycle of the PFD-driven pump 0.04 against 0.12 fC, its
pump-only figures unchanged (mismatch 0.31 %, UP 31.07 uA).

## The ring's supply and its regulator

On an SoC supply noise is the first jitter source of a ring PLL. In the direct mode every
block sits on vdd: bench supply_push measured the ring's DC pushing at the 600 MHz point at
22 to 39 %/V after the bias's mend (cells/bias.sch; 31 to 58 %/V before it), most of it the
V2I's own output mirror, whose drain (vring) stays put while its source follows vdd.

The regulated mode (control bit regulate, the logic's output en_reg) puts the V2I and the
ring behind an LDO (cells/ldo.sch) that holds their supply vreg at 1.2 times vring: the V2I's
mirror keeps a source-drain voltage of 0.2 vring, set by a resistor ratio, whatever vdd does.
The ratio is what ss allows: at its 600 MHz point vreg sits about 80 mV under the 1.14 V
supply, and at the control window's top the pass device runs out of headroom, where the
ring is back in the direct mode's state. The pass device is driven through a 1:40 replica
(M6, with a common-gate device holding its drain at vreg's level), so that the pass's own
output conductance, large with 60 mV across it at ss, cancels; the error amplifier is a
folded cascode, since its inputs sit at 0.85 to 0.96 V on a 1.14 V supply. The start-up
holds the pass fully on until vring is up, so the V2I starts as in the direct mode and the
loop brings vreg down from above. Its loop, with the ring's measured linear load at bands 0
and 31 over the control window: phase margin at least 56 deg and gain margin at least 15 dB
at the five corners (bench ldo_loop, tree of 889ea73).

What it gives (bench supply_push, tree of 889ea73, ff_hot on 75227ff): DC pushing -1.2 to
-3.8 %/V in the regulated mode, a sixth of the direct mode's or less; the time-interval
error of a 5 mV tone at 10 MHz 9.9 to 23 ps, against 32 to 73 ps. Two limits of the project's
own are missed at some corners (signoff/pending): the DC pushing within 2 %/V (tt and ss:
what is left comes from the lines the regulator does not feed, the phase buffers' PMOS
inputs on vdd among them), and the 10 MHz tone at most 10 ps (the regulator's loop, 14 to
23 MHz wide, passes 0.09 to 0.15 V/V of the tone at 10 MHz; docs/failures.md lists the ten
changes tried).

The whole transistor loop in the regulated mode (bench loop with SIGNOFF_MODE = 1, its
preset from the regulated ring; `signoff sim signoff/urtide.toml loop --corner tt --at
ndiv=12 --at mode=1`, tree of 74c25e0, run once outside CI) locked from the 300 ps step
within 0.1 us, with a static phase error under 10 ps, a reference spur of -60 dBc and 5.87
mW (5.83 mW in the direct mode). Its first run, from the direct mode's preset, had not
locked within the step run: at the direct mode's vctrl the regulated ring runs about 7 %
slower at tt.

## The noise budget

`make budget CORNER=C` (bench budget, `urtide/noise.py`) estimates the random jitter: the
ring's impulse sensitivity from 8 small charge kicks a node class (a phase node, which
stands for all eight, and vring, where the V2I's current enters) in one transient of the
extracted ring at 600 MHz (trap, 200 steps a cycle), `.noise` of each stage device at the
cycle's bias points, of the V2I with the bias block, of the pump (gated by its reset overlap)
and of the fb driver; the filter resistor's 4kTR; a reference of -140 dBc/Hz at 10 kHz
falling to a -150 dBc/Hz floor (assumed: a specification of the source outside the IP); each
shaped by the loop model's transfer functions at N = 12 and integrated from 10 kHz to 25 MHz.
**rj_ps is an estimate from simulated sensitivities and device noise, not the jitter of a
noiseless run.** Bench budget prints it at every corner of signoff/urtide.toml and
signoff/pvt.toml (rows jitter and jitter_stretch), in the band that the logic's search
chooses for 600 MHz on the corner's committed model parameters, with the loop's parameters
of that set (row model_parameters holds it to the fresh one of bench model). The implied figure of
merit of the free-running ring is printed with it, and a ring better than the physical bound
for ring oscillators (165 dB) fails the bench. The largest source is the V2I (about 70 %);
its output mirror at L = 0.7 um (0.35 um before) brought the estimate from 9.6 / 10.4 / 8.4
to 8.0 / 8.8 / 7.2 ps at tt / ss / ff; the bias block's noise, 18 times multiplied into the
ring (21 times since the crossings' V2I), was 75 % of the first estimate (18.4 ps at tt) until the V2I filtered its floor
mirror's gate (160 kHz). The plots below come from `make budget CORNER=C` at tt, ss and ff
on the tree of b4819ac, whose circuits are those of 5245e97 (`signoff sim signoff/urtide.toml
budget --corner C`, then `make noise-plot`): 8.4 / 8.7 / 7.1 ps at tt / ss / ff (bench
budget then found its band by the loop's old preset rule, band 4 at tt; bench model's
budget, which the jitter rows read then, took band 5 and gave 7.9 ps). The plots were not
made again on the present tree.

![phase noise by source, tt](phase_noise_tt.png)

![phase noise by source, ss](phase_noise_ss.png)

## The logic's flow

`make flow` (bench flow, `flow/run.py`; needs `FLOW_HOME`, the flow scripts' folder) takes `rtl/pll_ctrl.sv` through the stock
OpenROAD-flow-scripts of this machine (`$FLOW_HOME/Makefile`, platform ihp-sg13g2, target
finish) with `flow/config.mk` as its design configuration: synthesis with Yosys's
`read_slang` (the flow's own SYNTH_HDL_FRONTEND = slang), floorplan, placement, clock tree,
global and detailed routing, fillers, the finished design (6_final). Every file it writes
is under `build/flow/` (WORK_HOME, FLOW_VARIANT base); the folder is emptied first, and a
run that writes into `$FLOW_HOME` fails. The flow repairs at the kit's slow and fast
corners (CORNERS, the kit's sg13g2_stdcell Liberty), builds the clock tree with leaves of 8
sinks at most, sources the SDC again once the tree is built so that the port budgets count
from the registers' mean clock arrival (`flow/post_cts.tcl`), and routes on tracks of the
cells' grid (`flow/make_tracks.tcl`, `flow/fastroute.tcl`), with two threads.

The constraints (`flow/pll_ctrl.sdc`): clk_ref at 20 ns; fb at 3.0 ns, the ring's largest
recorded frequency (2.29 GHz) divided by 8, with margin; each crossing of the logic's
header (the fb Gray count into its falling-edge flop, the watchdog's flag and its
acknowledge, the reference's Gray pair) bounded by set_max_delay on its first synchroniser
flop and no other path between the clocks excepted; every port's delay and its load or
driver from its neighbour (the band banks' switch gates, the pump's and divider's inputs,
the fb driver, the register interface), with the reason beside each; `ref_ok`, the
watchdog's flop on its port, in the fb domain (2 ns from fb's edge, for the SoC's own
synchroniser). Then `flow/sta.tcl`
times 6_final.odb in openroad at the slow and at the fast corner, one loaded at a time,
with parasitics extracted afresh and a 5 % derate, early and late; `urtide/flow.py` reads
the router's DRC report and the last antenna check, each against the route log's own
count.

Figures (bench flow in the clean-clone CIs of c8a8d71 and 64069ef, the logic with its ring restarts):
setup_slack_ns = 0.280 (slow), hold_slack_ns = 0.099 (fast), route_violations = 0 (no router
DRC violation, no antenna violation); all three rows met. Before the ring restarts (the CI of
5245e97): 0.301 (slow; 1.263 at fast) and 0.110 (fast; 0.335 at slow), 1,301 cells after
synthesis (1,045 before the nearest-band step). The worst setup paths are the pump code icp3..icp0 (the
table's mux after the flops, 2 ns of budget), the worst hold path the watchdog's flag in the
fb domain. Its CPU and wall time: the usage table of `.ci/run`.

## The spacing row

Row phase_spacing (at most 10 ps over signoff's 20 fixed-seed mismatch samples at tt) is
held by bench ring_phases: the extracted ring, the eight phase buffers (`cells/phase_buf.sch`)
and their lane loads. ngspice draws every device's mismatch from one stream in the order
of the flattened netlist, so a device added before the lanes redraws every sample: the row
is met with margin only if the distribution over many seeds lies under the bound. `make
spacing-mc` runs the bench over 100 samples (seeds 1 to 100, of which 1 to 20 are the
row's) and `benches/spacing_mc.py` summarises it (`urtide/spread.py`); `make
spacing-shares` runs the row's 20 seeds again with one part's mismatch off
(`benches/spacing_shares.py`: the part that stays has the draws it has in the sample).

| | phase buffer of 240 uA (the cut before) | phase buffer of 480 uA (this cut) |
|---|---|---|
| the row's 20 samples, largest | 10.8 ps (sample 8) | 8.1 ps (sample 7) |
| 100 samples: mean of the largest | 6.24 ps | 5.25 ps |
| 100 samples: 95th percentile | 9.6 ps | 8.1 ps |
| 100 samples: largest | 14.0 ps (sample 77) | 10.1 ps (sample 89) |
| samples over 10 / 9 / 8 ps | 4 / - / 23 | 1 / 2 / 8 |
| one spacing's sigma, pooled | 3.5 ps (20 samples) | 3.0 ps |
| the buffers' share alone (20 seeds) | 2.75 ps | 2.25 ps |
| the ring's share alone (20 seeds) | 2.0 ps | 1.78 ps |
| falling edges, the 20 seeds: largest / sigma | 16.3 / 5.1 ps | 14.7 / 4.5 ps |
| eight buffers' power at 600 MHz, tt | 4.0 mW | 5.5 mW |

Runs: the cut before, `signoff sim signoff/urtide.toml ring_phases --corner tt --samples 100`
on 101e5b6 (a run made before this work and not made again: its mean, 95th percentile,
largest and counts over 8 and 10 ps), and on the same tree its 20 samples again with their shares (scratch reruns of
the sample decks, the method of make spacing-shares); this cut, `make spacing-mc` and `make
spacing-shares` on the circuit of f9cd338, run before that commit (the 20 samples of its
clean-clone CI equal the first 20 of that run to the digit). A 20-sample draw of
this cut passes the row with a probability of about 0.99^20 = 0.82, estimated from the 100
samples (0.44 before). The margin aimed at, a CI draw's largest at most 7 ps and the 100
samples' at most 9 ps, is not reached: 18 of the 100 samples lie over 7 ps and one over 10 ps. The row is gated, and met
in the CI draw by 1.9 ps.

Where the spread comes from (scratch runs, `docs/failures.md`, the spacing row's margin):
- The buffer alone (120 mismatched copies driven by one replayed ring-node record): 1.93 ps
  on its rising edge before, 1.59 ps now. Half of it came from the kit's dl and dw, which are
  drawn once an instance whatever its width or fingers; a drawn cell is extracted one
  instance a finger, so MP1 and MP3 are now written as four one-finger instances and the
  pair as two two-finger instances each side.
- The input pair's offset (about 4 mV, Pelgrom) over the ring's differential slope (about 5
  mV/ps) sets about 0.8 ps a buffer; only area lowers it, and area is ring-node capacitance:
  the pair keeps its gate area.
- The ring's share: its nodes' differential crossings spread 1.5 ps a spacing, mostly from
  the stages' main NMOS (0.45 um2 a finger at L = 0.15 um: their mismatch alone gave 1.5 ps
  at the lanes, the main PMOS 0.86, the latches 0.2, on 8 seeds with the buffer before); the
  lanes see 1.2 times the nodes' spread,
  since the converter leaks the nodes' common mode, whose single-ended edges spread about 6
  ps, into delay (an ideal tail source, a diagnostic only, gave 1.13). The drawn ring's
  systematic pattern adds up to 1.2 ps on spacings 3 and 7, the two that end on ph4 and ph0,
  the last stage's crossed outputs (that cause is a reading of the topology, not a
  simulation). These are the levers left: the ring's stage NMOS area and its layout's symmetry.
- The systematic part, trimmed at the level above: ph0 and ph4, the last stage's outputs, run
  on 8.9 fF of wire against 10 fF (spice/pll.spice), which takes the nominal devices' largest
  spacing error from 1.2 to 0.8 ps at tt and from 1.8 to 1.3 ps at ss (`signoff sim
  signoff/urtide.toml ring_phases --corner C --samples 0`, abc82a6). A wire load draws no
  mismatch, so the 20 samples kept their draws: their largest went from 8.3 ps (sample 13) to
  8.1 ps (sample 19). The V2I's four devices of its filter's delayed release (cells/v2i.sch),
  which come before the lanes in every deck, drew the samples anew: their largest is 7.6 ps
  (sample 13; the clean-clone CI of a378526), under the project's 8 ps target on this draw, but not by the spread that
  `make spacing-mc` gave over 100 samples on the tree before (8 of them over 8 ps; not rerun
  on this one).

Levers, ranked by the buffer's rising-edge sigma gained per mW of the eight buffers (the
scratch deck of 120 copies, seed 7; power from the same deck):

| lever | sigma (ps) | eight buffers (mW) | ps a mW | kept |
|---|---|---|---|---|
| fingers as one-finger instances (all devices) | 1.93 to 1.73 | +0.11 | 1.8 | MP1, MP3 and the pair: each instance is one more device in every bench of the oscillator (the loop's 8 x 8 more) |
| pair of twice the gate area, with the tail doubled and fingers | 1.56 to 1.20 | +0.94 | 0.38 | no: two bands slower ring |
| this cut, all together | 1.93 to 1.59 | +1.38 | 0.25 | yes |
| tail, mirror and RF path at 480 uA | 1.93 to 1.82 | +0.94 | 0.12 | yes |
| MN1 6/0.13 um (the falling edge 6.2 to 3.0 ps) | 1.56 to 1.62 | +0.14 | -0.4 | yes, for the falling edge and the duty |
| tail at 720 uA | 1.50 to 1.58 | +0.65 | worse | no |
| mirror at 3/1.6 um, the same area | 1.81 to 1.94 | -0.29 | worse | no |
| resistor ring between the buffers' d2s or x1 | worse in ring_phases | - | - | no |

Cost of the margin: at tt and 600 MHz the buffers draw 1.46 mW more (bench phase_buf_drive:
683 uW a buffer against 500), for 1 ps on the expected largest error of a draw (6.24 to 5.25
ps), 2.7 ps on the row's draw (10.8 to 8.1 ps) and 3.9 ps on the largest of 100 (14.0 to
10.1 ps): about 1.5 mW a ps of the expected worst case. The project's own target
power_target (5 mW) stays on the open list with the loop's figure.

## The wake on the transistors

`make relock` (longrun/wake.toml, bench wake at N = 12; not in CI, about 45 CPU-minutes a
corner) runs the whole transistor loop from the logic's standby (the STANDBY preset with the
band code valid, both filter capacitors at vhold, the reference running, the ring, pump and
divider off) through WAKE, RELEASE and TRACK for 3.5 us after en_cp rises, and the loop model
from the same state (model/pll_wake_tb.sv on the parameters measured afresh beside the run,
the pump's turn-on and the ring's wake among them); signoff holds the transistors' relock, from
the wake write's reference edge to the first edge from which the error stays under 50 ps, to
the model row's 3 us (row relock_transistor, the project's own). The phase error at reference
edges after the release (fb late positive), in ps, from the run of the tree of 23be276
(`signoff run -j 3 longrun/wake.toml`, SIGNOFF PASS):

| corner, band | | 0 | 0.1 us | 0.2 us | 0.5 us | 1 us | 1.5 us | 2 us | 2.5 us | 3 us | relock |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 5 | transistors | 6709 | 1408 | 74 | -164 | -33 | -3 | -5 | -3 | -2 | 0.98 us |
| | model | 7410 | 3833 | 1886 | 589 | 145 | 35 | 8 | 1 | -1 | 1.46 us |
| ss, 1 | transistors | 7967 | 237 | -2409 | -1535 | -534 | -190 | -85 | -44 | -27 | 2.50 us |
| | model | 7267 | 1700 | -754 | -777 | -270 | -94 | -33 | -13 | -5 | 1.90 us |
| ss_cold, 0 | transistors | 7929 | 10368 | 6189 | 4212 | 1370 | 435 | 132 | 38 | -2 | 2.42 us |
| | model | 8570 | 12303 | 9746 | 5020 | 1619 | 521 | 165 | 49 | 11 | 2.58 us |

Both start far from the reference: fb's first edge after the release comes 6.7 to 8.0 ns after
the release edge (the release rule, rtl/README). `locked` rises 0.58 us after the write at tt
and ss, 0.72 us at ss_cold (0.80 us in the model), while the error is still 0.1 to 4 ns. The
two loops differ most in the first 0.2 us (up to 2.4 / 1.9 / 3.8 ns at tt / ss / ss_cold), where
the transistors catch the phase sooner and, at ss, overshoot to -2.4 ns against the model's
-0.8 ns; the relock is the tail of the filter's zero once the frequency is caught. At ss_cold
the loop starts in band 0, 13.5 % slow at vhold (the search's end band for 600 MHz), the
frequency error that sets the relock there.

Bench osc_wake (row wake_creep, at all five corners) holds the ring's frequency after a wake
to within 0.1 % of its settled one from 0.5 us on, where a creep would move with the V2I's
1 us filter and the loop would track it with a standing error (cells/v2i.sch); what is left of
the wake's step in its first hundreds of ns the model follows (its ringwake table, measured by
bench model). Bench model's own relock (model/pll_relock_tb.sv:
lock, 5 us of standby, wake) reads 1.12 / 2.16 / 2.48 us at tt / ss / ss_cold on the fresh
sets of the same tree (`make model-params`).

## Results in detail

Every figure of a clean-clone CI reaches the docs through `make datasheet` alone:
docs/datasheet.md (and the README's Results block) is written from that CI's run folders,
and names its commit. The datasheet's tables hold what the paragraphs below describe;
this section explains them and keeps no figure of its own.

- **Specification and Stretch rows**: every row at every corner, with its kind (schematic,
  extracted, model) and its worst case. The loop's figures are printed to the digits that
  its convergence run supports (the loop bench's comment in `signoff/urtide.toml`): phase
  errors to 10 ps, the spur to 10 dB, power to 0.01 mW, the step error to 5 %; rj_ps to
  0.1 ps (bench budget's convergence runs).
- **Bench figures beside the rows**: what the benches print besides their rows, at each
  corner. The band at 600 MHz (ring_bands' band600, the loop's band_preset, standby's
  standby_band) is the one that the logic's search chooses there (urtide.preset:
  rtl/pll_ctrl.sv's binary search and nearest-band step around the loop model, on the
  corner's committed parameters); every bench that runs the oscillator at a target
  frequency takes it, except bench ring_phases, which keeps its own rule for each mismatch
  sample (benches/ring_phases.sp's header). The closed loop (bench loop, N = 12): the step
  run starts about 300 ps late (initial_phase_error_ps) and settles (settle_us); its window
  still moves with the zero's slow tail, so the static figures come from the settled run,
  which starts both filter capacitors at the step run's window vctrl plus its drift's
  share and fb's first edge at the pump's zero offset (pump_offset_ps, bench pfd_cp_offset's
  deck run in the bench); static_phase_drift_ps_per_cycle is its window's drift. Standby
  and wake (bench model): relock_long starts from where the standby state leaves vctrl on
  the transistors (standby_vctrl_v, vhold); the relock is the phase error's decay with the
  filter's R1 C1 once the frequency is caught (C1 of 41 units for it: `cells/lpf.sch`); the
  logic bench's wakes after a 1 us standby at N = 8 to 12 are printed in its log. The noise
  budget (bench budget, 8 charge kicks a node class, in the search's band): each source's
  share, the free-running ring's L(1 MHz) with flicker, and its figure of merit from its
  white noise alone (fom_white_db), to hold against the 165 dB bound for ring oscillators;
  a figure of merit taken from the L(1 MHz) with flicker would be lower. The start (bench
  ring_start, six cases a corner, each ended once its verdict is decided): the most kicks
  and the latest start over the cases.
- **Faults caught**: each planted fault (a patch under tests/faults/, applied to a copy by
  `signoff run`) with the row or check it fails.
- **Unmet**: the open list, word for word, with each item's figure and attempts.

![tuning curves](tuning_tt.png)

![lock transient](lock_tt.png)

![closed-loop response over N](closed_loop_tt.png)

The tuning curves and the lock transient are made by `make plots` (benches/plot_docs.py)
from runs of ring_bands (five vctrl points a band) and loop at tt; the closed-loop response
by `make model-plot` (benches/plot_model.py) from the committed model parameters of tt. The
tuning curves come from a ring_bands run at tt on the tree of 5245e97, with uncommitted changes
to the docs only (`URTIDE_RING_POINTS=5 signoff sim signoff/urtide.toml ring_bands --corner
tt`), the lock transient from the loop's run at tt in the clean-clone CI of 5245e97
(`plot_docs.py --no-run` on its run folder; the loop's figures there equal f6dad98's but the
step comparison's at ff; the loop was then one run of 38.5 cycles, before its split into
the step and the settled runs), the closed-loop response from the committed parameters of
tt as they are now (`make model-plot` on the tree of 6b3602c); the tuning curves and the lock
transient were not made again on the present tree. The layout and phase-noise PNGs are
made as their sections say.
