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

RESULTS_TABLE

## Commands

Needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`.

    make loop CORNER=tt N=12     # the whole transistor loop: locked, static phase error, spur, power
    make test                    # the project's tests, signoff run on every configuration, open items

`make loop` runs the bench `loop` through `signoff sim` (not a sign-off) and prints its
figures; its run folder is `build/signoff/urtide.sim.loop/`. LOOP_TIME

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
