# Urtide

Urtide is an eight-phase receive clock for the serial lanes of an SG13G2 1.2 V chip. From a
50 MHz reference it makes 400, 450, 500, 550 or 600 MHz (N = 8 to 12) on eight outputs
`clk0`..`clk7`, 45 degrees apart, each able to drive a 100 fF lane load, so several lanes can
pick the phase that samples their data best. It is an integer-N charge-pump PLL around a
four-stage differential current-controlled ring; a 5-bit MIM capacitor bank at each of the
ring's eight nodes splits its range into 32 bands, so the ring's own gain stays low and the
loop's bandwidth (about 3 MHz) does not move with N. A band is chosen by a binary search
with the filter held (Fahim, *Clock Generators for SOC Processors*, section 3.5.1); in
standby the band code is kept, so the clock relocks without a new search. The control logic
is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's
`d_cosim`; a real-number model of the loop, with parameters measured from the blocks at each
corner, carries what the transistor loop is too slow for.

**State.** The ring with its band switches is drawn in Magic (`layout/ring.tcl`), passes the
kit's DRC and LVS, and every bench that holds it simulates its extraction (capacitance);
every other analog block is a transistor schematic with estimated wire loads. The logic
(sequencer, frequency detector, band search, lock and loss of lock, standby and wake,
register block) is whole; the loop model and its equations are built and held to the
transistor loop, which locks at tt, ss and ff on the extracted ring. The noise budget gives
the jitter estimate at every corner. Open (`signoff/pending`): the eight phases' spacing
under mismatch (bench ring_phases is built; the row is missed), the logic's OpenROAD flow,
the second circuit fault and the datasheet.

## Sign-off

The project's sign-off is this machine's `signoff` command (`signoff help`): `signoff run
signoff/urtide.toml` and `signoff run signoff/ring.toml` run the benches at every corner and
hold each figure to the specification's limits (`signoff/*.limits.toml`, locked copies of
the specification's, never edited here). Its last line is the verdict: only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list,
`signoff/pending`, which CI prints. The project writes no check of its own for what the
command checks.

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌──────────┐ vctrl ┌─────┐      ┌──────────────────────┐ ph0..ph7 ┌────────────┐
  (50 ohm)    │ pfd │───────►│ cp       │──┬───►│ v2i │─────►│ ring                 │─────────►│ phase_buf  │─► clk0..clk7
        fb ──►│     │ dn,dnb │ legs 8:4:│  │    └─────┘      │ 4 × ring_stage       │          │ × 8, each  │   100 fF each
     (fb      └─────┘───────►│ 2:1, amp │ lpf (R1–C1 ∥ C2,   │ 8 × band_bank (5 bit)│          │ D2S + inv  │
      driver)    ▲           └──────────┘  hold to vhold)    └──────────┬───────────┘          └────────────┘
                 │ fb            ▲ icp3..0 (pump code table)             │ ph0/ph4 through a ninth phase_buf
              ┌──┴───────────────┴──┐  s2..0 = N - 8     ┌─────────────▼──────────┐
              │ divider: tspc_presc │◄───────────────────│ dclk                   │
              │ ÷2/3 + P=4, S=0..4  │                    └────────────────────────┘
              └─────────────────────┘
   pll_ctrl (SystemVerilog): sequencer, frequency detector, binary band search, lock and loss
   of lock, standby and wake, register block (band, N, pump code table, status)
   bias (beta multiplier with start-up): 20 uA to the pump and the V2I, vbp to the buffers, vhold
```

| Block | File | What it is |
|---|---|---|
| pfd | `cells/pfd.sch` | tri-state PFD of two kit flip-flops; complementary outputs made of like, delay-matched edges; a kit buffer in the reset path |
| cp, cp_amp | `cells/cp.sch`, `cells/cp_amp.sch` | current-steering pump, legs 8:4:2:1 units of 2.5 uA switched by the pump code; replica amplifier matches UP to DN (Fahim, section 3.4); a unity buffer holds the dummy node at vctrl |
| lpf | `cells/lpf.sch` | R1 = 8.75 kOhm (rppd) with C1 = 59.9 pF, C2 = 1.50 pF (cap_cmim); transmission gate to vhold for the search |
| v2i | `cells/v2i.sch` | source-degenerated NMOS V2I with a fixed floor current; its floor mirror's gate through a 160 kHz RC (switched out while the ring is off), which keeps the bias block's noise out of the ring |
| ring_stage, band_bank | `cells/ring_stage.sch`, `cells/band_bank.sch` | pseudo-differential current-starved stage with weak cross-coupling; 5-bit binary cap_cmim bank with NMOS switches, and a minimum PMOS that holds each switched-off capacitor's bottom plate at its node |
| ring | `spice/ring.spice`, `layout/ring.tcl` | four stages, eight banks, start-up holds; drawn in Magic on the kit's device generators (the one drawn block), extracted for every bench that holds it |
| phase_buf | `cells/phase_buf.sch` | differential-to-single-ended converter and inverters; sixteen in the loop: eight to the lanes, one clocking the divider and seven dummies, so every ring node is the inp of two and the inn of two |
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
ring's gain at the lock point grows about in proportion to its frequency (417 / 406, 494 /
450, 556 / 462, 609 / 555 and 635 / 621 MHz/V in the two bands next to 400..600 MHz at tt),
so Kvco/N stays near 50 MHz/V, and the law comes out as a **constant current, not a current
proportional to N**: code 1100 (about 31 uA at the lock point) at every N gives Icp·Kvco/N
from 1434 to 1709 uA·MHz/V over both bands near each target (±8.7 % about their middle).
Figures from bench model at tt on the ring's extracted layout (`signoff sim
signoff/urtide.toml model --corner tt`, its per-case lines, tree of c8f2e7b); the table and
its figures are in `rtl/pll_ctrl.sv`'s header.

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

## The noise budget

`make budget CORNER=C` (bench budget, `urtide/noise.py`) estimates the random jitter: the
ring's impulse sensitivity from 16 small charge kicks a node class (a phase node, which
stands for all eight, and vring, where the V2I's current enters) in one transient of the
extracted ring at 600 MHz (trap, 200 steps a cycle), `.noise` of each stage device at the
cycle's bias points, of the V2I with the bias block, of the pump (gated by its reset overlap)
and of the fb driver; the filter resistor's 4kTR; a reference of -140 dBc/Hz at 10 kHz
falling to a -150 dBc/Hz floor (assumed: a specification of the source outside the IP); each
shaped by the loop model's transfer functions at N = 12 and integrated from 10 kHz to 25 MHz.
**rj_ps is an estimate from simulated sensitivities and device noise, not the jitter of a
noiseless run.** Bench model prints it at every corner (row jitter). The implied figure of
merit of the free-running ring is printed with it, and a ring better than the physical bound
for ring oscillators (165 dB) fails the bench. The largest source is the V2I's output mirror
(its MPD); the bias block's noise, 18 times multiplied into the ring, was 75 % of the first
estimate (18.4 ps at tt) until the V2I filtered its floor mirror's gate (160 kHz).

![phase noise by source, tt](docs/phase_noise_tt.png)

![phase noise by source, ss](docs/phase_noise_ss.png)

## Results

Each figure below comes from a `signoff sim` run of its bench on the schematic netlists
(transistors, estimated wire loads; nothing is extracted yet), made on the tree of commit
5077be8 (bench model at ss and ff on 3b2d911, after a fix of its relock figure): `signoff sim signoff/urtide.toml BENCH --corner C`, with `--at ndiv=12` for the
loop, `signoff sim signoff/ring.toml ring_core --corner C` for the ring alone, `signoff
sim signoff/urtide.toml logic` for the logic. CI's `signoff run` runs the same benches at
every corner and prints them again. Kinds: *schematic* (transistor schematics), *model*
(the loop model on parameters measured from the schematics at that corner). Open rows are
in `signoff/pending`, with the reason.

| Row (specification) | Limit | tt | ss | ff | Kind | Bench |
|---|---|---|---|---|---|---|
| lock_typical: the loop locks from a preset start with a phase error | locked = 1 at tt | 1 | | | schematic | loop |
| lock_corners | locked = 1 at every corner | 1 | 1 | 1 | schematic | loop |
| static_phase_error | at most 80 ps | 10 ps | 20 ps | 10 ps | schematic | loop |
| ref_spur (50 MHz offset) | at most -32 dBc | -60 dBc | -60 dBc | -60 dBc | schematic | loop |
| power (600 MHz, eight 100 fF loads; logic not included) | at most 14 mW at tt | 4.01 mW | (3.38 mW) | (4.87 mW) | schematic | loop |
| model_agreement: model against transistor loop on the phase step | at most 20 % | 5 % | 5 % | 5 % | schematic and model | loop |
| bandwidth_min over N = 8..12 and the two bands near each target | at least 0.8 MHz | 2.74 MHz | 2.64 MHz | 2.74 MHz | model | model |
| bandwidth_max | at most 4.5 MHz | 3.18 MHz | 3.26 MHz | 3.09 MHz | model | model |
| peaking | at most 1.5 dB | 0.93 dB | 0.82 dB | 1.09 dB | model | model |
| relock: wake from standby with the kept band to under 50 ps | at most 3 us | 1.64 us | 2.02 us | 1.34 us | model | model |
| model_parameters: fresh block runs against the committed set | at most 2 % | 0.26 % | 0.21 % | 0.19 % | schematic | model |
| range: 400..600 MHz targets each in two adjacent bands | 5 targets | 5 | 5 | 5 | schematic | ring_bands |
| range_margin (stretch) | at least 3 % | 19 % | 16 % | 20 % | schematic | ring_bands |
| ring_range (configuration ring): the ring alone | 5 targets, extracted | 5 | 5 | 5 | schematic (open: not drawn) | ring_core |
| logic_bench: failed checks | 0 | 0 | | | logic | logic |
| logic_cases: cases run (search and lock at N = 8..12 at every corner, the unreachable references, standby and wake, bad inputs) | at least 17 | 30 | | | logic | logic |
| logic_reset: unknown outputs after reset (Icarus) | 0 | 0 | | | logic | logic |
| jitter, jitter_stretch | | open: the noise budget is not built | | | | model |
| phase_spacing | at most 10 ps | open: bench ring_phases is not built | | | | ring_phases |
| logic_setup_slack, logic_hold_slack, logic_routed | | open: the logic's OpenROAD flow is not built | | | | flow |

The loop's figures are printed to the digits that its convergence run supports (the loop
bench's comment in `signoff/urtide.toml`: tt, step and every tolerance halved): phase errors
to 10 ps, the spur to 10 dB, power to 0.01 mW, the step error to 5 % (the runs above printed it to 1 %: 5 / 4 / 6 % at tt /
ss / ff, which that rounding gives as 5 % at each corner). Faults: `fault_logic` (the search decides its last step, bit 0, the wrong way
round: `tests/faults/search_lsb_inverted.patch`) must fail the logic bench, and
`fault_circuit_model_row` (the pump's largest DN leg one unit short,
`tests/faults/cp_dn_leg_short.patch`) must fail row model_parameters; `signoff run` applies
each patch to a copy and checks that it is caught.

Other figures of the same runs (no row of their own): the loop started with the reference about
290 ps before fb at each corner and stayed under 80 ps from 0.08 / 0.10 / 0.08 us (tt / ss /
ff) after its first reference edge; the vctrl that it settled to lay within 1 mV of its
preset at every corner (0.55 / 0.57 / 0.56 V; bands 10 / 7 / 16), so it started with the
phase error alone. The PFD, pump and filter with the
loop's own edges (pfd_cp_offset): zero of the net charge per reference cycle at -9.1 / +2.3 /
+10.9 ps at ss / tt / ff.

The specification's own example, `make loop CORNER=ss N=11` (550 MHz at the slow corner, on
the tree of commit 5077be8): locked = 1, static_phase_error_ps = 20, ref_spur_dbc = -60,
power_mw = 3.27, and a step error of 3 % (5 % at the bench's present rounding; band 8,
vctrl preset and settled 0.54 V within 1 mV, start about 290 ps, under 80 ps from 0.08 us
on); 13.6 CPU-minutes.

![tuning curves](docs/tuning_tt.png)

![lock transient](docs/lock_tt.png)

![closed-loop response over N](docs/closed_loop_tt.png)

The tuning curves and the lock transient are made by `make plots` (benches/plot_docs.py)
from runs of ring_bands (five vctrl points a band) and loop at tt; the closed-loop response
by `make model-plot` (benches/plot_model.py) from the committed model parameters of tt. The
three PNGs of `docs/` come from runs on the tree of commit 5077be8.

## Commands

Needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

    make test                    # the test command: own tests, signoff run on every configuration, open items
    make loop CORNER=ss N=11     # the whole transistor loop: locked, static phase error, spur, power, model agreement
    make model CORNER=tt         # the loop model: parameter drift, bandwidth, peaking, relock
    make logic                   # the logic's bench around the model, and its reset test

`make loop`, `make model` and `make logic` run their bench through `signoff sim` (not a
sign-off) and print its figures; their run folders are `build/signoff/urtide.sim.BENCH/`.
The loop bench takes about 14 CPU-minutes a corner (two ngspice runs at a time: the loop,
and the model's block runs beside it). `.ci/run` prints its wall time and its CPU time
(user + system of every child) at the end: 18.2 minutes and 72.9 CPU-minutes on a clean
clone of commit 58a00cd on this machine (8 cores), against CI's budget of 30 minutes on 8
cores and 120 CPU-minutes (the three loop corners, 14 CPU-minutes each, run side by side);
its `signoff run` printed the figures of the results table again, to the same digits.

Other targets (`make help`): `netlist` (xschem leaf cells into `build/cells/`, and the ring
cell), `ring-netlist` (the ring as one cell), `layout` (the ring's GDS from
`layout/ring.tcl`), `layout-png`, `budget` (the noise budget at `CORNER`), `noise-plot` (the
phase-noise PNGs from `make budget`'s tables at tt, ss and ff), `rtl` (lint, latch check,
co-simulation build), `blocks` (the block benches at `CORNER`), `ring`, `model-params`
(regenerates `model/params/` from bench model's block runs), `model-plot`, `plots`,
`pytest`, `signoff`, `pending`, `clean`.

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
| Yosys (with `read_slang`) | the logic's latch check |
| Python 3 with numpy, pytest, matplotlib | command benches, measurement code, the loop's equations, tests, plots |
| patch, GNU time | the faults' patches; CI's timing |
| the IHP SG13G2 kit under `PDK_ROOT` | devices, models, standard cells |

`.ci/run` installs what is missing (apt: make, git, patch, time; pip: `requirements.txt`),
checks that the other tools are on PATH, runs `make test`, and prints its wall time and CPU
time (user + system of every child).

## Folder layout

| Folder | Holds |
|---|---|
| `cells/` | xschem leaf schematics (one block a file) and `xschemrc` |
| `spice/` | hand-written SPICE above the leaf cells: ring, divider, pll |
| `layout/` | the Magic Tcl that draws the ring, and the script that plots its GDS |
| `rtl/` | the control logic and its d_cosim wrapper (`rtl/README.md`: register map, lock detector) |
| `model/` | the real-number model, its step and relock benches, the parameter generator and the committed parameters |
| `benches/` | ngspice decks and command benches (`benches/logic/`: the logic's bench); `loop_behavioural.sp` is the development deck of the loop on behavioural blocks |
| `urtide/` | measurement code (crossings, phase error, lock, spur, power, phase spacing), the ring deck and its band rule, the blocks' runs for the model, the loop's equations, the noise budget, and the ngspice runner |
| `tests/` | tests of the project's own code; `tests/cases/` their inputs, `tests/faults/` the planted bugs |
| `signoff/` | `urtide.toml`, `ring.toml` (benches, cells, faults), `*.limits.toml` (the specification's limits, locked), `pending` (open items) |
| `docs/` | `failures.md` (design failures: symptom, cause, fix) and the plots |
| `build/` | everything generated (not committed) |
