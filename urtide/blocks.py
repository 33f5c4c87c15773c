"""Block measurements at one corner: the loop model's parameters (bench model).

Each function runs its blocks on transistors (the drawn ring and PFD as signoff's
extraction of their layouts, the others as their schematics) in ngspice at the corner that signoff
gives (SIGNOFF_HEADER, SIGNOFF_NETLIST; urtide.spice.run), and returns SI figures. The
arithmetic that turns simulator output into a parameter is in small pure functions
(start_delay, fit_filter, hold_figures, divider_figures, adjacent_pair), which the tests
hold to known answers.

What is measured, and on which circuit:
  ring      the ring deck of urtide.ring (bias + V2I + ring + the phase-buffer loads), by
            urtide.ring.band_table (the band table every bench measures the same way: a
            transient a control level, the band stepping through the codes): every band at
            vhold (ring_at_vhold), and, for the two bands whose vhold frequencies bracket
            each target (adjacent_pair), the window's ends and one point 0.09 V from vhold
            on the side where the band locks (ring_curves). ring_wake: the ring deck with
            en rising from the standby's operating point: the ring's start and its
            frequency after it (wake_figures).
  pump      the pump (cells/cp.sch) fed by the bias block's ib_cp, UP and DN commands
            through kit inverters as in benches/cp_match.sp, its output held by a source:
            each leg alone (codes 1, 2, 4, 8), UP and DN currents from 0 V to vdd
            (pump_legs, dc sweeps); at code 1100, output at vhold, UP or DN static,
            en rising: each current against time after en, as a fraction of its
            steady value (pump_turnon, transients).
  pfd+pump  the PFD (cells/pfd.sch) driving the pump, ref and fb from 100 ps sources
            through kit buffers with their edges aligned, the output held at vhold: the
            reset overlap (the narrower of the up and dn pulses) and the net charge into
            the output in the second reference cycle (pfd_pump).
  lpf       the filter cell with hold = 0, an ac source on vctrl: R1, C1 and C2 fitted
            to its admittance (filter_values, fit_filter); with hold = 1 and the bias
            block's vhold: vhold and the hold path's resistance (hold_values).
  divider   spice/divider.spice clocked at 600 MHz through two kit inverters, N = 12, en
            rising from a kit inverter: the delay from a clock edge to fb and the clock
            cycles from en to the first fb edge (divider_timing, divider_figures).
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urtide import measure, ring
from urtide.spec import F_OUT, NDIV
from urtide.spice import (KIT_CELLS, ROOT, SpiceError, corner_includes, meas_values,
                          read_wrdata, run)

VMIN, VMAX = ring.VMIN, ring.VMAX
# vctrl points of the pump legs (V): the window, and beyond it to the rails (where a
# source has no headroom left) for the loop's excursions; vdd itself is added at each corner
LEG_POINTS = [0.0, 0.10, 0.20, 0.30, 0.35, 0.45, 0.55, 0.65, 0.75, 0.80, 0.90, 1.00, 1.10]
LEG_STEP = 0.01
# ngspice's shunt from every node to ground in the legs' dc sweeps: inside the pump, the
# node between the amplifier's compensation capacitor and its zero resistor (cp's ccz) is
# tied in DC by that resistor alone, and at ff_hot the first iteration of a sweep left the
# matrix singular there ("singular matrix: check node n.xdut.xrz.nr1#i1", bench model at
# ff_hot; gmin stepping then converged). 1e12 ohm draws 1.3 pA at 1.26 V, a millionth of
# the smallest leg current measured (a unit leg, about 2 uA).
LEG_RSHUNT = 1e12



def _check(cond, msg):
    if not cond:
        raise SpiceError(msg)


# ---------------------------------------------------------------- ring

# The ring's table (every band at vhold, the window points of the bands next to each target)
# is urtide.ring.band_table's, the band table every bench measures the same way.
# The wake run (ring_wake): en rises at urtide.ring.EN_RISE_S from the operating point with
# en low (the logic's standby as the oscillator path sees it: the V2I, the ring and the
# buffers off, the bias on), then this long; its largest step is this share of a 1.3 GHz
# period. The V2I's floor gate starts a few mV low at every wake (its floor device's channel
# forms from that node's charge) and comes back with the bias diode's time constant, about
# 45 ns at tt and 75 ns at ss_cold, before its filter resistor's short is released
# (cells/v2i.sch). The settled frequency is the run's own end, its last 16 periods about 290
# to 320 ns after en, where bench osc_wake (its offsets of 200 and 500 ns) finds the ring
# within about 0.1 % of its settled frequency at ss and ss_cold and 0.05 % at the others: the
# table's fractions are that much high at most, the model's ring that much nearer its
# settled frequency than the ring in the first 320 ns.
WAKE_RUN_S = 320e-9
START_STEPS = 25
# The table's points: the window of WAKE_WINDOW periods from crossing START_K0 (the first
# that start_delay reads), then one from the first crossing after each offset (after en) of
# WAKE_OFFSETS_S that starts after the window before has ended; the settled frequency is
# the mean over the run's last WAKE_END_PERIODS periods, whose window's middle is the last
# point, at 1.
START_K0 = 3
WAKE_WINDOW = 4
WAKE_OFFSETS_S = (20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 100e-9, 130e-9, 160e-9, 200e-9,
                  250e-9)
WAKE_END_PERIODS = 16


def ring_wake(env, code, vctrl, folder):
    """(ring_start_s, wake table): the ring deck in band code at vctrl (held), en rising at
    urtide.ring.EN_RISE_S from the operating point with en low, for WAKE_RUN_S;
    wake_figures of its crossings."""
    vdd = env["vdd"]
    seg = ring.Segment(int(code), float(vctrl), 0.0, ring.EN_RISE_S + WAKE_RUN_S, 0)
    wave = "ring_wake.txt"
    f_fast = 1.3e9
    run(ring.table_deck(env, [seg], 1 / (f_fast * START_STEPS), wave, from_en=True), folder,
        name="ring_wake")
    w = read_wrdata(Path(folder) / wave, ring.TABLE_WAVES)
    t_e = measure.crossings(w["time"], w["v(en)"], vdd / 2, "rise")
    _check(len(t_e) == 1, f"en crossed vdd/2 {len(t_e)} times")
    tc = measure.crossings(w["time"], w["v(ph0)"] - w["v(ph4)"], 0.0, "rise")
    return wake_figures(t_e[0], tc[tc > t_e[0]], ring.EN_RISE_S + WAKE_RUN_S)


def wake_figures(t_en, t_cross, t_end, offsets=WAKE_OFFSETS_S, window=WAKE_WINDOW,
                 end_periods=WAKE_END_PERIODS, k0=START_K0):
    """(start_s, [(t, fraction)]) from the rising zero crossings t_cross of ph0 - ph4 after
    en rose at t_en, in a run that ends at t_end: start_delay's start, and the wake table:
    each point's time after en is its window's middle, its fraction the window's mean
    frequency over the settled one (the last end_periods periods of the run); the first
    window runs over crossings k0 .. k0 + window, the others from the first crossing after
    each offset that starts at or after the window before ends, and the last point is the
    end window's middle at 1. Fails on too few crossings, a window that does not end
    before the end window starts, or garbled input."""
    t_cross = np.asarray(t_cross, dtype=float)
    _check(t_cross.ndim == 1 and np.all(np.isfinite(t_cross)) and np.all(np.diff(t_cross) > 0),
           "crossings are not an increasing array of finite times")
    _check(t_cross.size > k0 + window + end_periods, f"{t_cross.size} crossings, "
           f"{k0 + window + end_periods + 1} needed")
    _check(t_cross[0] > t_en and t_cross[-1] <= t_end, "a crossing lies outside the run "
           "after en")
    start_s = start_delay(t_en, t_cross, k0, k0 + 2)
    e0 = t_cross.size - 1 - end_periods
    f_end = end_periods / (t_cross[-1] - t_cross[e0])
    starts = [k0]
    for o in offsets:
        k = int(np.searchsorted(t_cross, t_en + o, side="right"))
        if k >= starts[-1] + window:
            starts.append(k)
    pts = []
    for k in starts:
        _check(k + window <= e0, f"the window at crossing {k} runs into the end window "
               f"(crossing {e0})")
        f = window / (t_cross[k + window] - t_cross[k])
        pts.append((0.5 * (t_cross[k] + t_cross[k + window]) - t_en, f / f_end))
    pts.append((0.5 * (t_cross[e0] + t_cross[-1]) - t_en, 1.0))
    return start_s, pts


def start_delay(t_en, t_cross, k0=3, k0_end=5):
    """When a ring at its steady frequency would have started, after en (s).

    t_cross: rising zero crossings of ph0 - ph4 after en rose at t_en. The steady period
    T is taken over crossings k0..k0_end; the start is t_cross[k0] - k0 * T - t_en
    (crossing 0 of a ring that had run at T from the start). Fails with fewer than
    k0_end + 1 crossings, or a crossing before en.
    """
    t_cross = np.asarray(t_cross, dtype=float)
    _check(t_cross.ndim == 1 and t_cross.size > k0_end, f"{t_cross.size} crossings, "
           f"{k0_end + 1} needed")
    _check(np.all(np.isfinite(t_cross)) and np.all(np.diff(t_cross) > 0),
           "crossings are not increasing")
    _check(t_cross[0] > t_en, "a crossing comes before en rose")
    period = (t_cross[k0_end] - t_cross[k0]) / (k0_end - k0)
    return float(t_cross[k0] - k0 * period - t_en)


def generic_guess(code):
    """A frequency guess for a band at vhold when no committed set is at hand: 1/f
    linear in the code from 1.15 GHz (band 0) to 300 MHz (band 31), the first loop's tt
    figures."""
    p0, p31 = 1 / 1.15e9, 1 / 300e6
    return 1.0 / (p0 + (p31 - p0) * code / 31)


def ring_at_vhold(env, vhold, folder, guess=generic_guess, runner=None):
    """Frequency (Hz) of every band at vctrl = vhold: a list of 32 values, from
    urtide.ring.band_table; guess(code) gives each band's guess. runner runs a list of
    jobs (default: one after the other)."""
    _check(VMIN <= vhold <= VMAX, f"vhold {vhold!r} V is outside the control window")
    res = ring.band_table(env, [(c, vhold) for c in ring.CODES], folder, "ring_vhold",
                          lambda c, v: guess(c), runner)
    f = [res[(c, vhold)]["f"] for c in ring.CODES]
    for c in ring.CODES[1:]:
        _check(f[c] < f[c - 1], f"band {c} ({f[c]:.4g} Hz) is not slower than band {c - 1}")
    return f


# vctrl points of a band's curve over the window, besides vhold (which the sweep gives):
# the window's ends, and one point INNER_DV from vhold on the side where the band locks
# to its target (below vhold for the faster band of a pair, above it for the slower)
WINDOW_ENDS = [VMIN, VMAX]
INNER_DV = 0.09


def window_points(vhold, sides):
    """The vctrl points measured for a band besides vhold: the window's ends and, for each
    side in sides, vhold - INNER_DV ("below": the band runs at or above a target at vhold,
    so it locks below vhold) or vhold + INNER_DV ("above"). A band next to two targets
    has both."""
    pts = list(WINDOW_ENDS)
    for side in sorted(set(sides)):
        if side not in ("below", "above"):
            raise ValueError(f"side {side!r} is not 'below' or 'above'")
        pts.append(round(vhold - INNER_DV if side == "below" else vhold + INNER_DV, 6))
    return sorted(pts)


def window_guess(f_vhold, vhold, v):
    """A band's frequency at v from its frequency at vhold: the band spans about -30 to
    +30 % over the window (ring_bands at tt)."""
    return f_vhold * (1 + 0.6 * (v - vhold) / (VMAX - VMIN))


def ring_curves(env, bands, f_vhold, vhold, folder, guess=None, runner=None):
    """Frequency (Hz) of each band at its window points: bands = {code: sides} (see
    window_points); returns {code: {vctrl: f}}, from urtide.ring.band_table; guess(code, v)
    or window_guess gives each point's guess."""
    guess = guess or (lambda c, v: window_guess(f_vhold[c], vhold, v))
    pts = {c: window_points(vhold, sides) for c, sides in bands.items()}
    res = ring.band_table(env, [(c, v) for c, vs in pts.items() for v in vs], folder,
                          "ring_window", guess, runner)
    out = {c: {v: res[(c, v)]["f"] for v in vs} for c, vs in pts.items()}
    for c in out:
        curve = dict(out[c])
        curve[vhold] = f_vhold[c]
        vs = sorted(curve)
        fs = [curve[v] for v in vs]
        _check(all(b > a for a, b in zip(fs, fs[1:])),
               f"band {c}: frequency does not rise with vctrl: {fs}")
    return out


def adjacent_pair(f_vhold, target):
    """The two adjacent bands next to target at vhold, and the side of vhold on which each
    locks to it: ((k, side), (k + 1, side)).

    Codes rise as the bands slow down. Where f(k) >= target > f(k + 1) the pair is (k, k + 1),
    k locking below vhold and k + 1 above. Where every band runs faster than target at vhold
    the pair is the two slowest bands, both locking below vhold; where every band runs
    slower, the two fastest, both above (whether they hold the target over the window is
    the caller's check)."""
    n = len(f_vhold)
    if n < 2 or any(b >= a for a, b in zip(f_vhold, f_vhold[1:])):
        raise ValueError("band frequencies at vhold must fall as the code rises")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} is not a positive frequency")
    if target <= f_vhold[-1]:
        return (n - 2, "below"), (n - 1, "below")
    if target > f_vhold[0]:
        return (0, "above"), (1, "above")
    for k in range(n - 1):
        if f_vhold[k] >= target > f_vhold[k + 1]:
            return (k, "below"), (k + 1, "above")
    raise ValueError(f"no pair of bands found for {target!r}")


# ---------------------------------------------------------------- pump

def _bias_lines():
    """The supply and the bias block, with one unit of the phase buffers' load on vbp."""
    return [
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "* the phase buffers' vbp load: one unit",
        "xmbp vbpd vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1",
        "rbpd vbpd 0 10k",
    ]


# the UP and DN commands' resistors and kit inverters, after their sources vsu and vsd
PUMP_COMMANDS = ROOT / "spice" / "pump_commands.spice"


def _pump_stimulus(with_pfd, en="{vdd}"):
    """Bias block into the pump's ibias; icp3..0 from sources through 1 kohm, and en (its
    level: a number of volts, or the default, the deck's {vdd}) the same way."""
    lines = _bias_lines() + [
        "* ib_v2i load: the V2I's input diode stand-in",
        "xmvd ib_v2i ib_v2i 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1",
    ]
    for b in range(4):
        lines += [f"vc{b} c{b} 0 0", f"rc{b} c{b} icp{b} 1k"]
    lines += [f"ven cen 0 {en}", "ren cen en 1k", "vout out 0 dc 0.575",
              "xdut up upb dn dnb icp3 icp2 icp1 icp0 en ib_cp out vdd 0 cp"]
    if not with_pfd:
        lines += [
            "* UP and DN commands: the sources, then their resistors and kit inverters (upb one",
            "* stage later) as in cp_match (spice/pump_commands.spice)",
            "vsu su 0 0", "vsd sd 0 0", f".include {PUMP_COMMANDS}",
        ]
    return lines


def set_icp(code, vdd):
    return [f"alter vc{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(4)]


def pump_legs(env, folder):
    """Each leg alone (bit k: code 2^k): {k: (points, i_up list, i_dn list)} in A, at
    LEG_POINTS and at vdd: one dc sweep of the held output from 0 to vdd in LEG_STEP for
    each leg and direction (vdd is a whole number of steps at every corner)."""
    vdd = env["vdd"]
    npts = int(round(vdd / LEG_STEP)) + 1
    _check(abs((npts - 1) * LEG_STEP - vdd) < 1e-9, f"vdd {vdd} V is not on the {LEG_STEP} V grid")
    _check(vdd > LEG_POINTS[-1] + 0.01, f"vdd {vdd} V is not above the last leg point")
    points = list(LEG_POINTS) + [vdd]
    lines = [f"* pump legs: each leg alone, UP and DN currents, corner {env['SIGNOFF_CORNER']}",
             "* measures: i(vout) over dc sweeps of the held output",
             *corner_includes(env), KIT_CELLS,
             f".options method=trap rshunt={LEG_RSHUNT:g}"] + _pump_stimulus(False)
    ctl = [".control", "set num_threads=1", "set numdgt=12"]
    # plots: leg k's UP sweep is dc(2k+1), its DN sweep dc(2k+2)
    for k in range(4):
        ctl += set_icp(1 << k, vdd)
        ctl += [f"alter vsu dc = {vdd}", "alter vsd dc = 0",
                f"dc vout 0 {vdd} {LEG_STEP}", f"let up{k} = i(vout)",
                "alter vsu dc = 0", f"alter vsd dc = {vdd}",
                f"dc vout 0 {vdd} {LEG_STEP}", f"let dn{k} = -i(vout)"]
    names = []
    for k in range(4):
        ctl += [f"let lenu{k} = length(dc{2 * k + 1}.up{k})",
                f"let lend{k} = length(dc{2 * k + 2}.dn{k})", f"print lenu{k} lend{k}"]
        names += [f"lenu{k}", f"lend{k}"]
        for j, v in enumerate(points):
            idx = int(round(v / LEG_STEP))
            _check(abs(idx * LEG_STEP - v) < 1e-9, f"{v} V is not on the sweep's grid")
            # printed values carry numdgt digits (echo would give six)
            ctl += [f"let iu{k}_{j} = dc{2 * k + 1}.up{k}[{idx}]",
                    f"let id{k}_{j} = dc{2 * k + 2}.dn{k}[{idx}]", f"print iu{k}_{j} id{k}_{j}"]
            names += [f"iu{k}_{j}", f"id{k}_{j}"]
    ctl += ["echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="pump_legs")
    got = meas_values(log, names)
    out = {}
    for k in range(4):
        _check(int(got[f"lenu{k}"]) == npts and int(got[f"lend{k}"]) == npts,
               f"leg {k}: sweeps of {got[f'lenu{k}']} and {got[f'lend{k}']} points, "
               f"{npts} expected")
        # at a rail the source facing it has no headroom: its current may be ~0 or a
        # leakage of either sign; it is clamped at 0 (the model takes currents >= 0)
        ups = [max(got[f"iu{k}_{j}"], 0.0) for j in range(len(points))]
        dns = [max(got[f"id{k}_{j}"], 0.0) for j in range(len(points))]
        for v, up, dn in zip(points, ups, dns):
            if VMIN <= v <= VMAX:
                _check(up > 0 and dn > 0, f"leg {k} at {v} V: UP {up!r} A, DN {dn!r} A")
        out[k] = (points, ups, dns)
    return out


# The pump's turn-on (pump_turnon): the table's times after en's vdd/2 crossing (s), its code
# (1100, the register block's at every N), when en rises, how long the run goes on after
# it and the tail whose mean is the steady current. The steady tail starts 630 ns after the
# last grid point: the pump is within 2 % of its current 77 to 130 ns after en (cells/cp.sch).
# The grid is dense where the currents move: at tt, the charge of the table's line (linear
# between its points) differs from the run's waveform's by at most 0.39 ns of the steady
# current (UP) and 0.18 ns (DN) at any time up to 320 ns, against 1.05 and 0.18 ns with the
# nine points 0, 2, 5, 10, 20, 40, 80, 160, 320 ns.
TURNON_GRID_S = (0.0, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 15e-9, 20e-9, 25e-9, 30e-9, 40e-9, 50e-9,
                 60e-9, 80e-9, 120e-9, 160e-9, 320e-9)
TURNON_CODE = 12
TURNON_EN_S = 20e-9
TURNON_RUN_S = 1e-6
TURNON_TAIL_S = 50e-9
# gear with a 1 ns largest step: the run is a microsecond of slow settling after a fast edge
TURNON_OPTIONS = ".options method=gear"
TURNON_MAX_STEP = "1n"
TURNON_WAVES = ["v(en)", "i(vout)"]


def turnon_table(t, v_en, i_out, vdd, sign, grid=TURNON_GRID_S, tail_s=TURNON_TAIL_S):
    """The turn-on table of one run: [(t_k, i(t_en + t_k) / i_steady)] for t_k in grid.

    t, v_en, i_out: the run's time, en at the pump's pin and i(vout); sign +1 for UP (the
    current into the held output), -1 for DN. t_en is en's one rising vdd/2 crossing; the
    current is interpolated linearly between samples; i_steady is its time average over the
    run's last tail_s (urtide.measure.window_mean), which must start after the last grid
    point and be positive."""
    t = np.asarray(t, dtype=float)
    i = sign * np.asarray(i_out, dtype=float)
    _check(sign in (1, -1), f"sign {sign!r} is not +1 or -1")
    _check(t.ndim == 1 and t.size >= 2 and t.shape == i.shape == np.shape(v_en),
           "turn-on waveforms of unequal lengths")
    _check(bool(np.all(np.diff(t) > 0)), "turn-on run: time not increasing")
    t_en = measure.crossings(t, v_en, vdd / 2, "rise")
    _check(len(t_en) == 1, f"en crossed vdd/2 rising {len(t_en)} times")
    t_en = float(t_en[0])
    _check(bool(np.all(np.diff(grid) > 0)) and grid[0] == 0.0,
           "the turn-on grid must start at 0 and rise")
    t_tail = t[-1] - tail_s
    _check(t_en + grid[-1] < t_tail, f"the steady tail ({t_tail * 1e9:.1f} ns) does not "
           f"start after the last grid point ({(t_en + grid[-1]) * 1e9:.1f} ns)")
    steady = measure.window_mean(t, i, t_tail, t[-1])
    _check(steady > 0, f"steady current {steady!r} A is not positive")
    return [(float(g), float(np.interp(t_en + g, t, i)) / steady) for g in grid]


def pump_turnon(env, folder, vout):
    """The pump's UP and DN current after en rises: {"UP": table, "DN": table}, each
    turnon_table's [(t after en, fraction of the steady current)].

    The pump deck of pump_legs at code TURNON_CODE, output held at vout (the filter's
    operating level, vhold), UP (DN) static from the start: en low at the operating point,
    rising at TURNON_EN_S from a 100 ps edge through the stimulus' 1 kOhm; a transient of
    TURNON_RUN_S after it for each direction."""
    vdd = env["vdd"]
    tstop = TURNON_EN_S + TURNON_RUN_S
    en = f"pulse(0 {{vdd}} {TURNON_EN_S - 50e-12:.4e} 100p 100p 1 2)"
    lines = [f"* pump turn-on: UP and DN current after en rises, code {TURNON_CODE}, corner "
             f"{env['SIGNOFF_CORNER']}",
             "* measures: v(en) and i(vout) (wrdata), UP static, then DN static",
             *corner_includes(env), KIT_CELLS, TURNON_OPTIONS] + _pump_stimulus(False, en=en)
    _check("vout out 0 dc 0.575" in lines, "the pump stimulus has no held output")
    lines = [ln.replace("vout out 0 dc 0.575", f"vout out 0 dc {vout:.4f}") for ln in lines]
    ctl = [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
           "set wr_vecnames", "save " + " ".join(TURNON_WAVES)] + set_icp(TURNON_CODE, vdd)
    for name, (su, sd) in (("UP", (vdd, 0.0)), ("DN", (0.0, vdd))):
        ctl += [f"alter vsu dc = {su}", f"alter vsd dc = {sd}",
                f"tran 0.2n {tstop:.4e} 0 {TURNON_MAX_STEP}",
                f"wrdata turnon_{name}.txt " + " ".join(TURNON_WAVES), "destroy all"]
    ctl += ["echo urtide_done", ".endc", ".end"]
    run("\n".join(lines + ctl) + "\n", folder, name="pump_turnon")
    out = {}
    for name, sign in (("UP", 1), ("DN", -1)):
        w = read_wrdata(Path(folder) / f"turnon_{name}.txt", TURNON_WAVES)
        out[name] = turnon_table(w["time"], w["v(en)"], w["i(vout)"], vdd, sign)
    return out


PFD_PERIOD = 20e-9       # the loop's reference period
PFD_CYCLES = 2           # cycles run; the net charge is taken over the last
# The net charge is a small difference of two pulses' charges: with a 20 ps largest step it
# read 0.57 fC at code 1100 at tt on the drawn PFD, where a 10 ps step gave 0.04 to 0.07 fC, as
# did tighter tolerances (reruns of this deck with the PFD extracted). The 10 ps step is
# taken; the tighter tolerances (reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15) are
# not: with them the operating point failed at ss_cold.
PFD_MAX_STEP = "10p"
PFD_OPTIONS = ".options method=trap"


def pfd_pump(env, folder, codes, vout):
    """The PFD driving the pump with aligned ref and fb edges, output held at vout.

    Returns (overlap_s, {code: qnet_c}): the reset overlap (the narrower of the up and
    dn pulses, the same at every code: the largest difference among codes must be under
    5 ps) and the net charge into the output over the last reference cycle.
    """
    vdd = env["vdd"]
    t_edge = 2e-9
    t_from = t_edge + (PFD_CYCLES - 1) * PFD_PERIOD - 1e-9
    tstop = t_from + PFD_PERIOD + 0.1e-9
    lines = [f"* pfd driving the pump, aligned edges, corner {env['SIGNOFF_CORNER']}",
             "* measures: up/dn pulse widths and the net charge into the held output per cycle",
             *corner_includes(env), KIT_CELLS,
             PFD_OPTIONS] + _pump_stimulus(True)
    lines = [ln.replace("vout out 0 dc 0.575", f"vout out 0 dc {vout:.4f}") for ln in lines]
    lines += [
        "* ref and fb: 100 ps edges through kit buffers, aligned",
        f"vref refs 0 pulse(0 {{vdd}} {t_edge:.3e} 100p 100p {PFD_PERIOD / 2 - 100e-12:.4e} "
        f"{PFD_PERIOD:.3e})",
        f"vfb fbs 0 pulse(0 {{vdd}} {t_edge:.3e} 100p 100p {PFD_PERIOD / 2 - 100e-12:.4e} "
        f"{PFD_PERIOD:.3e})",
        "xbr ref refs vdd 0 sg13g2_buf_1", "xbf fb fbs vdd 0 sg13g2_buf_1",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "* the pump's switch lines see their wire loads, as in spice/pll.spice",
        "cw_up up 0 {4f*cap_cpara}", "cw_upb upb 0 {4f*cap_cpara}",
        "cw_dn dn 0 {4f*cap_cpara}", "cw_dnb dnb 0 {4f*cap_cpara}",
    ]
    ctl = [".control", "set num_threads=1", "set numdgt=12", "save v(up) v(dn) i(vout)"]
    for code in codes:
        ctl += set_icp(code, vdd)
        ctl += [
            "tran 5p {:.4e} 0 {}".format(tstop, PFD_MAX_STEP),
            f"meas tran tur when v(up)={vdd / 2} rise=1 td={t_from:.4e}",
            f"meas tran tuf when v(up)={vdd / 2} fall=1 td={t_from:.4e}",
            f"meas tran tdr when v(dn)={vdd / 2} rise=1 td={t_from:.4e}",
            f"meas tran tdf when v(dn)={vdd / 2} fall=1 td={t_from:.4e}",
            f"meas tran qn integ i(vout) from={t_from:.4e} to={t_from + PFD_PERIOD:.4e}",
            f"let wu{code} = tuf - tur", f"let wd{code} = tdf - tdr",
            f"let ok{code} = (tur gt {t_from:.4e}) and (tdr gt {t_from:.4e})",
            f"let q{code} = qn", f"print wu{code} wd{code} ok{code} q{code}",
            "destroy all",
        ]
    ctl += ["echo urtide_done", ".endc", ".end"]
    _check(t_from + PFD_PERIOD <= tstop + 1e-15, "the charge window runs past the run")
    log = run("\n".join(lines + ctl) + "\n", folder, name="pfd_pump")
    got = meas_values(log, [f"{x}{c}" for c in codes for x in ("wu", "wd", "ok", "q")])
    widths, q = {}, {}
    for code in codes:
        wu, wd = got[f"wu{code}"], got[f"wd{code}"]
        _check(got[f"ok{code}"] == 1 and wu > 0 and wd > 0,
               f"code {code}: up/dn pulses not found in the last cycle ({wu!r}, {wd!r})")
        widths[code] = min(wu, wd)
        q[code] = got[f"q{code}"]
    w = [widths[c] for c in codes]
    _check(max(w) - min(w) < 5e-12, f"reset overlap differs among codes: {w}")
    return float(np.mean(w)), {c: q[c] for c in codes}


# ---------------------------------------------------------------- filter and hold

def fit_filter(freqs, y):
    """R1, C1, C2 of R1-C1 in parallel with C2 from its admittance y at freqs (Hz).

    Y = jwC2 + jwC1 / (1 + jw R1 C1). With tau = R1 C1, Ct = C1 + C2 and P = C2 tau,
    Y (1 + jw tau) = jw Ct - w^2 P, i.e. Y = jw Ct - w^2 P - jw tau Y: linear in
    (Ct, P, tau), solved by least squares over the real and imaginary parts. Then
    C2 = P / tau, C1 = Ct - C2, R1 = tau / C1. Needs three or more frequencies; a fit
    whose values are not all positive, or that leaves a residue over 1e-3 of |Y|, fails.
    """
    f = np.asarray(freqs, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.size < 3 or y.shape != f.shape:
        raise ValueError(f"need three or more frequencies and as many admittances, got "
                         f"{f.shape} and {y.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and np.all(f > 0)):
        raise ValueError("frequencies and admittances must be finite, frequencies positive")
    w = 2 * np.pi * f
    # columns: Ct, P, tau; rows: each equation over |Y| so that every frequency counts
    a = np.stack([1j * w, -w ** 2 + 0j, -1j * w * y], axis=1) / np.abs(y)[:, None]
    b = y / np.abs(y)
    a_r = np.concatenate([a.real, a.imag])
    b_r = np.concatenate([b.real, b.imag])
    scale = np.max(np.abs(a_r), axis=0)
    sol, *_ = np.linalg.lstsq(a_r / scale, b_r, rcond=None)
    ct, p, tau = sol / scale
    if not (ct > 0 and p > 0 and tau > 0):
        raise ValueError(f"fit gave Ct {ct!r}, P {p!r}, tau {tau!r}: not all positive")
    c2 = p / tau
    c1 = ct - c2
    if not c1 > 0:
        raise ValueError(f"fit gave C1 = {c1!r}")
    r1 = tau / c1
    model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
    res = np.max(np.abs(model - y) / np.abs(y))
    if res > 1e-3:
        raise ValueError(f"R1-C1 in parallel with C2 does not fit the admittance "
                         f"(worst residue {res:.2e} of |Y|)")
    return float(r1), float(c1), float(c2)


FILTER_FREQS = [1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 1e8]


def filter_values(env, folder):
    """(R1, C1, C2) of the lpf cell at the corner, hold = 0, vctrl biased at 0.575 V."""
    vdd = env["vdd"]
    lines = [f"* lpf: admittance at vctrl with hold = 0, corner {env['SIGNOFF_CORNER']}",
             "* measures: i(vac) over an ac analysis at FILTER_FREQS",
             *corner_includes(env), KIT_CELLS,
             "vdd vdd 0 {vdd}",
             "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
             "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
             "xmvd ib_v2i ib_v2i 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1",
             "vhold_c hold 0 0", "vholdb_c holdb 0 {vdd}",
             "vac vctrl 0 dc 0.575 ac 1",
             "xlpf vctrl hold holdb vhold 0 lpf"]
    ctl = [".control", "set num_threads=1", "set numdgt=12"]
    for k, fr in enumerate(FILTER_FREQS):
        ctl += [f"ac lin 1 {fr:.4e} {fr:.4e}",
                f"let yr{k} = real(-i(vac))", f"let yi{k} = imag(-i(vac))",
                f"print yr{k} yi{k}", "destroy all"]
    ctl += ["echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="lpf_ac")
    n = len(FILTER_FREQS)
    got = meas_values(log, [f"y{x}{k}" for k in range(n) for x in ("r", "i")])
    _check(vdd > 0, "vdd")
    return fit_filter(FILTER_FREQS, [complex(got[f"yr{k}"], got[f"yi{k}"]) for k in range(n)])


def hold_figures(v_open, v_plus, i_plus, v_minus, i_minus):
    """vhold (the open-circuit vctrl with hold = 1) and the hold path's resistance from
    two forced points: R = (v_plus - v_minus) / (i_plus - i_minus), currents into vctrl's
    source (flowing towards vhold when v > vhold). Fails unless the points straddle
    v_open and R is positive."""
    for name, x in (("v_open", v_open), ("v_plus", v_plus), ("i_plus", i_plus),
                    ("v_minus", v_minus), ("i_minus", i_minus)):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise ValueError(f"{name} is not a finite number: {x!r}")
    if not v_minus < v_open < v_plus:
        raise ValueError(f"forced points {v_minus!r}, {v_plus!r} do not straddle {v_open!r}")
    r = (v_plus - v_minus) / (i_plus - i_minus) if i_plus != i_minus else float("inf")
    if not (r > 0 and math.isfinite(r)):
        raise ValueError(f"hold resistance {r!r} is not positive")
    return float(v_open), float(r)


def hold_values(env, folder, di=2e-6):
    """(vhold_v, rhold_ohm): the bias block's vhold through the lpf's hold switch (hold = 1),
    from vctrl open and with +-di forced into it."""
    lines = [f"* lpf hold path: bias vhold through the hold switch, corner {env['SIGNOFF_CORNER']}",
             "* measures: v(vctrl) open, and with a current forced into it either way",
             *corner_includes(env), KIT_CELLS,
             "vdd vdd 0 {vdd}",
             "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
             "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
             "xmvd ib_v2i ib_v2i 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1",
             "vhold_c hold 0 {vdd}", "vholdb_c holdb 0 0",
             "iforce 0 vctrl dc 0",
             "xlpf vctrl hold holdb vhold 0 lpf",
             "* a first guess for the filter's nodes (without it the first operating point at",
             "* ff met a singular matrix at R1's internal node before gmin stepping solved it)",
             ".nodeset v(vctrl)=0.575 v(xlpf.nrc)=0.575"]
    ctl = [".control", "set num_threads=1", "set numdgt=12",
           "op", "let vopen = v(vctrl)", "print vopen",
           f"alter iforce dc = {di:.3e}", "op", "let vplus = v(vctrl)", "print vplus",
           f"alter iforce dc = {-di:.3e}", "op", "let vminus = v(vctrl)", "print vminus",
           "echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="hold_op")
    got = meas_values(log, ["vopen", "vplus", "vminus"])
    return hold_figures(got["vopen"], got["vplus"], di, got["vminus"], -di)


# ---------------------------------------------------------------- standby

STANDBY_PFD_CYCLES = 3           # reference cycles the PFD runs with fb stopped
LEVEL_TOL = 0.1                  # a logic line within this share of vdd of a rail


def pfd_levels(v_up, v_upb, v_dn, v_dnb, vdd):
    """(up, dn) bits of the PFD's state from its four output voltages: each line within
    LEVEL_TOL of vdd from a rail, upb the complement of up and dnb of dn, else fails."""
    bits = []
    for name, v in (("up", v_up), ("upb", v_upb), ("dn", v_dn), ("dnb", v_dnb)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise ValueError(f"{name} is not a finite voltage: {v!r}")
        if v <= LEVEL_TOL * vdd:
            bits.append(0)
        elif v >= (1 - LEVEL_TOL) * vdd:
            bits.append(1)
        else:
            raise ValueError(f"{name} at {v:.3f} V is at no logic level (vdd {vdd} V)")
    up, upb, dn, dnb = bits
    if up == upb or dn == dnb:
        raise ValueError(f"the PFD's pairs are not complementary: up {up} upb {upb}, "
                         f"dn {dn} dnb {dnb}")
    return up, dn


def standby_vctrl(env, folder, outs):
    """Where the standby state leaves vctrl: (vctrl_v, (up, dn)).

    outs: the logic's outputs in standby (hold, en_cp, en_ring, icp; urtide.logic.standby_outs).
    1. The PFD's state in standby: the reference keeps running and fb is stopped (the ring,
       and with it the divider, is off). The PFD with 100 ps edges through kit buffers on
       ref (50 MHz) and on fb (held low), loaded by the pump (en = en_cp, code icp) as in
       pfd_pump, runs STANDBY_PFD_CYCLES reference cycles; its outputs at the end give
       its state (pfd_levels).
    2. The operating point of the blocks that touch vctrl, in that state: the bias block,
       the pump with its switch lines held at the PFD's levels, the filter with its hold
       switch (hold from the logic, holdb from a kit inverter, as in spice/pll.spice), the
       V2I (en = en_ring) and the ring it feeds. Nothing else holds vctrl, so the
       operating point is where it settles in a standby longer than every leakage time
       constant (the leakage currents of the off pump, hold switch and V2I, at this
       corner's temperature)."""
    vdd = env["vdd"]
    head = [*corner_includes(env), KIT_CELLS]
    hold, en_cp, en_ring, icp = outs["hold"], outs["en_cp"], outs["en_ring"], outs["icp"]
    lvl = lambda bit: vdd if bit else 0.0      # noqa: E731
    # 1. the PFD with fb stopped
    t_edge = 2e-9
    tstop = t_edge + STANDBY_PFD_CYCLES * PFD_PERIOD
    lines = [f"* standby: the PFD's state with the reference running and fb stopped, corner "
             f"{env['SIGNOFF_CORNER']}", "* measures: up, upb, dn, dnb at the end",
             *head, ".options method=trap"] + _pump_stimulus(True, en=lvl(en_cp))
    lines += [
        "* ref: 100 ps edges through a kit buffer; fb held low through one",
        f"vref refs 0 pulse(0 {{vdd}} {t_edge:.3e} 100p 100p {PFD_PERIOD / 2 - 100e-12:.4e} "
        f"{PFD_PERIOD:.3e})",
        "vfb fbs 0 0",
        "xbr ref refs vdd 0 sg13g2_buf_1", "xbf fb fbs vdd 0 sg13g2_buf_1",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "cw_up up 0 {4f*cap_cpara}", "cw_upb upb 0 {4f*cap_cpara}",
        "cw_dn dn 0 {4f*cap_cpara}", "cw_dnb dnb 0 {4f*cap_cpara}",
    ]
    ctl = [".control", "set num_threads=1", "set numdgt=12", *set_icp(icp, vdd),
           "save v(up) v(upb) v(dn) v(dnb)", f"tran 10p {tstop:.4e} 0 20p"]
    names = []
    for n in ("up", "upb", "dn", "dnb"):
        ctl += [f"meas tran s_{n} find v({n}) at={tstop - 1e-9:.4e}"]
        names.append(f"s_{n}")
    ctl += ["echo urtide_done", ".endc", ".end"]
    got = meas_values(run("\n".join(lines + ctl) + "\n", folder, name="standby_pfd"), names)
    up, dn = pfd_levels(got["s_up"], got["s_upb"], got["s_dn"], got["s_dnb"], vdd)
    # 2. the operating point in that state
    lines = [f"* standby: vctrl's operating point in the logic's standby state, corner "
             f"{env['SIGNOFF_CORNER']}", "* measures: v(vctrl)", *head, *_bias_lines(),
             f"vup up 0 {lvl(up)}", f"vupb upb 0 {lvl(1 - up)}",
             f"vdn dn 0 {lvl(dn)}", f"vdnb dnb 0 {lvl(1 - dn)}",
             *[f"vc{b} icp{b} 0 {lvl((icp >> b) & 1)}" for b in range(4)],
             f"ven en_cp 0 {lvl(en_cp)}", f"vhd hold 0 {lvl(hold)}",
             f"ver en_ring 0 {lvl(en_ring)}",
             "xcp up upb dn dnb icp3 icp2 icp1 icp0 en_cp ib_cp vctrl vdd 0 cp",
             "xholdb holdb hold vdd 0 sg13g2_inv_1",
             "xlpf vctrl hold holdb vhold 0 lpf",
             "xv2i vctrl en_ring ib_v2i vring vdd 0 v2i",
             "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 0 0 0 0 en_ring vring vdd 0 ring"]
    # a first guess for the filter's two nodes at vhold's level (0.479 vdd, cells/bias.sch):
    # without it the operating point's homotopy passed through a singular matrix at R1's
    # inner node at ss (a warning that the runner fails; the same answer within 1e-11 V)
    lines += [f".nodeset v(vctrl)={0.479 * vdd:.3f} v(xlpf.nrc)={0.479 * vdd:.3f}"]
    ctl = [".control", "set num_threads=1", "set numdgt=12", "op",
           "let vctrl_eq = v(vctrl)", "let vnrc_eq = v(xlpf.nrc)", "print vctrl_eq vnrc_eq",
           "echo urtide_done", ".endc", ".end"]
    got = meas_values(run("\n".join(lines + ctl) + "\n", folder, name="standby_op"),
                      ["vctrl_eq", "vnrc_eq"])
    v = got["vctrl_eq"]
    _check(-0.05 <= v <= vdd + 0.05 and abs(got["vnrc_eq"] - v) < 1e-3,
           f"vctrl {v!r} V and the filter's inner node {got['vnrc_eq']!r} V at the standby's "
           f"operating point: not a settled filter inside the supply")
    return float(v), (up, dn)


# ---------------------------------------------------------------- divider

def divider_figures(t_clk, t_en, t_fb, ndiv):
    """(delay_s, first_cycles) from clock rises t_clk, en's rise t_en and fb rises t_fb.

    The clock edge that makes fb rise is the last one before it; the delay is the time
    from it to fb (the clock period must exceed the delay: a delay over 0.7 of the period
    fails). Consecutive fb rises, where there are several, must be ndiv clock periods
    apart (within a quarter period). first_cycles = (t_fb[0] - delay - t_en) / T: the clock cycles from en to
    the edge that makes the first fb rise.
    """
    t_clk = np.asarray(t_clk, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    _check(t_clk.ndim == 1 and t_clk.size >= 4, "fewer than 4 clock edges")
    _check(t_fb.ndim == 1 and t_fb.size >= 1, "no fb edge")
    _check(np.all(np.diff(t_clk) > 0) and np.all(np.diff(t_fb) > 0), "edges not increasing")
    period = float(np.median(np.diff(t_clk)))
    for a, b in zip(t_fb, t_fb[1:]):
        _check(abs((b - a) - ndiv * period) < 0.25 * period,
               f"fb period {(b - a) * 1e9:.3f} ns is not {ndiv} clock periods")
    delays = []
    for tf in t_fb:
        before = t_clk[t_clk < tf]
        _check(before.size > 0, "an fb edge before the first clock edge")
        delays.append(tf - before[-1])
    delay = float(np.mean(delays))
    _check(max(delays) - min(delays) < 5e-12, f"fb delays differ: {delays}")
    # a delay near a whole period could be the next edge's: the clock must be slower
    _check(delay < 0.7 * period, f"delay {delay * 1e12:.0f} ps is near the clock period "
           f"{period * 1e12:.0f} ps: the edge that makes fb is ambiguous")
    _check(t_fb[0] > t_en, "fb rose before en")
    return delay, float((t_fb[0] - delay - t_en) / period)


DIV_CLOCK_HZ = F_OUT     # the loop's clock at N = NDIV; its period must exceed the delay


def divider_timing(env, folder, ndiv=NDIV):
    """(div_delay_s, div_first_cycles) of spice/divider.spice at N = ndiv, from the first
    fb edge after en."""
    vdd = env["vdd"]
    tclk = 1.0 / DIV_CLOCK_HZ
    t_en = 2e-9 + 0.3 * tclk
    s = ndiv - 8
    # the first fb edge only (4 clock cycles after en at tt, N = 12): the count itself is
    # held by bench divider_range
    tstop = t_en + 9 * tclk
    wave = "divider.txt"
    lines = [f"* divider timing: clock-to-fb delay and first fb after en, corner "
             f"{env['SIGNOFF_CORNER']}",
             "* measures: rising edges of clk, en and fb (wrdata)",
             *corner_includes(env), KIT_CELLS,
             f".include {ROOT / 'spice' / 'divider.spice'}",
             ".options method=trap",
             "vdd vdd 0 {vdd}",
             f"vclk ck0 0 pulse(0 {{vdd}} {0.5 * tclk:.4e} 60p 60p {0.5 * tclk - 60e-12:.4e} "
             f"{tclk:.4e})",
             "rclk ck0 ck0r 50",
             "xck1 ck1 ck0r vdd 0 sg13g2_inv_1", "xck2 clk ck1 vdd 0 sg13g2_inv_1",
             f"ven enb0 0 pulse({{vdd}} 0 {t_en:.4e} 100p 100p 1 2)", "ren enb0 enb 1k",
             "xen en enb vdd 0 sg13g2_inv_1"]
    for b in range(3):
        lines += [f"vs{b} s{b}r 0 {vdd if (s >> b) & 1 else 0.0}", f"rs{b} s{b}r s{b} 1k"]
    lines += ["xdut clk s2 s1 s0 en fb vdd 0 divider",
              "* load: the fb route and the PFD's flip-flop clock pin",
              "cw_fb fb 0 '10f*cap_cpara'",
              "xpfdq pfdq pfdqn fb vdd vdd vdd 0 sg13g2_dfrbp_1"]
    ctl = [".control", "set num_threads=1", "set numdgt=12", "save v(clk) v(en) v(fb)",
           f"tran {tclk / 25:.4e} {tstop:.4e} 0 {tclk / 25:.4e}",
           "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} v(clk) v(en) v(fb)",
           "echo urtide_done", ".endc", ".end"]
    run("\n".join(lines + ctl) + "\n", folder, name="divider")
    w = read_wrdata(folder / wave, ["v(clk)", "v(en)", "v(fb)"])
    t_c = measure.crossings(w["time"], w["v(clk)"], vdd / 2, "rise")
    t_e = measure.crossings(w["time"], w["v(en)"], vdd / 2, "rise")
    t_f = measure.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    _check(len(t_e) == 1, f"en crossed vdd/2 {len(t_e)} times")
    return divider_figures(t_c, t_e[0], t_f, ndiv)


# ---------------------------------------------------------------- the pump's zero offset

OFFSET_DECK = ROOT / "benches" / "pfd_cp_offset.sp"
OFFSET_FIGURES = ("offset_zero_ps", "qzero_fc", "gain_ua")


def offset_deck(env, vctrl, deck_text=None):
    """Bench pfd_cp_offset's deck (benches/pfd_cp_offset.sp, its header: the PFD, the pump at
    code 1100 and the filter with the loop's own reference and divider edges, the net charge
    per reference cycle over an input-offset sweep) as a command bench runs it: the corner's
    includes and the kit's cells after its title line (signoff supplies them to the deck
    bench), its filter started at vctrl instead of the deck's 0.575 V, its project files
    (.include $ROOT/spice/..., which signoff resolves for the deck bench) included from ROOT,
    and its control block's usage line (signoff's run of the deck reads it) replaced by the
    end marker."""
    text = OFFSET_DECK.read_text() if deck_text is None else deck_text
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    param = [i for i, ln in enumerate(body) if ln.strip().startswith(".param vc0=")]
    usage = [i for i, ln in enumerate(body) if "urtide/usage.py ngspice" in ln]
    if len(param) != 1 or len(usage) != 1:
        raise SpiceError(f"{OFFSET_DECK.name}: {len(param)} '.param vc0=' lines and "
                         f"{len(usage)} usage lines, not one of each")
    body[param[0]] = f".param vc0={vctrl:.6f}"
    body[usage[0]] = "echo urtide_done"
    if body[usage[0] - 1].startswith("* the run's usage"):
        del body[usage[0] - 1]
    body = [f".include {ROOT}/{ln[len('.include $ROOT/'):]}" if ln.startswith(".include $ROOT/")
            else ln for ln in body]
    return "\n".join([title, *corner_includes(env), KIT_CELLS, *body]) + "\n"


def pump_offset(env, folder, vctrl):
    """{offset_zero_ps, qzero_fc, gain_ua}: bench pfd_cp_offset's figures at this corner with
    the filter at vctrl (offset_deck): the input offset (fb late > 0) at which the net
    charge into the filter per reference cycle is zero, the charge at zero offset and the
    slope. A deck that prints no figure (its zero outside the sweep) fails."""
    log = run(offset_deck(env, vctrl), folder, name="pump_offset")
    return meas_values(log, OFFSET_FIGURES)
