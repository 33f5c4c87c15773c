# Urtide

Urtide is an eight-phase receive clock for the serial lanes of an SG13G2 1.2 V chip. From a
50 MHz reference it makes 400, 450, 500, 550 or 600 MHz (N = 8 to 12) on eight outputs
`clk0`..`clk7`, 45 degrees apart, each able to drive a 100 fF lane load, so several lanes can
pick the phase that samples their data best. It is an integer-N charge-pump PLL around a
four-stage differential current-controlled ring; a 5-bit MIM capacitor bank at each of the
ring's eight nodes splits its range into 32 bands, so the ring's own gain stays low and the
loop's bandwidth (about 2 MHz, a pump scaled with N) does not move with N. A band is chosen
by a binary search with the filter held (Fahim, *Clock Generators for SOC Processors*,
section 3.5.1); in standby the band code is kept, so the clock relocks without a new search.
The control logic is synthesisable SystemVerilog, co-simulated with the transistors.

**State.** This is the first closed loop: every analog block is a first-cut transistor
schematic, the loop locks at the typical corner, and most rows of the specification are
still open (see *Results* and `signoff/pending`). Nothing is drawn yet. The band search,
sequencer, standby and frequency detector are not built: the logic's register block
presets the band and N, and its lock detector drives `locked`.

## Block diagram

```
 ref 50 MHz ─►┌─────┐ up,upb ┌──────────┐ vctrl ┌─────┐      ┌──────────────────────┐ ph0..ph7 ┌────────────┐
  (50 ohm)    │ pfd │───────►│ cp       │──┬───►│ v2i │─────►│ ring                 │─────────►│ phase_buf  │─► clk0..clk7
        fb ──►│     │ dn,dnb │ legs 1:2:│  │    └─────┘      │ 4 × ring_stage       │          │ × 8, each  │   100 fF each
              └─────┘───────►│ 4:8, amp │ lpf (R–C1 ∥ C2,    │ 8 × band_bank (5 bit)│          │ D2S + inv  │
                 ▲           └──────────┘  hold to vhold)    └──────────┬───────────┘          └────────────┘
                 │ fb            ▲ icp3..0 = N                           │ ph0/ph4 through a ninth phase_buf
              ┌──┴───────────────┴──┐  s2..0 = N - 8     ┌─────────────▼──────────┐
              │ divider: tspc_presc │◄───────────────────│ dclk                   │
              │ ÷2/3 + P=4, S=0..4  │                    └────────────────────────┘
              └─────────────────────┘
   pll_ctrl (SystemVerilog): register block (band, N, enables) and lock detector now;
   band search, sequencer, standby and frequency detector to come (their ports are there)
   bias (beta multiplier with start-up): 20 uA to the pump and the V2I, vbp to the buffers, vhold
```

| Block | File | What it is |
|---|---|---|
| pfd | `cells/pfd.sch` | tri-state PFD of two kit flip-flops; a kit buffer in the reset path |
| cp, cp_amp | `cells/cp.sch`, `cells/cp_amp.sch` | current-steering pump, legs 8:4:2:1 units of 2.5 uA switched by icp = N; replica amplifier matches UP to DN (Fahim, section 3.4); a unity buffer holds the dummy node at vctrl |
| lpf | `cells/lpf.sch` | R1 = 7.5 kOhm (rppd) with C1 = 40 pF, C2 = 2 pF (cap_cmim); transmission gate to vhold for the search |
| v2i | `cells/v2i.sch` | source-degenerated NMOS V2I with a fixed floor current |
| ring_stage, band_bank | `cells/ring_stage.sch`, `cells/band_bank.sch` | pseudo-differential current-starved stage with weak cross-coupling; 5-bit binary cap_cmim bank with NMOS switches |
| ring | `spice/ring.spice` | four stages, eight banks |
| phase_buf | `cells/phase_buf.sch` | differential-to-single-ended converter and inverters |
| bias | `cells/bias.sch` | beta multiplier with start-up |
| tspc_presc, swallow | `cells/tspc_presc.sch`, `cells/swallow.sch` | TSPC ÷2/3 prescaler; pulse-swallow counters of kit cells |
| divider, pll | `spice/divider.spice`, `spice/pll.spice` | the levels above the leaf cells |
| pll_ctrl | `rtl/pll_ctrl.sv`, `rtl/pll_ctrl_cosim.sv` | the logic, and its wrapper for ngspice's d_cosim (Icarus) |

Each file's header gives its topology and the reason for each size. Schematics carry the
kit's junction areas (computed by its MOS wrappers from w and ng) and estimated wire loads,
written as capacitors of value estimate × `cap_cpara`, the kit's parasitic-capacitance corner
factor. No ideal source, switch, delay or amplifier stands between the blocks; in the loop
deck the only ideal parts are the supply, the reference source (100 ps edges through 50 ohm),
the lane loads, and the digital bridges of the co-simulated logic.

## Results

Figures of this first loop, each from a `signoff sim` run of its bench on the schematic
netlists (transistors, estimated wire loads; nothing is extracted yet): `signoff sim
signoff/urtide.toml BENCH --corner C`, with `--at ndiv=12` for the loop. CI's `signoff run`
runs the same benches at every corner and prints them again. Unmet rows are in
`signoff/pending`, with the reason.

| Row (specification) | Limit | tt | ss | ff | Kind | Bench |
|---|---|---|---|---|---|---|
| lock_typical: the loop locks from a preset start with a phase error | locked = 1 at tt | **1** (met) | | | schematic | loop |
| lock_corners | locked = 1 at every corner | 1 | **0, unmet** | 1 | schematic | loop |
| static_phase_error | at most 80 ps | 62.3 ps | **118.1 ps, unmet** | 23.5 ps | schematic | loop |
| ref_spur (50 MHz offset) | at most -32 dBc | -72.5 dBc | -69.0 dBc | -79.3 dBc | schematic | loop |
| power (600 MHz, eight 100 fF loads) | at most 14 mW at tt | 4.00 mW | (3.36 mW) | (4.88 mW) | schematic | loop |
| range: 400..600 MHz targets each in two adjacent bands | 5 targets, after extraction | 5 | 5 | 5 | schematic (extraction open) | ring_bands |
| range_margin (stretch) | at least 3 % | 20.31 % | 16.40 % | 21.82 % | schematic | ring_bands |
| model_agreement, jitter, bandwidth, peaking, relock, model_parameters | | not built: the loop model and the noise budget come next | | | | |
| phase_spacing | at most 10 ps | not built: bench ring_phases | | | | |
| logic_bench, logic_cases, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | | not built: the logic's bench and flow | | | | |

Other figures of the same runs (no row of their own): at tt the loop settled to under
80 ps in 0.78 us from its first reference edge, from a start of +250 ps (fb late); it
settled in 0.06 us at ff, and at ss its error crossed zero, undershot to -358 ps and came
back towards -111 ps (the unmet rows). Band presets from the ring bench's deck: band 10,
vctrl 0.5633 V at tt; band 7, 0.5782 V at ss; band 16, 0.5708 V at ff. The ring at tt
(ring_bands, run with URTIDE_RING_POINTS=5): band 0 spans 868 to 1414 MHz, band 31 228 to 376 MHz over vctrl 0.35 to
0.80 V; 600 MHz in band 9 at vctrl 0.5217 V with 700 MHz/V; ring and V2I draw 0.99 mW there. The pump (cp_match, N = 12):
UP 30.94 uA, DN 30.90 uA at tt; worst UP/DN mismatch over the window 0.30 % (tt), 0.25 %
(ss), 0.36 % (ff). The PFD (pfd_reset, tt): reset overlap 411 ps, gain 1.005 through zero,
linearity 0.17 ps over +-150 ps.

![tuning curves](docs/tuning_tt.png)

![lock transient](docs/lock_tt.png)

Both plots are made by `make plots` (benches/plot_docs.py) from the runs of ring_bands (five
vctrl points a band) and loop at tt.

## Commands

Needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

    make loop CORNER=tt N=12     # the whole transistor loop: locked, static phase error, spur, power
    make test                    # the project's tests, signoff run on every configuration, open items

`make loop` runs the bench `loop` through `signoff sim` (not a sign-off) and prints its
figures; its run folder is `build/signoff/urtide.sim.loop/`. The loop bench takes about 55 minutes on one core (typical corner: preset search
3.6 min, first-edge run 1.5 min, 80 reference cycles of the whole loop 49 min; the machine
shared with other runs); `signoff run` runs the three corners side by side. CI therefore
takes about 75 minutes (on a clean clone: 60 s of tests, then 4340 s for the spec check of
`signoff run`, the ff loop the last to finish), over the 30 minutes that it aims at: the
longest part is the transistor loop, which must reach lock at every corner.

Other targets (`make help`): `netlist` (xschem leaf cells into `build/cells/`), `rtl`,
`blocks` (the ring, pump, PFD, divider, bias and buffer benches at `CORNER`), `ring`,
`pytest`, `signoff`, `pending`, `plots` (the PNGs of `docs/`), `clean`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` (this machine's sign-off command) | runs the benches at every corner and holds each figure to the specification's limits. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 (with d_cosim) | every simulation |
| xschem | netlists the leaf cells |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic, in co-simulation and in its bench |
| Python 3 with numpy, pytest, matplotlib | command benches, measurement code, tests, plots |
| the IHP SG13G2 kit under `PDK_ROOT` | devices, models, standard cells |

`.ci/run` installs what is missing (apt: make, git; pip: `requirements.txt`), checks that
the tools above are on PATH, and runs `make test`.

## Folder layout

| Folder | Holds |
|---|---|
| `cells/` | xschem leaf schematics (one block a file) and `xschemrc` |
| `spice/` | hand-written SPICE above the leaf cells: ring, divider, pll |
| `rtl/` | the control logic and its d_cosim wrapper (`rtl/README.md`: register map, lock detector) |
| `benches/` | ngspice decks and command benches; `loop_behavioural.sp` is the development deck of the loop on behavioural blocks |
| `urtide/` | measurement code (crossings, phase error, lock, spur, power, band figures) and the ngspice runner of the command benches |
| `tests/` | tests of the measurement code and the logic; `tests/cases/` their inputs |
| `signoff/` | `urtide.toml` (benches, cells), `urtide.limits.toml` (the specification's limits, locked: never edited here), `pending` (open items) |
| `docs/` | `failures.md` (design failures: symptom, cause, fix) and the plots |
| `build/` | everything generated (not committed) |
