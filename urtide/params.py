"""The loop model's parameter set of one corner, measured on the blocks at that corner.

measure_corner(env, folder) runs the block measurements of urtide.blocks at the corner that
signoff gives and returns the set (urtide.model.Params) with the facts of the run; bench
`model` (benches/model.py) writes it into its run folder as params_CORNER.txt, with the
header that header() gives: that it is generated, by what and from which run. `make
model-params` installs such a file as model/params/CORNER.txt (model/gen_params.py
--install). measure_for_step measures the part of the set that the model's step response
from a preset start reads (bench loop's comparison).

What the set holds, and from which circuit (urtide/blocks.py has the decks):
  r1_ohm c1_f c2_f      the lpf cell's admittance, hold = 0 (fit_filter)
  vhold_v rhold_ohm     the bias block's vhold through the lpf's hold switch
  pfd_overlap_s         the PFD's reset overlap with aligned edges, loaded by the pump
  div_delay_s           clock-to-fb delay of spice/divider.spice at 600 MHz, N = 12
  div_first_cycles      clock cycles from en to the edge that makes the first fb rise
  ring_start_s          when a ring at its period after start-up would have started, after en
  ringwake T F          the ring's frequency after en rises from the standby's operating
                        point, over its settled one, in the search's band for 600 MHz at vhold
                        (blocks.ring_wake, the same run as ring_start_s)
  ring B V F            every band at vhold; the two adjacent bands whose vhold frequencies
                        bracket each target (400 .. 600 MHz) also at the window's ends and
                        at vhold -/+ 0.09 V on the side where the band locks
                        (blocks.window_points)
  leg K V IUP IDN       each pump leg alone, at blocks.LEG_POINTS and vdd, fed by the bias block
  turnon D T F          the pump's UP and DN current after en rises, at code 1100, output at
                        vhold, the other command off: fractions of the steady current at
                        blocks.TURNON_GRID_S (blocks.pump_turnon)
  qnet C Q              net charge per reference cycle of the PFD driving the pump at
                        aligned edges, output at vhold: measured at the smallest and the
                        largest code of the register block's pump code table; every other
                        code 1..15 on the straight line through those two, which follows
                        the charge between the codes more closely than a charge proportional
                        to the code (blocks.pfd_pump at tt, on an earlier cut of the pump,
                        codes 8, 10 and 12: 0.597, 0.876 and 1.149 fC; the line through 8
                        and 12 gives 0.873 fC at 10, code 12 scaled by 8/12 gives 0.766 fC
                        at 8). Stated in the file.
"""

import datetime
import os
import re
import subprocess
from pathlib import Path

from urtide import blocks, model, ring
from urtide.bench import child_cpu_s
from urtide.spec import F_OUT, TARGETS_HZ

ROOT = model.ROOT
QNET_CODES = (8, 12)     # the pump codes whose net charge is measured (the table's ends)
COPIED_MARK = "Copied from the committed set, not measured"


def tree_state():
    """The commit of the working tree and whether it has changes (for a header)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty.strip() else "")


def _timed(info):
    """step(name, fn): fn(), with the CPU time of its simulations (s) in info['steps']."""
    info["steps"] = {}

    def step(name, fn):
        t0 = child_cpu_s()
        out = fn()
        info["steps"][name] = child_cpu_s() - t0
        return out

    return step


def _scalar_runs(env, folder, step):
    """(vhold, rhold), (r1, c1, c2), the pump's legs and its turn-on (output at vhold)."""
    hold = step("hold", lambda: blocks.hold_values(env, folder))
    lpf = step("lpf", lambda: blocks.filter_values(env, folder))
    legs = step("legs", lambda: blocks.pump_legs(env, folder))
    turnon = step("turnon", lambda: blocks.pump_turnon(env, folder, hold[0]))
    return hold, lpf, (legs, turnon)


def _timing_runs(env, folder, step, band, vhold, qnet_codes, ring_wake=None):
    """The ring's start and wake in band, the PFD's overlap and net charges at qnet_codes
    (one or two codes of 1..15) and the divider's timing: ((start_s, wake table), codes,
    overlap, q, div). ring_wake: (start_s, wake table) to take in place of the ring's wake
    run (None: measured)."""
    if ring_wake is None:
        start_s, wake = step("ring_wake", lambda: blocks.ring_wake(env, band, vhold, folder))
    else:
        start_s, wake = ring_wake
    codes = sorted(set(int(c) for c in qnet_codes))
    if not codes or not all(1 <= c <= 15 for c in codes) or len(codes) > 2:
        raise ValueError(f"qnet codes {qnet_codes!r}: one or two codes of 1..15")
    overlap, q = step("pfd_pump", lambda: blocks.pfd_pump(env, folder, codes, vhold))
    div = step("divider", lambda: blocks.divider_timing(env, folder))
    return (start_s, wake), codes, overlap, q, div


def measure_corner(env, folder, committed=None, runner=None, qnet_codes=QNET_CODES):
    """The corner's parameter set and the facts of the run.

    committed: the committed set of this corner, used only for the ring runs' frequency
    guesses (a run whose guess was too high is repeated with a wider window, so a wrong
    guess costs time, not a wrong figure). runner runs a list of independent jobs (the
    bench runs two at a time). qnet_codes: the two codes whose net charge is measured (the
    table's smallest and largest; one code alone gives a charge proportional to the code).
    Returns (Params, info) where info holds the bands near each
    target ({target: (lo, hi)}) and the CPU time of each step's simulations (s).
    """
    folder = Path(folder)
    info = {}
    step = _timed(info)
    (vhold, rhold), lpf, pump = _scalar_runs(env, folder, step)

    def guess_vhold(code):
        if committed is not None:
            return model.ring_frequency(committed, code, vhold)
        return blocks.generic_guess(code)

    f_vhold = step("ring_vhold", lambda: blocks.ring_at_vhold(env, vhold, folder, guess_vhold,
                                                              runner))
    near, pairs = {}, {}
    for t in TARGETS_HZ:
        (lo, side_lo), (hi, side_hi) = blocks.adjacent_pair(f_vhold, t)
        near.setdefault(lo, set()).add(side_lo)
        near.setdefault(hi, set()).add(side_hi)
        pairs[t] = (lo, hi)

    def guess_window(code, v):
        if committed is not None and len(committed.ring[code][0]) >= 3:
            return model.ring_frequency(committed, code, v)
        return blocks.window_guess(f_vhold[code], vhold, v)

    curves = step("ring_window", lambda: blocks.ring_curves(env, near, f_vhold, vhold, folder,
                                                            guess_window, runner))
    # each target inside both bands of its pair over the window
    for t, (lo, hi) in pairs.items():
        for c in (lo, hi):
            fmin, fmax = curves[c][blocks.VMIN], curves[c][blocks.VMAX]
            if not fmin <= t <= fmax:
                raise blocks.SpiceError(f"band {c} ({fmin / 1e6:.1f} .. {fmax / 1e6:.1f} MHz) "
                                        f"does not hold {t / 1e6:.0f} MHz")
    timing = _timing_runs(env, folder, step, pairs[F_OUT][0], vhold, qnet_codes)

    points = {}
    for c in ring.CODES:
        pts = {vhold: f_vhold[c]}
        pts.update(curves.get(c, {}))
        vs = sorted(pts)
        points[c] = (vs, [pts[v] for v in vs])
    p = _assemble(vhold, rhold, lpf, pump, timing, points)
    info["pairs"] = pairs
    info["qnet_codes"] = timing[1]
    return p, info


def measure_for_step(env, folder, committed, band, runner=None, qnet_codes=QNET_CODES,
                     ring_wake=True):
    """The parameter set that the model's step response from a preset start reads, measured
    afresh at the corner (bench loop's comparison), and the facts of the run.

    The step from a preset start stays in one band: the set holds that band measured as
    measure_corner measures it (at vhold, at the window's ends and at vhold -/+ INNER_DV),
    and every scalar, leg, turn-on and net charge measured as there; the other 31 bands,
    which the step never reads, are the committed set's, and info["copied_bands"] says so. This
    skips the vhold sweep of all 32 bands and the window runs of the other nine bands,
    most of measure_corner's simulation time. ring_wake False: the ring's start and wake
    (ring_start_s, the ringwake table), which a step with the ring on from time 0 never
    reads, are the committed set's too, and info["copied_wake"] says so (their run is 320 ns
    of the ring deck)."""
    folder = Path(folder)
    info = {}
    step = _timed(info)
    if band not in ring.CODES:
        raise ValueError(f"band {band!r} is not a band code")
    (vhold, rhold), lpf, pump = _scalar_runs(env, folder, step)
    f_guess = model.ring_frequency(committed, band, vhold)
    f_vhold = {band: step("ring_vhold", lambda: ring.band_table(
        env, [(band, vhold)], folder, "ring_vhold_band", lambda c, v: f_guess)[(band, vhold)]["f"])}

    def guess_window(code, v):
        if len(committed.ring[code][0]) >= 3:
            return model.ring_frequency(committed, code, v)
        return blocks.window_guess(f_vhold[code], vhold, v)

    curves = step("ring_window", lambda: blocks.ring_curves(
        env, {band: {"below", "above"}}, f_vhold, vhold, folder, guess_window, runner))
    copied_wake = None if ring_wake else (committed.scalars["ring_start_s"],
                                          list(zip(*committed.ringwake)))
    timing = _timing_runs(env, folder, step, band, vhold, qnet_codes, copied_wake)

    points = {c: (list(committed.ring[c][0]), list(committed.ring[c][1])) for c in ring.CODES}
    pts = {vhold: f_vhold[band]}
    pts.update(curves[band])
    vs = sorted(pts)
    points[band] = (vs, [pts[v] for v in vs])
    p = _assemble(vhold, rhold, lpf, pump, timing, points)
    info["pairs"] = {}
    info["qnet_codes"] = timing[1]
    info["copied_bands"] = [c for c in ring.CODES if c != band]
    info["copied_wake"] = not ring_wake
    return p, info


def _assemble(vhold, rhold, lpf, pump, timing, points):
    """A parameter set from its measured parts: the hold, the filter (r1, c1, c2), the pump
    (its legs and its turn-on tables), _timing_runs' facts (the net charges measured, the other codes on their line) and each
    band's (vctrl list, frequency list); it must read back."""
    r1, c1, c2 = lpf
    (start_s, wake), _, overlap, q, (div_delay, div_first) = timing
    p = model.Params()
    p.scalars = dict(r1_ohm=r1, c1_f=c1, c2_f=c2, vhold_v=vhold, rhold_ohm=rhold,
                     pfd_overlap_s=overlap, div_delay_s=div_delay,
                     div_first_cycles=div_first, ring_start_s=start_s)
    p.ring = dict(points)
    legs, turnon = pump
    p.legs = {k: legs[k] for k in range(4)}
    p.turnon = {d: ([t for t, _ in turnon[d]], [x for _, x in turnon[d]]) for d in model.TURNON}
    p.ringwake = ([t for t, _ in wake], [x for _, x in wake])
    for code in range(1, 16):
        p.qnet[code] = qnet_line(q, code)
    model.parse_params(model.format_params(p, ["check"]))
    return p


def qnet_line(measured, code):
    """The net charge of code from the measured ones {code: charge}: the straight line through
    two, or proportional to the code from one."""
    cs = sorted(measured)
    if len(cs) == 1:
        return measured[cs[0]] * code / cs[0]
    if len(cs) != 2 or cs[0] == cs[1]:
        raise ValueError(f"one or two measured codes needed, got {cs}")
    a, b = cs
    return measured[a] + (measured[b] - measured[a]) * (code - a) / (b - a)


def netlist_kind(env):
    """What the run simulated: the block schematics of the tree, and the extracted layout of
    each cell that $SIGNOFF_NETLIST holds signoff's extraction of (its '* CELL, extracted by
    Magic' line: the ring, the PFD)."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    drawn = re.findall(r"^\* (\w+), extracted by Magic\s*$", text, re.MULTILINE)
    if not drawn:
        return "the block schematics of that tree"
    names = [{"ring": "the ring's", "pfd": "the PFD's"}.get(c, f"{c}'s") for c in drawn]
    which = " and ".join(names)
    return (f"the block schematics of that tree, {which} extracted "
            f"layout{'s' if len(names) > 1 else ''}")


def header(env, info, command):
    """The generated file's first lines: that it is generated, by what, from which run."""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    pairs = ", ".join(f"{t / 1e6:.0f} MHz: {lo}/{hi}" for t, (lo, hi) in info["pairs"].items())
    copied = info.get("copied_bands")
    fn = "measure_for_step" if copied else "measure_corner"
    if copied:
        kept = [c for c in ring.CODES if c not in copied]
        bands_line = (f"# {COPIED_MARK}: bands {', '.join(str(c) for c in copied)} (the step "
                      f"runs in band {', '.join(str(c) for c in kept)}, measured afresh)"
                      + ("; ring_start_s and the ringwake table (the step starts with the ring "
                         "on)." if info.get("copied_wake") else "."))
    else:
        bands_line = f"# Bands near each target (vhold pair, also measured over the window): {pairs}."
    return [
        f"# Urtide loop model parameters, corner {env['SIGNOFF_CORNER']} (process "
        f"{os.environ.get('SIGNOFF_PROCESS', '?')}, vdd {env['vdd']} V, {env['temp']} C).",
        f"# GENERATED: do not edit. Written by urtide/params.py ({fn}) in bench",
        f"# model: {command}",
        f"# Run: {os.path.relpath(env['dir'], ROOT)}, {when}, {tree_state()}; "
        f"{netlist_kind(env)}.",
        bands_line,
        f"# qnet: measured at code(s) {', '.join(str(c) for c in info['qnet_codes'])}; the other "
        "codes on the straight line through them (one code: proportional to the code).",
        "# Install as model/params/CORNER.txt: make model-params (model/gen_params.py --install).",
    ]
