#!/usr/bin/env python3
"""ring_spacing: the eight phases' spacing with the ring deck's loads, nominal devices.

Command bench of signoff/urtide.toml, cells bias, ldo, v2i, ring, phase_buf (no row reads
it; bench ring_phases holds the spacing row, under mismatch): python3 benches/ring_spacing.py

The ring deck of urtide.ring (bias, V2I, ring, and the loads of
spice/ring_harness.spice's osc_lanes, as spice/pll.spice has them), preset to F_OUT (600
MHz) by the loop bench's preset (urtide.preset.search_preset: the search's band and
vctrl_for in it); then one transient of 30 ns with a 10 ps step, edges counted from 15 ns.
Prints spacing_lane_ps (the largest deviation of an adjacent spacing from T/8 at the lane
loads' 50 % rising crossings), spacing_node_ps (the same at the ring nodes, from the
rising zero crossings of phk - ph(k+4)), each spacing's error (both from
urtide.measure.phase_spacing, as bench ring_phases measures them: each spacing's mean
over the counted periods minus T/8, a spacing that moves by over 1 ps between periods
or phases out of order fail), f_mhz, band, vctrl_v,
period_drift_ps (the mean period of the second half of the counted edges minus the
first's; over 1 ps the run fails as unsettled), and duty_{lane,node}_{min,max}_pct, the
share of the period each phase spends high (phk above ph(k+4) at the nodes), least and
largest of the eight. Prints 'name = value' lines only for its figures and exits non-zero
when a simulation or a measurement fails.
"""

import sys

import numpy as np

from urtide import bench, preset
from urtide import ring as rdeck
from urtide.measure import crossings, phase_spacing
from urtide.spec import F_OUT
from urtide.spice import SpiceError, read_wrdata, run

SPACING_F = F_OUT           # the ring's frequency for the spacing run (Hz)
SPACING_STOP = 30e-9        # length of the spacing run (s)
SPACING_FROM = 15e-9        # edges counted from here (s)
SPACING_STEP = 10e-12       # largest time step (s): 167 a period at 600 MHz
SPACING_DRIFT = 1e-12       # largest period drift over the counted edges (s)
SPACING_SPREAD = 1e-12      # a spacing may move by this much over the counted periods (s)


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


def main(argv):
    """ring_spacing (see the module header)."""
    if argv:
        raise SpiceError(f"unknown arguments {argv}: ring_spacing takes none")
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


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv[1:]), "ring_spacing"))
