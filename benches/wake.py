#!/usr/bin/env python3
"""wake: the whole Urtide loop on transistors waking from the logic's standby, against the
loop model's wake from the same state (command bench, run by signoff through `make wake`;
no row reads it, so `signoff run` does not run it).

The deck is bench loop's (benches/loop.py: deck(), closed_loop(); spice/pll.spice on
transistors with the drawn ring and PFD, the co-simulated logic through d_cosim, the
reference through 50 ohm, the lane loads), at the corner and N that signoff gives
(SIGNOFF_CORNER, SIGNOFF_NDIV; a missing SIGNOFF_NDIV fails), the direct mode only (the
model holds the direct mode's ring; SIGNOFF_MODE = 1 fails).
 1. The band: urtide.preset.search_band, the logic's search at the corner on its committed
    model parameters (the band every bench runs in). vhold: urtide.blocks.hold_values, the
    bias block's vhold through the filter's hold switch at the corner (an operating point).
 2. The logic: urtide.logic.build_wake_logic, pll_ctrl_cosim with the standby preset
    (-DSTANDBY_PRESET: pll_ctrl in STANDBY, the band code valid, the standby bit set;
    hold 1, the pump, ring and divider off) and -DOP_PRESET, so the operating point sees the
    standby's outputs; the wrapper's write ends the standby at reference edge WAKE_EDGE
    (-DWAKE_EDGE), and WAKE (the ring on), RELEASE (the hold released) and TRACK (the pump
    and the divider on, edge RELEASE_EDGE) follow by the logic's own rules.
 3. The wake run, closed_loop() from t = 0: the reference running from its first rising
    edge at TDREF, both filter capacitors at vhold (.ic), the ring left off to the operating
    point (no kick), the kicker's timer empty and the PFD from reset as in every loop deck;
    RELEASE_EDGE - 1 + AFTER_CYCLES cycles and a half, so that the loop runs AFTER_CYCLES
    reference cycles (3.5 us) after en_cp rises: long enough for the relock, at most 3 us
    from the wake write (row relock_transistor of longrun/wake.toml), and HOLD_EDGES under
    50 ps after it, at tt, ss and ss_cold. Beside it (a second ngspice run at a
    time), bench loop's model_parameters(): the model's parameters measured afresh at the
    corner in the band (the scalars, vhold among them, the pump's legs and net charge, the
    band at vhold and over the window, the ring's start and its wake table after en, and
    the divider's timing).
 4. The model's wake from the same state: urtide.logic.sv_wake, model/pll_wake_tb.sv in
    Icarus: pll_ctrl_cosim built with the same standby preset and WAKE_EDGE around the loop
    model on the fresh parameters, both of the model's capacitors at the same vhold, the
    same band and N, its ideal reference's first rising edge at the transistor reference's
    first 50 % crossing, as many reference edges.
 5. Each wake's per-edge phase error (urtide.measure.wake_errors: ref and fb rising edges
    through vdd / 2, fb late positive, the j-th fb edge after the release edge paired with
    the release edge plus j, the PFD's own pairing); the logic's outputs (en_ring's rise,
    hold's fall, en_cp's and en_div's rise) must change at the same reference edges in both,
    the ones the logic's rules give, else the bench fails. Printed, edge by edge from the
    release, with their difference (stderr and wake_CORNER.csv in the run folder), and as
    figures:
      max_diff_ps            the largest |transistor - model| over the edges of the first
                             SPAN_S (1 us) after en_cp's rise (50 edges), max_diff_edge its
                             edge (0: the release edge)
      under50_us_transistor  the time from the wake write's reference edge to the first
      under50_us_model       edge from which the error stays under 50 ps to the run's end,
                             with at least HOLD_EDGES edges (left out, with a note, when
                             the run does not reach it)
      locked_transistor      the lock detector's `locked` at the run's end (1 or 0), and
      locked_model           locked_us_* the time from the wake write to its rise
    and first_error_ps_* (the release edge's error: fb's first edge after the release).
The figures are printed to 1 ps and 0.01 us; no convergence run backs those digits
(URTIDE_LOOP_CONVERGENCE=1 halves the step and every tolerance, as in bench loop).

Exits non-zero when a simulation or a measurement fails.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# bench loop's deck and runs (Python puts this script's folder, benches/, first on sys.path
# when it runs the script)
import loop
from urtide import bench, blocks, logic, measure, preset
from urtide.spec import FREF, config_of
from urtide.spice import SpiceError

TREF = 1.0 / FREF
TDREF = 1e-9                 # the reference's first rising edge starts here (s)
# The logic's standby ends at the WAKE_EDGE-th reference rising edge (the wrapper's write):
# three edges of standby before it, the PFD's UP set by the first as in every standby. WAKE
# follows at the next edge (the ring on), RELEASE two edges later (the hold released), TRACK
# at the next (the pump and the divider on): rtl/pll_ctrl.sv's WAKE_CYCLES = 2.
WAKE_EDGE = 4
RING_EDGE = WAKE_EDGE + 1
HOLD_EDGE = WAKE_EDGE + 3
RELEASE_EDGE = WAKE_EDGE + 4
AFTER_CYCLES = 175           # reference cycles run after en_cp rises (3.5 us)
CYCLES = RELEASE_EDGE - 1 + AFTER_CYCLES
SPAN_S = 1e-6                # the comparison's span after en_cp's rise
LIMIT_S = logic.RELOCK_LIMIT_S   # 50 ps: bench model's relock limit
HOLD_EDGES = 10              # edges under LIMIT_S that the run must end with
WAVES = loop.WAVE_NAMES + ["v(hold)", "v(en_cp)", "v(en_ring)", "v(en_div)"]


def transistor_events(w, vdd):
    """{name: time} of the logic's outputs as the deck's nodes carry them: en_ring's,
    en_cp's and en_div's first rise, hold's first fall, locked's first rise (None when it
    stays low); each must start at its standby level."""
    t = w["time"]
    half = vdd / 2
    start = {"v(hold)": 1, "v(en_cp)": 0, "v(en_ring)": 0, "v(en_div)": 0, "v(locked)": 0}
    for node, level in start.items():
        if (w[node][0] > half) != bool(level):
            raise SpiceError(f"{node} starts at {w[node][0]:.3f} V, not the standby's {level}")
    ev = {}
    for name, node, edge in (("en_ring", "v(en_ring)", "rise"), ("hold", "v(hold)", "fall"),
                             ("en_cp", "v(en_cp)", "rise"), ("en_div", "v(en_div)", "rise"),
                             ("locked", "v(locked)", "rise")):
        c = measure.crossings(t, w[node], half, edge)
        if name != "locked" and c.size == 0:
            raise SpiceError(f"{name} never changed in the wake run")
        ev[name] = float(c[0]) if c.size else None
    return ev


def model_events(outs):
    """The same from the model's wake log (urtide.logic.wake_log's outs)."""
    first = outs[0][1]
    want = {"hold": 1, "en_cp": 0, "en_ring": 0, "en_div": 0, "locked": 0}
    if any(first[k] != v for k, v in want.items()):
        raise SpiceError(f"the model's logic starts at {first}, not the standby's {want}")
    ev = {"en_ring": logic.first_change(outs, "en_ring", 1),
          "hold": logic.first_change(outs, "hold", 0),
          "en_cp": logic.first_change(outs, "en_cp", 1),
          "en_div": logic.first_change(outs, "en_div", 1),
          "locked": logic.first_change(outs, "locked", 1)}
    for k, v in ev.items():
        if v is None and k != "locked":
            raise SpiceError(f"{k} never changed in the model's wake")
    return ev


def check_sequence(t_ref, ev, who):
    """The reference edge (numbered from 1) of each of the logic's changes must be the one
    the logic's rules give; returns {name: edge number}."""
    want = {"en_ring": RING_EDGE, "hold": HOLD_EDGE, "en_cp": RELEASE_EDGE,
            "en_div": RELEASE_EDGE}
    got = {k: measure.edge_index(t_ref, ev[k], TREF, f"{who}'s {k}") + 1 for k in want}
    if got != want:
        raise SpiceError(f"{who}: the logic's outputs changed at reference edges {got}, not "
                         f"{want} (the wake write at edge {WAKE_EDGE})")
    return got


def locked_at_end(w, vdd):
    return int(w["v(locked)"][-1] > vdd / 2)


def table(err_t, err_m, n_span):
    """The per-edge comparison's lines: edge j after the release, its time after the
    release (ns), the transistor's and the model's error and their difference (ps); edges
    past the comparison's span are marked."""
    n = min(err_t.size, err_m.size)
    lines = ["edge  t_ns   transistor_ps    model_ps     diff_ps"]
    for j in range(n):
        mark = "" if j < n_span else "  (after the span)"
        lines.append(f"{j:4d} {j * TREF * 1e9:6.0f} {err_t[j] * 1e12:14.1f} "
                     f"{err_m[j] * 1e12:11.1f} {(err_t[j] - err_m[j]) * 1e12:11.1f}{mark}")
    return lines


def main():
    env = bench.corner_env()
    ndiv = loop.ndiv_from_env()
    if loop.mode_from_env() != "direct":
        raise SpiceError("bench wake runs the direct mode only: the model holds the direct "
                         "mode's ring")
    num = loop.numerics_from_env()
    folder = env["dir"]
    vdd = env["vdd"]
    corner = env["SIGNOFF_CORNER"]
    fout = FREF * ndiv

    bench.stage("wake", f"{corner}, N = {ndiv}: the search's band, vhold, the logic")
    band = preset.search_band(env, fout, folder / "preset")
    vhold, _ = blocks.hold_values(env, folder / "hold")
    bits = logic.build_wake_logic(folder, band, ndiv, WAKE_EDGE)
    code = logic.pump_code(bits)
    print(f"wake: band {band}, pump code {code}, vhold {vhold:.5f} V; the standby ends at "
          f"reference edge {WAKE_EDGE}, en_cp rises at edge {RELEASE_EDGE}", file=sys.stderr)

    bench.stage("wake", f"the wake run ({CYCLES + 0.5} reference cycles from the standby) "
                f"with the model's block runs beside it")
    st = loop.Start(vhold, math.nan, TDREF)
    command = f"signoff sim {config_of(corner)} wake --corner {corner} --at ndiv={ndiv}"
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_run = ex.submit(loop.closed_loop, env, bits, ndiv, st, folder, "wake", CYCLES, num,
                          ring_kick=False, waves=WAVES)
        f_par = ex.submit(loop.model_parameters, env, folder / "model", band, command,
                          ring_wake=True)
        w = f_run.result()
        params_path, p = f_par.result()
    if abs(p.scalars["vhold_v"] - vhold) > 1e-6:
        raise SpiceError(f"the fresh set's vhold {p.scalars['vhold_v']!r} V is not the wake "
                         f"run's {vhold!r} V")

    t = w["time"]
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    if t_ref.size != CYCLES + 1:
        raise SpiceError(f"{t_ref.size} reference edges in the wake run, {CYCLES + 1} expected")
    ev_t = transistor_events(w, vdd)
    check_sequence(t_ref, ev_t, "the transistor loop")
    k0_t, ref_t, err_t = measure.wake_errors(t_ref, t_fb, TREF, ev_t["en_cp"])

    bench.stage("wake", "the model's wake from the same state")
    mw = logic.sv_wake(params_path, band, ndiv, WAKE_EDGE, t_ref.size, folder / "model" / "wake",
                       t_ref[0], p.scalars["vhold_v"])
    ev_m = model_events(mw["outs"])
    check_sequence(mw["t_ref"], ev_m, "the model")
    k0_m, ref_m, err_m = measure.wake_errors(mw["t_ref"], mw["t_fb"], TREF, ev_m["en_cp"])
    if k0_t != k0_m:
        raise SpiceError(f"release edges {k0_t} and {k0_m} differ")

    worst, j_worst, _ = measure.wake_difference(err_t, err_m, TREF, SPAN_S)
    n_span = int(math.ceil(SPAN_S / TREF - 1e-9))
    lines = table(err_t, err_m, n_span)
    (folder / f"wake_{corner}.csv").write_text(
        "edge,t_after_release_s,transistor_error_s,model_error_s\n"
        + "".join(f"{j},{j * TREF:.6e},{err_t[j]:.6e},{err_m[j]:.6e}\n"
                  for j in range(min(err_t.size, err_m.size))))
    print("wake: per-edge phase error from the release edge (en_cp's rise), fb late positive:",
          file=sys.stderr)
    for ln in lines:
        print("wake:   " + ln, file=sys.stderr)

    t_wake_t = t_ref[WAKE_EDGE - 1]
    t_wake_m = mw["t_ref"][WAKE_EDGE - 1]
    out = [("band", f"{band}"), ("pump_code", f"{code}"), ("vhold_v", f"{vhold:.4f}"),
           ("wake_edge", f"{WAKE_EDGE}"), ("release_edge", f"{RELEASE_EDGE}"),
           ("edges_compared", f"{n_span}"),
           ("max_diff_ps", f"{worst * 1e12:.0f}"), ("max_diff_edge", f"{j_worst}"),
           ("first_error_ps_transistor", f"{err_t[0] * 1e12:.0f}"),
           ("first_error_ps_model", f"{err_m[0] * 1e12:.0f}")]
    for who, ref, err, t_wake in (("transistor", ref_t, err_t, t_wake_t),
                                  ("model", ref_m, err_m, t_wake_m)):
        k = measure.settle_index(err, LIMIT_S, HOLD_EDGES)
        if k is None:
            print(f"wake: the {who}'s error does not stay under {LIMIT_S * 1e12:.0f} ps within "
                  f"the run (its last error {err[-1] * 1e12:.1f} ps)", file=sys.stderr)
        else:
            out.append((f"under50_us_{who}", f"{(ref[k] - t_wake) * 1e6:.2f}"))
    out.append(("locked_transistor", f"{locked_at_end(w, vdd)}"))
    out.append(("locked_model", f"{mw['outs'][-1][1]['locked']}"))
    for who, ev, t_wake in (("transistor", ev_t, t_wake_t), ("model", ev_m, t_wake_m)):
        if ev["locked"] is not None:
            out.append((f"locked_us_{who}", f"{(ev['locked'] - t_wake) * 1e6:.2f}"))
    print(f"wake: the transistor loop's vctrl {w['v(xpll.vctrl)'][-1]:.4f} V at the run's end",
          file=sys.stderr)
    bench.print_figures(out)


if __name__ == "__main__":
    sys.exit(bench.run(main, "wake bench"))
