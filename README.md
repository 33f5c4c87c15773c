# Urtide

Urtide is an eight-phase receive clock for the serial lanes of an SG13G2 1.2 V chip. From a
50 MHz reference it makes 400, 450, 500, 550 or 600 MHz (N = 8 to 12) on eight outputs
`clk0`..`clk7`, 45 degrees apart, each able to drive a 100 fF lane load, so several lanes can
pick the phase that samples their data best. It is an integer-N charge-pump PLL around a
four-stage differential current-controlled ring; a 5-bit MIM capacitor bank at each of the
ring's eight nodes splits its range into 32 bands, so the ring's own gain stays low and the
loop's bandwidth (about 3 MHz) does not move with N. A band is chosen by a binary search
with the filter held (Fahim, *Clock Generators for SOC Processors*, section 3.5.1), and a
last count that keeps the nearer of the final pair of bands; in standby the band code is
kept and the filter held, so the clock relocks without a new search after a standby of any
length. The control logic
is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's
`d_cosim`; a real-number model of the loop, with parameters measured from the blocks at each
corner, carries what the transistor loop is too slow for.

**State.** Every binding row of the specification is built and met in the last clean-clone
CI, SIGNOFF OPEN on signoff/urtide.toml (only rows of the open list fail) and SIGNOFF PASS on
the others (Results below; the datasheet, `docs/datasheet.md`, has each figure at each
corner with its kind and run); the stretch rows are met. Two blocks are drawn in Magic and signed off on their extraction: the ring with its
band switches (`layout/ring.tcl`, `signoff/ring.toml`; every bench that holds it simulates
its extraction, and `lef/ring.lef` is its LEF abstract for integration) and the PFD
(`layout/pfd.tcl`, `signoff/pfd.toml`, the project's own rows; the loop still holds the PFD's
schematic). Every other analog block is a transistor schematic with estimated wire loads. The
logic (sequencer, frequency detector, band search, lock and loss of lock, standby and wake,
register block) is whole and goes through the kit's stock OpenROAD flow (bench flow); the
loop model and its equations are held to the transistor loop, which locks at tt, ss and ff;
the noise budget gives the jitter estimate at every corner. The crossings of process, supply
and temperature, ss_cold (slow, 1.14 V, -20 C) and ff_hot (fast, 1.26 V, 105 C), where the
oscillator's range and the loop's bandwidth take their extremes, are signed off in
`signoff/pvt.toml`: the range on the oscillator and on the drawn ring alone, and the model's
rows (bandwidth, peaking, relock, jitter, the parameter check); the logic bench closes its
loops around the model parameters of all five corners. The four faults of the
specification (two in circuits, one in the logic, one in the ring's layout) and one more in
the PFD's layout are planted and caught. Open (`signoff/pending`): the ring's supply regulator,
which the specification names as later work, is not built; two targets
of the project's own on the output side are missed after three attempts each (the spacing,
9.9 against 8 ps; the power, 5.74 against 5 mW); CI's CPU budget, 154 against 120
CPU-minutes (Commands below).

## Sign-off

The project's sign-off is this machine's `signoff` command (`signoff help`): `signoff run
signoff/urtide.toml` and `signoff run signoff/ring.toml` run the benches at every corner and
hold each figure to the specification's limits (`signoff/*.limits.toml`, locked copies of
the specification's, never edited here) and to the project's own two rows on the bias;
`signoff run signoff/pvt.toml` does the same at the crossings ss_cold and ff_hot (`make
signoff` runs it beside the others at the lowest priority, on the cores they leave idle);
`signoff run signoff/pfd.toml` holds the drawn PFD to the project's own rows. Its last line is the verdict: only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list,
`signoff/pending`, which CI prints. The project writes no check of its own for what the
command checks.

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌──────────┐ vctrl ┌─────┐      ┌──────────────────────┐ ph0..ph7 ┌────────────┐
  (50 ohm)    │ pfd │───────►│ cp       │──┬───►│ v2i │─────►│ ring                 │─────────►│ phase_buf  │─► clk0..clk7
        fb ──►│     │ dn,dnb │ legs 8:4:│  │    └─────┘      │ 4 × ring_stage       │          │ × 8, each  │   100 fF each
     (fb      └─────┘───────►│ 2:1, amp │ lpf (R1–C1 ∥ C2,   │ 8 × band_bank (5 bit)│          │ D2S + inv  │
      driver)    ▲           └──────────┘  hold to vhold)    └──────────────────────┘          └─────┬──────┘
                 │ fb            ▲ icp3..0 (pump code table)                                               │ clk0 (lane 0)
              ┌──┴───────────────┴──┐  s2..0 = N - 8                                                      │
              │ divider: tspc_presc │◄────────────────────────────────────────────────────────────────────┘
              │ ÷2/3 + P=4, S=0..4  │
              └─────────────────────┘
   pll_ctrl (SystemVerilog): sequencer, frequency detector, binary band search with a
   nearest-band step, lock and loss of lock, standby and wake, register block (band, N,
   pump code table, status)
   bias (beta multiplier with start-up): 20 uA to the pump and the V2I, vbp to the buffers, vhold
```

| Block | File | What it is |
|---|---|---|
| pfd | `cells/pfd.sch` | tri-state PFD of two kit flip-flops; complementary outputs made of like, delay-matched edges; a kit buffer in the reset path |
| cp, cp_amp | `cells/cp.sch`, `cells/cp_amp.sch` | current-steering pump, legs 8:4:2:1 units of 2.5 uA switched by the pump code; replica amplifier matches UP to DN (Fahim, section 3.4); a unity buffer holds the dummy node at vctrl |
| lpf | `cells/lpf.sch` | R1 = 8.75 kOhm (rppd) with C1 = 59.9 pF, C2 = 1.50 pF (cap_cmim); transmission gate to vhold for the search |
| v2i | `cells/v2i.sch` | source-degenerated NMOS V2I with a fixed floor current; its floor mirror's gate through a 160 kHz RC (switched out while the ring is off), which keeps the bias block's noise out of the ring; its output mirror at L = 0.7 um for its flicker noise |
| ring_stage, band_bank | `cells/ring_stage.sch`, `cells/band_bank.sch` | pseudo-differential current-starved stage with weak cross-coupling; 5-bit binary cap_cmim bank with NMOS switches, and a minimum PMOS that holds each switched-off capacitor's bottom plate at its node |
| ring | `spice/ring.spice`, `layout/ring.tcl` | four stages, eight banks, start-up holds; drawn in Magic on the kit's device generators (the one drawn block), extracted for every bench that holds it |
| phase_buf | `cells/phase_buf.sch` | differential-to-single-ended converter and inverters, with an enable that stops its tail current and parks its output low in standby; eight in the loop, one a lane, so every ring node is the inp of one and the inn of another; lane 0's output also clocks the divider, and every other lane carries the same extra load |
| bias | `cells/bias.sch` | beta multiplier with start-up; the phase buffers' vbp from a separate diode, so their switching does not reach the reference |
| tspc_presc, swallow, dffs, dff | `cells/tspc_presc.sch`, `cells/swallow.sch`, `cells/dffs.sch`, `cells/dff.sch` | TSPC ÷2/3 prescaler; pulse-swallow counters (a two-flop Johnson program counter and a decision flop) of static master-slave flops, with and without set |
| divider, pll | `spice/divider.spice`, `spice/pll.spice` | the levels above the leaf cells; the drive-2 fb driver next to the PFD |
| pll_ctrl | `rtl/pll_ctrl.sv`, `rtl/pll_ctrl_cosim.sv` | the logic, and its wrapper for ngspice's d_cosim (Icarus); `rtl/README.md` has the register map and the timings |
| loop model | `model/pll_model.sv`, `urtide/model.py`, `model/params/{tt,ss,ff}.txt` | real-number SystemVerilog model of the analog loop, the loop's equations in Python, and the parameters of each corner (generated by `model/gen_params.py`) |

Each file's header gives its topology and the reason for each size. Schematics carry the
kit's junction areas (computed by its MOS wrappers from w and ng) and estimated wire loads,
written as capacitors of value estimate × `cap_cpara`, the kit's parasitic-capacitance corner
factor. The drawn ring has no estimated loads: its own wiring comes from signoff's
extraction of its layout (Magic, capacitance only); the wires between it and the other blocks
stay estimates in `spice/pll.spice`. No ideal source, switch, delay or amplifier stands between the blocks; in the loop
deck the only ideal parts are the supply, the reference source (100 ps edges through 50 ohm),
the lane loads, and the digital bridges of the co-simulated logic. Ports follow the
specification's block list; `band_bank` has one port more than a bank needs for its
switches, `vdd`, the n-well of its plate holds, and `pll_ctrl` has a 4-bit `reg_addr`
(`rtl/README.md`).

**The pump's law.** The register block holds a pump code for each N, chosen so that the loop
gain Icp·Kvco/N stays within ±10 % over N = 8..12 at tt, and with it the bandwidth. This
ring's gain at the lock point grows about in proportion to its frequency (430 / 423, 508 /
436, 557 / 526, 640 / 607 and 689 / 657 MHz/V in the two bands next to 400..600 MHz at tt),
so Kvco/N stays near 50 MHz/V, and the law comes out as a **constant current, not a current
proportional to N**: code 1100 (about 31 uA at the lock point) at every N gives Icp·Kvco/N
from 1506 to 1784 uA·MHz/V over both bands near each target (±8.4 % about their middle).
Figures from bench model at tt on the ring's extracted layout with eight phase buffers (its
per-case lines in the clean-clone CI that Results names); the table and its figures are in
`rtl/pll_ctrl.sv`'s header.

## The drawn ring

![ring layout](docs/layout.png)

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
the extraction, tree of c8f2e7b, against 870 MHz on the schematic, tree of 0d9c2aa), and
every target still lies inside two adjacent bands at every corner. The fault `fault_layout`
(`tests/faults/bank_b0_gate_on_b1.patch`: every bank's b0 switch and plate hold on the b1
line) must fail LVS.

For the chip's integration, `make lef` writes the ring's LEF abstract (`layout/ring_lef.tcl`
in Magic: the block's size, each port's labelled metal as its pin with its direction and
use, everything else under obstructions); the committed copy `lef/ring.lef` must equal the
built one, and signoff checks the abstract against the layout (`signoff run
signoff/ring.toml`, checks lef and rebuilt: PASS in the clean-clone CI that Results names).
The phases and vring are ANALOG pins: a router must
take each phase only to its buffers with equal wires, and vring only to the V2I.

## The drawn PFD

![PFD layout](docs/layout_pfd.png)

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
signoff/urtide.toml pfd_reset --corner C`, tree of 75fa5da) gives a reset pulse of 407 /
576 / 294 ps and a width skew of -6.6 / -9.5 / -7.8 ps; pfd_pulse's deck on that schematic
(a scratch run) gives window skews of +0.8 / +1.1 / +0.7 ps. The width skew is there on
the schematic already (Q comes one inverter after Q_N in the kit flop, and DN has one inverter
more than UP); the pump's net charge follows the windows (`cells/pfd.sch`'s header), whose
skew the extraction moves by about -2 to -3 ps, the drawn block's part of the loop's static
offset. Its CPU and wall time: the usage table of `.ci/run` (Commands). The fault `fault_pfd_ports`
(`tests/faults/pfd_up_dn_ports_swapped.patch`: the ports up and dn labelled on each other's
track) fails LVS. The PFD stays a schematic in `signoff/urtide.toml` (the loop, the model and
the block benches): only `signoff/pfd.toml` signs off the drawn PFD in this step.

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
noiseless run.** Bench model prints it at every corner (row jitter). The implied figure of
merit of the free-running ring is printed with it, and a ring better than the physical bound
for ring oscillators (165 dB) fails the bench. The largest source is the V2I (about 70 %);
its output mirror at L = 0.7 um (0.35 um before) brought the estimate from 9.6 / 10.4 / 8.4
to 8.0 / 8.8 / 7.2 ps at tt / ss / ff; the bias block's noise, 18 times multiplied into the
ring (21 times since the crossings' V2I), was 75 % of the first estimate (18.4 ps at tt) until the V2I filtered its floor
mirror's gate (160 kHz). The plots below come from `make budget CORNER=C` at tt, ss and ff
on the tree of b4819ac, whose circuits are those of 5245e97 (`signoff sim signoff/urtide.toml
budget --corner C`, then `make noise-plot`): 8.4 / 8.7 / 7.1 ps at tt / ss / ff (bench
budget finds its band as the loop bench does, band 4 at tt, where bench model's rule takes
band 5 and gives 7.9 ps).

![phase noise by source, tt](docs/phase_noise_tt.png)

![phase noise by source, ss](docs/phase_noise_ss.png)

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
the fb driver, the register interface), with the reason beside each. Then `flow/sta.tcl`
times 6_final.odb in openroad at the slow and at the fast corner, one loaded at a time,
with parasitics extracted afresh and a 5 % derate, early and late; `urtide/flow.py` reads
the router's DRC report and the last antenna check, each against the route log's own
count.

Figures (bench flow in the clean-clone CI of 5245e97): setup_slack_ns = 0.301 (slow; 1.263
at fast), hold_slack_ns = 0.110 (fast; 0.335 at slow), route_violations = 0 (no router DRC
violation, no antenna violation); all three rows met. 1,301 cells after synthesis (1,045
before the nearest-band step). The worst setup paths are the pump code icp3..icp0 (the
table's mux after the flops, 2 ns of budget), the worst hold path the watchdog's flag in the
fb domain. Its CPU and wall time: the usage table of `.ci/run`.

## Results

Each figure below comes from the `signoff run` of each configuration in the clean-clone
`.ci/run` of commit 5245e97 (its run folder's `spec/table.md`, `values.csv` and
`report.json`, stamped by `make signoff`), which ran every bench at every corner: SIGNOFF
OPEN on signoff/urtide.toml (the two targets of the open list failed, nothing else),
SIGNOFF PASS on signoff/pvt.toml (the crossings ss_cold and ff_hot), signoff/ring.toml and
signoff/pfd.toml. The same benches run alone by `signoff sim signoff/urtide.toml BENCH
--corner C` (`--at ndiv=12` for the loop; signoff/pvt.toml for ss_cold and ff_hot).
`docs/datasheet.md` (`make datasheet RUN=...` on that run folder) has every row at every
corner with its margin, kind and run; the block below is its summary. Kinds: *extracted
ring, other blocks schematic* (a bench that holds the ring simulates its extracted layout;
every other block is a transistor schematic with estimated wire loads: signoff's table calls
these "on the schematic", since not every block is drawn), *schematic*, *extracted* (a drawn
block alone), *model* (the loop model on parameters measured at that corner on the same
netlists). The stretch rows are met.

<!-- results: generated by make datasheet (docs/datasheet.py); do not edit by hand -->

Summary of docs/datasheet.md (rows of the specification and the project's own rows; the datasheet has every corner, the margins and the stretch rows), from the sign-off run of the tree of 5245e97 (signoff run -j 9 signoff/urtide.toml; signoff run -j 9 signoff/pvt.toml; signoff run -j 9 signoff/pfd.toml; signoff run -j 9 signoff/ring.toml; 2026-12-20T16:25:48Z):

| Row | Limit | Worst (corner) | Kind | Status |
|---|---|---|---|---|
| range | at least 5 targets | 5 targets at tt | extracted ring, other blocks schematic | met |
| range_margin | at least 3 % | 15 % at ss | extracted ring, other blocks schematic | met (stretch) |
| jitter | at most 12 ps | 8.7 ps at ss | model | met |
| jitter_stretch | at most 10 ps | 8.7 ps at ss | model | met (stretch) |
| power | at most 14 mW | 5.74 mW at tt ndiv=12 | extracted ring, other blocks schematic | met |
| bandwidth_min | at least 0.8 MHz | 2.324 MHz at ss | model | met |
| bandwidth_max | at most 4.5 MHz | 3.338 MHz at tt | model | met |
| peaking | at most 1.5 dB | 1.347 dB at ff | model | met |
| relock | at most 3 us | 1.760 us at tt | model | met |
| static_phase_error | at most 80 ps | 30 ps at ss ndiv=12 | extracted ring, other blocks schematic | met |
| phase_spacing | at most 10 ps | 9.9 ps at tt sample 10 | extracted ring, other blocks schematic | met |
| ref_spur | at most -32 dBc | -60 dBc at tt ndiv=12 | extracted ring, other blocks schematic | met |
| lock_typical | at least 1 (1 = locked) | 1 (1 = locked) at tt ndiv=12 | extracted ring, other blocks schematic | met |
| lock_corners | at least 1 (1 = locked) | 1 (1 = locked) at tt ndiv=12 | extracted ring, other blocks schematic | met |
| model_agreement | at most 20 % | 10 % at ff ndiv=12 | extracted ring, other blocks schematic, against the model | met |
| model_parameters | at most 2 % | 0.444 % at ss | model | met |
| logic_bench | at most 0 failed checks | 0 failed checks at tt | model (RTL around the loop model) | met |
| logic_cases | at least 17 cases | 50 cases at tt | model (RTL around the loop model) | met |
| logic_reset | at most 0 outputs | 0 outputs at tt | RTL (Icarus) | met |
| logic_setup_slack | at least 0 ns | 0.301 ns at tt | routed logic | met |
| logic_hold_slack | at least 0 ns | 0.110 ns at tt | routed logic | met |
| logic_routed | at most 0 violations | 0 violations at tt | routed logic | met |
| bias_current (own row) | from 17 to 23 uA | 22.106 uA at ff | schematic | met |
| bias_start (own row) | at most 1.28 us | 0.951 us at ss | schematic | met |
| relock_long_standby (own row) | at most 3 us | 1.760 us at tt | model | met |
| standby_power (own row) | at most 0.5 mW | 0.173 mW at ff | extracted ring, other blocks schematic | met |
| power_target (own row) | at most 5 mW | 5.74 mW at tt ndiv=12 | extracted ring, other blocks schematic | missed, open |
| spacing_target (own row) | at most 8 ps | 9.9 ps at tt sample 10 | extracted ring, other blocks schematic | missed, open |
| range_margin_ss (own row) | at least 5 % | 15 % at ss | extracted ring, other blocks schematic | met |
| range (pvt) | at least 5 targets | 5 targets at ss_cold | extracted ring, other blocks schematic | met |
| range_margin (pvt) | at least 3 % | 8 % at ss_cold | extracted ring, other blocks schematic | met (stretch) |
| ring_range (pvt) | at least 5 targets | 5 targets at ss_cold | extracted | met |
| jitter (pvt) | at most 12 ps | 9.8 ps at ss_cold | model | met |
| bandwidth_min (pvt) | at least 0.8 MHz | 2.351 MHz at ss_cold | model | met |
| bandwidth_max (pvt) | at most 4.5 MHz | 3.308 MHz at ss_cold | model | met |
| peaking (pvt) | at most 1.5 dB | 1.349 dB at ff_hot | model | met |
| relock (pvt) | at most 3 us | 2.540 us at ss_cold | model | met |
| model_parameters (pvt) | at most 2 % | 0.521 % at ss_cold | model | met |
| range_margin_goal (pvt) (own row) | at least 5 % | 8 % at ss_cold | extracted ring, other blocks schematic | met |
| reset_pulse (pfd) (own row) | from 250 to 750 ps | 301.06 ps at ff | extracted | met |
| width_skew (pfd) (own row) | from -12 to 12 ps | -10.71 ps at ss | extracted | met |
| window_skew (pfd) (own row) | from -5 to 5 ps | -2.03 ps at ss | extracted | met |
| ring_range (ring) | at least 5 targets | 5 targets at tt | extracted | met |

<!-- end results -->

In the same CI: `signoff run signoff/ring.toml` SIGNOFF PASS (DRC, LVS, extraction, the LEF
abstract and its committed copy, ring_range on bench ring_core, fault_layout caught);
ring_core's margins on the extracted ring alone 19.6 / 15.0 / 20.4 % at tt / ss / ff, and
13.4 / 5.5 % at ss_cold / ff_hot in `signoff run signoff/pvt.toml` (SIGNOFF PASS).
`signoff run signoff/pfd.toml` SIGNOFF PASS (the drawn PFD's section). The loop's figures
are printed to the digits that its convergence run supports (the loop bench's comment in
`signoff/urtide.toml`): phase errors to 10 ps, the spur to 10 dB, power to 0.01 mW, the
step error to 5 %; rj_ps to 0.1 ps (bench budget's convergence runs). Faults, each applied
to a copy by `signoff run` and caught in that CI: `fault_logic` (the search decides its last
step, bit 0, the wrong way round: `tests/faults/search_lsb_inverted.patch`) fails the logic
bench; `fault_circuit_model_row` (the pump's largest DN leg one unit short,
`tests/faults/cp_dn_leg_short.patch`) fails row model_parameters (11.0 to 11.9 %);
`fault_circuit` (the bias's start-up device gated by vbn, so the bias never starts:
`tests/faults/bias_startup_gate_on_vbn.patch`) fails the project's own row bias_current on
bench bias_op; `fault_layout` (every bank's b0 switch on the b1 line,
`tests/faults/bank_b0_gate_on_b1.patch`) fails LVS of the ring; `fault_pfd_ports` (the PFD's
up and dn ports swapped) fails LVS of the PFD.

The output side (eight phase buffers, `cells/phase_buf.sch`; `docs/failures.md`, the output
side): the power at tt and 600 MHz is 5.74 mW (5.62 before the crossings' V2I, whose larger
currents reach 600 MHz in a slower band; 9.06 with the sixteen buffers before that), 4.61 /
7.38 mW at ss / ff; in standby (bench standby, the project's own row) 0.143 / 0.127 / 0.173
mW at tt / ss / ff, with every lane output at 0 V. The eight phases under mismatch (bench
ring_phases, 20 fixed-seed samples at tt, the same CI): worst 9.9 ps (sample 10), least 2.6
ps, mean 5.8 ps, standard deviation 1.8 ps (the 20 samples' post.log), none over the row's
10 ps, two over the project's 8 ps target; with nominal devices 1.6 ps (`signoff sim
signoff/urtide.toml ring_phases --corner tt --samples 0`, tree of b772bcd), a systematic
pattern of the drawn ring. The range: band_margin_pct 20 / 15 / 21 % at tt / ss / ff and 8 /
8 % at ss_cold / ff_hot (bench ring_bands); 600 MHz in band 1 at vctrl 0.557 V at ss, in
band 0 at 0.668 V at ss_cold (`docs/failures.md`, the crossings).

Standby and wake: a standby holds the filter at vhold, and the band search's last count
keeps the nearer of its final pair of bands, so the wake relocks from vhold half a band
step away at most. Bench model: relock_us 1.76 / 0.42 / 1.36 us at tt / ss / ff and 2.54 /
1.28 us at ss_cold / ff_hot (N = 12, 5 us standby), and relock_long_us, from where the
standby state leaves vctrl on the transistors (vhold: 0.573 / 0.543 / 0.602 / 0.544 / 0.602
V), 1.76 / 0.44 / 1.36 / 2.56 / 1.28 us. The relock is the phase error's decay with the
filter's R1 C1 once the frequency is caught (C1 of 41 units for it: `cells/lpf.sch`); the
logic bench's wakes after a 1 us standby at N = 8 to 12 are printed in its log (0
failures at the five corners).

The noise budget at 600 MHz (bench model in the same CI, 8 charge kicks a node class): 7.9 /
8.7 / 7.0 ps at tt / ss / ff and 9.8 / 6.3 ps at ss_cold / ff_hot; the V2I 67 to 70 %, the
bias block through the V2I 22 to 23 %, R1 4 %, the ring stages 1 to 4 %; the free-running
ring's L(1 MHz) -92.8 / -92.9 / -93.3 / -92.2 / -94.9 dBc/Hz and its implied figure of
merit 148.4 to 149.7 dB, under the 165 dB bound for ring oscillators.

Other figures of the same runs (no row of their own): the loop started with the reference
280 to 300 ps before fb at each corner and stayed under 80 ps from 0.08 us after its first
reference edge; the vctrl that it settled to lay within 1 mV of its preset at every corner
(vctrl_shift_mv = 0; 0.55 / 0.56 / 0.56 V preset; bands 4 / 1 / 10 at tt / ss / ff). The
loop's window is its last 10 of 38.5 reference cycles (20 of 48.5 before: `docs/failures.md`,
CI's time), where the error is still on the step's slow tail: the static phase error read
there (10 / 30 / 10 ps) is larger than where the tail ends.

The specification's own example, `make loop CORNER=ss N=11` (550 MHz at the slow corner, on
the extracted ring; run as `signoff sim signoff/urtide.toml loop --corner ss --at ndiv=11`
on the tree of b772bcd, before the crossings' V2I and filter, with a window of 20 cycles): locked = 1, static_phase_error_ps = 20, ref_spur_dbc = -60,
power_mw = 4.36, step_error_pct = 5 (band 1, vctrl preset and settled 0.57 V within 1 mV,
start 290 ps, under 80 ps from 0.08 us on); 13.5 CPU-minutes.

![tuning curves](docs/tuning_tt.png)

![lock transient](docs/lock_tt.png)

![closed-loop response over N](docs/closed_loop_tt.png)

The tuning curves and the lock transient are made by `make plots` (benches/plot_docs.py)
from runs of ring_bands (five vctrl points a band) and loop at tt; the closed-loop response
by `make model-plot` (benches/plot_model.py) from the committed model parameters of tt. The
tuning curves come from a ring_bands run at tt on the tree of 5245e97, with uncommitted changes
to the docs only (`URTIDE_RING_POINTS=5 signoff sim signoff/urtide.toml ring_bands --corner
tt`), the lock transient from the loop's
run at tt in the CI above (`plot_docs.py --no-run` on its run folder), the closed-loop
response from the committed parameters; the circuits are those of 5245e97. The layout and
phase-noise PNGs are made as their sections say.

## Commands

Needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

    make test                    # the test command: own tests, signoff run on every configuration, open items
    make loop CORNER=ss N=11     # the whole transistor loop: locked, static phase error, spur, power, model agreement
    make model CORNER=tt         # the loop model: parameter drift, bandwidth, peaking, relock
    make logic                   # the logic's bench around the model, and its reset test
    make flow                    # the logic through the stock OpenROAD flow: slack at slow and fast, routing violations

`make loop`, `make model` and `make logic` run their bench through `signoff sim` (not a
sign-off) and print its figures; their run folders are `build/signoff/urtide.sim.BENCH/`.
`.ci/run` prints at its end the usage table (`make usage`, `urtide/usage.py`): the CPU
(user + system) and wall time of every bench run at every corner and in every fault run, as
each run records them, against the bench's time-out, the CPU of each `signoff run` and of
pytest as make timed them, and then its own wall and CPU time. The clean-clone CI of
5245e97 on this machine (8 cores): **24.8 minutes and 154.1 CPU-minutes, against CI's
budget of 30 minutes and 120 CPU-minutes: the CPU budget is not met** (open list:
ci_budget). Its table: the loop 41.4 CPU-minutes (three corners, 11.9 to 15.9 each, 38.5
reference cycles), bench model 33.0 in signoff/urtide.toml (six runs: three corners, and
three more for the circuit fault that moves a model row) and 12.0 in signoff/pvt.toml (the
crossings), ring_bands 19.7 and 13.3, the 20 spacing samples 12.1, the flow 6.8, ring_core
5.0 and 3.6, the rest under 3; signoff/pvt.toml ran beside the others at the lowest
priority, 29.1 CPU-minutes in 18.7 wall-minutes; every bench's longest run took at most 32
% of its time-out (pvt's ring_core, which waited for a core). The levers left: the loop's
cost (about 640 transistors), bench model's (run eight times, half of it the noise
budget's two ISF transients), ring_bands's 64 transients at five corners, and the phase
buffers' device count.

Other targets (`make help`): `netlist` (xschem leaf cells into `build/cells/`, and the ring
cell), `ring-netlist` (the ring as one cell), `layout` (the ring's GDS from
`layout/ring.tcl`), `lef` (its LEF abstract), `pfd-netlist` (the drawn PFD's schematic), `pfd-layout` (the PFD's GDS
from `layout/pfd.tcl`), `layout-png`, `budget` (the noise budget at `CORNER`), `noise-plot` (the
phase-noise PNGs from `make budget`'s tables at tt, ss and ff), `rtl` (lint, latch check,
co-simulation build), `blocks` (the block benches at `CORNER`), `ring`, `model-params`
(regenerates `model/params/` from bench model's block runs), `model-plot`, `plots`,
`pytest`, `signoff`, `usage` (the usage table of the last `make test`), `pending`, `clean`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` (this machine's sign-off command) | runs the benches at every corner and holds each figure to the specification's limits; only its last line `SIGNOFF PASS` is signed off |
| ngspice 45 (with d_cosim) | every simulation |
| xschem | netlists the leaf cells |
| Magic 8.3 | draws the ring (`layout/ring.tcl`); signoff's extraction and LVS use it too |
| netgen, KLayout (with its Python module) | signoff's LVS and the kit's DRC deck; the layout PNG |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic in co-simulation, its reset test, the model's step and relock runs |
| Verilator 5 | lint of the logic (`-Wall`), the logic's bench around the model |
| Yosys (with `read_slang`) | the logic's latch check; synthesis in the OpenROAD flow |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD | the logic's flow to the routed design, and its timing at slow and fast |
| Python 3 with numpy, pytest, matplotlib | command benches, measurement code, the loop's equations, tests, plots |
| patch, GNU time | the faults' patches; the CPU and wall time of each signoff run and of pytest |
| the IHP SG13G2 kit under `PDK_ROOT` | devices, models, standard cells |

`.ci/run` installs what is missing (apt: make, git, patch, time; pip: `requirements.txt`),
checks that the other tools are on PATH, runs `make test`, prints the usage table, and its
wall time and CPU time (user + system of every child). `make signoff` (inside `make test`) runs each `signoff
run` with `-j` one more than the cores (`SIGNOFF_JOBS`), so that the loop's third corner, the
longest run, starts with the others, and stamps each run for `make datasheet`.

## Folder layout

| Folder | Holds |
|---|---|
| `cells/` | xschem leaf schematics (one block a file) and `xschemrc` |
| `spice/` | hand-written SPICE above the leaf cells: ring, divider, pll |
| `layout/` | the Magic Tcl that draws the ring and the PFD and writes the ring's LEF abstract, and the script that plots a GDS |
| `lef/` | the ring's LEF abstract (generated by `make lef`, committed for integration) |
| `rtl/` | the control logic and its d_cosim wrapper (`rtl/README.md`: register map, lock detector) |
| `flow/` | the logic's OpenROAD flow: its configuration, SDC, the script of bench flow and its timing session |
| `model/` | the real-number model, its step and relock benches, the parameter generator and the committed parameters |
| `benches/` | ngspice decks and command benches (`benches/logic/`: the logic's bench; `standby.py`: the loop in the logic's standby state); `loop_behavioural.sp` is the development deck of the loop on behavioural blocks |
| `urtide/` | measurement code (crossings, phase error, lock, spur, power, phase spacing), the ring deck and its band rule, the blocks' runs for the model, the loop's equations, the noise budget, the ngspice runner, and the benches' usage records with CI's table of them |
| `tests/` | tests of the project's own code; `tests/cases/` their inputs, `tests/faults/` the planted bugs |
| `signoff/` | `urtide.toml`, `ring.toml` (benches, cells, faults), `pfd.toml` (the drawn PFD, with its own rows), `*.limits.toml` (the specification's limits, locked), `pending` (open items) |
| `docs/` | `failures.md` (design failures: symptom, cause, fix) and the plots |
| `build/` | everything generated (not committed) |
