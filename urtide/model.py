"""Urtide's loop equations, and the parameter file that they share with the SystemVerilog model.

The loop (Fahim, Clock Generators for SOC Processors, sections 2.3 and 2.4): a tri-state PFD
and a charge pump of current I_cp, a filter of R1 in series with C1 in parallel with C2, a
ring of gain K_vco (Hz/V) at its operating point, a divider N. Phases are reference-edge
times in seconds (fb edge minus ref edge; fb late > 0); the loop's equations are the same in
radians, since the factor 2 pi f_ref cancels.

Symbols and units: I_cp (A), K_vco (Hz/V), R1 (ohm), C1 and C2 (F), N, f_ref (Hz), s (rad/s).
Derived: C_t = C1 + C2, tau_z = R1 C1 (the zero), tau_p = R1 C1 C2 / C_t (the pole),
K = I_cp K_vco / (N C_t) (the loop constant, 1/s^2).

Continuous time (section 2.3):
  Z(s)   = (1 + s tau_z) / (s C_t (1 + s tau_p))                      filter_impedance
  G(s)   = I_cp Z(s) K_vco / (N s) = K (1 + s tau_z) / (s^2 (1 + s tau_p))   open_loop_gain
  H(s)   = G / (1 + G): fb phase over ref phase (the output's is N H) closed_loop
  E(s)   = 1 / (1 + G): phase error over a ref phase step               error_transfer
  the -3 dB bandwidth (|H| = 1/sqrt 2) and the peaking (max |H|, dB)  bandwidth_3db, peaking_db
  the error after a step e0: e(t) = e0 L^-1{E(s)/s}, by partial fractions  step_response_ct
Noise transfers (the same loop; output timing in seconds, equal at fb and at the output;
urtide/noise.py shapes each noise source with them):
  a timing noise at ref (or at fb, the divider's): H(s)                closed_loop
  the ring's own timing noise (free-running, in seconds): E(s)         error_transfer
  a noise current i_n into vctrl from the pump (A, averaged over the cycle):
      t_out / i_n = -H(s) / (I_cp f_ref)                               pump_noise_transfer
  a noise voltage v_n added at vctrl (a ring input-referred noise):
      t_out / v_n = -(K_vco / (N f_ref s)) E(s)                         vctrl_noise_transfer
  R1's noise voltage in series with R1 reaches vctrl (pump open) as
      D(s) = Z_C2 / (R1 + Z_C1 + Z_C2) = C1 / (C1 + C2 + s R1 C1 C2)     r1_noise_to_vctrl
      t_out / v_n = D(s) (-(K_vco / (N f_ref s)) E(s))                  r1_noise_transfer
Discrete time (section 2.4): the loop sampled at the reference edges. Between edges the
filter and the fb phase evolve freely, x' = M x with x = (v1, v2, e): C1 v1' = (v2 - v1)/R1,
C2 v2' = (v1 - v2)/R1, e' = -(K_vco / f_out) v2 (vctrl above the lock point makes fb early;
f_out = N f_ref). At each ref edge the pump puts the charge I_cp e_k on C2 (the pulse is
short against the period), so x_{k+1} = exp(M T) (x_k + (0, I_cp e_k / C2, 0)):
step_response_dt.
The second-order loop without C2 (closed forms, used by the tests):
  omega_n = sqrt(I_cp K_o / (2 pi N C1)) with K_o = 2 pi K_vco, zeta = (tau_z / 2) omega_n;
  H(s) = (2 zeta omega_n s + omega_n^2) / (s^2 + 2 zeta omega_n s + omega_n^2);
  omega_3dB = omega_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).

Parameter files (model/params/{tt,ss,ff}.txt): read_params; the format is written in each
file's header and in model/pll_model.sv, which reads the same file. The ring's curve
f(band, vctrl) and the pump's current are interpolated here exactly as the SystemVerilog
model does (ring_frequency, pump_current), and so is the pump's turn-on after en_cp rises
(turnon_fraction; turnon_deficit is the charge it misses against the steady current), and
the ring's frequency after its enable rises (ringwake_fraction).

The step comparison: step_start is the model's start from the transistor loop's (urtide.logic
sv_phase_errors runs the SystemVerilog model from it), step_error_pct the largest difference
between the two loops' phase errors. The Icarus runs are urtide.logic's.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urtide.spec import FREF

ROOT = Path(__file__).resolve().parent.parent
# The committed parameters, one file a corner of urtide.spec.CORNERS (CORNER.txt)
PARAMS_DIR = ROOT / "model" / "params"

NBAND = 32
MAXP = 24                    # points a band, a leg or a turn-on table at most (as the
                             # SystemVerilog model)
TURNON = ("UP", "DN")        # the pump's two turn-on tables
SCALARS = ("r1_ohm", "c1_f", "c2_f", "vhold_v", "rhold_ohm", "pfd_overlap_s",
           "div_delay_s", "div_first_cycles", "ring_start_s")
# A band's frequency is floored at this share of its lowest point, as model/pll_model.sv
# floors it (its header: the V2I's floor current below the control window).
RING_FLOOR_SHARE = 0.5


# ---------------------------------------------------------------- parameter file

@dataclass
class Params:
    """One corner's parameter set, as the file holds it (SI units)."""
    scalars: dict = field(default_factory=dict)
    ring: dict = field(default_factory=dict)      # band -> (list of vctrl, list of f)
    legs: dict = field(default_factory=dict)      # bit -> (vctrl, i_up, i_dn) lists
    turnon: dict = field(default_factory=dict)    # "UP"/"DN" -> (list of t, list of fraction)
    ringwake: tuple = field(default_factory=lambda: ([], []))  # (list of t, list of fraction)
    qnet: dict = field(default_factory=dict)      # pump code -> charge per cycle (C)
    header: list = field(default_factory=list)    # the comment lines at the file's head

    def __getitem__(self, name):
        return self.scalars[name]


class ParamError(ValueError):
    """A parameter file that can't be read as the format says."""


def _num(tok, path, lineno):
    try:
        x = float(tok)
    except ValueError:
        raise ParamError(f"{path} line {lineno}: {tok!r} is not a number") from None
    if not math.isfinite(x):
        raise ParamError(f"{path} line {lineno}: {tok!r} is not finite")
    return x


def _int(tok, path, lineno, lo, hi):
    if not re.fullmatch(r"[0-9]+", tok) or not lo <= int(tok) <= hi:
        raise ParamError(f"{path} line {lineno}: {tok!r} is not an integer in {lo}..{hi}")
    return int(tok)


def parse_params(text, path="<text>"):
    """A Params from a parameter file's text; any line outside the format fails.

    Records (fields separated by blanks; a line whose first field starts with '#' is a
    comment; blank lines are skipped):
      scalar NAME VALUE            NAME one of SCALARS, each exactly once
      ring BAND VCTRL_V FREQ_HZ    BAND 0..31, f > 0, a band's points in rising vctrl
      leg BIT VCTRL_V IUP_A IDN_A  BIT 0..3, currents >= 0, points in rising vctrl
      turnon DIR T_S FRACTION      DIR UP or DN: the pump's current T_S after en_cp rises as
                                   a fraction of its steady value (turnon_fraction); points
                                   in rising time, the first at 0
      ringwake T_S FRACTION        the ring's frequency T_S after its enable rises as a
                                   fraction of its settled frequency at the same band and
                                   vctrl (ringwake_fraction); points in rising time, the first
                                   after 0, fractions positive
      qnet CODE CHARGE_C           CODE 0..15, once each
    Every band and every leg needs at least one point, some band three (to lend its shape
    to the bands measured at one point), UP and DN a turn-on table each, and the ring's
    wake a table.
    """
    p = Params()
    for lineno, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if f[0].startswith("#"):
            if not (p.scalars or p.ring or p.legs or p.turnon or p.qnet or p.ringwake[0]):
                p.header.append(line)
            continue
        kind = f[0]
        if kind == "scalar":
            if len(f) != 3:
                raise ParamError(f"{path} line {lineno}: 'scalar NAME VALUE' expected")
            if f[1] not in SCALARS:
                raise ParamError(f"{path} line {lineno}: unknown scalar {f[1]!r}")
            if f[1] in p.scalars:
                raise ParamError(f"{path} line {lineno}: scalar {f[1]} given twice")
            p.scalars[f[1]] = _num(f[2], path, lineno)
        elif kind == "ring":
            if len(f) != 4:
                raise ParamError(f"{path} line {lineno}: 'ring BAND VCTRL_V FREQ_HZ' expected")
            b = _int(f[1], path, lineno, 0, NBAND - 1)
            v, fr = _num(f[2], path, lineno), _num(f[3], path, lineno)
            if not fr > 0:
                raise ParamError(f"{path} line {lineno}: frequency {fr!r} is not positive")
            vs, fs = p.ring.setdefault(b, ([], []))
            if vs and not v > vs[-1]:
                raise ParamError(f"{path} line {lineno}: band {b} points not in rising vctrl")
            if len(vs) >= MAXP:
                raise ParamError(f"{path} line {lineno}: band {b} has over {MAXP} points")
            vs.append(v)
            fs.append(fr)
        elif kind == "leg":
            if len(f) != 5:
                raise ParamError(f"{path} line {lineno}: 'leg BIT VCTRL_V IUP_A IDN_A' expected")
            k = _int(f[1], path, lineno, 0, 3)
            v, iu, idn = (_num(x, path, lineno) for x in f[2:])
            if iu < 0 or idn < 0:
                raise ParamError(f"{path} line {lineno}: a leg current is negative")
            vs, ius, ids = p.legs.setdefault(k, ([], [], []))
            if vs and not v > vs[-1]:
                raise ParamError(f"{path} line {lineno}: leg {k} points not in rising vctrl")
            if len(vs) >= MAXP:
                raise ParamError(f"{path} line {lineno}: leg {k} has over {MAXP} points")
            vs.append(v)
            ius.append(iu)
            ids.append(idn)
        elif kind == "turnon":
            if len(f) != 4 or f[1] not in TURNON:
                raise ParamError(f"{path} line {lineno}: 'turnon UP|DN T_S FRACTION' expected")
            t, x = _num(f[2], path, lineno), _num(f[3], path, lineno)
            ts, xs = p.turnon.setdefault(f[1], ([], []))
            if not ts and t != 0:
                raise ParamError(f"{path} line {lineno}: turn-on {f[1]} does not start at 0 s")
            if ts and not t > ts[-1]:
                raise ParamError(f"{path} line {lineno}: turn-on {f[1]} points not in rising "
                                 "time")
            if len(ts) >= MAXP:
                raise ParamError(f"{path} line {lineno}: turn-on {f[1]} has over {MAXP} points")
            ts.append(t)
            xs.append(x)
        elif kind == "ringwake":
            if len(f) != 3:
                raise ParamError(f"{path} line {lineno}: 'ringwake T_S FRACTION' expected")
            t, x = _num(f[1], path, lineno), _num(f[2], path, lineno)
            ts, xs = p.ringwake
            if not t > (ts[-1] if ts else 0.0):
                raise ParamError(f"{path} line {lineno}: the ring's wake points are not in "
                                 "rising time after 0 s")
            if not x > 0:
                raise ParamError(f"{path} line {lineno}: the ring's wake fraction {x!r} is not "
                                 "positive")
            if len(ts) >= MAXP:
                raise ParamError(f"{path} line {lineno}: the ring's wake has over {MAXP} points")
            ts.append(t)
            xs.append(x)
        elif kind == "qnet":
            if len(f) != 3:
                raise ParamError(f"{path} line {lineno}: 'qnet CODE CHARGE_C' expected")
            c = _int(f[1], path, lineno, 0, 15)
            if c in p.qnet:
                raise ParamError(f"{path} line {lineno}: qnet of code {c} given twice")
            p.qnet[c] = _num(f[2], path, lineno)
        else:
            raise ParamError(f"{path} line {lineno}: unknown record {kind!r}")
    missing = [n for n in SCALARS if n not in p.scalars]
    if missing:
        raise ParamError(f"{path}: scalars missing: {' '.join(missing)}")
    for n in ("r1_ohm", "c1_f", "c2_f", "rhold_ohm", "div_first_cycles"):
        if not p.scalars[n] > 0:
            raise ParamError(f"{path}: {n} must be positive")
    for n in ("pfd_overlap_s", "div_delay_s", "ring_start_s"):
        if p.scalars[n] < 0:
            raise ParamError(f"{path}: {n} must not be negative")
    for b in range(NBAND):
        if b not in p.ring:
            raise ParamError(f"{path}: band {b} has no point")
    if not any(len(v[0]) >= 3 for v in p.ring.values()):
        raise ParamError(f"{path}: no band has three points")
    for k in range(4):
        if k not in p.legs:
            raise ParamError(f"{path}: pump leg {k} has no point")
    for d in TURNON:
        if d not in p.turnon:
            raise ParamError(f"{path}: the pump's turn-on {d} has no point")
    if not p.ringwake[0]:
        raise ParamError(f"{path}: the ring's wake has no point")
    return p


def read_params(path):
    """The parameter set in the file at path (see parse_params)."""
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path} is missing")
    return parse_params(path.read_text(), str(path))


def format_params(p, header_lines):
    """The text of a parameter file: header_lines (each made a comment), the format's
    description, then the records in the order scalars, ring, leg, turnon, ringwake, qnet."""
    out = ["# " + h if not h.startswith("#") else h for h in header_lines]
    out += [
        "#",
        "# Format (read by model/pll_model.sv and urtide/model.py): one record a line, fields",
        "# separated by blanks, SI units; a line whose first field starts with '#' is a comment.",
        "#   scalar NAME VALUE                 r1_ohm c1_f c2_f vhold_v rhold_ohm pfd_overlap_s",
        "#                                     div_delay_s div_first_cycles ring_start_s",
        "#   ring BAND VCTRL_V FREQ_HZ         ring frequency; a band's points in rising vctrl",
        "#   leg BIT VCTRL_V IUP_A IDN_A       pump leg BIT (weight 2^BIT) alone, UP and DN currents",
        "#   turnon UP|DN T_S FRACTION         pump current T_S after en_cp rises over its steady",
        "#                                     value; points in rising time from 0, linear between",
        "#                                     them, 1 from the last point on",
        "#   ringwake T_S FRACTION             ring frequency T_S after its enable rises over its",
        "#                                     settled one (same band, vctrl); points in rising",
        "#                                     time after 0, the first point's before it, linear",
        "#                                     between them, 1 from the last point on",
        "#   qnet CODE CHARGE_C                net charge into vctrl per reference cycle, aligned edges",
    ]
    for n in SCALARS:
        out.append(f"scalar {n} {p.scalars[n]:.9e}")
    for b in sorted(p.ring):
        for v, f in zip(*p.ring[b]):
            out.append(f"ring {b} {v:.9g} {f:.9e}")
    for k in sorted(p.legs):
        for v, iu, idn in zip(*p.legs[k]):
            out.append(f"leg {k} {v:.9g} {iu:.9e} {idn:.9e}")
    for d in TURNON:
        for t, x in zip(*p.turnon[d]):
            out.append(f"turnon {d} {t:.9g} {x:.9e}")
    for t, x in zip(*p.ringwake):
        out.append(f"ringwake {t:.9g} {x:.9e}")
    for c in sorted(p.qnet):
        out.append(f"qnet {c} {p.qnet[c]:.9e}")
    text = "\n".join(out) + "\n"
    parse_params(text, "<formatted>")   # what is written must read back
    return text


def drift_pct(committed, fresh, qnet_codes=None):
    """Largest difference between two parameter sets, in % (parameter_drift_pct).

    The sets are compared as the model reads them, at the fresh set's points: a scalar
    against the committed scalar; a ring frequency against the committed set's
    ring_frequency of that band at that vctrl (so a band measured at other points, or at
    one point, is compared through its curve), on the committed value; a leg current
    against the committed leg interpolated at that vctrl, on the leg's largest committed
    current (so that points near the rails count on the leg's scale); a net charge
    against the committed one of the same code, on the charge that the code's UP current
    moves in one reset overlap, I_up * pfd_overlap_s (the charge scale of a cycle), for
    the codes in qnet_codes (the measured ones: the others are drawn from them, and a code
    far from them would magnify their change) or, by default, every code. Both sets must
    hold net charges of the same codes. The pump's turn-on, UP and DN: the charge it misses
    against its steady current up to each time, compared over the window of the tables
    (up to 320 ns) on the window's steady charge (turnon_drift): the charge is what the
    loop's wake sees, and a point's fraction on the steep part of the turn-on would count
    a shift of a fraction of a nanosecond, which moves no charge to speak of, as a change
    of several %. The ring's wake: each fraction of the fresh table against the committed
    set's ringwake_fraction at its time, in % of the settled frequency (as a ring frequency
    is compared).
    Returns (pct, what): the largest difference and the name of the value.
    """
    worst = (0.0, "")

    def put(d, what):
        nonlocal worst
        if d > worst[0]:
            worst = (d, what)

    for n in SCALARS:
        a, b = committed.scalars[n], fresh.scalars[n]
        scale = abs(a) if a != 0 else 1.0
        put(100 * abs(b - a) / scale, n)
    for band in sorted(fresh.ring):
        for v, f in zip(*fresh.ring[band]):
            fc = ring_frequency(committed, band, v)
            put(100 * abs(f - fc) / fc, f"ring band {band} at {v:.3f} V")
    for k in sorted(fresh.legs):
        vc, uc, dc = committed.legs[k]
        scale = max(max(uc), max(dc))
        if not scale > 0:
            raise ValueError(f"leg {k} of the committed set carries no current")
        for v, u, d in zip(*fresh.legs[k]):
            put(100 * abs(u - float(np.interp(v, vc, uc))) / scale, f"leg {k} UP at {v:.3f} V")
            put(100 * abs(d - float(np.interp(v, vc, dc))) / scale, f"leg {k} DN at {v:.3f} V")
    if sorted(committed.qnet) != sorted(fresh.qnet):
        raise ValueError("the two sets hold net charges of different codes")
    v_mid = committed.scalars["vhold_v"]
    codes = sorted(committed.qnet) if qnet_codes is None else sorted(set(qnet_codes))
    for c in codes:
        if c not in committed.qnet:
            raise ValueError(f"no net charge of code {c} in the sets")
        iup, _ = pump_current(committed, c, v_mid)
        scale = iup * committed.scalars["pfd_overlap_s"]
        if not scale > 0:
            raise ValueError(f"code {c}: no charge scale (I_up {iup!r})")
        put(100 * abs(fresh.qnet[c] - committed.qnet[c]) / scale, f"qnet of code {c}")
    for direction in TURNON:
        share, t = turnon_drift(committed, fresh, direction)
        put(100 * share, f"turn-on {direction} charge by {t * 1e9:.1f} ns")
    for t, x in zip(*fresh.ringwake):
        put(100 * abs(x - ringwake_fraction(committed, t)), f"ring's wake at {t * 1e9:.1f} ns")
    return worst


# ---------------------------------------------------------------- ring and pump

def _slopes(v, f):
    """Slopes of the Hermite curve at its points: the parabola through each point and its
    neighbours (one-sided parabolas at the ends); two points: the line's slope."""
    n = len(v)
    if n == 2:
        d = (f[1] - f[0]) / (v[1] - v[0])
        return [d, d]
    m = []
    for i in range(n):
        if i == 0:
            h0, h1 = v[1] - v[0], v[2] - v[1]
            d0, d1 = (f[1] - f[0]) / h0, (f[2] - f[1]) / h1
            m.append(d0 + (d0 - d1) * h0 / (h0 + h1))
        elif i == n - 1:
            h0, h1 = v[n - 2] - v[n - 3], v[n - 1] - v[n - 2]
            d0, d1 = (f[n - 2] - f[n - 3]) / h0, (f[n - 1] - f[n - 2]) / h1
            m.append(d1 + (d1 - d0) * h1 / (h0 + h1))
        else:
            h0, h1 = v[i] - v[i - 1], v[i + 1] - v[i]
            d0, d1 = (f[i] - f[i - 1]) / h0, (f[i + 1] - f[i]) / h1
            m.append((h1 * d0 + h0 * d1) / (h0 + h1))
    return m


def _curve(v, f, x, deriv=False):
    """The band's curve (or its slope) at x: cubic Hermite between points, straight lines
    with the end slopes beyond them."""
    m = _slopes(v, f)
    n = len(v)
    if x <= v[0]:
        return m[0] if deriv else f[0] + m[0] * (x - v[0])
    if x >= v[-1]:
        return m[-1] if deriv else f[-1] + m[-1] * (x - v[-1])
    i = 0
    while i < n - 2 and x > v[i + 1]:
        i += 1
    h = v[i + 1] - v[i]
    t = (x - v[i]) / h
    if deriv:
        return ((6 * t * t - 6 * t) * f[i] + (3 * t * t - 4 * t + 1) * h * m[i]
                + (-6 * t * t + 6 * t) * f[i + 1] + (3 * t * t - 2 * t) * h * m[i + 1]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * f[i] + (t ** 3 - 2 * t ** 2 + t) * h * m[i]
            + (-2 * t ** 3 + 3 * t ** 2) * f[i + 1] + (t ** 3 - t ** 2) * h * m[i + 1])


def vhold_frequencies(p):
    """Each band's frequency at its point nearest vhold_v (the point the vhold sweep
    measured): a list of 32."""
    vh = p["vhold_v"]
    out = []
    for b in range(NBAND):
        vs, fs = p.ring[b]
        out.append(fs[min(range(len(vs)), key=lambda i: abs(vs[i] - vh))])
    return out


def shape_band(p, band):
    """The band whose curve a band measured at one point borrows: the nearest band (by
    code) with three or more points, ties to the lower code; a band of two or more
    points is its own."""
    if len(p.ring[band][0]) >= 2:
        return band
    cands = [b for b in sorted(p.ring) if len(p.ring[b][0]) >= 3]
    return min(cands, key=lambda b: (abs(b - band), b))


def ring_frequency(p, band, vctrl):
    """f(band, vctrl) (Hz), as model/pll_model.sv computes it (module header): the band's
    own curve, or its one point times the shape f_r(v) / f_r(v_point) of shape_band; floored
    at RING_FLOOR_SHARE of the band's lowest point."""
    v, f = p.ring[band]
    if len(v) >= 2:
        x = _curve(v, f, vctrl)
    else:
        r = shape_band(p, band)
        vr, fr = p.ring[r]
        x = f[0] * _curve(vr, fr, vctrl) / _curve(vr, fr, v[0])
    return max(x, RING_FLOOR_SHARE * min(f))


def ring_gain(p, band, vctrl):
    """K_vco = df/dvctrl (Hz/V) of ring_frequency at vctrl (analytic, from the same curve)."""
    v, f = p.ring[band]
    if len(v) >= 2:
        return _curve(v, f, vctrl, deriv=True)
    r = shape_band(p, band)
    vr, fr = p.ring[r]
    return f[0] * _curve(vr, fr, vctrl, deriv=True) / _curve(vr, fr, v[0])


def lock_vctrl(p, band, f_target, lo=0.0, hi=1.4):
    """vctrl at which the band runs at f_target, by bisection over [lo, hi] (V)."""
    a, b = lo, hi
    fa, fb = ring_frequency(p, band, a) - f_target, ring_frequency(p, band, b) - f_target
    if fa * fb > 0:
        raise ValueError(f"band {band} does not reach {f_target:.6g} Hz between {lo} and {hi} V")
    for _ in range(200):
        m = 0.5 * (a + b)
        fm = ring_frequency(p, band, m) - f_target
        if fa * fm <= 0:
            b = m
        else:
            a, fa = m, fm
        if b - a < 1e-12:
            break
    return 0.5 * (a + b)


def pump_current(p, code, vctrl):
    """(I_up, I_dn) (A) of pump code at vctrl: the sum of the legs set in code, each leg
    interpolated linearly over its points and held at the end values beyond them."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise ValueError(f"pump code {code!r} is not 0..15")
    iu = idn = 0.0
    for k in range(4):
        if (code >> k) & 1:
            v, u, d = p.legs[k]
            iu += float(np.interp(vctrl, v, u))
            idn += float(np.interp(vctrl, v, d))
    return iu, idn


def turnon_fraction(p, direction, tau):
    """The pump's UP or DN current tau seconds after en_cp rises, as a fraction of its
    steady value, as model/pll_model.sv scales the pump by it (module header): linear
    between the table's points (the first at 0), 1 from the last point on (the steady
    current, which the leg records give). A pump on from the simulation's start is steady."""
    ts, xs = p.turnon[direction]
    if not (math.isfinite(tau) and tau >= 0):
        raise ValueError(f"turn-on time {tau!r} is not a time after en_cp's rise")
    if tau >= ts[-1]:
        return 1.0
    i = 0
    while tau >= ts[i + 1]:
        i += 1
    return xs[i] + (xs[i + 1] - xs[i]) * (tau - ts[i]) / (ts[i + 1] - ts[i])


def ringwake_fraction(p, tau):
    """The ring's frequency tau seconds after its enable rises (en_ring with the bias up), as
    a fraction of its settled frequency at the same band and vctrl, as model/pll_model.sv
    scales the ring by it (module header): the first point's fraction before it, linear
    between points, 1 from the last point on. A ring on from the simulation's start is
    settled."""
    ts, xs = p.ringwake
    if not (math.isfinite(tau) and tau >= 0):
        raise ValueError(f"wake time {tau!r} is not a time after the ring's enable")
    if tau >= ts[-1]:
        return 1.0
    if tau <= ts[0]:
        return xs[0]
    i = 0
    while tau >= ts[i + 1]:
        i += 1
    return xs[i] + (xs[i + 1] - xs[i]) * (tau - ts[i]) / (ts[i + 1] - ts[i])


def turnon_deficit(p, direction, tau):
    """The charge that the turn-on misses in the first tau seconds after en_cp rises, in
    seconds of the steady current: the integral of 1 - turnon_fraction from 0 to tau (exact:
    trapezoids between the points, nothing after the last)."""
    ts, xs = p.turnon[direction]
    if not (math.isfinite(tau) and tau >= 0):
        raise ValueError(f"turn-on time {tau!r} is not a time after en_cp's rise")
    total = 0.0
    for i in range(len(ts) - 1):
        if tau <= ts[i]:
            break
        b = min(ts[i + 1], tau)
        xb = xs[i] + (xs[i + 1] - xs[i]) * (b - ts[i]) / (ts[i + 1] - ts[i])
        total += (b - ts[i]) * (1 - 0.5 * (xs[i] + xb))
    return total


def turnon_drift(a, b, direction):
    """(share, t): the largest difference of turnon_deficit between sets a and b over the
    window from 0 to the later of their tables' last points, on the steady charge of that
    window (the window's length; share 0 for two tables that end at 0), and the time of it.
    Exact: between the two tables' points both fractions are lines, so the difference of
    the deficits is largest at a point or where the two lines cross."""
    window = max(a.turnon[direction][0][-1], b.turnon[direction][0][-1])
    if window == 0:
        return 0.0, 0.0
    times = sorted(set(a.turnon[direction][0]) | set(b.turnon[direction][0]))
    cands = list(times)
    for t0, t1 in zip(times, times[1:]):
        tm = 0.5 * (t0 + t1)
        if not t0 < tm < t1:
            continue          # two points a rounding apart: no piece between them
        g0, gm = (turnon_fraction(a, direction, x) - turnon_fraction(b, direction, x)
                  for x in (t0, tm))
        slope = (gm - g0) / (tm - t0)
        if slope != 0:
            tc = t0 - g0 / slope
            if t0 < tc < t1:
                cands.append(tc)
    best = max(cands, key=lambda t: abs(turnon_deficit(a, direction, t)
                                        - turnon_deficit(b, direction, t)))
    d = abs(turnon_deficit(a, direction, best) - turnon_deficit(b, direction, best))
    return d / window, best


# ---------------------------------------------------------------- continuous time (2.3)

def _check_loop(i_cp, k_vco, n, r1, c1, c2):
    for name, x in (("I_cp", i_cp), ("K_vco", k_vco), ("N", n), ("R1", r1), ("C1", c1)):
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x) and x > 0):
            raise ValueError(f"{name} must be a positive number, got {x!r}")
    if not (math.isfinite(c2) and c2 >= 0):
        raise ValueError(f"C2 must be zero or positive, got {c2!r}")


def filter_impedance(s, r1, c1, c2):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) (ohm)."""
    ct = c1 + c2
    return (1 + s * r1 * c1) / (s * ct * (1 + s * r1 * c1 * c2 / ct))


def open_loop_gain(s, i_cp, k_vco, n, r1, c1, c2):
    """G(s) = I_cp Z(s) K_vco / (N s): the PFD and pump (I_cp per unit of phase error in
    seconds... as 2 pi f_ref rad), the filter, the ring (2 pi K_vco rad/s/V) and the
    divider; in reference-edge seconds the factors 2 pi f_ref cancel."""
    _check_loop(i_cp, k_vco, n, r1, c1, c2)
    return i_cp * filter_impedance(s, r1, c1, c2) * k_vco / (n * s)


def closed_loop(s, i_cp, k_vco, n, r1, c1, c2):
    """H(s) = G / (1 + G): fb phase over ref phase (1 at low frequency)."""
    g = open_loop_gain(s, i_cp, k_vco, n, r1, c1, c2)
    return g / (1 + g)


def error_transfer(s, i_cp, k_vco, n, r1, c1, c2):
    """E(s) = 1 / (1 + G): phase error over ref phase."""
    return 1 / (1 + open_loop_gain(s, i_cp, k_vco, n, r1, c1, c2))


def pump_noise_transfer(s, i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """Output timing (s) over a noise current into vctrl at the pump's output (A, its
    average over the reference cycle): -H(s) / (I_cp f_ref). The pump's average current
    for a phase error e (s, fb late > 0) is I_cp f_ref e, so i_n acts as an error of
    i_n / (I_cp f_ref); the loop answers with fb early, hence the sign."""
    return -closed_loop(s, i_cp, k_vco, n, r1, c1, c2) / (i_cp * f_ref)


def vctrl_noise_transfer(s, i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """Output timing (s) over a noise voltage added at vctrl (V): -(K_vco / (N f_ref s)) E(s).
    vctrl above the lock point makes the ring fast and fb early (the module header)."""
    return -(k_vco / (n * f_ref * s)) * error_transfer(s, i_cp, k_vco, n, r1, c1, c2)


def r1_noise_to_vctrl(s, r1, c1, c2):
    """vctrl over a noise voltage in series with R1, the pump's output open:
    D(s) = Z_C2 / (R1 + Z_C1 + Z_C2) = C1 / (C1 + C2 + s R1 C1 C2)."""
    return c1 / (c1 + c2 + s * r1 * c1 * c2)


def r1_noise_transfer(s, i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """Output timing (s) over R1's noise voltage (V): D(s) times vctrl_noise_transfer."""
    return r1_noise_to_vctrl(s, r1, c1, c2) * vctrl_noise_transfer(s, i_cp, k_vco, n, r1,
                                                                     c1, c2, f_ref)


def _mag(f, *loop):
    return abs(closed_loop(2j * math.pi * f, *loop))


def peaking_db(i_cp, k_vco, n, r1, c1, c2):
    """Peaking: 20 log10 of max |H(j 2 pi f)| (dB), found over a log grid then refined."""
    loop = (i_cp, k_vco, n, r1, c1, c2)
    f = np.logspace(2, 10, 1601)
    mag = np.abs(closed_loop(2j * np.pi * f, *loop))
    k = int(np.argmax(mag))
    a, b = f[max(k - 1, 0)], f[min(k + 1, len(f) - 1)]
    gr = (math.sqrt(5) - 1) / 2
    for _ in range(100):                      # golden-section search on the peak
        x1, x2 = b - gr * (b - a), a + gr * (b - a)
        if _mag(x1, *loop) > _mag(x2, *loop):
            b = x2
        else:
            a = x1
    return 20 * math.log10(max(_mag(0.5 * (a + b), *loop), 1.0))


def bandwidth_3db(i_cp, k_vco, n, r1, c1, c2):
    """The -3 dB bandwidth (Hz): the frequency above the peak at which |H| = 1/sqrt(2)."""
    loop = (i_cp, k_vco, n, r1, c1, c2)
    f = np.logspace(2, 10, 1601)
    mag = np.abs(closed_loop(2j * np.pi * f, *loop))
    k0 = int(np.argmax(mag))
    below = np.nonzero(mag[k0:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("|H| does not fall below -3 dB under 10 GHz")
    k = k0 + int(below[0])
    a, b = f[k - 1], f[k]
    for _ in range(100):
        m = math.sqrt(a * b)
        if _mag(m, *loop) > 1 / math.sqrt(2):
            a = m
        else:
            b = m
    return math.sqrt(a * b)


def step_response_ct(t, e0, i_cp, k_vco, n, r1, c1, c2):
    """Phase error e(t) (s) after a reference step that leaves the error e0 at t = 0:
    e(t) = e0 L^-1{E(s) / s}, E(s)/s = (s + tau_p s^2) / (tau_p s^3 + s^2 + K tau_z s + K),
    by partial fractions over the poles (a double pole fails: perturb the values)."""
    _check_loop(i_cp, k_vco, n, r1, c1, c2)
    ct = c1 + c2
    tz, tp = r1 * c1, r1 * c1 * c2 / ct
    kk = i_cp * k_vco / (n * ct)
    num = np.array([tp, 1.0, 0.0]) if tp > 0 else np.array([1.0, 0.0])
    den = np.array([tp, 1.0, kk * tz, kk]) if tp > 0 else np.array([1.0, kk * tz, kk])
    poles = np.roots(den)
    dden = np.polyder(den)
    if np.min(np.abs(np.polyval(dden, poles))) < 1e-12 * np.max(np.abs(den)):
        raise ValueError("E(s)/s has a double pole")
    res = np.polyval(num, poles) / np.polyval(dden, poles)
    t = np.asarray(t, dtype=float)
    e = np.real(np.sum(res[:, None] * np.exp(poles[:, None] * t[None, :]), axis=0))
    return e0 * e


def second_order(i_cp, k_vco, n, r1, c1):
    """(omega_n, zeta) of the loop without C2: omega_n = sqrt(I_cp K_o / (2 pi N C1)),
    K_o = 2 pi K_vco, zeta = (R1 C1 / 2) omega_n."""
    _check_loop(i_cp, k_vco, n, r1, c1, 0.0)
    wn = math.sqrt(i_cp * 2 * math.pi * k_vco / (2 * math.pi * n * c1))
    return wn, 0.5 * r1 * c1 * wn


def bandwidth_second_order(wn, zeta):
    """Closed form of the -3 dB bandwidth (Hz) of the second-order loop:
    omega_3dB = omega_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))."""
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def peaking_second_order(zeta):
    """Closed form of the second-order loop's peaking (dB). With x = (omega/omega_n)^2 and
    a = 4 zeta^2, |H|^2 = (1 + a x) / ((1 - x)^2 + a x), largest at
    x* = (sqrt(1 + 2a) - 1) / a."""
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    return 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))


# ---------------------------------------------------------------- discrete time (2.4)

def _expm(a):
    """exp(a) of a small matrix: scaling and squaring with a 20-term Taylor series."""
    a = np.asarray(a, dtype=float)
    nrm = np.max(np.sum(np.abs(a), axis=1))
    k = max(0, int(math.ceil(math.log2(nrm / 0.25))) if nrm > 0.25 else 0)
    b = a / (2 ** k)
    out = np.eye(len(a))
    term = np.eye(len(a))
    for j in range(1, 21):
        term = term @ b / j
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def step_response_dt(n_edges, e0, i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """Phase error at each of n_edges reference edges (s), the first being e0, of the loop
    sampled at its reference edges (module header): x_{k+1} = exp(M T)(x_k + b e_k)."""
    _check_loop(i_cp, k_vco, n, r1, c1, c2)
    if not c2 > 0:
        raise ValueError("the sampled loop needs C2 > 0 (the pump's charge lands on C2)")
    f_out = n * f_ref
    m = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                  [1 / (r1 * c2), -1 / (r1 * c2), 0.0],
                  [0.0, -k_vco / f_out, 0.0]])
    phi = _expm(m / f_ref)
    x = np.array([0.0, 0.0, float(e0)])
    out = []
    for _ in range(int(n_edges)):
        out.append(x[2])
        x = x + np.array([0.0, i_cp * x[2] / c2, 0.0])
        x = phi @ x
    return np.array(out)


def closed_loop_sampled(f, i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """H(z) of the sampled loop at z = exp(j 2 pi f / f_ref): fb timing over ref timing.

    With x = (v1, v2, phi) (phi: fb's timing) and the pump's charge I_cp (phi_k - r_k) on
    C2 at each edge, x_{k+1} = P (I + B C) x_k - P B r_k, P = exp(M T), B = (0, I_cp/C2, 0),
    C = (0, 0, 1); H(z) = C (z I - P (I + B C))^-1 (-P B). H(1) = 1."""
    _check_loop(i_cp, k_vco, n, r1, c1, c2)
    f_out = n * f_ref
    m = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                  [1 / (r1 * c2), -1 / (r1 * c2), 0.0],
                  [0.0, -k_vco / f_out, 0.0]])
    p = _expm(m / f_ref)
    b = np.array([[0.0], [i_cp / c2], [0.0]])
    c = np.array([[0.0, 0.0, 1.0]])
    a = p @ (np.eye(3) + b @ c)
    out = []
    for fk in np.atleast_1d(np.asarray(f, dtype=float)):
        z = np.exp(2j * np.pi * fk / f_ref)
        out.append((c @ np.linalg.solve(z * np.eye(3) - a, -p @ b))[0, 0])
    return np.array(out)


def peaking_sampled_db(i_cp, k_vco, n, r1, c1, c2, f_ref=FREF):
    """Peaking (dB) of the sampled loop: max |H(z)| up to f_ref / 2, on a fine log grid."""
    f = np.logspace(3, math.log10(f_ref / 2), 2000)
    return float(20 * np.log10(max(np.max(np.abs(closed_loop_sampled(f, i_cp, k_vco, n, r1,
                                                                      c1, c2, f_ref))), 1.0)))


# ---------------------------------------------------------------- the loop at a corner

def loop_values(p, band, ndiv, code, f_ref=FREF):
    """(I_cp, K_vco, vctrl) of the loop locked at N f_ref in band with pump code: I_cp the
    mean of UP and DN at the lock vctrl, K_vco the band's slope there."""
    v = lock_vctrl(p, band, ndiv * f_ref)
    iu, idn = pump_current(p, code, v)
    return 0.5 * (iu + idn), ring_gain(p, band, v), v


def bandwidth_and_peaking(p, cases, f_ref=FREF):
    """Bandwidth and peaking of each case (band, N, pump code): a list of dicts with band,
    ndiv, code, vctrl, i_cp, k_vco, bw_hz, peaking_db (continuous time, the rows' figures)
    and peaking_sampled_db (the sampled loop's, for the record)."""
    out = []
    for band, ndiv, code in cases:
        i_cp, k_vco, v = loop_values(p, band, ndiv, code, f_ref)
        loop = (i_cp, k_vco, ndiv, p["r1_ohm"], p["c1_f"], p["c2_f"])
        out.append(dict(band=band, ndiv=ndiv, code=code, vctrl=v, i_cp=i_cp, k_vco=k_vco,
                        bw_hz=bandwidth_3db(*loop), peaking_db=peaking_db(*loop),
                        peaking_sampled_db=peaking_sampled_db(*loop, f_ref=f_ref)))
    return out


# ---------------------------------------------------------------- the step comparison

def step_start(p, band, ndiv, code, initial_error_s, f_ref=FREF, vctrl_offset_v=0.0):
    """A start at the lock vctrl of band for N f_ref, plus vctrl_offset_v (the loop bench
    gives the offset of its own start from where its loop settled, so that the model starts
    with the same frequency error as well as the same phase error)."""
    return dict(band=band, ndiv=ndiv, code=code,
                vctrl_v=lock_vctrl(p, band, ndiv * f_ref) + vctrl_offset_v,
                initial_error_s=initial_error_s)


def step_error_pct(err_loop, err_model):
    """The largest difference between the transistor loop's and the model's phase error at
    each reference edge, as a share of the loop's initial error (%), over the edges both
    have (both lists start at the first reference edge of the same start). Needs two or
    more edges each and an initial error that is not zero."""
    a = np.asarray(err_loop, dtype=float)
    b = np.asarray(err_model, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or a.size < 2 or b.size < 2:
        raise ValueError("need two or more phase errors from each")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("phase errors must be finite")
    if a[0] == 0:
        raise ValueError("the loop's initial phase error is zero: no step to compare")
    n = min(a.size, b.size)
    return float(100 * np.max(np.abs(a[:n] - b[:n])) / abs(a[0]))
