#!/usr/bin/env python3
"""ring_core: the ring with its band switches alone, fed by a bench current source.

Two command benches share this file:

  ring_core   (signoff/ring.toml, kind analog, cell ring; row ring_range)
              python3 benches/ring_core.py
  v2i_window  (signoff/urtide.toml, cells bias and v2i; no row reads it)
              python3 benches/ring_core.py window

v2i_window measures the current window that the V2I delivers at the corner: a DC
operating point of the bias block and the V2I, with the V2I's output held by a voltage
source at levels over the ring's operating range of vring, at vctrl = 0.35 and 0.80 V
(the ends of the control window of the loop and of ring_bands) and at vctrl = 0 (the
floor current alone). Prints iout_vcVVV_vrRRR_ua for each pair, ifloor_vr800_ua, the
drops over the floor legs' source switches and MSV's share of the degeneration.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urtide.spice import ROOT, SpiceError, corner_env, run  # noqa: E402

VMIN, VMAX = 0.35, 0.80            # control window (V), as in ring_bands
NPER = 4                           # periods measured a run
SETTLE_PERIODS = 2                 # periods skipped after the kick (at least 2 ns)
STEPS_PER_PERIOD = 30
# URTIDE_CORE_FINE=1: the convergence check's run (finer steps, longer runs)
FINE = {"NPER": 8, "SETTLE_PERIODS": 6, "STEPS_PER_PERIOD": 120}
VRING_LEVELS = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95]   # held vring (V)


# ---------------------------------------------------------------- v2i_window

def window_deck(env):
    """DC deck: bias + v2i, iout into the voltage source vr; one 'op' a point."""
    lines = [
        f"* v2i_window: the V2I's output current into a held vring, corner {env['SIGNOFF_CORNER']}",
        "* measures: i(vr) (the V2I's iout) and the floor and MV legs' source nodes",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "* ib_cp load: the pump's input diode stand-in (as in ring_bands)",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        f"vvc vctrl 0 {VMIN}",
        "ven en 0 {vdd}",
        "xv2i vctrl en ib_v2i iout vdd 0 v2i",
        "vr iout 0 0.8",
        ".control",
        "set num_threads=1",
    ]
    for vr in VRING_LEVELS:
        for vc in (0.0, VMIN, VMAX):
            lines += [f"alter vr dc = {vr}", f"alter vvc dc = {vc}", "op",
                      f"echo winres {vr:.3f} {vc:.3f} $&i(vr) $&v(xv2i.sf) $&v(xv2i.sb) "
                      "$&v(xv2i.sv) $&v(xv2i.rb)"]
    lines += ["echo urtide_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_window(log):
    """{(vring, vctrl): (iout_a, v_sf, v_sb, v_sv, v_rb)} from the 'winres' lines.

    Every point of the deck must be there once, with a positive iout (current into
    the held vring)."""
    res = {}
    for ln in log.splitlines():
        p = ln.split()
        if not p or p[0] != "winres":
            continue
        if len(p) != 8:
            raise SpiceError(f"garbled window line: {ln!r}")
        key = (round(float(p[1]), 3), round(float(p[2]), 3))
        if key in res:
            raise SpiceError(f"window point {key} printed twice")
        res[key] = tuple(float(x) for x in p[3:])
    want = [(round(vr, 3), round(vc, 3)) for vr in VRING_LEVELS for vc in (0.0, VMIN, VMAX)]
    missing = [k for k in want if k not in res]
    if missing:
        raise SpiceError(f"no window result for {missing[:4]}")
    bad = [k for k in want if not res[k][0] > 0]
    if bad:
        raise SpiceError(f"iout is not positive at {bad[:4]}")
    return res


def window_ring_deck(env, rm):
    """Transient deck: bias + V2I driving the ring cell (loaded as in ring_core), the
    V2I's output through the ammeter vsense into vring; bands 0 and 31 at each end of
    the control window. rm: the module with the ring deck's frequency measurement."""
    vdd = env["vdd"]
    lines = [
        f"* v2i_window (ring): the V2I driving the ring, corner {env['SIGNOFF_CORNER']}",
        "* measures: mean i(vsense) (the V2I's iout into vring) and mean v(vring)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'ring.spice'}",
        ".options method=trap",
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        f"vvc vctrl 0 {VMIN}",
        "ven en 0 {vdd}",
        "xv2i vctrl en ib_v2i iout vdd 0 v2i",
        "vsense iout vring 0",
    ]
    for b in range(5):
        lines.append(f"vb{b} b{b} 0 0")
    lines.append("xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd 0 ring")
    for k in range(8):
        lines.append(f"xcl{k} ph{k} 0 {LOAD_UNIT} m={LOADS_PER_NODE}")
    lines.append(f".ic v(ph0)=0 v(ph4)={0.7 * vdd:.3f}")
    ctl = [".control", "set num_threads=1", "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"]
    for code, fguess in ((0, (0.9e9, 1.4e9)), (31, (0.24e9, 0.39e9))):
        ctl += rm.set_code(code, vdd)
        for j, vc in enumerate((VMIN, VMAX)):
            ctl.append(f"alter vvc dc = {vc}")
            ctl += rm.run_block(f"w{code}v{j}", f"{fguess[j]:.3e}", 1.6)
    ctl += ["echo urtide_done", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", [f"w{c}v{j}" for c in (0, 31) for j in (0, 1)]


def main_window():
    env = corner_env()
    log = run(window_deck(env), env["dir"], name="window")
    res = parse_window(log)
    out = []
    for vr in VRING_LEVELS:
        for vc in (VMIN, VMAX):
            i = res[(round(vr, 3), round(vc, 3))][0]
            out.append((f"iout_vc{round(vc * 100):03d}_vr{round(vr * 1000):03d}_ua",
                        f"{i * 1e6:.1f}"))
    i0, sf, sb, _, _ = res[(0.8, 0.0)]
    _, _, _, sv, rb = res[(0.8, VMAX)]
    if not sv > rb > 0:
        raise SpiceError(f"MV leg nodes out of order: v(sv) {sv} V, v(rb) {rb} V")
    out += [("ifloor_vr800_ua", f"{i0 * 1e6:.1f}"),
            ("msf_drop_mv", f"{sf * 1e3:.2f}"), ("msb_drop_mv", f"{sb * 1e3:.2f}"),
            ("msv_share_pct", f"{100 * rb / (sv - rb):.2f}")]
    # the V2I driving the ring: its iout with vring at the level the ring sets
    rm = ring_measure()
    rm.STEPS_PER_PERIOD = STEPS_PER_PERIOD
    rm.NPER = NPER
    rm.SETTLE_PERIODS = SETTLE_PERIODS
    deck, tags = window_ring_deck(env, rm)
    rr = rm.parse(run(deck, env["dir"], name="window_ring"), tags)
    for j, name in ((0, "lo"), (1, "hi")):
        cur = [rr[f"w{c}v{j}"]["i"] for c in (0, 31)]
        vr = [rr[f"w{c}v{j}"]["vring"] for c in (0, 31)]
        if not all(x > 0 for x in cur):
            raise SpiceError(f"the V2I's mean current into the ring is not positive: {cur}")
        out += [(f"iout_{name}_ma", f"{np.mean(cur) * 1e3:.4f}"),
                (f"iout_{name}_spread_pct", f"{100 * (max(cur) - min(cur)) / np.mean(cur):.2f}"),
                (f"vring_{name}_v", f"{np.mean(vr):.4f}")]
    for name, value in out:
        print(f"{name} = {value}")
    return 0

# ---------------------------------------------------------------- ring_core

TARGETS_MHZ = [400.0, 450.0, 500.0, 550.0, 600.0]
CODES = list(range(32))

# The V2I's current window at each corner (A): iout at vctrl = 0.35 and 0.80 V with
# vring at its operating level (see the module header).
WINDOW_A = {
    "tt": (0.547e-3, 1.037e-3),
    "ss": (0.514e-3, 0.904e-3),
    "ff": (0.643e-3, 1.227e-3),
}

# Each phase node's load (see the module header): three phase-buffer inputs, each as
# the dummy's cap_cmim unit of spice/pll.spice.
LOAD_UNIT = "cap_cmim w=1.36u l=1.36u"
LOADS_PER_NODE = 3


def ring_measure():
    """The module that holds the ring deck's frequency measurement (run_block, parse)."""
    import importlib.util
    path = Path(__file__).resolve().parent / "ring_bands.py"
    spec = importlib.util.spec_from_file_location("ring_bands", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def core_deck_head(env, loads="cap"):
    """The ring cell alone: current source into vring, band code and en through 1 kohm,
    each phase node loaded (loads = "cap": kit capacitors; "buffers": the phase
    buffers of spice/pll.spice, their lane loads and dummies, for the check)."""
    lines = [
        f"* ring_core: the ring alone, fed by a bench current source, corner {env['SIGNOFF_CORNER']}",
        "* measures: ring frequency from zero crossings of v(ph0)-v(ph4), mean v(vring)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
    ]
    if loads == "buffers":
        lines.append(f".include {ROOT / 'build' / 'cells' / 'phase_buf.spice'}")
    lines += [
        ".options method=trap",
        "vdd vdd 0 {vdd}",
        "* the ring's vdd pin (enable and vring-sense inverters) draws through this ammeter",
        "vsense vdd vdd_ro 0",
        "* the bench current source into vring (the V2I's place)",
        f"iring 0 vring dc {WINDOW_A[env['SIGNOFF_CORNER']][0]:.4e}",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
    ]
    for b in range(5):
        lines += [f"vb{b} b{b}_src 0 0", f"rb{b} b{b}_src b{b} 1k"]
    lines.append("xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd_ro 0 ring")
    if loads == "cap":
        for k in range(8):
            lines.append(f"xcl{k} ph{k} 0 {LOAD_UNIT} m={LOADS_PER_NODE}")
    elif loads == "buffers":
        lines += ["* vbp: a bench PMOS diode at 20 uA, decoupled to vdd (the bias block's unit)",
                  "ibp vbp 0 dc 20u",
                  "xpbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2",
                  "xcbp vdd vbp cap_cmim w=26u l=26u"]
        for k in range(8):
            lines += [f"xbuf{k} ph{k} ph{(k + 4) % 8} clk{k} vbp vdd 0 phase_buf",
                      f"cl{k} clk{k} 0 100f"]
        lines += ["xbufd ph0 ph4 dclk vbp vdd 0 phase_buf", "cld dclk 0 10f"]
        for k in (1, 2, 3, 5, 6, 7):
            lines.append(f"xcd{k} ph{k} 0 {LOAD_UNIT}")
    else:
        raise SpiceError(f"unknown load {loads!r}")
    lines.append(f".ic v(ph0)=0 v(ph4)={0.7 * env['vdd']:.3f}")
    return lines


def main_core(loads="cap"):
    from urtide.measure import band_figures

    env = corner_env()
    corner = env["SIGNOFF_CORNER"]
    if corner not in WINDOW_A:
        raise SpiceError(f"no current window stated for corner {corner!r}")
    ilo, ihi = WINDOW_A[corner]
    rm = ring_measure()
    rm.STEPS_PER_PERIOD = STEPS_PER_PERIOD
    rm.NPER = NPER
    rm.SETTLE_PERIODS = SETTLE_PERIODS
    if os.environ.get("URTIDE_CORE_FINE", "0") not in ("0", "1"):
        raise SpiceError("URTIDE_CORE_FINE must be 0 or 1")
    if os.environ.get("URTIDE_CORE_FINE") == "1":
        for k, v in FINE.items():
            setattr(rm, k, v)
    vdd = env["vdd"]
    ctl = [".control", "set num_threads=1", "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"]
    tags = []
    for code in CODES:
        ctl += rm.set_code(code, vdd)
        for j, cur in enumerate((ilo, ihi)):
            tag = f"c{code}i{j}"
            ctl.append(f"alter iring dc = {cur:.4e}")
            if code >= 2:
                est, margin = f"($f_c{code - 1}i{j}*$f_c{code - 1}i{j}/$f_c{code - 2}i{j})", 1.1
            elif code == 1:
                est, margin = f"(0.93*$f_c0i{j})", 1.4
            elif j == 0:
                est, margin = "1.0e9", 2.2
            else:
                est, margin = f"($f_c0i0*{ihi / ilo:.4f})", 1.6
            ctl += rm.run_block(tag, est, margin)
            tags.append(tag)
    ctl += ["echo urtide_done", ".endc", ".end"]
    log = run("\n".join(core_deck_head(env, loads) + ctl) + "\n", env["dir"], name="core")
    res = rm.parse(log, tags)
    bands = []
    for c in CODES:
        lo, hi = res[f"c{c}i0"]["f"] / 1e6, res[f"c{c}i1"]["f"] / 1e6
        if not hi > lo:
            raise SpiceError(f"band {c}: frequency does not rise with the current "
                             f"({lo:.1f} then {hi:.1f} MHz)")
        bands.append((c, lo, hi))
    figs = band_figures(bands, TARGETS_MHZ)
    vr_lo = [res[f"c{c}i0"]["vring"] for c in CODES]
    vr_hi = [res[f"c{c}i1"]["vring"] for c in CODES]
    out = [("targets_in_two_bands", f"{figs['targets_in_two_bands']}"),
           ("band_margin_pct", f"{figs['band_margin_pct']:.2f}")]
    out += [(f"fmin_b{c:02d}_mhz", f"{lo:.1f}") for c, lo, _ in bands]
    out += [(f"fmax_b{c:02d}_mhz", f"{hi:.1f}") for c, _, hi in bands]
    out += [("iring_min_ma", f"{ilo * 1e3:.3f}"), ("iring_max_ma", f"{ihi * 1e3:.3f}"),
            ("vring_lo_min_v", f"{min(vr_lo):.4f}"), ("vring_lo_max_v", f"{max(vr_lo):.4f}"),
            ("vring_hi_min_v", f"{min(vr_hi):.4f}"), ("vring_hi_max_v", f"{max(vr_hi):.4f}")]
    for name, value in out:
        print(f"{name} = {value}")
    return 0


# ---------------------------------------------------------------- phase spacing

def phase_offsets(edges, period_tol=0.02):
    """Mean offset of each of eight phases after phase 0, from their rising edges.

    edges: eight increasing arrays of edge times (s), phase k expected to lag phase 0
    by k/8 of a period. The period T is the mean interval of phase 0's edges; every
    phase's intervals must lie within period_tol (relative) of T (a phase that runs
    at another frequency, or a missing edge, fails). For each edge e of phase 0 but
    the last, phase k's edge nearest e + k*T/8 is taken; it must lie within T/16 of
    there (a phase out of order, swapped with a neighbour, fails).

    Returns (T, offsets): offsets[k] is the mean of those edge times minus e (s),
    offsets[0] = 0.
    """
    if edges is None or len(edges) != 8:
        raise ValueError("edges must hold the rising edges of eight phases")
    arrs = []
    for k, e in enumerate(edges):
        a = np.asarray(e, dtype=float)
        if a.ndim != 1 or a.size < 3 or not np.all(np.isfinite(a)):
            raise ValueError(f"phase {k}: need at least three finite edge times")
        if np.any(np.diff(a) <= 0):
            raise ValueError(f"phase {k}: edge times do not increase")
        arrs.append(a)
    T = float(np.mean(np.diff(arrs[0])))
    for k, a in enumerate(arrs):
        d = np.diff(a)
        if np.any(np.abs(d - T) > period_tol * T):
            raise ValueError(f"phase {k}: an edge interval is not the period {T!r} s "
                             f"(within {period_tol:.0%})")
    e0 = arrs[0][:-1]
    offsets = [0.0]
    for k in range(1, 8):
        want = e0 + k * T / 8
        a = arrs[k]
        j = np.clip(np.searchsorted(a, want), 1, a.size - 1)
        near = np.where(np.abs(a[j] - want) <= np.abs(a[j - 1] - want), a[j], a[j - 1])
        if np.any(np.abs(near - want) > T / 16):
            raise ValueError(f"phase {k}: an edge is more than T/16 from {k}/8 of a "
                             f"period after phase 0 (phases out of order?)")
        offsets.append(float(np.mean(near - e0)))
    return T, np.asarray(offsets)


def spacing_errors(offsets, period):
    """Adjacent-phase spacing errors (s): spacing k is phase k+1's offset minus phase
    k's (phase 8 = phase 0 one period on), minus period/8. Returns (errors, worst):
    the eight errors and the largest magnitude among them."""
    off = np.asarray(offsets, dtype=float)
    if off.shape != (8,) or not np.all(np.isfinite(off)):
        raise ValueError("offsets must be eight finite values")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not positive")
    nxt = np.append(off[1:], off[0] + period)
    err = nxt - off - period / 8
    return err, float(np.max(np.abs(err)))

if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["window"]:
            sys.exit(main_window())
        if sys.argv[1:] == []:
            sys.exit(main_core("cap"))
        if sys.argv[1:] == ["--loads", "buffers"]:
            sys.exit(main_core("buffers"))
        raise SpiceError(f"unknown arguments {sys.argv[1:]}")
    except (SpiceError, ValueError, OSError) as exc:
        print(f"ring_core failed: {exc}", file=sys.stderr)
        sys.exit(1)
