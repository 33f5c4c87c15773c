"""The ring's supply regulator's loop (bench ldo_loop, benches/ldo_loop.py): the Tian probe,
the loop gain it gives, the margins, and the ring's linear load.

Tian's method (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001): the loop is broken at one wire by a
0 V source and a 0 A current source, both zero in DC, so the operating point is the closed
loop's. probe_subckt writes a copy of a subcircuit with the wire at one device's gate cut:
the gate on a new node GATE_NODE (the load side, x), the old node (the driver side, y), and

    vtian x y dc 0 ac 0        (+ at x: ngspice's i(vtian) flows from x through it to y)
    itian 0 x dc 0 ac 0        (injects into x)

Two AC runs: (1) vtian ac 1: v1 = v(x), i1 = i(vtian); (2) itian ac 1: v2 = v(x), i2 =
i(vtian). With D = 2 (i1 v2 - v1 i2) + v1 + i2, the loop gain is T = 1 / (1 / D - 1)
(tian_loop_gain), in the convention of a negative-feedback loop: T is positive at low
frequency, the closed loop goes as 1 / (1 + T), and for a loop that is a driver of
transconductance gm and output admittance Go into a load admittance YL at the cut, T =
gm / (Go + YL) (tests/test_ldo.py holds the formula to that, to a loop with a node between
the cut and the driver's control, and, in ngspice, to a small linear loop cut by
probe_subckt).

Margins (margins): the unity-gain frequency where |T| falls through 1 (log-linear
interpolation between sweep points), the phase margin there, 180 deg + the phase of T,
wrapped into (-180, 180]; the gain margin -|T| in dB where the phase (unwrapped from the
sweep's first point, taken in (-180, 180]) passes -180 deg + k 360 deg. Several crossings:
the smallest margin of each kind (a phase crossing below the unity-gain frequency, a
conditionally stable loop, gives a negative gain margin). No phase crossing in the sweep:
the gain margin is -|T| in dB at the sweep's last point, a bound (Margins.gm_bound).

The ring's load (ring_load): the ring while it runs, from two runs of the oscillator path at
two vctrl values: its average current and voltage at each (run_averages, over whole periods
after a settle, the two halves of the window agreeing) give its incremental resistance r =
dV / dI and the voltage v0 = V - I r behind it, at the first run's point; its capacitance,
ring_capacitance, is the charge that the high half of its nodes holds per volt, I / (2 f V)
(the ring's nodes charge once a period each, so I / (f V) is its switched capacitance, with
its short-circuit current; half of them hang on vring through their on PMOS at any time).

Every function checks its input and raises ValueError on what it can't measure: missing,
garbled or non-finite arrays, a subcircuit or device not found once, a sweep too coarse to
follow the phase.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

GATE_NODE = "ng_tian"            # the pass device's gate after the cut (the load side)
PROBE_V = "vtian"                # the probe's 0 V source (its current: i(vtian))
PROBE_I = "itian"                # the probe's 0 A current source
# the widest phase step between two sweep points that unwrapping may follow (deg)
MAX_PHASE_STEP = 60.0


# ---------------------------------------------------------------- the probe

def _logical_lines(text):
    """text's lines with every '+' continuation joined to its line (as spice reads them)."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] = out[-1] + " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_lines(text, name):
    """The logical lines of subcircuit `name` in a netlist's text, from its .subckt line to
    its .ends; none, two definitions, or one without its .ends fail."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("the netlist is empty or not text")
    lines = _logical_lines(text)
    starts = [k for k, ln in enumerate(lines)
              if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
              and len(ln.split()) > 1 and ln.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ValueError(f"subcircuit {name} is defined {len(starts)} times in the netlist, "
                         "not once")
    k0 = starts[0]
    for k in range(k0 + 1, len(lines)):
        first = lines[k].split()[:1]
        if first and first[0].lower() == ".subckt":
            break
        if first and first[0].lower() == ".ends":
            return lines[k0:k + 1]
    raise ValueError(f"subcircuit {name} has no .ends")


def probe_subckt(text, name="ldo", device="XMP", new_name="ldo_tian"):
    """The text of a copy of subcircuit `name` (from a netlist's text), renamed new_name,
    with the wire at `device`'s gate cut by Tian's probe (the module header): the device's
    gate (its second node: a subcircuit-called MOS 'X d g s b model ...') moved to
    GATE_NODE, and the probe's two sources from GATE_NODE to the old gate node added before
    .ends. Nothing else changes. A device not found once, a line with too few nodes, or a
    netlist that already holds GATE_NODE or the probe's names fails."""
    block = subckt_lines(text, name)
    head = block[0].split()
    body = block[1:-1]
    for word in (GATE_NODE, PROBE_V, PROBE_I):
        if any(word.lower() in (w.lower() for w in ln.split()) for ln in body):
            raise ValueError(f"subcircuit {name} already holds {word}")
    hits = [k for k, ln in enumerate(body) if ln.split()[:1]
            and ln.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise ValueError(f"device {device} is found {len(hits)} times in subcircuit {name}, "
                         "not once")
    words = body[hits[0]].split()
    if len(words) < 6:
        raise ValueError(f"device {device}'s line has too few nodes: {body[hits[0]]!r}")
    gate = words[2]
    words[2] = GATE_NODE
    edited = list(body)
    edited[hits[0]] = " ".join(words)
    probe = [f"* Tian's probe (a bench fixture, urtide.ldo): the wire at {device}'s gate "
             f"cut, {gate} the driver's side",
             f"{PROBE_V} {GATE_NODE} {gate} dc 0 ac 0",
             f"{PROBE_I} 0 {GATE_NODE} dc 0 ac 0"]
    return "\n".join([" ".join([head[0], new_name] + head[2:])] + edited + probe
                     + [block[-1]]) + "\n"


def probe_gate(text, name="ldo", device="XMP"):
    """The node at `device`'s gate in subcircuit `name` (the wire probe_subckt cuts)."""
    block = subckt_lines(text, name)
    hits = [ln.split() for ln in block[1:-1]
            if ln.split()[:1] and ln.split()[0].lower() == device.lower()]
    if len(hits) != 1 or len(hits[0]) < 6:
        raise ValueError(f"device {device} is not found once in subcircuit {name}")
    return hits[0][2]


# ---------------------------------------------------------------- loop gain and margins

def _complex(name, x, n=None):
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if a.ndim != 1 or a.size < 3:
        raise ValueError(f"{name} must be a one-dimensional array of 3 values at least, "
                         f"got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if n is not None and a.size != n:
        raise ValueError(f"{name} has {a.size} values, not {n}")
    return a


def tian_loop_gain(v1, i1, v2, i2):
    """T(f) from the two runs of Tian's probe (the module header's convention)."""
    v1 = _complex("v1", v1)
    n = v1.size
    i1, v2, i2 = (_complex(k, x, n) for k, x in (("i1", i1), ("v2", v2), ("i2", i2)))
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 0):
        raise ValueError("Tian's determinant is zero at some frequency")
    den = 1.0 / d - 1.0
    if np.any(den == 0):
        raise ValueError("the loop gain is infinite at some frequency")
    return 1.0 / den


@dataclass(frozen=True)
class Margins:
    t0_db: float          # |T| at the sweep's first point (dB)
    fu_hz: float          # unity-gain frequency (the highest falling crossing of 0 dB)
    pm_deg: float         # phase margin: the smallest over the 0 dB crossings
    gm_db: float          # gain margin: the smallest over the -180 deg crossings
    f180_hz: float        # where that gain margin is read (the sweep's end when gm_bound)
    gm_bound: bool        # no -180 deg crossing in the sweep: gm_db is -|T| at its end
    crossings: int        # 0 dB crossings in the sweep


def _frequencies(f):
    f = np.asarray(f, dtype=float) if f is not None else None
    if f is None:
        raise ValueError("the frequencies are missing")
    if f.ndim != 1 or f.size < 3:
        raise ValueError("the frequencies must be a one-dimensional array of 3 values at "
                         "least")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("the frequencies must be finite and positive")
    if not np.all(np.diff(f) > 0):
        raise ValueError("the frequencies do not strictly increase")
    return f


def phase_deg(t):
    """The phase of T (deg), unwrapped from its first point, which lies in (-180, 180]; a
    step between points over MAX_PHASE_STEP (a sweep too coarse to follow) fails."""
    t = _complex("T", t)
    if np.any(t == 0):
        raise ValueError("the loop gain is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * math.ceil((ph[0] - 180.0) / 360.0)
    step = np.max(np.abs(np.diff(ph)))
    if step > MAX_PHASE_STEP:
        raise ValueError(f"the phase moves {step:.0f} deg between two sweep points: the "
                         "sweep is too coarse to follow it")
    return ph


def wrap_deg(x):
    """x (deg) wrapped into (-180, 180]."""
    return -((-x + 180.0) % 360.0 - 180.0)


def margins(f, t):
    """Margins of loop gain t (complex, the module header's convention) over frequencies f
    (Hz, rising). |T| below 1 at the sweep's start (no loop) or at or over 1 at its end (a
    sweep that ends before the unity-gain frequency) fails."""
    f = _frequencies(f)
    t = _complex("T", t, f.size)
    ph = phase_deg(t)
    mag = 20.0 * np.log10(np.abs(t))
    lf = np.log10(f)
    if mag[0] < 0:
        raise ValueError(f"|T| is {mag[0]:.1f} dB at the sweep's first point: no loop gain")
    if mag[-1] >= 0:
        raise ValueError(f"|T| is {mag[-1]:.1f} dB at the sweep's last point "
                         f"({f[-1]:.3g} Hz): the sweep ends before the unity-gain frequency")
    pms, fus = [], []
    for k in np.nonzero((mag[:-1] >= 0) != (mag[1:] >= 0))[0]:
        x = mag[k] / (mag[k] - mag[k + 1])
        pms.append(wrap_deg(180.0 + ph[k] + x * (ph[k + 1] - ph[k])))
        if mag[k] >= 0:
            fus.append(10 ** (lf[k] + x * (lf[k + 1] - lf[k])))
    band = np.floor((ph + 180.0) / 360.0)
    gms, fgs = [], []
    for k in np.nonzero(band[:-1] != band[1:])[0]:
        pc = -180.0 + 360.0 * max(band[k], band[k + 1])
        x = (pc - ph[k]) / (ph[k + 1] - ph[k])
        gms.append(-(mag[k] + x * (mag[k + 1] - mag[k])))
        fgs.append(10 ** (lf[k] + x * (lf[k + 1] - lf[k])))
    if gms:
        j = int(np.argmin(gms))
        gm, f180, bound = gms[j], fgs[j], False
    else:
        gm, f180, bound = -float(mag[-1]), float(f[-1]), True
    return Margins(t0_db=float(mag[0]), fu_hz=float(max(fus)), pm_deg=float(min(pms)),
                   gm_db=float(gm), f180_hz=float(f180), gm_bound=bound,
                   crossings=len(pms))


# ---------------------------------------------------------------- the ring's load

@dataclass(frozen=True)
class RunAverages:
    """A run's averages over whole periods after its settle: f (Hz), and each signal's
    mean (SI units), from the window's two halves, which agreed."""
    f: float
    mean: dict
    halves: dict


def run_averages(t, vd, signals, settle_s, nper, tol, f_tol=0.01):
    """Averages of signals ({name: array on t}) over the nper whole periods of vd (rising
    zero crossings of the ring's differential phase) that follow settle_s; tol ({name:
    (absolute, relative)}) bounds the difference of the window's two halves (a run not
    settled fails), and f_tol (relative) the two halves' frequencies. nper must be even;
    fewer crossings than needed fail."""
    from urtide.measure import crossings, window_mean
    if not isinstance(nper, int) or nper < 2 or nper % 2:
        raise ValueError(f"nper must be an even number of periods, got {nper!r}")
    tc = crossings(t, vd, 0.0, "rise")
    tc = tc[tc > settle_s]
    if tc.size < nper + 1:
        raise ValueError(f"{tc.size} rising crossings after {settle_s * 1e9:.1f} ns, "
                         f"{nper + 1} needed")
    ta, tb, tcn = tc[0], tc[nper // 2], tc[nper]
    f1, f2 = (nper // 2) / (tb - ta), (nper // 2) / (tcn - tb)
    mean, halves = {}, {}
    for name, x in signals.items():
        a = window_mean(t, x, ta, tb)
        b = window_mean(t, x, tb, tcn)
        m = window_mean(t, x, ta, tcn)
        absol, rel = tol.get(name, (math.inf, math.inf))
        if abs(a - b) > max(absol, rel * abs(m)):
            raise ValueError(f"{name} is not settled: {a:.6g} then {b:.6g} over the "
                             "window's halves")
        mean[name], halves[name] = m, (a, b)
    if abs(f1 - f2) > f_tol * 0.5 * (f1 + f2):
        raise ValueError(f"the ring is not settled: {f1 / 1e6:.1f} then {f2 / 1e6:.1f} MHz")
    return RunAverages(f=nper / (tcn - ta), mean=mean, halves=halves)


def ring_load(v1, i1, v2, i2):
    """(r, v0): the ring's incremental resistance dV / dI (ohm) from its mean voltage and
    current at two points, and the voltage behind it, v0 = v1 - i1 r, at the first point.
    Equal voltages, a current that does not rise with the voltage, or a current that is not
    positive fail."""
    vals = [v1, i1, v2, i2]
    if any(not isinstance(x, (int, float)) or not math.isfinite(x) for x in vals):
        raise ValueError(f"the ring's points {vals!r} are not finite numbers")
    if i1 <= 0 or i2 <= 0:
        raise ValueError(f"the ring's currents {i1!r}, {i2!r} are not positive")
    if abs(v2 - v1) < 1e-4:
        raise ValueError(f"the two points' voltages {v1!r} and {v2!r} are too close for a "
                         "slope")
    g = (i2 - i1) / (v2 - v1)
    if g <= 0:
        raise ValueError(f"the ring's current falls as its voltage rises ({g!r} S)")
    return 1.0 / g, v1 - i1 / g


def ring_capacitance(i, f, v):
    """The ring's capacitance at vring (F): I / (2 f V) (the module header)."""
    for name, x in (("i", i), ("f", f), ("v", v)):
        if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
            raise ValueError(f"{name} = {x!r} is not a finite positive number")
    return i / (2.0 * f * v)


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def echo_values(log, tag, names):
    """{name: float} from the log's one line 'TAG name1 value1 name2 value2 ...'; a missing,
    repeated or garbled line fails."""
    found = [ln.split() for ln in log.splitlines() if ln.split()[:1] == [tag]]
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines '{tag} ...', not one")
    words = found[0][1:]
    if len(words) != 2 * len(names) or words[::2] != list(names):
        raise ValueError(f"the line '{tag} ...' does not hold {names}: {words}")
    out = {}
    for n, x in zip(words[::2], words[1::2]):
        if not re.fullmatch(_NUMBER, x):
            raise ValueError(f"{tag}: {n} = {x!r} is not a number")
        out[n] = float(x)
    return out
