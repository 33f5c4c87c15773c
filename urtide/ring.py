"""The ring deck and its frequency measurement, shared by the benches that need the ring alone.

The deck (deck_head) is the oscillator as spice/pll.spice builds it, from the subcircuits
of spice/ring_harness.spice: osc_core (the bias block, the V2I, the ring with its four
ring_stage and eight band_bank, the wire loads that spice/pll.spice puts on their nets,
and a diode-connected NMOS on the bias's pump output ib_cp standing in for the pump's
input diode) and osc_lanes (the loads that the ring's nodes see in the loop: each phase's
wire, eight phase buffers, each with its 100 fF lane load, lane 0's output with the
divider's input and every other lane with its stand-in). Bench ring_phases
(benches/ring_phases.sp) places the same two subcircuits with the same sources:
tests/test_ring_phases.py holds its source lines to source_lines(). vctrl comes through
1 kohm with 1 pF, the band bits and en through 1 kohm from {vdd}-level sources. Ring and
V2I draw from vdd through a 0 V ammeter (vsense); the bias and the buffers straight from
vdd.

Frequency: zero crossings of v(ph0) - v(ph4) after start-up (the ring is kicked with .ic
on ph0 and ph4; everything else starts from the operating point), over nper periods;
the first and the second half must agree within 0.5 % (settled) or the run fails. Each
run's time step is a fraction of the period expected for it (an ngspice expression, so
one deck can chain runs whose guesses come from the runs before).

The band a bench runs in at a target frequency is the logic's search's (urtide.preset,
urtide.logic.search_band). serving_band here is bench ring_phases's own rule, which its
deck (ngspice's control language, one mismatch sample a run) applies to the bands' window
ends and its post script checks: the bands' middles (fmin + fmax) / 2 over the control
window fall as the code rises; of the two adjacent bands whose middles bracket the
target, the one in which the target's vctrl, interpolated linearly between the window's
ends, lies nearer the middle of the window.

The preset (preset): the vctrl for a frequency in a given band (vctrl_for) from runs with
the loop deck's own time step and tolerances (NUMERICS), read 5 to 19 ns after the ring
starts, as the loop starts 4 to 9 ns after it. urtide.preset gives it the search's band;
the loop bench presets its loop with it, bench budget its noise budget and bench
ring_spacing its phase spacing run.
"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from urtide.measure import crossings, window_mean
from urtide.spec import LANE_LOAD
from urtide.spice import ROOT, SpiceError, corner_includes, read_wrdata, run

VMIN, VMAX = 0.35, 0.80          # control window (V): the pump's matched window
CODES = list(range(32))          # band codes, 0 = fastest band
SAVES = "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"
# rshunt 1e12 ohm, every node to ground (1.3 pA at 1.26 V, against the ring's milliampere and
# the bias's 20 uA units): the operating point's homotopy passed through a singular matrix at
# an rppd's inner node (n.xosc.xbias.xrh1.nr1#i2 in the preset's deck at ff_hot, the
# clean-clone CI of 74c25e0; a warning that the runner fails), and with it the same deck ran
# without one and to the same periods within 1e-5 (a scratch rerun of that deck); bench
# ring_start and the pump's leg decks took it for the same reason
OPTIONS = ".options method=trap rshunt=1e12"


@dataclass(frozen=True)
class Accuracy:
    """How one frequency run is made: nper periods measured after settle periods (and at
    least min_settle_s), steps time steps a period at most; the run's two halves must
    agree within settle_tol (relative)."""
    nper: int = 6
    settle: int = 3
    steps: int = 50
    min_settle_s: float = 2e-9
    settle_tol: float = 0.005


ACCURATE = Accuracy()
# the band table's runs (ring_bands) and, SEARCH, bench ring_phases's band search (its deck's
# settings, tests/test_ring_phases.py). The ring settles
# from its kick within about 10 ns (ss, band 3, vctrl 0.35 V: 622, 613, 610, 609, 608 MHz
# over its first periods, a scratch run of the ring deck with a 33 ps step), so every run skips
# 4 ns at least; at 30 steps a period one crossing can be read 27 ps off (ss, the same
# band: two single periods read 599.9 and 607.1 MHz where the 33 ps run gave 610 and
# 609), so the halves are two periods each and may differ by 1 %
TABLE = Accuracy(nper=4, settle=2, steps=30, min_settle_s=4e-9, settle_tol=0.01)
SEARCH = Accuracy(nper=4, settle=2, steps=20, min_settle_s=4e-9, settle_tol=0.01)


# ---------------------------------------------------------------- the deck

# The oscillator path as the ring benches hold it: spice/ring_harness.spice's subcircuits
# osc_core (bias, V2I, ring, the wire loads of spice/pll.spice on their nets, the pump's
# input-diode stand-in) and osc_lanes (each phase's wire, the eight phase buffers with their
# lane loads, the divider's input on lane 0 and its stand-in on every other lane). The ring's
# V2I and ring draw from vdd_ro, which the ammeter vsense feeds from vdd; the bias and the
# buffers draw straight from vdd. en (the V2I's, the ring's and the buffers' enable) and
# the band code b4..b0 each through 1 kohm from a {vdd}-level source (ven, vbB), vctrl
# through 1 kohm with 1 pF (vvc), whose dc a control block alters (set_code).
HARNESS = ROOT / "spice" / "ring_harness.spice"
PHASES = " ".join(f"ph{k}" for k in range(8))
LANES = " ".join(f"clk{k}" for k in range(8))
OSC_CORE = f"xosc vctrl en en ereg b4 b3 b2 b1 b0 {PHASES} vbp vring vdd_ro vdd 0 osc_core"
OSC_LANES = f"xlanes {PHASES} {LANES} vbp en vdd 0 osc_lanes"
# The lanes as bench ring_start and bench osc_wake load the ring (the harness's osc_lane0:
# lane 0's buffer with its lane load, kit capacitors for the other buffer inputs)
OSC_LANE0 = f"xlane0 {PHASES} clk0 vbp en vdd 0 osc_lane0"


def lane0_lines():
    """The lines that place osc_lane0 with its lane load (urtide.spec.LANE_LOAD)."""
    return [f".param lane_load={LANE_LOAD}", OSC_LANE0]

# The ring cell alone on the ring decks' lines (bench ring_core's deck)
RING_CELL = f"xring {PHASES} b4 b3 b2 b1 b0 en vring vdd_ro 0 ring"
AMMETER = "vsense vdd vdd_ro 0"
# A kit capacitor that loads a ring node as one phase buffer's input does (cells/phase_buf.sch:
# cap_cmim 2.17 x 2.17 um, about 7.4 fF; the buffer's small-signal input is 8.9 fF at tt,
# phase_buf_drive's cin_ff, but its gates load the node less over the large swing), and the
# buffer inputs on each ring node in the loop (phk is the inp of one buffer and the inn of
# another): bench ring_core loads the ring alone with them, bench ring_start every buffer
# input but lane 0's.
DUMMY_LOAD = "cap_cmim w=2.17u l=2.17u"
BUFFER_INPUTS_PER_NODE = 2


def enable_lines():
    """The enable (high) and the regulator's enable ereg (low: the direct mode; mode_lines
    sets it)."""
    return ["ven en_src 0 {vdd}", "ren en_src en 1k", "vereg ereg_src 0 0", "rereg ereg_src ereg 1k"]


MODES = ("direct", "regulated")


def mode_lines(head, mode):
    """head (deck_head's lines) in mode: 'direct' as written, 'regulated' with the
    regulator's enable source at {vdd}; the source must be there once."""
    if mode not in MODES:
        raise SpiceError(f"mode {mode!r} is not one of {MODES}")
    hits = [i for i, ln in enumerate(head) if ln.split()[:1] == ["vereg"]]
    if len(hits) != 1:
        raise SpiceError(f"the ring deck has {len(hits)} sources vereg, not one")
    out = list(head)
    if mode == "regulated":
        out[hits[0]] = "vereg ereg_src 0 {vdd}"
    return out


def band_lines():
    return [ln for b in range(5) for ln in (f"vb{b} b{b}_src 0 0", f"rb{b} b{b}_src b{b} 1k")]


def kick(vdd):
    """The start: ph0 and ph4 apart by .ic, every other node from the operating point."""
    return f".ic v(ph0)=0 v(ph4)={0.7 * vdd:.3f}"


def source_lines():
    """The ring deck's supply, ammeter, enable, vctrl and band sources (no circuit)."""
    return ["vdd vdd 0 {vdd}",
            "* the V2I and the ring draw through this ammeter; the bias and the buffers "
            "straight from vdd",
            AMMETER, *enable_lines(), f"vvc vc_src 0 {VMIN}", "rvc vc_src vctrl 1k",
            "cvc vctrl 0 1p", *band_lines()]


def deck_head(env, title, options=OPTIONS):
    """Title, includes, the sources and the oscillator path (osc_core and osc_lanes of
    spice/ring_harness.spice), the kick, without .control; options: the deck's .options
    line."""
    return [
        f"* ring ({title}): bias + v2i + ring with band banks + phase buffers and their lane "
        f"loads, corner {env['SIGNOFF_CORNER']}",
        "* measures: ring frequency from zero crossings of v(ph0)-v(ph4), supply current "
        "of ring + v2i (vsense)",
        *corner_includes(env),
        f".include {HARNESS}",
        options,
        *source_lines(),
        OSC_CORE,
        OSC_LANES,
        kick(env["vdd"]),
    ]


def set_code(code, vdd):
    """alter lines that put band code on b4..b0."""
    return [f"alter vb{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(5)]


def run_block(tag, fest, margin, acc=ACCURATE, step_margin=None):
    """Control lines for one transient. fest is an expression for the expected
    frequency (Hz); margin widens the time window, step_margin (default: margin)
    shortens the step, for a guess that may be low. Echoes
    'ringres TAG ta tb tc iavg vring vmax vmin' and keeps the frequency in the
    control variable f_TAG (variables outlive 'destroy all', vectors do not)."""
    if step_margin is None:
        step_margin = margin
    return [
        f"let fe_ = {fest}",
        f"let tmax_ = 1/({acc.steps}*fe_*{step_margin})",
        f"let tset_ = {acc.settle}*{margin}/fe_",
        f"if tset_ < {acc.min_settle_s:.3e}",
        f"let tset_ = {acc.min_settle_s:.3e}",
        "end",
        f"let tstop_ = tset_ + ({acc.nper}+1)*{margin}/fe_",
        "set tmax_s = $&tmax_",
        "set tset_s = $&tset_",
        "set tstop_s = $&tstop_",
        "tran $tmax_s $tstop_s 0 $tmax_s",
        "let vd_ = v(ph0) - v(ph4)",
        "meas tran ta_ when vd_=0 rise=1 td=$tset_s",
        f"meas tran tb_ when vd_=0 rise={acc.nper // 2 + 1} td=$tset_s",
        f"meas tran tc_ when vd_=0 rise={acc.nper + 1} td=$tset_s",
        "meas tran ia_ avg i(vsense) from=$&ta_ to=$&tc_",
        "meas tran vra_ avg v(vring) from=$&ta_ to=$&tc_",
        "meas tran vrx_ max v(ph1) from=$&ta_ to=$&tc_",
        "meas tran vrn_ min v(ph1) from=$&ta_ to=$&tc_",
        f"echo ringres {tag} $&ta_ $&tb_ $&tc_ $&ia_ $&vra_ $&vrx_ $&vrn_",
        f"let ff_ = {acc.nper}/(tc_ - ta_)",
        f"set f_{tag} = $&ff_",
        "destroy all",
    ]


def parse(log, tags, nper=ACCURATE.nper, settle_tol=ACCURATE.settle_tol):
    """Results per tag from the 'ringres' lines of a log: dict with f (Hz), i (A drawn),
    vring, vmax, vmin (V). nper: the periods each run measured (an even number); the
    frequencies of its two halves must agree within settle_tol (relative)."""
    if nper < 2 or nper % 2:
        raise ValueError(f"nper must be an even number of periods, got {nper!r}")
    res = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 9 and p[0] == "ringres":
            ta, tb, tc, ia, vr, vx, vn = (float(x) for x in p[2:])
            if not (tc > tb > ta > 0):
                raise SpiceError(f"run {p[1]}: crossings {ta} {tb} {tc} out of order")
            f = nper / (tc - ta)
            f1 = (nper // 2) / (tb - ta)
            f2 = (nper // 2) / (tc - tb)
            if abs(f1 - f2) > settle_tol * f:
                raise SpiceError(f"run {p[1]}: not settled ({f1 / 1e6:.1f} then "
                                 f"{f2 / 1e6:.1f} MHz)")
            res[p[1]] = {"f": f, "i": ia, "vring": vr, "vmax": vx, "vmin": vn}
    missing = [t for t in tags if t not in res]
    if missing:
        raise SpiceError(f"no result for runs {missing[:5]}")
    return res


def deck_at(env, band, vctrl, title):
    """deck_head with its vctrl and band sources set to vctrl and band (each source must be
    there once)."""
    vdd = env["vdd"]
    head = deck_head(env, title)
    values = {"vvc": f"vc_src 0 {vctrl:.6f}"}
    values.update({f"vb{b}": f"b{b}_src 0 {vdd if (band >> b) & 1 else 0.0}" for b in range(5)})
    for name, value in values.items():
        hits = [i for i, ln in enumerate(head) if ln.split()[:1] == [name]]
        if len(hits) != 1:
            raise SpiceError(f"the ring deck has {len(hits)} sources named {name}, not one")
        head[hits[0]] = f"{name} {value}"
    return head


def control_head():
    return [".control", "set num_threads=1", SAVES]


def control_tail():
    return ["echo urtide_done", ".endc", ".end"]


def points_run(env, code, vlist, fguess, folder, name, margin=1.3, acc=ACCURATE,
               options=OPTIONS, mode="direct"):
    """One band at several vctrl values, in one deck; fguess: expected frequency (Hz) of
    each point, or one value for all; options: the deck's .options line; mode: the ring's
    supply mode (mode_lines). Returns the list of results (parse's dicts)."""
    if not isinstance(fguess, (list, tuple)):
        fguess = [fguess] * len(vlist)
    vdd = env["vdd"]
    ctl = control_head() + set_code(code, vdd)
    tags = []
    for j, v in enumerate(vlist):
        tag = f"p{j}"
        ctl.append(f"alter vvc dc = {v:.5f}")
        ctl += run_block(tag, f"{fguess[j]:.6e}", margin, acc)
        tags.append(tag)
    ctl += control_tail()
    head = mode_lines(deck_head(env, name, options), mode)
    log = run("\n".join(head + ctl) + "\n", folder, name=name)
    res = parse(log, tags, acc.nper, acc.settle_tol)
    return [res[t] for t in tags]


# ---------------------------------------------------------------- band rule and vctrl

def interp_v(vs, fs, target):
    """vctrl at which the piecewise-linear f(v) through (vs, fs) reaches target."""
    for k in range(len(vs) - 1):
        f0, f1 = fs[k], fs[k + 1]
        if (f0 - target) * (f1 - target) <= 0 and f1 != f0:
            return vs[k] + (target - f0) * (vs[k + 1] - vs[k]) / (f1 - f0)
    raise SpiceError(f"{target / 1e6:.0f} MHz is not reached between vctrl "
                     f"{vs[0]:.3f} and {vs[-1]:.3f} V (f {fs[0] / 1e6:.1f} .. "
                     f"{fs[-1] / 1e6:.1f} MHz)")


def parabola_v(vs, fs, target):
    """vctrl where the parabola through three points (vs rising) reaches target, inside
    [vs[0], vs[2]]; none or two there fails."""
    if len(vs) != 3 or len(fs) != 3 or not vs[0] < vs[1] < vs[2]:
        raise ValueError(f"three points with rising vctrl needed, got {vs!r}")
    a, b, c = np.polyfit(vs, fs, 2)
    roots = np.roots([a, b, c - target]) if a != 0 else np.array([(target - c) / b])
    inside = [float(r.real) for r in roots
              if abs(r.imag) < 1e-12 and vs[0] - 1e-9 <= r.real <= vs[2] + 1e-9]
    if len(inside) != 1:
        raise SpiceError(f"{target / 1e6:.1f} MHz: no single vctrl in {vs[0]:.3f} .. "
                         f"{vs[2]:.3f} V on the band's curve (f {[f / 1e6 for f in fs]})")
    return inside[0]


@dataclass(frozen=True)
class Point:
    """A band's operating point for a target: vctrl (V), gain kvco (Hz/V) and the ring +
    V2I current i (A) there, and the three runs it came from (vlist, results)."""
    vctrl: float
    kvco: float
    i: float
    vlist: tuple
    results: tuple


def vctrl_for(env, code, ends, target, folder, cheap, accurate, options=OPTIONS, dv=0.02,
              mode="direct"):
    """The operating point of band `code` at frequency target (Hz), the same way for every
    bench: ends = (fmin, fmax) at the window's ends (Hz); a run of accuracy cheap at the
    window's middle and a parabola through the three give an estimate; three runs of
    accuracy accurate at the estimate and +-dv, and a parabola through them, give
    vctrl, the gain (its slope there) and the current (interpolated). In the regulated
    mode (mode_lines) the ends, which are the direct mode's, serve only as the guesses of
    cheap runs at the window's ends beside its middle: the regulated ring runs 4 to 10 %
    slower at the same vctrl (bench supply_push)."""
    fmin, fmax = ends
    vmid = 0.5 * (VMIN + VMAX)
    if mode == "regulated":
        r = points_run(env, code, [VMIN, vmid, VMAX], [0.9 * fmin, 0.45 * (fmin + fmax),
                                                       0.9 * fmax],
                       folder, "ends", margin=1.3, acc=cheap, options=options, mode=mode)
        fmin, fm, fmax = (x["f"] for x in r)
    else:
        fm = points_run(env, code, [vmid], 0.5 * (fmin + fmax), folder, "middle",
                        margin=1.2, acc=cheap, options=options, mode=mode)[0]["f"]
    v_est = parabola_v([VMIN, vmid, VMAX], [fmin, fm, fmax], target)
    vlist = [v_est - dv, v_est, v_est + dv]
    res = points_run(env, code, vlist, [target * (1 + 1.1 * (v - v_est)) for v in vlist],
                     folder, "point", margin=1.1, acc=accurate, options=options, mode=mode)
    fs = [r["f"] for r in res]
    v = parabola_v(vlist, fs, target)
    a2, a1, _ = np.polyfit(vlist, fs, 2)
    kvco = 2 * a2 * v + a1
    i = float(np.polyval(np.polyfit(vlist, [r["i"] for r in res], 2), v))
    if not (kvco > 0 and i > 0):
        raise SpiceError(f"band {code} at {v:.4f} V: gain {kvco!r} Hz/V or current {i!r} A "
                         f"is not positive")
    return Point(v, kvco, i, tuple(vlist), tuple(res))


def _offcentre(fmin, fmax, target):
    """Distance of the target's interpolated vctrl from the window's middle, as a share
    of the window (0 = middle, 0.5 = an end)."""
    return abs(target - 0.5 * (fmin + fmax)) / (fmax - fmin)


def serving_band(range_of, target, codes=CODES):
    """The band that serves target (Hz or MHz, in range_of's unit): see the module header.

    range_of(code) returns (fmin, fmax), the band's frequencies at the window's ends; it
    is called for the codes that a binary search over the middles needs (five of 32, and
    the other band of the final pair), not for the end codes unless the search reaches
    them. A band whose fmax is not above its fmin, middles that do not fall with the code
    among the bands looked at, or a chosen band that does not hold the target, fails.
    """
    codes = sorted(codes)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"band codes {codes} are not two or more consecutive codes")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise ValueError(f"target {target!r} is not a positive frequency")
    seen = {}

    def mid(code):
        if code not in seen:
            fmin, fmax = (float(x) for x in range_of(code))
            if not (math.isfinite(fmin) and math.isfinite(fmax) and fmax > fmin > 0):
                raise ValueError(f"band {code}: range {fmin!r} .. {fmax!r} is not rising")
            seen[code] = (fmin, fmax)
            looked = sorted(seen)
            m = [0.5 * sum(seen[c]) for c in looked]
            if any(b >= a for a, b in zip(m, m[1:])):
                raise ValueError("band middles do not fall with the code: "
                                 + ", ".join(f"{c}: {x!r}" for c, x in zip(looked, m)))
        return 0.5 * sum(seen[code])

    # invariant: the target is below the middle of every looked-at band up to lo and
    # above that of every looked-at band from hi on. The next band looked at is the one
    # where the period, interpolated linearly in the code between the nearest bands
    # looked at, gives the target (a bisection until two are known); each step narrows
    # (lo, hi), so the bracket found is the one that bisection finds.
    lo, hi = codes[0], codes[-1]
    while hi - lo > 1:
        known = sorted(c for c in seen if lo <= c <= hi)
        m = (lo + hi) // 2
        if len(known) >= 2:
            ca, cb = known[0], known[-1]
            pa, pb = 1.0 / mid(ca), 1.0 / mid(cb)
            guess = ca + (1.0 / target - pa) * (cb - ca) / (pb - pa)
            m = min(hi - 1, max(lo + 1, int(round(guess))))
            if m in seen:       # already looked at: step towards the target
                m = m + 1 if mid(m) >= target else m - 1
                m = min(hi - 1, max(lo + 1, m))
                if m in seen:
                    m = (lo + hi) // 2
        if mid(m) >= target:
            lo = m
        else:
            hi = m
    mid(lo)
    mid(hi)
    if target >= mid(lo) and lo == codes[0]:
        pick = [lo]
    elif target <= mid(hi) and hi == codes[-1]:
        pick = [hi]
    else:
        pick = [lo, hi]
    band = min(pick, key=lambda c: (_offcentre(*seen[c], target), c))
    fmin, fmax = seen[band]
    if not fmin <= target <= fmax:
        raise ValueError(f"band {band} ({fmin!r} .. {fmax!r}) is the nearest to {target!r} "
                         f"and does not hold it")
    return band


# ---------------------------------------------------------------- the loop's preset

@dataclass(frozen=True)
class Numerics:
    """ngspice's time step and tolerances for the loop deck (bench loop) and the preset's
    accurate ring runs; halved() is the convergence run's (URTIDE_LOOP_CONVERGENCE=1)."""
    step: float = 33e-12     # largest time step (about 50 a ring period at 600 MHz)
    corner_gap: float = 66e-12   # the reference's extra corners (bench loop's ref_source)
    reltol: float = 1e-3
    abstol: float = 1e-12
    vntol: float = 1e-6
    chgtol: float = 1e-13
    trtol: float = 7.0
    klu: bool = False

    def options(self):
        # rshunt as in OPTIONS
        return (f".options method=trap rshunt=1e12 reltol={self.reltol:g} "
                f"abstol={self.abstol:g} vntol={self.vntol:g} chgtol={self.chgtol:g} "
                f"trtol={self.trtol:g}" + (" klu" if self.klu else ""))

    def halved(self):
        return replace(self, step=self.step / 2, reltol=self.reltol / 2,
                       abstol=self.abstol / 2, vntol=self.vntol / 2,
                       chgtol=self.chgtol / 2, trtol=self.trtol / 2)


NUMERICS = Numerics()


@dataclass(frozen=True)
class Preset:
    band: int
    vctrl: float             # V, for f in the ring deck
    kvco: float              # Hz/V there, from the accurate runs


def preset(env, band, ends, fout, folder, num=NUMERICS, mode="direct"):
    """The vctrl for fout in band on the ring deck at this corner, and the gain there (the
    module header: the loop's preset): vctrl_for, a TABLE run at the middle of the window
    (ends: the band's frequencies at the window's ends, for the estimate) and three accurate
    runs with num's time step and tolerances, 5 to 19 ns after the ring starts, as the loop
    starts 4 to 9 ns after it. The band is the caller's (urtide.preset: the search's)."""
    steps = max(8, round(1.0 / (num.step * fout)))
    acc = Accuracy(nper=8, settle=3, steps=steps, min_settle_s=5e-9)
    pt = vctrl_for(env, band, ends, fout, folder, TABLE, acc, num.options(), mode=mode)
    return Preset(band, pt.vctrl, pt.kvco)


# ---------------------------------------------------------------- the band table

@dataclass(frozen=True)
class Chain:
    """How the band table is measured (band_table): one transient a control level and
    group of GROUP codes, the ring kicked once, its band code stepping from one code to the
    next in rising order (slower band) while vctrl is held; at each code the whole periods
    after the step are skipped (settle_periods) and the next `meas` measured. steps: the
    largest time step is the period of the group's fastest guess over this; margin widens
    each code's time slot over its guess. The measured periods must agree within meas_tol,
    and the one before them lie within step_tol of their mean (a gross failure: a ring
    that stopped or changed mode)."""
    steps: int = 30
    start_settle: int = 3
    settle: int = 2
    settle_released: float = 1.0
    meas: int = 2
    meas_tol: float = 0.01
    step_tol: float = 0.15
    margin: float = 1.05
    group: int = 8

    def doubled(self):
        """The convergence run's: twice the steps a period, the settles and the count."""
        return replace(self, steps=2 * self.steps, start_settle=2 * self.start_settle,
                       settle=2 * self.settle, settle_released=2 * self.settle_released,
                       meas=2 * self.meas)


# The settle after a band step. A capacitor switched on has its bottom plate grounded at
# once; one switched off has its plate taken to its node's level by the minimum PMOS that
# holds it (cells/band_bank.sch), over a few periods. Scratch chains of the ring deck at
# tt, vctrl 0.35 V, 25 steps a period, periods after each step (MHz): 2 -> 3 (bit 0 on)
# 488.7, 489.9, 490.2, 490.3, then flat; 3 -> 4 (3 units off) 467.2, 469.2, 469.9, 470.5,
# 470.7, 470.7, 470.7; 7 -> 8 (7 off) 369, 397.0, 398.9, 399.8, 400.2, 400.5, 400.7, 400.7;
# 15 -> 16 (15 off) 284, 308.9, 310.9, 311.7, 312.1, 312.3, 312.4, 312.5, 312.6: the
# settle grows with the capacitance switched off, about as its logarithm, so a step skips
# settle + ceil(settle_released log2(1 + units switched off)) whole periods: 2 after bit 0
# on, 4 after 3 -> 4, 5 after 7 -> 8, 6 after 15 -> 16. The convergence run (doubled():
# 60 steps a period, every settle and the count doubled) on the same level, all 32 codes:
# this table within 0.20 % of it (mean -0.09 %, the time step's share), as bench
# ring_bands's single runs (0.16 %) and the table with twice these settles after a release
# (0.18 %); with one measured period instead of two, 0.20 % (scratch runs of
# urtide.ring.band_table at tt, vctrl 0.35 V, on the ring deck of signoff's tt run).
BAND_TABLE = Chain()


def released_units(prev, code):
    """Unit capacitors switched off when the band code steps from prev to code (bit k of
    the bank is 2^k units, cells/band_bank.sch)."""
    for name, c in (("prev", prev), ("code", code)):
        if not (isinstance(c, int) and 0 <= c <= 31):
            raise ValueError(f"{name} {c!r} is not a band code")
    return prev & ~code


def settle_periods(prev, code, acc=BAND_TABLE):
    """Whole periods a chain skips at code after the step from prev (None: the chain's
    first code, after the kick)."""
    if prev is None:
        return acc.start_settle
    units = released_units(prev, code)
    return acc.settle + (math.ceil(acc.settle_released * math.log2(1 + units)) if units else 0)


@dataclass(frozen=True)
class Segment:
    """One code of a chain: band code, vctrl, the time its band lines step (s) and the end
    of its slot (s), and the whole periods to skip before measuring."""
    code: int
    vctrl: float
    t_step: float
    t_end: float
    settle: int


CHAIN_START_S = 1e-9             # a chain's first code starts here, after the .ic kick


def table_schedule(codes, vctrl, guess, acc=BAND_TABLE, start_s=CHAIN_START_S):
    """Segments for codes (rising) at one vctrl: each lasts margin times (its settle + meas
    + 1) periods of its guess guess(code) (Hz): the part period after the step, the skipped
    ones, the measured ones."""
    codes = [int(c) for c in codes]
    if not codes or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError(f"codes {codes} are not rising")
    segs, t, prev = [], start_s, None
    for c in codes:
        fg = guess(c)
        if not (isinstance(fg, (int, float)) and math.isfinite(fg) and fg > 0):
            raise ValueError(f"band {c}: frequency guess {fg!r}")
        settle = settle_periods(prev, c, acc)
        dur = acc.margin * (settle + acc.meas + 1.0) / fg
        segs.append(Segment(c, float(vctrl), t, t + dur, settle))
        t += dur
        prev = c
    return segs


def table_windows(t_cross, segments, acc=BAND_TABLE):
    """Each segment's measured stretch (t_a, t_b) and frequency from the rising zero
    crossings t_cross of ph0 - ph4, or None where the segment holds too few crossings.

    In a segment [t_step, t_end) the crossings c0, c1, ... after t_step are taken (c0 ends
    the part period in which the band stepped); with s = the segment's settle, the
    frequency is meas / (c[s + meas] - c[s]). The measured periods must agree within
    meas_tol and the one before them, c[s] - c[s - 1], within step_tol of their mean, else
    the run fails."""
    t_cross = np.asarray(t_cross, dtype=float)
    if t_cross.ndim != 1 or not np.all(np.isfinite(t_cross)):
        raise ValueError("crossings must be a one-dimensional array of finite times")
    if t_cross.size > 1 and not np.all(np.diff(t_cross) > 0):
        raise ValueError("crossings are not increasing")
    out = []
    for seg in segments:
        if seg.settle < 1:
            raise ValueError("a segment must skip at least one period")
        c = t_cross[(t_cross > seg.t_step) & (t_cross < seg.t_end)]
        if c.size < seg.settle + acc.meas + 1:
            out.append(None)
            continue
        per = np.diff(c[seg.settle - 1:seg.settle + acc.meas + 1])
        before, meas = per[0], per[1:]
        mean = meas.mean()
        where = f"band {seg.code} at {seg.vctrl:.3f} V: periods " + \
            ", ".join(f"{x * 1e12:.1f}" for x in per) + " ps"
        if meas.max() - meas.min() > acc.meas_tol * mean:
            raise SpiceError(where + f": the measured ones differ by over {acc.meas_tol:.0%}")
        if abs(before - mean) > acc.step_tol * mean:
            raise SpiceError(where + f": the first differs by over {acc.step_tol:.0%}")
        ta, tb = c[seg.settle], c[seg.settle + acc.meas]
        out.append((float(ta), float(tb), acc.meas / (tb - ta)))
    return out


def _pwl(times_values, edge=50e-12):
    """PWL points for a source that steps to each (t, value) in turn (value at 0 first)."""
    pts = [f"0 {times_values[0][1]:.6g}"]
    prev = times_values[0][1]
    for t, v in times_values[1:]:
        if v != prev:
            pts.append(f"{t:.6e} {prev:.6g} {t + edge:.6e} {v:.6g}")
            prev = v
    return "pwl(" + " ".join(pts) + ")"


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise SpiceError(f"the ring deck's line {old!r} is not found once")
    return text.replace(old, new)


TABLE_WAVES = ["v(ph0)", "v(ph4)", "v(en)", "v(vring)", "i(vsense)"]
EN_RISE_S = 1e-9                 # en's step in a deck started from en (from_en)


def table_deck(env, segments, tmax, wave, from_en=False, options=None):
    """The ring deck (deck_head) with its band sources stepping through the segments at
    their vctrl (held; one vctrl a deck), and (from_en) en rising at EN_RISE_S, in one
    transient; TABLE_WAVES written to wave. options: the .options line (default the loop
    deck's tolerances, NUMERICS)."""
    vdd = env["vdd"]
    levels = {s.vctrl for s in segments}
    if len(levels) != 1:
        raise ValueError(f"a table deck holds one vctrl, not {sorted(levels)}")
    text = "\n".join(deck_head(env, "band table", options or NUMERICS.options())) + "\n"
    for b in range(5):
        tv = [(s.t_step, vdd if (s.code >> b) & 1 else 0.0) for s in segments]
        text = _replace_once(text, f"vb{b} b{b}_src 0 0\n", f"vb{b} b{b}_src 0 {_pwl(tv)}\n")
    text = _replace_once(text, f"vvc vc_src 0 {VMIN}\n",
                         f"vvc vc_src 0 {segments[0].vctrl:.6f}\n")
    if from_en:
        text = _replace_once(text, "ven en_src 0 {vdd}\n",
                             f"ven en_src 0 pulse(0 {{vdd}} {EN_RISE_S - 50e-12:.4e} 100p 100p 1 2)\n")
    tstop = segments[-1].t_end
    ctl = [".control", "set num_threads=1", "save " + " ".join(TABLE_WAVES),
           f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}", "set wr_singlescale",
           "set wr_vecnames", f"wrdata {wave} " + " ".join(TABLE_WAVES), "echo urtide_done",
           ".endc", ".end"]
    return text + "\n".join(ctl) + "\n"


def _chain(env, vctrl, codes, guess, folder, name, acc, options, margin_scale=1.0):
    """One chain: {code: {"f", "i", "vring"}} or None for a code that got too few periods."""
    a = replace(acc, margin=acc.margin * margin_scale)
    segs = table_schedule(codes, vctrl, guess, a)
    tmax = 1.0 / (a.steps * max(guess(c) for c in codes))
    wave = f"{name}.txt"
    run(table_deck(env, segs, tmax, wave, options=options), folder, name=name)
    w = read_wrdata(Path(folder) / wave, TABLE_WAVES)
    t = w["time"]
    tc = crossings(t, w["v(ph0)"] - w["v(ph4)"], 0.0, "rise")
    out = {}
    for seg, got in zip(segs, table_windows(tc, segs, a)):
        if got is None:
            out[seg.code] = None
            continue
        ta, tb, f = got
        # i(vsense): the current from vdd through the ammeter into vdd_ro, the ring and V2I
        out[seg.code] = {"f": f, "i": window_mean(t, w["i(vsense)"], ta, tb),
                         "vring": window_mean(t, w["v(vring)"], ta, tb)}
    return out


def band_table(env, points, folder, name, guess, runner=None, acc=BAND_TABLE, options=None):
    """THE BAND TABLE: the ring deck's frequency (Hz), supply current of ring + V2I (A) and
    mean vring (V) at each (code, vctrl) of points, as {(code, vctrl): {"f", "i",
    "vring"}}, measured the same way for every bench (bench ring_bands's table, bench
    model's ring parameters, the loop's fresh parameters): one chain (a transient) for
    each vctrl level and group of acc.group codes of it in rising order, each with its own
    time step (Chain, BAND_TABLE). guess(code, vctrl) gives each point's expected
    frequency; a code that got too few periods (a guess too high) is run again in a chain
    of its own with twice the margin. runner runs the list of chains (default: one after
    the other); options: the decks' .options line (table_deck)."""
    folder = Path(folder)
    by_level = {}
    for c, v in points:
        by_level.setdefault(float(v), set()).add(int(c))
    jobs, keys = [], []
    for j, (v, codes) in enumerate(sorted(by_level.items())):
        codes = sorted(codes)
        for g in range(0, len(codes), acc.group):
            part = codes[g:g + acc.group]
            tag = f"{name}{j}_{g // acc.group}"
            keys.append((v, part, tag))
            jobs.append(lambda v=v, part=part, tag=tag: _chain(
                env, v, part, lambda c, v=v: guess(c, v), folder, tag, acc, options))
    results = (runner or (lambda js: [fn() for fn in js]))(jobs)
    out = {}
    for (v, part, tag), res in zip(keys, results):
        for c in part:
            got = res[c]
            if got is None:
                again = _chain(env, v, [c], lambda c, v=v: guess(c, v), folder, f"{tag}_c{c}",
                               acc, options, margin_scale=2.0)[c]
                if again is None:
                    raise SpiceError(f"band {c} at {v:.3f} V: too few periods with twice the "
                                     "margin (its guess is far too high)")
                got = again
            out[(c, v)] = got
    return out
