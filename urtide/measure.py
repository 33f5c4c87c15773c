"""Urtide's measurements: simulated waveforms in, figures out.

Every function here checks its input and raises ValueError on anything it can't
measure honestly: a missing or empty array, NaN or infinity, arrays of unequal
length, time that does not strictly increase, a window outside the record, or a
window that does not hold a whole number of periods. None of them returns a zero
or an empty figure in place of a failure. Edges that do not pair one to one (a
slipped cycle) raise CycleSlip, a ValueError of its own, so that loop_figures can
tell a loop out of lock from a record it can't read; loop_figures gives None for
the figures that a slip, an unsettled run or a tail without a fit leaves undefined,
and says why.

The loop's lock and settling are defined once, in loop_figures: the transistor
loop's bench reads its figures from it.

Units are SI unless a name says otherwise: seconds, volts, amperes, watts, hertz;
band edges and targets in MHz (band_figures), spurs in dBc.

Waveforms are what ngspice writes with wrdata (urtide.spice.read_wrdata): one
time array and one value array per vector, time strictly increasing, steps not
uniform.
"""

import math

import numpy as np

__all__ = [
    "CycleSlip",
    "crossings",
    "edge_period",
    "phase_errors",
    "static_phase_error",
    "lock_figure",
    "phase_drift",
    "window_settled",
    "tail_fit",
    "sidebands_dbc",
    "spur_dbc",
    "mean_power",
    "band_figures",
    "phase_spacing",
    "loop_figures",
    "start_figures",
    "edge_index",
    "wake_errors",
    "settle_index",
    "wake_difference",
    "window_frequencies",
    "largest_deviation",
]


class CycleSlip(ValueError):
    """Reference and feedback edges do not pair one to one: a feedback edge is missing,
    extra or claimed twice, or lies more than half a period from every reference edge
    (a slipped cycle, a divider miscount, a stopped divider). Garbled input raises a
    plain ValueError; this one means the waveforms are readable and the loop is not
    locked in that stretch."""


# ---------------------------------------------------------------- input checks

def _array(name, x, min_len=1):
    """x as a 1-D float array of finite values with at least min_len entries."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if a.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name} has {a.size} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return a


def _increasing(name, a):
    """Raise unless a strictly increases (time, or a list of edge times)."""
    if a.size > 1 and not np.all(np.diff(a) > 0):
        k = int(np.argmax(np.diff(a) <= 0))
        raise ValueError(f"{name} does not strictly increase (index {k}: "
                         f"{a[k]!r} then {a[k + 1]!r})")


def _waveform(t, v, tname="t", vname="v"):
    """Checked (t, v): equal lengths, at least two samples, time increasing."""
    t = _array(tname, t, min_len=2)
    v = _array(vname, v, min_len=2)
    if t.size != v.size:
        raise ValueError(f"{tname} has {t.size} samples but {vname} has {v.size}")
    _increasing(tname, t)
    return t, v


def _scalar(name, x, positive=False):
    """x as a finite float (and > 0 when positive)."""
    if x is None or isinstance(x, (bool, np.bool_)):
        raise ValueError(f"{name} is missing or not a number: {x!r}")
    try:
        f = float(x)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {x!r}") from exc
    if not math.isfinite(f):
        raise ValueError(f"{name} is not finite: {x!r}")
    if positive and f <= 0:
        raise ValueError(f"{name} must be positive, got {f!r}")
    return f


def _integer(name, x, minimum):
    """x as an int >= minimum (a bool or a float is refused)."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {x!r}")
    if x < minimum:
        raise ValueError(f"{name} must be >= {minimum}, got {x!r}")
    return int(x)


def _window(t, t_start, t_stop):
    """Checked window [t_start, t_stop] inside the record t."""
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_stop > t_start:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] is empty or reversed")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] lies outside the record "
                         f"[{t[0]!r}, {t[-1]!r}]")
    return t_start, t_stop


# ---------------------------------------------------------------- edges

def crossings(t, v, level, edge="rise", hysteresis=0.0):
    """Times (s) at which v crosses level, by linear interpolation between samples.

    edge="rise": v goes from below level (v[i] < level) to at or above it
    (v[i+1] >= level); edge="fall": from above (v[i] > level) to at or below it.
    The crossing time is t[i] + (level - v[i]) / (v[i+1] - v[i]) * (t[i+1] - t[i]).

    hysteresis (V, >= 0): when positive, a rising crossing counts only if v was
    at or below level - hysteresis since the last counted rising crossing (and
    mirrored for falling), so ripple on a slow edge gives one edge, not three.

    Returns a numpy array of times, increasing; it is empty when v never crosses
    level that way (callers that need edges must check, and the functions below
    reject an empty edge list).
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    hysteresis = _scalar("hysteresis", hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must be >= 0, got {hysteresis!r}")
    if edge == "rise":
        s = v - level
    elif edge == "fall":
        s = level - v          # a fall of v is a rise of -v
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if hysteresis > 0 and idx.size:
        armed_at = np.nonzero(s <= -hysteresis)[0]      # samples far enough below
        keep = []
        last = -1                                       # index of last counted edge
        for i in idx:
            # is there an arming sample in (last, i]?
            j = np.searchsorted(armed_at, last, side="right")
            if j < armed_at.size and armed_at[j] <= i:
                keep.append(i)
                last = i
        idx = np.asarray(keep, dtype=int)
    frac = -s[idx] / (s[idx + 1] - s[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


# ---------------------------------------------------------------- phase

def edge_period(edges, period_tol=0.05):
    """The period (s) of a train of edges: (last - first) / (number - 1).

    At least two edges, strictly increasing, and every interval within period_tol
    (relative) of that period: a missing or extra edge fails (ValueError), so the
    result is never an average over a gap.
    """
    e = _array("edges", edges, min_len=2)
    _increasing("edges", e)
    period_tol = _scalar("period_tol", period_tol, positive=True)
    period = float((e[-1] - e[0]) / (e.size - 1))
    _check_period(e, period, period_tol)
    return period


def _nearest_feedback(t_ref, t_fb):
    """For each reference edge, the nearest feedback edge: (errors, indices).

    errors[k] = t_fb[j] - t_ref[k] for the nearest j (a tie goes to the later edge),
    indices[k] = j. Inputs are checked, increasing, non-empty arrays.
    """
    j_hi = np.searchsorted(t_fb, t_ref, side="left")       # first fb >= ref
    j_lo = j_hi - 1
    has_hi = j_hi < t_fb.size
    has_lo = j_lo >= 0
    e_hi = np.where(has_hi, t_fb[np.minimum(j_hi, t_fb.size - 1)] - t_ref, np.inf)
    e_lo = np.where(has_lo, t_fb[np.maximum(j_lo, 0)] - t_ref, -np.inf)
    use_hi = np.abs(e_hi) <= np.abs(e_lo)
    return np.where(use_hi, e_hi, e_lo), np.where(use_hi, j_hi, j_lo)


def _check_period(t_ref, period, period_tol):
    """Raise unless every interval of the reference edges t_ref is within period_tol
    (relative) of period: a period off by a factor of 2 is refused."""
    if t_ref.size > 1:
        d = np.diff(t_ref)
        bad = np.abs(d - period) > period_tol * period
        if np.any(bad):
            k = int(np.argmax(bad))
            raise ValueError(f"reference interval {d[k]!r} s at edge {k} is not the "
                             f"period {period!r} s (tolerance {period_tol:.0%})")


def phase_errors(t_ref, t_fb, period, max_unmatched_end=1, period_tol=0.05):
    """Reference-to-feedback phase error (s) at each reference edge.

    For each reference edge t_ref[k], the nearest feedback edge t_fb[j] is taken;
    the error is t_fb[j] - t_ref[k] (feedback later than reference = positive).
    The nearest edge is in reach when |error| <= period / 2 (ties go to the later
    feedback edge).

    Rule for a reference edge with no feedback edge in reach: it is dropped only
    when it belongs to the leading run of unmatched edges before the first
    matched one, or the trailing run after the last matched one, and that run is
    at most max_unmatched_end edges long (default 1: the divider's first edge may
    come just after the record starts, the last feedback edge may fall past its
    end). Any other unmatched edge (a missing or slipped cycle in the middle)
    raises CycleSlip.

    period (s) is the reference period; every interval of t_ref must be within
    period_tol (relative) of it, which catches a period off by a factor of 2.
    Consecutive matched reference edges must take consecutive feedback edges: a
    feedback edge claimed twice or an extra one between them (a slipped cycle, a
    divider miscount) raises CycleSlip.

    Returns (ref_times, errors): the matched reference edge times and their
    errors, both numpy arrays in seconds. The failures of pairing (unmatched,
    skipped or doubly claimed edges) raise CycleSlip, a ValueError; garbled input
    (empty, NaN, not increasing, a wrong period) raises a plain ValueError.
    """
    t_ref = _array("t_ref", t_ref)
    t_fb = _array("t_fb", t_fb)
    _increasing("t_ref", t_ref)
    _increasing("t_fb", t_fb)
    period = _scalar("period", period, positive=True)
    period_tol = _scalar("period_tol", period_tol, positive=True)
    max_unmatched_end = _integer("max_unmatched_end", max_unmatched_end, 0)
    _check_period(t_ref, period, period_tol)

    err, jj = _nearest_feedback(t_ref, t_fb)
    matched = np.abs(err) <= period / 2

    if not np.any(matched):
        raise CycleSlip("no reference edge has a feedback edge within half a period")
    first = int(np.argmax(matched))
    last = int(matched.size - 1 - np.argmax(matched[::-1]))
    if first > max_unmatched_end or (matched.size - 1 - last) > max_unmatched_end:
        raise CycleSlip(f"{first} leading and {matched.size - 1 - last} trailing "
                        f"reference edges have no feedback edge in reach "
                        f"(at most {max_unmatched_end} allowed at each end)")
    inner = matched[first:last + 1]
    if not np.all(inner):
        k = first + int(np.argmin(inner))
        raise CycleSlip(f"reference edge {k} at {t_ref[k]!r} s has no feedback edge "
                        f"within half a period (missing or slipped cycle)")
    sel = slice(first, last + 1)
    steps = np.diff(jj[sel])
    if np.any(steps != 1):
        k = first + int(np.argmax(steps != 1))
        what = "claimed by two reference edges" if steps[k - first] < 1 else \
            "skipped between two reference edges"
        raise CycleSlip(f"after reference edge {k} at {t_ref[k]!r} s a feedback edge "
                        f"is {what} (slipped cycle)")
    return t_ref[sel].copy(), err[sel].copy()


def static_phase_error(errors):
    """Static phase error: |mean(errors)|, in the unit of errors (s from phase_errors).

    The caller chooses the edges (e.g. the settled part of the run); an empty or
    non-finite list raises ValueError.
    """
    e = _array("errors", errors)
    return float(abs(np.mean(e)))


def lock_figure(ref_times, errors, locked_t, locked_v, t_end, n_cycles=20,
                limit=80e-12, period=20e-9, vth=0.6):
    """Lock figure: 1 when locked over the last n_cycles reference cycles, else 0.

    Window: [t_end - n_cycles * period, t_end] (s). The result is 1 when
      - every sample of the lock detector's output locked_v (V) whose time
        locked_t lies in the window is above vth (high = locked), and
      - every phase error (s) whose reference edge ref_times lies in the window
        has |error| < limit (s).
    Otherwise 0.

    It raises ValueError, instead of answering, when the data can't decide:
    locked_t does not cover the window (to 1 % of a period at each end), or the
    window holds fewer than n_cycles - 1 reference edges with an error (one edge
    may be missing at the end, see phase_errors), or the inputs are garbled.
    """
    ref_times = _array("ref_times", ref_times)
    errors = _array("errors", errors)
    if ref_times.size != errors.size:
        raise ValueError(f"ref_times has {ref_times.size} values but errors has "
                         f"{errors.size}")
    _increasing("ref_times", ref_times)
    locked_t, locked_v = _waveform(locked_t, locked_v, "locked_t", "locked_v")
    t_end = _scalar("t_end", t_end)
    n_cycles = _integer("n_cycles", n_cycles, 1)
    limit = _scalar("limit", limit, positive=True)
    period = _scalar("period", period, positive=True)
    vth = _scalar("vth", vth)

    t0 = t_end - n_cycles * period
    tol = 0.01 * period
    if locked_t[0] > t0 + tol or locked_t[-1] < t_end - tol:
        raise ValueError(f"locked record [{locked_t[0]!r}, {locked_t[-1]!r}] s does not "
                         f"cover the window [{t0!r}, {t_end!r}] s")
    in_v = (locked_t >= t0) & (locked_t <= t_end)
    if np.count_nonzero(in_v) < 2:
        raise ValueError("fewer than two locked samples in the window")
    in_e = (ref_times >= t0) & (ref_times <= t_end)
    if np.count_nonzero(in_e) < n_cycles - 1:
        raise ValueError(f"only {np.count_nonzero(in_e)} reference edges with an "
                         f"error in the last {n_cycles} cycles (need {n_cycles - 1})")
    held = bool(np.all(locked_v[in_v] > vth))
    small = bool(np.all(np.abs(errors[in_e]) < limit))
    return 1 if (held and small) else 0


def _cycle_record(ref_times, errors, period, min_points):
    """Checked (k, e): each error's reference cycle k = (ref_times - ref_times[0]) /
    period (a gap of a missing edge keeps its place) and the errors, at least min_points
    of each, equal lengths, the edge times strictly increasing."""
    ref_times = _array("ref_times", ref_times)
    errors = _array("errors", errors)
    if ref_times.size != errors.size:
        raise ValueError(f"ref_times has {ref_times.size} values but errors has "
                         f"{errors.size}")
    if ref_times.size < min_points:
        raise ValueError(f"{ref_times.size} cycles, at least {min_points} needed")
    _increasing("ref_times", ref_times)
    period = _scalar("period", period, positive=True)
    return (ref_times - ref_times[0]) / period, errors


def phase_drift(ref_times, errors, period):
    """Drift of the phase error (s per reference cycle): the slope of the least-squares
    line through errors (s) against each edge's reference cycle, (ref_times -
    ref_times[0]) / period. Positive when the error grows. At least three edges (a
    line through two has no residual to judge it by); unequal lengths, NaN or edge times
    that do not increase raise ValueError."""
    k, e = _cycle_record(ref_times, errors, period, 3)
    kc = k - k.mean()
    return float(np.sum(kc * (e - e.mean())) / np.sum(kc * kc))


def window_settled(drift, window_cycles, bound):
    """1 when the error moves by less than bound (s) over the window at its drift
    (s per cycle, phase_drift), |drift| * window_cycles < bound; else 0."""
    drift = _scalar("drift", drift)
    window_cycles = _integer("window_cycles", window_cycles, 1)
    bound = _scalar("bound", bound, positive=True)
    return 1 if abs(drift) * window_cycles < bound else 0


def _whole_periods(name, f, span):
    """Number of periods of f in span; raise unless it is an integer (to 1e-6)."""
    n = f * span
    k = round(n)
    if k < 1 or abs(n - k) > 1e-6 * max(1.0, n):
        raise ValueError(f"the window of {span!r} s holds {n!r} periods of {name} "
                         f"{f!r} Hz, not a whole number")
    return int(k)


def sidebands_dbc(t, v, f_carrier, f_offset, t_start, t_stop, n_samples=None):
    """The sidebands at f_carrier - f_offset and f_carrier + f_offset, in dBc.

    v (any unit) is resampled by linear interpolation onto n_samples uniform
    points over [t_start, t_stop) (default: at least the record's own samples in
    the window and at least 8 points a period of f_carrier + f_offset); its mean
    is removed, a Hann window applied, and the FFT taken. The window length
    t_stop - t_start must hold a whole number K >= 2 of offset periods and a
    whole number of carrier periods, so both tones fall on bins (ValueError
    otherwise); the Hann window then puts no carrier energy on the bins K away.
    Each sideband is 20 log10(|X(f_carrier -+ f_offset)| / |X(f_carrier)|).

    The carrier bin must be the largest of the spectrum above DC (a check that
    f_carrier is the signal's frequency, not twice or half of it).

    Returns (lower_dbc, upper_dbc).
    """
    t, v = _waveform(t, v)
    f_carrier = _scalar("f_carrier", f_carrier, positive=True)
    f_offset = _scalar("f_offset", f_offset, positive=True)
    if not f_offset < f_carrier:
        raise ValueError(f"f_offset {f_offset!r} Hz is not below f_carrier "
                         f"{f_carrier!r} Hz")
    t_start, t_stop = _window(t, t_start, t_stop)
    span = t_stop - t_start
    k_off = _whole_periods("f_offset", f_offset, span)
    k_car = _whole_periods("f_carrier", f_carrier, span)
    if k_off < 2:
        raise ValueError(f"the window holds {k_off} offset period(s); at least 2 needed")
    in_w = np.count_nonzero((t >= t_start) & (t < t_stop))
    if n_samples is None:
        n_samples = max(in_w, int(math.ceil(8 * (f_carrier + f_offset) * span)))
    n_samples = _integer("n_samples", n_samples, 2)
    if n_samples < 2 * (k_car + k_off) + 2:
        raise ValueError(f"{n_samples} samples can't resolve {f_carrier + f_offset!r} Hz "
                         f"in {span!r} s")
    tu = t_start + span * np.arange(n_samples) / n_samples
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    w = np.hanning(n_samples + 1)[:-1]      # periodic Hann: no leakage 2 bins away
    mag = np.abs(np.fft.rfft(vu * w))
    car = mag[k_car]
    if not car > 0:
        raise ValueError("the carrier bin is empty (constant signal?)")
    peak = int(np.argmax(mag[1:])) + 1
    if peak != k_car:
        raise ValueError(f"the spectrum peaks at {peak / span!r} Hz, not at f_carrier "
                         f"{f_carrier!r} Hz")
    lo, hi = mag[k_car - k_off], mag[k_car + k_off]
    if not (lo > 0 and hi > 0):
        raise ValueError("a sideband bin is exactly zero: the signal is not a measured "
                         "waveform")
    return float(20 * np.log10(lo / car)), float(20 * np.log10(hi / car))


def spur_dbc(t, v, f_carrier, f_offset, t_start, t_stop, n_samples=None):
    """The larger of the two sidebands at f_carrier +- f_offset, in dBc.

    Same definition, window rules and checks as sidebands_dbc, which gives the
    two sidebands apart.
    """
    return max(sidebands_dbc(t, v, f_carrier, f_offset, t_start, t_stop, n_samples))


# ---------------------------------------------------------------- averages

def window_mean(t, x, t_start, t_stop):
    """The time average of x over the record's samples in [t_start, t_stop]: the
    trapezoidal integral over those samples divided by the time from the first of them to
    the last (no interpolation at the window's ends, so a window's mean depends only on the
    samples in it). Garbled input raises ValueError: unequal lengths, time not increasing,
    an empty or reversed window, fewer than two samples in it."""
    t, x = _waveform(t, x, "t", "x")
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_stop > t_start:
        raise ValueError(f"window [{t_start!r}, {t_stop!r}] is empty or reversed")
    sel = (t >= t_start) & (t <= t_stop)
    ts, xs = t[sel], x[sel]
    if ts.size < 2:
        raise ValueError(f"{ts.size} samples between {t_start!r} and {t_stop!r} s: a mean "
                         f"needs two")
    return float(np.trapezoid(xs, ts) / (ts[-1] - ts[0]))


# ---------------------------------------------------------------- power

def mean_power(t, i_supply, vdd, t_start, t_stop, convention="ngspice"):
    """Average power (W) delivered by a supply over [t_start, t_stop].

    P = (1 / (t_stop - t_start)) * integral of vdd * i_drawn dt, by the trapezoidal
    rule on the record's samples, with the values at t_start and t_stop
    interpolated linearly. vdd (V) is a number or an array on t.

    convention says what i_supply (A) is:
      "ngspice": the current through the supply's voltage source as ngspice
                 gives it, i(vdd), from its + node through the source; a source
                 that delivers power reads negative, so i_drawn = -i_supply.
      "drawn":   the current drawn from the supply, positive when it delivers.
    A mean power at or below zero means the sign convention or the probe is
    wrong and raises ValueError (a supply that only sinks is not measured here).
    """
    t, i = _waveform(t, i_supply, "t", "i_supply")
    if convention == "ngspice":
        i_drawn = -i
    elif convention == "drawn":
        i_drawn = i
    else:
        raise ValueError(f"convention must be 'ngspice' or 'drawn', got {convention!r}")
    if np.ndim(vdd) == 0:
        vdd_v = np.full_like(t, _scalar("vdd", vdd, positive=True))
    else:
        vdd_v = _array("vdd", vdd)
        if vdd_v.size != t.size:
            raise ValueError(f"vdd has {vdd_v.size} samples but t has {t.size}")
        if np.any(vdd_v <= 0):
            raise ValueError("vdd is not positive everywhere")
    t_start, t_stop = _window(t, t_start, t_stop)
    p = vdd_v * i_drawn
    inner = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inner], [t_stop]))
    pw = np.concatenate(([np.interp(t_start, t, p)], p[inner], [np.interp(t_stop, t, p)]))
    energy = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    power = energy / (t_stop - t_start)
    if not power > 0:
        raise ValueError(f"mean power {power!r} W is not positive: check the sign "
                         f"convention ({convention!r}) and the probe")
    return power


# ---------------------------------------------------------------- bands

def band_figures(bands, targets_mhz):
    """Coverage of target frequencies by pairs of adjacent bands.

    bands: list of (code, fmin_mhz, fmax_mhz), the ring's frequency range (MHz)
    at each band code over the control window; codes must be consecutive
    integers (any order), none repeated, fmin <= fmax. targets_mhz: the target
    frequencies (MHz), positive.

    A band contains f when fmin <= f <= fmax. For a target f and an adjacent
    pair (k, k+1), d = min(f - fmin_k, fmax_k - f, f - fmin_k+1, fmax_k+1 - f):
    the least signed distance (MHz) to an edge of either band, >= 0 exactly when
    both contain f. A target's margin is max over pairs of d, / f * 100 (%).

    Returns a dict:
      targets_in_two_bands  number of targets that some adjacent pair both contain
      band_margin_pct       least margin over targets (%, negative when a target
                            is not inside two adjacent bands)
      margin_pct            list: each target's margin (%), in the order given
      best_pair             list: each target's best pair (k, k+1)
    """
    if bands is None:
        raise ValueError("bands is missing")
    rows = list(bands)
    if len(rows) < 2:
        raise ValueError(f"{len(rows)} band(s) given; two adjacent bands need at least 2")
    table = {}
    for r in rows:
        if len(r) != 3:
            raise ValueError(f"band {r!r} is not (code, fmin_mhz, fmax_mhz)")
        code, fmin, fmax = r
        code = _integer("band code", code, 0)
        fmin = _scalar(f"fmin of band {code}", fmin, positive=True)
        fmax = _scalar(f"fmax of band {code}", fmax, positive=True)
        if fmin > fmax:
            raise ValueError(f"band {code}: fmin {fmin!r} MHz > fmax {fmax!r} MHz")
        if code in table:
            raise ValueError(f"band code {code} appears twice")
        table[code] = (fmin, fmax)
    codes = sorted(table)
    if codes[-1] - codes[0] + 1 != len(codes):
        raise ValueError(f"band codes {codes} are not consecutive")
    targets = _array("targets_mhz", targets_mhz)
    if np.any(targets <= 0):
        raise ValueError("targets_mhz must be positive")

    margin = []
    best_pair = []
    for f in targets:
        best, pair = -math.inf, None
        for k in codes[:-1]:
            (a0, a1), (b0, b1) = table[k], table[k + 1]
            d = min(f - a0, a1 - f, f - b0, b1 - f)
            if d > best:
                best, pair = d, (k, k + 1)
        margin.append(float(best / f * 100.0))
        best_pair.append(pair)
    return {
        "targets_in_two_bands": int(sum(1 for m in margin if m >= 0)),
        "band_margin_pct": float(min(margin)),
        "margin_pct": margin,
        "best_pair": best_pair,
    }


# ---------------------------------------------------------------- eight phases


def range_lines(bands, targets_mhz, margin_digits, edge):
    """The range rows' figures and the band table as (name, text) pairs, for a bench to
    print: targets_in_two_bands, band_margin_pct (margin_digits decimals), then fmin_bNN_mhz
    and fmax_bNN_mhz of every band, each formatted by edge(f_mhz). bands and targets as
    band_figures takes them; a target that lies in no band, or in one band only, is counted
    out and makes the margin negative, never an error."""
    figs = band_figures(bands, targets_mhz)
    out = [("targets_in_two_bands", f"{figs['targets_in_two_bands']}"),
           ("band_margin_pct", f"{figs['band_margin_pct']:.{int(margin_digits)}f}")]
    out += [(f"fmin_b{c:02d}_mhz", edge(fmin)) for c, fmin, _ in bands]
    out += [(f"fmax_b{c:02d}_mhz", edge(fmax)) for c, _, fmax in bands]
    return out

def phase_spacing(t, phases, level, spread_tol, period_tol=0.01, edge="rise"):
    """Spacing errors of eight phases, each from its crossings of level on one edge.

    t: the time record (s); phases: eight waveforms on it (V), phase k expected to
    lag phase 0 by k/8 of a period; level: the crossing level (V); edge: "rise" (the
    rising crossings, the default) or "fall" (the falling ones), as crossings takes it.

    The chain of one period: from an edge c0 of phase 0, c1 is the first edge of
    phase 1 after c0, c2 the first of phase 2 after c1, ..., c7 the first of phase
    7 after c6, and c8 the first of phase 0 after c7, which must be the edge of
    phase 0 right after c0 (else the phases are out of order: a swapped, inverted or
    missing phase makes the chain skip a period, and that fails). Spacing k of that
    chain is c(k+1) - ck (spacing 7: phase 0 of the next period after phase 7); its
    period is c8 - c0. Every edge of phase 0 whose chain the record holds starts one;
    a chain that runs past the record's end is left out (only the last can).

    Over the chains: T is the mean period, and each spacing's mean minus T/8 is its
    error. Every chain's period must lie within period_tol (relative) of T, and each
    spacing's largest minus least over the chains must be at most spread_tol (s): a
    record that has not settled, or has a missing or extra edge, fails. At least two
    chains are needed.

    Returns a dict: period_s (T), errors_s (eight errors, spacing k = phase k to
    phase k+1), worst_s (the largest magnitude among them), worst_index (its k; the
    first of equal ones), chains (the number of chains), spread_s (the largest
    spread of a spacing over the chains).
    """
    if phases is None:
        raise ValueError("phases is missing")
    phases = list(phases)
    if len(phases) != 8:
        raise ValueError(f"{len(phases)} phases given, eight needed")
    spread_tol = _scalar("spread_tol", spread_tol, positive=True)
    period_tol = _scalar("period_tol", period_tol, positive=True)
    edges = [crossings(t, v, level, edge) for v in phases]      # it refuses another edge
    e0 = edges[0]
    chains = []
    for j in range(e0.size - 1):
        c = [e0[j]]
        for k in list(range(1, 8)) + [0]:
            e = edges[k]
            i = np.searchsorted(e, c[-1], side="right")
            if i >= e.size:
                c = None                    # the record ends inside this chain
                break
            c.append(float(e[i]))
        if c is None:
            break
        if c[8] != e0[j + 1]:
            raise ValueError(f"the phases are out of order: the chain from phase 0's edge "
                             f"at {e0[j]!r} s reaches phase 0 again at {c[8]!r} s, not at "
                             f"its next edge {e0[j + 1]!r} s")
        chains.append(c)
    if len(chains) < 2:
        raise ValueError(f"{len(chains)} whole chain(s) of eight phases in the record, "
                         f"at least 2 needed")
    c = np.asarray(chains)
    spacing = np.diff(c, axis=1)                 # chains x 8
    periods = c[:, 8] - c[:, 0]
    period = float(np.mean(periods))
    if np.any(np.abs(periods - period) > period_tol * period):
        raise ValueError(f"a chain's period is not within {period_tol:.1%} of the mean "
                         f"{period!r} s")
    spread = float(np.max(np.max(spacing, axis=0) - np.min(spacing, axis=0)))
    if spread > spread_tol:
        raise ValueError(f"a spacing moves by {spread!r} s over the chains, more than "
                         f"{spread_tol!r} s: the record has not settled")
    errors = np.mean(spacing, axis=0) - period / 8
    k = int(np.argmax(np.abs(errors)))
    return {
        "period_s": period,
        "errors_s": errors,
        "worst_s": float(abs(errors[k])),
        "worst_index": k,
        "chains": len(chains),
        "spread_s": spread,
    }


# ---------------------------------------------------------------- the loop

def _run_edges(t, v_ref, v_fb, vdd, fref, fout):
    """Rising edges of ref and fb through vdd / 2 of a closed-loop record, the reference
    period checked, and the nearest fb edge of each reference edge."""
    fref = _scalar("fref", fref, positive=True)
    fout = _scalar("fout", fout, positive=True)
    ratio = fout / fref
    if abs(ratio - round(ratio)) > 1e-9 * ratio or round(ratio) < 1:
        raise ValueError(f"fout {fout!r} Hz is not a whole multiple of fref {fref!r} Hz")
    half = vdd / 2
    t_ref = crossings(t, v_ref, half, "rise")
    t_fb = crossings(t, v_fb, half, "rise")
    if t_ref.size == 0:
        raise ValueError("the reference never rises through vdd / 2")
    if t_fb.size == 0:
        raise ValueError("fb never rises through vdd / 2")
    _check_period(t_ref, 1.0 / fref, 0.05)      # the tolerance of phase_errors
    err_all, jj_all = _nearest_feedback(t_ref, t_fb)
    if abs(err_all[0]) > 0.5 / fref:
        raise ValueError(f"the first reference edge at {t_ref[0]!r} s has no fb edge "
                         f"within half a period: the start can't be measured")
    return t_ref, t_fb, err_all, jj_all


def window_figures(t, t_ref, t_fb, v_clk0, i_supply, vdd, fref, fout, window_cycles,
                   settled_bound):
    """The figures over a closed-loop record's last window_cycles reference cycles,
    [t_end - window_cycles / fref, t_end], where t_end is half a period after the last
    reference edge whose half period after it the record still holds (it holds
    window_cycles reference edges); t_ref, t_fb the record's rising edges (_run_edges):
      static_phase_error_s |mean phase error| over the window's reference edges
                           (static_phase_error); None on a slip in the window
      static_phase_mean_s  that mean, signed (fb late positive); None on a slip
      static_phase_drift_s the slope of the least-squares line through the window's
                           phase errors, s per reference cycle (phase_drift); None on a
                           slip in the window
      static_phase_settled 1 when |drift| * window_cycles < settled_bound (s), else 0
                           (window_settled): whether the window's mean is the settled
                           error; None on a slip in the window
      ref_spur_dbc         the larger sideband of v_clk0 at fout +- fref, in dBc, over the
                           window (spur_dbc: Hann window, whole periods)
      power_w              mean power from the supply over the window (mean_power)
    and window_s (t_start, t_end), last (the index of the window's last reference edge),
    ref_w and err_w (the window's edges and errors, None on a slip) and notes. A record
    shorter than the window plus one reference edge before it raises ValueError."""
    period = 1.0 / fref
    last = t_ref.size - 1
    while last >= 0 and t_ref[last] + 0.5 * period > t[-1]:
        last -= 1
    if last < 0:
        raise ValueError("the record ends within half a period of every reference edge")
    t_end = float(t_ref[last] + 0.5 * period)
    t0 = t_end - window_cycles * period
    in_win = (t_ref >= t0) & (t_ref <= t_end)
    if not t0 > t_ref[0]:
        raise ValueError(f"the run holds {last + 1} reference edges: a window of "
                         f"{window_cycles} cycles needs at least {window_cycles + 1}, "
                         f"the first before the window")
    notes = []
    try:
        ref_w, err_w = phase_errors(t_ref[in_win], t_fb, period, max_unmatched_end=0)
    except CycleSlip as exc:
        notes.append(f"the edges slip in the window: {exc}")
        ref_w, err_w, spe, mean, drift, settled = None, None, None, None, None, None
    else:
        spe = static_phase_error(err_w)
        mean = float(np.mean(err_w))
        drift = phase_drift(ref_w, err_w, period)
        settled = window_settled(drift, window_cycles, settled_bound)
    return {
        "static_phase_error_s": spe,
        "static_phase_mean_s": mean,
        "static_phase_drift_s": drift,
        "static_phase_settled": settled,
        "ref_spur_dbc": spur_dbc(t, v_clk0, fout, fref, t0, t_end),
        "power_w": mean_power(t, i_supply, vdd, t0, t_end, convention="ngspice"),
        "window_s": (t0, t_end),
        "last": last,
        "ref_w": ref_w,
        "err_w": err_w,
        "notes": notes,
    }


def loop_figures(t, v_ref, v_fb, v_locked, v_clk0, i_supply, vdd, fref, fout,
                 window_cycles=20, limit=80e-12, min_start_error=200e-12,
                 settled_bound=2e-12):
    """Lock, settling and the window's figures from a closed-loop run that starts with a
    phase error (the loop bench's step run).

    Inputs: one time record t (s) and on it the reference v_ref, the divided clock
    v_fb, the lock detector's output v_locked, one output phase v_clk0 (V) and the
    current i_supply (A) through the supply's voltage source, as ngspice gives it
    (negative when the source delivers; see mean_power). vdd (V) is the corner's
    supply, fref (Hz) the reference frequency, fout (Hz) the output frequency, a
    whole multiple of fref.

    Edges: rising crossings of vdd / 2 (crossings). Phase error at a reference edge:
    the nearest fb edge minus that ref edge (s), fb late positive (phase_errors).
    The run's first reference edge is where the loop starts: its error is the
    initial phase error.

    Over the last window_cycles reference cycles: window_figures's figures, and
      locked               1 when the lock detector holds v_locked above vdd / 2 and
                           every phase error is under limit (lock_figure); 0 when
                           not, and 0 when the edges slip in the window (a feedback
                           edge missing, extra or out of reach: CycleSlip)
    Over the run, from its first reference edge:
      initial_phase_error_s  the phase error at the first reference edge
      settle_s             time from the first reference edge to the first reference
                           edge k from which every phase error stays under limit
                           and each next edge takes the next fb edge (no slip), up
                           to the window's last reference edge; None when the error
                           at that last edge is not under limit (the run ends
                           unsettled)
    Also notes: a list of sentences saying why locked is 0 by a slip or the run is not
    settled.

    Raises ValueError when the run can't be measured: garbled or missing arrays,
    fout not a whole multiple of fref, reference edges not 1 / fref apart, a run
    shorter than the window plus one reference edge before it, a first reference
    edge with no fb edge within half a period, and a start with the wrong sign or
    under min_start_error (s): the loop must start with fb late by at least that.
    """
    t, v_ref = _waveform(t, v_ref, "t", "v_ref")
    pairs = {"v_fb": v_fb, "v_locked": v_locked, "v_clk0": v_clk0, "i_supply": i_supply}
    w = {}
    for name, x in pairs.items():
        w[name] = _waveform(t, x, "t", name)[1]
    vdd = _scalar("vdd", vdd, positive=True)
    window_cycles = _integer("window_cycles", window_cycles, 2)
    limit = _scalar("limit", limit, positive=True)
    min_start_error = _scalar("min_start_error", min_start_error, positive=True)
    settled_bound = _scalar("settled_bound", settled_bound, positive=True)
    t_ref, t_fb, err_all, jj_all = _run_edges(t, v_ref, w["v_fb"], vdd, fref, fout)
    period = 1.0 / fref
    e0 = float(err_all[0])
    if e0 < min_start_error:
        raise ValueError(f"the loop started with a phase error of {e0 * 1e12:.1f} ps; it "
                         f"must start with fb late by {min_start_error * 1e12:.0f} ps or "
                         f"more (fb edge minus ref edge > 0)")
    out = window_figures(t, t_ref, t_fb, w["v_clk0"], w["i_supply"], vdd, fref, fout,
                         window_cycles, settled_bound)
    notes = out["notes"]
    t_end = out["window_s"][1]
    if out["err_w"] is None:
        locked = 0
    else:
        locked = lock_figure(out["ref_w"], out["err_w"], t, w["v_locked"], t_end,
                             n_cycles=window_cycles, limit=limit, period=period,
                             vth=vdd / 2)

    # settling: over the reference edges up to the window's end, the first edge from
    # which every error is under limit and every next edge takes the next fb edge
    n = out["last"] + 1
    good = np.abs(err_all[:n]) < limit
    linked = np.ones(n, dtype=bool)          # linked[k]: edge k pairs on from k - 1
    linked[1:] = np.diff(jj_all[:n]) == 1
    settled_from = None
    for k in range(n - 1, -1, -1):
        if not good[k]:
            break
        settled_from = k
        if not linked[k]:
            break
    if settled_from is None:
        settle = None
        notes.append(f"not settled: the error at the window's last reference edge is "
                     f"{err_all[n - 1] * 1e12:.1f} ps, not under {limit * 1e12:.0f} ps")
    else:
        settle = float(t_ref[settled_from] - t_ref[0])
    out.update(locked=locked, initial_phase_error_s=e0, settle_s=settle)
    return out


def settled_figures(t, v_ref, v_fb, v_clk0, i_supply, vdd, fref, fout, window_cycles=10,
                    settled_bound=2e-12):
    """The window's figures (window_figures) of a closed-loop run started at its settled
    state (the loop bench's settled run: no phase step), and start_phase_error_s, the
    phase error at its first reference edge (either sign). Arrays and raises as
    loop_figures."""
    t, v_ref = _waveform(t, v_ref, "t", "v_ref")
    w = {}
    for name, x in {"v_fb": v_fb, "v_clk0": v_clk0, "i_supply": i_supply}.items():
        w[name] = _waveform(t, x, "t", name)[1]
    vdd = _scalar("vdd", vdd, positive=True)
    window_cycles = _integer("window_cycles", window_cycles, 2)
    settled_bound = _scalar("settled_bound", settled_bound, positive=True)
    t_ref, t_fb, err_all, _ = _run_edges(t, v_ref, w["v_fb"], vdd, fref, fout)
    out = window_figures(t, t_ref, t_fb, w["v_clk0"], w["i_supply"], vdd, fref, fout,
                         window_cycles, settled_bound)
    out["start_phase_error_s"] = float(err_all[0])
    return out


def settled_vctrl(v_mean, drift, f_out, f_ref, kvco):
    """The vctrl (V) at which the ring runs at f_out, from a closed-loop window's mean vctrl
    v_mean (V) and its phase drift (s per reference cycle, phase_drift; fb later each cycle
    is positive). fb's period is then 1 / f_ref + drift, so the ring ran at f_out / (1 +
    drift f_ref), f_out drift f_ref slower than f_out to first order; at the oscillator's
    gain kvco (Hz/V, positive) that is f_out drift f_ref / kvco of vctrl:
        v = v_mean + f_out drift f_ref / kvco."""
    for name, x in (("v_mean", v_mean), ("drift", drift)):
        _scalar(name, x)
    for name, x in (("f_out", f_out), ("f_ref", f_ref), ("kvco", kvco)):
        _scalar(name, x, positive=True)
    return float(v_mean + f_out * drift * f_ref / kvco)


# ---------------------------------------------------------------- start-up

def start_figures(t, vd, fb, ren, vdd, t_up, window, min_periods, min_swing, min_fb_edges):
    """Whether the ring runs differentially at the end of a start-up record, and how it got
    there (bench ring_start).

    t: time (s); vd: v(ph0) - v(ph4) (V); fb: the divider's output (V); ren: the ring's
    enable as the ring sees it (V); vdd: the supply's level (V); t_up: when the supply and
    the enable are both up (s); window: the stretch at the record's end that is judged (s).

    The ring runs when, over [t_end - window, t_end]: vd crosses 0 upward at least
    min_periods times (hysteresis min_swing / 2: a crossing counts only after vd went below
    -min_swing / 2, so noise on a latched pattern does not count), vd reaches both
    +min_swing / 2 and -min_swing / 2, and fb rises through vdd / 2 at least min_fb_edges
    times; and the window starts at or after t_up (a record that ends before t_up +
    window is refused: it cannot tell). A latched ring (vd near 0, every phk equal to
    ph(k+4)) and a held ring (vd static at one sign) both fail.

    Returns a dict: runs (bool), periods and fb_edges (counted in the window), kicks (falls
    of ren through vdd / 2 after t_up: the times the kicker, or anything else, held the
    ring), t_run (s: the last upward crossing of vd before the window that follows a gap
    of more than the window without one, from t_up: the time from t_up to the
    oscillation that the window judges; None when the ring does not run).
    """
    t, vd = _waveform(t, vd, "t", "vd")
    for name, x in (("fb", fb), ("ren", ren)):
        a = _array(name, x, min_len=2)
        if a.size != t.size:
            raise ValueError(f"t has {t.size} samples but {name} has {a.size}")
    fb = np.asarray(fb, dtype=float)
    ren = np.asarray(ren, dtype=float)
    vdd = _scalar("vdd", vdd, positive=True)
    t_up = _scalar("t_up", t_up)
    window = _scalar("window", window, positive=True)
    min_swing = _scalar("min_swing", min_swing, positive=True)
    min_periods = _integer("min_periods", min_periods, 1)
    min_fb_edges = _integer("min_fb_edges", min_fb_edges, 0)
    t_end = t[-1]
    if t_end - window < t_up:
        raise ValueError(f"the record ends at {t_end!r} s, before t_up + window "
                         f"({t_up + window!r} s): it cannot tell whether the ring runs")
    half = min_swing / 2
    ups = crossings(t, vd, 0.0, "rise", hysteresis=half)
    in_win = ups[ups >= t_end - window]
    m = t >= t_end - window
    swing_ok = vd[m].max() >= half and vd[m].min() <= -half
    fb_up = crossings(t, fb, vdd / 2, "rise")
    fb_n = int(np.sum(fb_up >= t_end - window))
    after = t >= t_up
    ren_falls = crossings(t[after], ren[after], vdd / 2, "fall") if after.sum() >= 2 else []
    runs = bool(in_win.size >= min_periods and swing_ok and fb_n >= min_fb_edges)
    t_run = None
    if runs:
        gaps = np.nonzero(np.diff(ups) > window)[0]
        first = ups[gaps[-1] + 1] if gaps.size else ups[0]
        t_run = max(first - t_up, 0.0)
    return {"runs": runs, "periods": int(in_win.size), "fb_edges": fb_n,
            "kicks": int(len(ren_falls)), "t_run": t_run}


# ---------------------------------------------------------------- the wake

def edge_index(t_ref, t_event, period, name="the event"):
    """The index of the reference edge (t_ref, increasing) nearest t_event (s), which must
    lie within a quarter period of it: an output of the logic changes just after the
    reference edge that clocks it, so this is the edge that made it. An event farther
    from every edge, or garbled input, raises ValueError."""
    t_ref = _array("t_ref", t_ref)
    _increasing("t_ref", t_ref)
    t_event = _scalar(name, t_event)
    period = _scalar("period", period, positive=True)
    k = int(np.argmin(np.abs(t_ref - t_event)))
    if abs(t_ref[k] - t_event) > period / 4:
        raise ValueError(f"{name} at {t_event!r} s is not within a quarter period of a "
                         f"reference edge (the nearest at {t_ref[k]!r} s)")
    return k


def wake_errors(t_ref, t_fb, period, t_release, period_tol=0.05):
    """Reference-to-feedback phase error (s) at each reference edge of a wake, from the
    release edge on: (k0, ref_times, errors).

    t_release (s): when the pump and the divider come on (en_cp's rise, TRACK's entry);
    the release edge k0 is the reference edge that made it (edge_index). While the divider
    is stopped every reference edge sets the PFD's UP, and fb's first edge after the
    release resets the UP of the release edge (rtl/README, the release rule); from then on
    the PFD pairs each reference edge with the next fb edge for as long as the error stays
    within one period. So the j-th fb rising edge after the release edge is reference edge
    k0 + j's: errors[j] = t_fb[j] - t_ref[k0 + j] (fb late: positive), for every j that
    both records hold. (phase_errors pairs each reference edge with its nearest fb edge,
    which is its own only while the error is under half a period; fb's first edge after a
    release comes 6.6 to 10.2 ns after the release edge, so a wake needs this pairing. Where
    every error is under half a period the two agree.)

    Raises ValueError on garbled input (empty, NaN, not increasing, a reference interval
    not within period_tol of period), on an fb edge before the release edge (the divider
    was to be stopped), on no fb edge after it, and on two fb edges closer than half a
    period (a glitch, or a divider that miscounts); CycleSlip when an error reaches a whole
    period (the PFD slips a cycle there and the pairing by count no longer holds)."""
    t_ref = _array("t_ref", t_ref)
    _increasing("t_ref", t_ref)
    period = _scalar("period", period, positive=True)
    period_tol = _scalar("period_tol", period_tol, positive=True)
    _check_period(t_ref, period, period_tol)
    t_fb = np.asarray([] if t_fb is None else t_fb, dtype=float)
    if t_fb.ndim != 1 or not np.all(np.isfinite(t_fb)):
        raise ValueError("t_fb is not a 1-D array of finite times")
    k0 = edge_index(t_ref, t_release, period, "the release")
    if np.any(t_fb < t_ref[k0]):
        raise ValueError(f"{int(np.sum(t_fb < t_ref[k0]))} fb edge(s) before the release "
                         f"edge at {t_ref[k0]!r} s: the divider was to be stopped")
    if t_fb.size == 0:
        raise ValueError("no fb edge after the release")
    _increasing("t_fb", t_fb)
    d = np.diff(t_fb)
    if np.any(d < period / 2):
        k = int(np.argmax(d < period / 2))
        raise ValueError(f"fb edges {k} and {k + 1} are {d[k]!r} s apart, under half a "
                         f"reference period: a glitch or a miscount")
    n = min(t_fb.size, t_ref.size - k0)
    ref = t_ref[k0:k0 + n].copy()
    err = t_fb[:n] - ref
    bad = np.nonzero(np.abs(err) >= period)[0]
    if bad.size:
        j = int(bad[0])
        raise CycleSlip(f"the error at reference edge {k0 + j} ({j} after the release) is "
                        f"{err[j]!r} s, a whole period or more: the PFD slipped a cycle")
    return k0, ref, err


def settle_index(errors, limit, hold):
    """The first index k from which every |error| to the record's end is under limit, with
    at least hold errors from k on; None when the record holds no such stretch (the
    error is over limit at the end, or under it only for its last hold - 1 errors)."""
    e = _array("errors", errors)
    limit = _scalar("limit", limit, positive=True)
    hold = _integer("hold", hold, 1)
    bad = np.nonzero(np.abs(e) >= limit)[0]
    k = int(bad[-1]) + 1 if bad.size else 0
    return k if e.size - k >= hold else None


def wake_difference(errors_a, errors_b, period, span):
    """The per-edge difference of two wakes' errors (wake_errors of each, edge j after its
    release against edge j), errors_a - errors_b, over the edges of the first span (s)
    after the release: j * period < span. Both must hold every one of those edges.
    Returns (largest |difference|, its edge j, the differences over the span)."""
    a = _array("errors_a", errors_a)
    b = _array("errors_b", errors_b)
    period = _scalar("period", period, positive=True)
    span = _scalar("span", span, positive=True)
    n = int(math.ceil(span / period - 1e-9))
    if a.size < n or b.size < n:
        raise ValueError(f"the first {span!r} s after the release hold {n} edges; the "
                         f"records give {a.size} and {b.size}")
    diff = a[:n] - b[:n]
    j = int(np.argmax(np.abs(diff)))
    return float(abs(diff[j])), j, diff


def window_frequencies(t_cross, t_start, offsets, periods):
    """The mean frequency (Hz) over a window of whole periods at each offset after t_start:
    for offset o, the first periods + 1 crossings t_cross (rising, of one sign, increasing)
    later than t_start + o, and periods over their span. A window that the record does not
    hold to its end, an offset that is negative or not increasing, or garbled input
    raises ValueError."""
    c = _array("t_cross", t_cross, min_len=2)
    _increasing("t_cross", c)
    t_start = _scalar("t_start", t_start)
    periods = _integer("periods", periods, 1)
    offs = _array("offsets", offsets)
    _increasing("offsets", offs)
    if offs[0] < 0:
        raise ValueError(f"offset {offs[0]!r} s lies before t_start")
    out = []
    for o in offs:
        k = int(np.searchsorted(c, t_start + o, side="right"))
        if k + periods >= c.size:
            raise ValueError(f"the window {o!r} s after t_start needs {periods + 1} "
                             f"crossings; the record holds {c.size - k} after it")
        out.append(periods / (c[k + periods] - c[k]))
    return np.asarray(out)


def largest_deviation(values, reference):
    """The value of values (a 1-D array) farthest from reference, as a signed share of it:
    (values[k] - reference) / reference at the k of the largest magnitude, and k. Garbled
    input or a reference that is not positive raises ValueError."""
    v = _array("values", values)
    reference = _scalar("reference", reference, positive=True)
    d = (v - reference) / reference
    k = int(np.argmax(np.abs(d)))
    return float(d[k]), k
