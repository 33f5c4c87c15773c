"""The ring cell alone, fed by a bench current source: the deck and the run of benches
ring_core and ring_core_buffers (core_bench, run by bench_main), and the loads and the accuracy that bench
v2i_window's ring run shares with them.

The cell. The ring cell of signoff/ring.toml ($SIGNOFF_NETLIST: the schematic of
spice/ring.spice with ring_stage and band_bank, built by `make ring-netlist`, or the
extracted layout once drawn) and nothing else of the IP: its supply node vring fed by a
bench current source (the V2I's place), en and the band code b4..b0 through 1 kohm from
{vdd}-level sources, vdd to its enable and vring-sense inverters. Every band is run at both
ends of the V2I's current window at the corner (WINDOW_A).

The window (WINDOW_A): the V2I's iout at vctrl = 0.35 and 0.80 V (the control window of
the loop and of ring_bands) with vring at its operating level, that is with the V2I
driving this ring: iout_lo_ma, iout_hi_ma of `signoff sim signoff/urtide.toml v2i_window
--corner C` (signoff/pvt.toml for ss_cold and ff_hot) on the extracted ring with the V2I of
the crossings' cut (floor 3.5 ibias, RV 11 um): vring 0.797 / 0.935 V at tt, 0.831 /
0.958 V at ss, 0.772 / 0.910 V at ff, 0.788 / 0.933 V at ss_cold, 0.809 / 0.939 V at ff_hot:
  tt 0.648 .. 1.224 mA, ss 0.608 .. 1.046 mA, ff 0.758 .. 1.444 mA,
  ss_cold 0.399 .. 0.909 mA, ff_hot 1.017 .. 1.641 mA
Rerun v2i_window and restate the window when the V2I, the bias block or the ring changes.

The loads: kit capacitors. Each phase node carries the phase-buffer inputs that
spice/pll.spice puts on it: two (phk is the inp of its own phase buffer and the inn of its
complement's), here as two of a cap_cmim unit (urtide.ring.DUMMY_LOAD, m =
urtide.ring.BUFFER_INPUTS_PER_NODE; the wire from the ring's bus end to them is the level
above's). Why not the buffers' own devices: with them and their lane loads the bench costs
several times as much, before the extracted ring adds its own cost; ring_core_buffers
(`signoff sim signoff/ring.toml ring_core_buffers --corner C`) is the check of the stand-in:
with the eight buffers, their lane loads and each phase's 10 fF wire estimate (which
ring_core leaves to the level above) every band edge at tt lay 2.7 to 6.8 % lower than
with the capacitors, about what the wire's share of a node's load gives.

Frequency: urtide.ring's measurement (run_block, parse: zero crossings of
v(ph0) - v(ph4) after a kick by .ic, halves of the run within 0.5 %) at CHEAP accuracy:
4 periods measured after 2 (at least 2 ns), 30 steps a period. Checked once against
FINE (8 periods after 6, 120 steps a period; URTIDE_CORE_FINE=1) at tt: every band edge
within 0.28 %, band_margin_pct 19.67 against 19.97 %, 5 targets in both; the FINE run
costs several times the CPU.
"""

from urtide import bench
from urtide import ring as rdeck
from urtide.measure import range_lines
from urtide.spec import TARGETS_HZ
from urtide.spice import SpiceError, corner_includes, run

VMIN, VMAX = rdeck.VMIN, rdeck.VMAX   # control window (V) of the loop and of ring_bands
TARGETS_MHZ = [f / 1e6 for f in TARGETS_HZ]
CODES = rdeck.CODES

# The V2I's current window at each corner (A), from v2i_window (see the module header).
WINDOW_A = {
    "tt": (0.648e-3, 1.224e-3),
    "ss": (0.608e-3, 1.046e-3),
    "ff": (0.758e-3, 1.444e-3),
    "ss_cold": (0.399e-3, 0.909e-3),
    "ff_hot": (1.017e-3, 1.641e-3),
}

# Each phase node's load: its phase-buffer inputs, each as a cap_cmim unit of about 7.4 fF.
LOAD_UNIT = rdeck.DUMMY_LOAD
LOADS_PER_NODE = rdeck.BUFFER_INPUTS_PER_NODE

# each frequency run: 4 periods measured after 2 (at least 2 ns), 30 steps a period
CHEAP = rdeck.Accuracy(nper=4, settle=2, steps=30)
# URTIDE_CORE_FINE=1: the convergence check's run (finer steps, longer runs)
FINE = rdeck.Accuracy(nper=8, settle=6, steps=120)


def accuracy():
    """CHEAP, or FINE when URTIDE_CORE_FINE=1; any other value fails."""
    return FINE if bench.flag("URTIDE_CORE_FINE") == "1" else CHEAP


def core_deck_head(env, loads="cap"):
    """The ring cell alone: current source into vring, band code and en through 1 kohm,
    each phase node loaded (loads = "cap": kit capacitors; "buffers": the phase
    buffers of spice/pll.spice, their lane loads and dummies, for the check)."""
    lines = [
        f"* ring_core: the ring alone, fed by a bench current source, "
        f"corner {env['SIGNOFF_CORNER']}",
        "* measures: ring frequency from zero crossings of v(ph0)-v(ph4), mean v(vring)",
        *corner_includes(env),
    ]
    if loads == "buffers":
        lines += [f".include {rdeck.ROOT / 'build' / 'cells' / 'phase_buf.spice'}",
                  f".include {rdeck.HARNESS}"]
    lines += [
        rdeck.OPTIONS,
        "vdd vdd 0 {vdd}",
        "* the ring's vdd pin (enable and vring-sense inverters) draws through this ammeter",
        rdeck.AMMETER,
        "* the bench current source into vring (the V2I's place)",
        f"iring 0 vring dc {WINDOW_A[env['SIGNOFF_CORNER']][0]:.4e}",
        *rdeck.enable_lines(),
        *rdeck.band_lines(),
        rdeck.RING_CELL,
    ]
    if loads == "cap":
        for k in range(8):
            lines.append(f"xcl{k} ph{k} 0 {LOAD_UNIT} m={LOADS_PER_NODE}")
    elif loads == "buffers":
        lines += ["* vbp: a bench PMOS diode at 20 uA, decoupled to vdd (the bias block's unit)",
                  "ibp vbp 0 dc 20u",
                  "xpbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2",
                  "xcbp vdd vbp cap_cmim w=26u l=26u"]
        lines.append(rdeck.OSC_LANES)
    else:
        raise SpiceError(f"unknown load {loads!r}")
    lines.append(rdeck.kick(env["vdd"]))
    return lines


def core_figures(bands):
    """The range figures and the band table (urtide.measure.range_lines) from bands:
    [(code, fmin_mhz, fmax_mhz)] over the current window; a target in no band is a count,
    not an error."""
    return range_lines(bands, TARGETS_MHZ, 2, lambda f: f"{f:.1f}")


def core_bench(loads="cap"):
    """Bench ring_core (loads "cap") or ring_core_buffers ("buffers") at the corner that
    signoff gives: every band at both ends of WINDOW_A; prints the figures (the benches'
    headers), returns 0."""
    env = bench.corner_env()
    corner = env["SIGNOFF_CORNER"]
    if corner not in WINDOW_A:
        raise SpiceError(f"no current window stated for corner {corner!r}")
    ilo, ihi = WINDOW_A[corner]
    acc = accuracy()
    vdd = env["vdd"]
    ctl = rdeck.control_head()
    tags = []
    for code in CODES:
        ctl += rdeck.set_code(code, vdd)
        for j, cur in enumerate((ilo, ihi)):
            tag = f"c{code}i{j}"
            ctl.append(f"alter iring dc = {cur:.4e}")
            if code >= 2:
                est, margin = f"($f_c{code - 1}i{j}*$f_c{code - 1}i{j}/$f_c{code - 2}i{j})", 1.1
            elif code == 1:
                est, margin = f"(0.93*$f_c0i{j})", 1.4
            elif j == 0:
                # 1 GHz within 3 times either way: the first run of the sweep, which
                # nothing before it guesses (2.2 missed band 0 at ss_cold, about 390 MHz)
                est, margin = "1.0e9", 3.0
            else:
                est, margin = f"($f_c0i0*{ihi / ilo:.4f})", 1.6
            ctl += rdeck.run_block(tag, est, margin, acc)
            tags.append(tag)
    ctl += rdeck.control_tail()
    log = run("\n".join(core_deck_head(env, loads) + ctl) + "\n", env["dir"], name="core")
    res = rdeck.parse(log, tags, acc.nper)
    bands = []
    for c in CODES:
        lo, hi = res[f"c{c}i0"]["f"] / 1e6, res[f"c{c}i1"]["f"] / 1e6
        if not hi > lo:
            raise SpiceError(f"band {c}: frequency does not rise with the current "
                             f"({lo:.1f} then {hi:.1f} MHz)")
        bands.append((c, lo, hi))
    vr_lo = [res[f"c{c}i0"]["vring"] for c in CODES]
    vr_hi = [res[f"c{c}i1"]["vring"] for c in CODES]
    out = core_figures(bands)
    out += [("iring_min_ma", f"{ilo * 1e3:.3f}"), ("iring_max_ma", f"{ihi * 1e3:.3f}"),
            ("vring_lo_min_v", f"{min(vr_lo):.4f}"), ("vring_lo_max_v", f"{max(vr_lo):.4f}"),
            ("vring_hi_min_v", f"{min(vr_hi):.4f}"), ("vring_hi_max_v", f"{max(vr_hi):.4f}")]
    bench.print_figures(out)
    return 0


def bench_main(loads, label, argv):
    """The exit status of bench label, core_bench(loads) run by urtide.bench.run (the bench
    takes no arguments: any fails)."""
    def main():
        if argv:
            raise SpiceError(f"unknown arguments {argv}: {label} takes none")
        return core_bench(loads)
    return bench.run(main, label)
