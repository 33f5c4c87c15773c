#!/usr/bin/env python3
"""ring_core: the ring with its band switches alone, fed by a bench current source.

Four command benches share this file (each prints 'name = value' lines only for its
figures and exits non-zero when a simulation or a measurement fails):

  ring_core          signoff/ring.toml (kind analog) and signoff/pvt.toml (the
                     crossings ss_cold, ff_hot), cell ring, row ring_range:
                     python3 benches/ring_core.py
  ring_core_buffers  the same with the phase buffers themselves as the loads (the check
                     of ring_core's load; no row reads it):
                     python3 benches/ring_core.py --loads buffers
  v2i_window         signoff/urtide.toml and signoff/pvt.toml, cells bias, v2i, ring:
                     the current window that ring_core feeds (no row reads it):
                     python3 benches/ring_core.py window
  ring_spacing       signoff/urtide.toml, cells bias, v2i, ring,
                     phase_buf: the eight phases' spacing with the ring deck's loads,
                     nominal devices (no row reads it): python3 benches/ring_core.py spacing

ring_core. The ring cell of signoff/ring.toml ($SIGNOFF_NETLIST: the schematic of
spice/ring.spice with ring_stage and band_bank, built by `make ring-netlist`, or the
extracted layout once drawn) and nothing else of the IP: its supply node vring fed by
a bench current source (the V2I's place), en and the band code b4..b0 through 1 kohm
from {vdd}-level sources, vdd to its enable and vring-sense inverters. Every band is
run at both ends of the V2I's current window at the corner (WINDOW_A), and prints
  targets_in_two_bands, band_margin_pct  urtide.measure.band_figures over the window,
                                         for 400, 450, 500, 550 and 600 MHz
  fmin_bNN_mhz, fmax_bNN_mhz             each band at the window's low and high end
  iring_min_ma, iring_max_ma             the window fed
  vring_lo_*_v, vring_hi_*_v             the mean vring over the bands at each end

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

v2i_window. (1) DC operating points of the bias block and the V2I with its output held
by a voltage source at vring = 0.60 .. 0.95 V, at vctrl = 0, 0.35 and 0.80 V: prints
iout_vcVVV_vrRRR_ua, ifloor_vr800_ua (vctrl 0: the floor alone), msf_drop_mv and
msb_drop_mv (the floor legs' source-switch drops, vctrl 0.35 V, vring 0.80 V) and
msv_share_pct (MSV's on-resistance over RV's, vctrl 0.80 V). (2) A transient of the
bias block and the V2I driving the ring cell, loaded as in ring_core, through a 0 V
ammeter into vring, bands 0 and 31 at vctrl 0.35 and 0.80 V: prints iout_lo_ma,
iout_hi_ma (mean over both bands), their spread between the bands, vring_lo_v,
vring_hi_v.

ring_spacing. The ring deck of urtide.ring (bias, V2I, ring, and the loads of
spice/ring_harness.spice's osc_lanes, as spice/pll.spice has them), preset to 600 MHz by the
loop bench's preset (urtide.preset.search_preset: the search's band and vctrl_for in it);
then one transient of 30 ns with a 10 ps step, edges counted from 15 ns. Prints
spacing_lane_ps (the largest deviation of an adjacent spacing from T/8 at the lane
loads' 50 % rising crossings), spacing_node_ps (the same at the ring nodes, from the
rising zero crossings of phk - ph(k+4)), each spacing's error (both from
urtide.measure.phase_spacing, as bench ring_phases measures them: each spacing's mean
over the counted periods minus T/8, a spacing that moves by over 1 ps between periods
or phases out of order fail), f_mhz, band, vctrl_v,
period_drift_ps (the mean period of the second half of the counted edges minus the
first's; over 1 ps the run fails as unsettled), and duty_{lane,node}_{min,max}_pct, the
share of the period each phase spends high (phk above ph(k+4) at the nodes), least and
largest of the eight.
"""

import sys

import numpy as np

from urtide import bench, preset
from urtide import ring as rdeck
from urtide.measure import crossings, phase_spacing, range_lines
from urtide.spice import SpiceError, corner_includes, read_wrdata, run

VMIN, VMAX = rdeck.VMIN, rdeck.VMAX   # control window (V) of the loop and of ring_bands
TARGETS_MHZ = [400.0, 450.0, 500.0, 550.0, 600.0]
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

VRING_LEVELS = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95]   # held vring (V)

SPACING_F = 600e6           # the ring's frequency for the spacing run (Hz)
SPACING_STOP = 30e-9        # length of the spacing run (s)
SPACING_FROM = 15e-9        # edges counted from here (s)
SPACING_STEP = 10e-12       # largest time step (s): 167 a period at 600 MHz
SPACING_DRIFT = 1e-12       # largest period drift over the counted edges (s)
SPACING_SPREAD = 1e-12      # a spacing may move by this much over the counted periods (s)


def accuracy():
    """CHEAP, or FINE when URTIDE_CORE_FINE=1; any other value fails."""
    return FINE if bench.flag("URTIDE_CORE_FINE") == "1" else CHEAP


# ---------------------------------------------------------------- ring_core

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


def main_core(loads="cap"):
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


# ---------------------------------------------------------------- v2i_window

def window_deck(env):
    """DC deck: bias + v2i, iout into the voltage source vr; one 'op' a point."""
    lines = [
        f"* v2i_window: the V2I's output current into a held vring, corner {env['SIGNOFF_CORNER']}",
        "* measures: i(vr) (the V2I's iout) and the floor and MV legs' source nodes",
        *corner_includes(env),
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


def window_ring_deck(env):
    """Transient deck: bias + V2I driving the ring cell (loaded as in ring_core), the
    V2I's output through the ammeter vsense into vring; bands 0 and 31 at each end of
    the control window."""
    vdd = env["vdd"]
    lines = [
        f"* v2i_window (ring): the V2I driving the ring, corner {env['SIGNOFF_CORNER']}",
        "* measures: mean i(vsense) (the V2I's iout into vring) and mean v(vring)",
        *corner_includes(env),
        rdeck.OPTIONS,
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
    lines.append(rdeck.kick(vdd))
    ctl = rdeck.control_head()
    # guesses for the extracted ring (band 0 about 0.6 of the schematic's), each run good
    # for 1.6 times slower or faster than its guess
    for code, fguess in ((0, (0.62e9, 1.0e9)), (31, (0.2e9, 0.33e9))):
        ctl += rdeck.set_code(code, vdd)
        for j, vc in enumerate((VMIN, VMAX)):
            ctl.append(f"alter vvc dc = {vc}")
            ctl += rdeck.run_block(f"w{code}v{j}", f"{fguess[j]:.3e}", 1.6, accuracy())
    ctl += rdeck.control_tail()
    return "\n".join(lines + ctl) + "\n", [f"w{c}v{j}" for c in (0, 31) for j in (0, 1)]


def main_window():
    env = bench.corner_env()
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
    deck, tags = window_ring_deck(env)
    rr = rdeck.parse(run(deck, env["dir"], name="window_ring"), tags, accuracy().nper)
    for j, name in ((0, "lo"), (1, "hi")):
        cur = [rr[f"w{c}v{j}"]["i"] for c in (0, 31)]
        vr = [rr[f"w{c}v{j}"]["vring"] for c in (0, 31)]
        if not all(x > 0 for x in cur):
            raise SpiceError(f"the V2I's mean current into the ring is not positive: {cur}")
        out += [(f"iout_{name}_ma", f"{np.mean(cur) * 1e3:.4f}"),
                (f"iout_{name}_spread_pct", f"{100 * (max(cur) - min(cur)) / np.mean(cur):.2f}"),
                (f"vring_{name}_v", f"{np.mean(vr):.4f}")]
    bench.print_figures(out)
    return 0


# ---------------------------------------------------------------- phase spacing

def duty_pct(rise, fall, period):
    """Share (%) of the period that a signal spends high: for each rising edge but the
    last, the first falling edge after it, minus it, over period; the mean of those.
    Each falling edge must come before the next rising edge (a missing or extra edge
    fails)."""
    r = np.asarray(rise, dtype=float)
    f = np.asarray(fall, dtype=float)
    if r.ndim != 1 or f.ndim != 1 or r.size < 2 or f.size < 1:
        raise ValueError("need at least two rising and one falling edge")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(f))):
        raise ValueError("edge times must be finite")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not positive")
    j = np.searchsorted(f, r[:-1], side="right")
    if np.any(j >= f.size):
        raise ValueError("a rising edge has no falling edge after it")
    hi = f[j] - r[:-1]
    if np.any(f[j] >= r[1:]):
        raise ValueError("a falling edge is missing between two rising edges")
    return float(100 * np.mean(hi) / period)


def main_spacing():
    """ring_spacing (see the module header)."""
    env = bench.corner_env()
    folder = env["dir"]
    pre = preset.search_preset(env, SPACING_F, folder)
    band, vctrl, vdd = pre.band, pre.vctrl, env["vdd"]
    head = rdeck.deck_at(env, band, vctrl, "spacing")
    names = [f"v(clk{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)]
    ctl = [".control", "set num_threads=1", "save " + " ".join(names),
           f"tran {SPACING_STEP:.3e} {SPACING_STOP:.3e} 0 {SPACING_STEP:.3e}",
           "set wr_singlescale", "set wr_vecnames", "wrdata phases.txt " + " ".join(names)]
    ctl += rdeck.control_tail()
    run("\n".join(head + ctl) + "\n", folder, name="spacing")
    d = read_wrdata(folder / "phases.txt", names)
    t = d["time"]

    def edges(v, level):
        e = crossings(t, v, level, "rise")
        return e[e >= SPACING_FROM]

    def edges_fall(v, level):
        e = crossings(t, v, level, "fall")
        return e[e >= SPACING_FROM]

    keep = t >= SPACING_FROM
    tk = t[keep]
    lane_v = [d[f"v(clk{k})"][keep] for k in range(8)]
    node_v = [(d[f"v(ph{k})"] - d[f"v(ph{(k + 4) % 8})"])[keep] for k in range(8)]
    try:
        lane_fig = phase_spacing(tk, lane_v, vdd / 2, SPACING_SPREAD)
        node_fig = phase_spacing(tk, node_v, 0.0, SPACING_SPREAD)
    except ValueError as exc:
        raise SpiceError(f"spacing: {exc}") from exc
    per = lane_fig["period_s"]
    if abs(node_fig["period_s"] - per) > 1e-4 * per:
        raise SpiceError(f"ring nodes' period {node_fig['period_s']!r} s differs from the "
                         f"lane loads' {per!r} s")
    lane = [edges(d[f"v(clk{k})"], vdd / 2) for k in range(8)]
    node = [edges(d[f"v(ph{k})"] - d[f"v(ph{(k + 4) % 8})"], 0.0) for k in range(8)]
    e0 = lane[0]
    half = e0.size // 2
    drift = float(np.mean(np.diff(e0[half:])) - np.mean(np.diff(e0[:half + 1])))
    if abs(drift) > SPACING_DRIFT:
        raise SpiceError(f"the period drifts by {drift * 1e12:.2f} ps over the counted edges "
                         f"(not settled)")
    err_lane, worst_lane = lane_fig["errors_s"], lane_fig["worst_s"]
    err_node, worst_node = node_fig["errors_s"], node_fig["worst_s"]
    duty_lane = [duty_pct(lane[k], edges_fall(d[f"v(clk{k})"], vdd / 2), per) for k in range(8)]
    duty_node = [duty_pct(node[k], edges_fall(d[f"v(ph{k})"] - d[f"v(ph{(k + 4) % 8})"], 0.0),
                          per) for k in range(8)]
    out = [("spacing_lane_ps", f"{worst_lane * 1e12:.2f}"),
           ("spacing_node_ps", f"{worst_node * 1e12:.2f}"),
           ("f_mhz", f"{1e-6 / per:.1f}"), ("band", f"{band}"), ("vctrl_v", f"{vctrl:.4f}"),
           ("period_drift_ps", f"{drift * 1e12:.3f}"),
           ("duty_lane_min_pct", f"{min(duty_lane):.2f}"),
           ("duty_lane_max_pct", f"{max(duty_lane):.2f}"),
           ("duty_node_min_pct", f"{min(duty_node):.2f}"),
           ("duty_node_max_pct", f"{max(duty_node):.2f}")]
    for where, err in (("lane", err_lane), ("node", err_node)):
        out += [(f"spacing_{where}_{k}{(k + 1) % 8}_ps", f"{e * 1e12:.2f}")
                for k, e in enumerate(err)]
    bench.print_figures(out)
    return 0


def main(argv):
    if argv == []:
        return main_core("cap")
    if argv == ["--loads", "buffers"]:
        return main_core("buffers")
    if argv == ["window"]:
        return main_window()
    if argv == ["spacing"]:
        return main_spacing()
    raise SpiceError(f"unknown arguments {argv}: none, '--loads buffers', 'window' or 'spacing'")


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv[1:]), "ring_core"))
