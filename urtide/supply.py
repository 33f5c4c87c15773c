"""Supply pushing: the ring's frequency against its supply, and the loop's answer to a tone.

DC pushing (dc_pushing). Three runs at vdd - dv, vdd and vdd + dv, each from its own
operating point: k = (f(vdd + dv) - f(vdd - dv)) / (2 dv), in Hz/V; the middle run gives
the share k / f(vdd) in 1/V. dc_pushing_pair: the same from the two outer runs, with their
mean for f(vdd).

Pushing at a tone (period_frequencies, tone_fit, sine_transfer). A run with sine tones
a_v sin(2 pi f_m t) on vdd: each period of the ring, from one rising zero crossing of
v(ph0) - v(ph4) to the next, gives one instantaneous frequency 1/T at the period's middle.
Over a window that holds a whole number of periods of every tone, a least-squares fit of

    f(t) = c_0 + c_1 t + ... + c_d t^d + sum_m Re(P_m exp(j 2 pi f_m t))

gives each tone's phasor P_m (Hz); the polynomial (a cubic) takes the drift of the slow nodes that
the tone's start leaves (the V2I's bias filter, about 1 us). The tone a_v sin(w t) is the
phasor -j a_v, so the pushing at f_m is H_m = P_m / (-j a_v) (Hz/V): real and positive for
a ring that speeds up in phase with the supply.

Time-interval error of a tone (tone_tie_pp_s). A supply tone of amplitude a at f_m moves
the free-running ring's frequency by |H| a, which is a phase modulation of |H| a / f_m
radians (of the output, at f0). The loop leaves 1 / (1 + G) of a ring phase disturbance at
the output (urtide.model.error_transfer: G = I_cp Z K_vco / (N s)), so the output's
time-interval error is a sine of amplitude |H| a |E(j 2 pi f_m)| / (2 pi f0 f_m) seconds;
the figure is its peak to peak, twice that. Only the ring's pushing counts here: the
supply's effect on the pump, the PFD and the divider is not in it.

Every function checks its input and raises ValueError on anything it can't measure: a
missing, short or non-finite array, time that does not increase, a window outside the
record or not a whole number of a tone's periods.
"""

import math

import numpy as np

from urtide import model


def _finite(name, x, n_min):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < n_min:
        raise ValueError(f"{name}: a 1-D array of at least {n_min} values needed, got "
                         f"shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinity")
    return a


def _positive(name, x):
    if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x) and x > 0):
        raise ValueError(f"{name} must be a positive number, got {x!r}")
    return float(x)


def dc_pushing(vdds, freqs, rel_tol=1e-6):
    """(k in Hz/V, k / f_mid in 1/V) from three runs: vdds rising and evenly spaced
    (vdd - dv, vdd, vdd + dv), freqs their frequencies (Hz, positive)."""
    v = _finite("vdds", vdds, 3)
    f = _finite("freqs", freqs, 3)
    if v.size != 3 or f.size != 3:
        raise ValueError(f"three supplies and three frequencies needed, got {v.size} and "
                         f"{f.size}")
    if not (v[0] < v[1] < v[2]):
        raise ValueError(f"supplies must rise: {list(v)}")
    dv = 0.5 * (v[2] - v[0])
    if abs((v[1] - v[0]) - (v[2] - v[1])) > rel_tol * dv:
        raise ValueError(f"supplies must be evenly spaced: {list(v)}")
    if not np.all(f > 0):
        raise ValueError(f"frequencies must be positive: {list(f)}")
    k = (f[2] - f[0]) / (2 * dv)
    return float(k), float(k / f[1])


def dc_pushing_pair(vdds, freqs):
    """(k in Hz/V, k / f_mid in 1/V, f_mid in Hz) from two runs: vdds rising (vdd - dv,
    vdd + dv), freqs their frequencies (Hz, positive); f_mid, the frequency at vdd, is
    their mean, which is off from a run at vdd by the curvature's share, f'' dv^2 / 2 (for
    a ring that pushes 40 %/V and whose pushing changes by as much again over a volt,
    2e-5 of f at dv = 20 mV)."""
    v = _finite("vdds", vdds, 2)
    f = _finite("freqs", freqs, 2)
    if v.size != 2 or f.size != 2:
        raise ValueError(f"two supplies and two frequencies needed, got {v.size} and "
                         f"{f.size}")
    if not v[0] < v[1]:
        raise ValueError(f"supplies must rise: {list(v)}")
    if not np.all(f > 0):
        raise ValueError(f"frequencies must be positive: {list(f)}")
    k = (f[1] - f[0]) / (v[1] - v[0])
    f_mid = 0.5 * (f[0] + f[1])
    return float(k), float(k / f_mid), float(f_mid)


def period_frequencies(t_cross):
    """(t_mid, f): each period between successive rising crossings (s, increasing), its
    middle and its frequency 1 / T (Hz)."""
    t = _finite("crossings", t_cross, 3)
    d = np.diff(t)
    if not np.all(d > 0):
        raise ValueError("crossing times must strictly increase")
    return 0.5 * (t[1:] + t[:-1]), 1.0 / d


def tone_fit(t, f, tones_hz, t_start, t_stop, drift_order=3, whole_tol=1e-3,
             min_per_unknown=5):
    """{f_m: P_m}: each tone's complex amplitude (Hz) in the fit of the module header,
    over the samples with t_start <= t <= t_stop. The window must lie inside the record
    and hold a whole number of periods of every tone (within whole_tol of a period), the
    tones must differ, and it must hold at least min_per_unknown samples an unknown."""
    t = _finite("t", t, 2)
    f = _finite("f", f, 2)
    if t.size != f.size:
        raise ValueError(f"t and f differ in length ({t.size} and {f.size})")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t must strictly increase")
    t0, t1 = float(t_start), float(t_stop)
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise ValueError(f"window {t_start!r} .. {t_stop!r} is not a rising pair of times")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} .. {t1:g} s lies outside the record "
                         f"{t[0]:g} .. {t[-1]:g} s")
    tones = [_positive("tone frequency", x) for x in tones_hz]
    if not tones or len(set(tones)) != len(tones):
        raise ValueError(f"tones must be one or more distinct frequencies, got {tones_hz!r}")
    for fm in tones:
        n = (t1 - t0) * fm
        if n < 1 - whole_tol or abs(n - round(n)) > whole_tol:
            raise ValueError(f"the window of {t1 - t0:g} s holds {n:.4f} periods of "
                             f"{fm:g} Hz, not a whole number")
    if not (isinstance(drift_order, int) and drift_order >= 0):
        raise ValueError(f"drift_order must be a whole number >= 0, got {drift_order!r}")
    sel = (t >= t0) & (t <= t1)
    ts, fs = t[sel], f[sel]
    n_unknown = drift_order + 1 + 2 * len(tones)
    if ts.size < min_per_unknown * n_unknown:
        raise ValueError(f"{ts.size} samples in the window, at least "
                         f"{min_per_unknown * n_unknown} needed for {n_unknown} unknowns")
    x = (ts - t0) / (t1 - t0)              # the drift's polynomial on 0 .. 1
    cols = [x ** k for k in range(drift_order + 1)]
    for fm in tones:
        w = 2 * math.pi * fm * ts
        cols += [np.cos(w), np.sin(w)]
    a = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(a, fs, rcond=None)
    out = {}
    for k, fm in enumerate(tones):
        c, s = coef[drift_order + 1 + 2 * k], coef[drift_order + 2 + 2 * k]
        out[fm] = complex(c, -s)           # c cos + s sin = Re((c - j s) e^{jwt})
    return out


def sine_transfer(phasor_hz, amp_v):
    """The pushing H (Hz/V, complex) of a tone amp_v sin(w t) whose fitted phasor is
    phasor_hz: H = P / (-j amp_v)."""
    amp = _positive("tone amplitude", amp_v)
    p = complex(phasor_hz)
    if not (math.isfinite(p.real) and math.isfinite(p.imag)):
        raise ValueError(f"phasor {phasor_hz!r} is not finite")
    return p / (-1j * amp)


def tone_tie_pp_s(push_hz_per_v, amp_v, f_m, f0, loop):
    """Peak-to-peak time-interval error (s) at the output of a supply tone of amplitude
    amp_v (V) at f_m (Hz), for a ring pushed |push_hz_per_v| (Hz/V) at f_m, running at f0
    (Hz) in the loop (i_cp, k_vco, n, r1, c1, c2) of urtide.model (the module header)."""
    k = abs(complex(push_hz_per_v))
    if not math.isfinite(k):
        raise ValueError(f"pushing {push_hz_per_v!r} is not finite")
    amp = _positive("tone amplitude", amp_v)
    fm = _positive("tone frequency", f_m)
    fo = _positive("output frequency", f0)
    e = abs(model.error_transfer(2j * math.pi * fm, *loop))
    return 2 * k * amp * e / (2 * math.pi * fo * fm)


def significant(x, digits=2):
    """x printed to `digits` significant digits, without an exponent for values that
    have one at that precision ('240' for 239.0, '0.012' for 0.0123, '-48' for -48.1)."""
    if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x)):
        raise ValueError(f"{x!r} is not a finite number")
    if not (isinstance(digits, int) and digits >= 1):
        raise ValueError(f"digits must be a whole number >= 1, got {digits!r}")
    if x == 0:
        return "0"
    r = float(f"{x:.{digits}g}")
    exp = math.floor(math.log10(abs(r)))
    decimals = max(0, digits - 1 - exp)
    return f"{r:.{decimals}f}"
