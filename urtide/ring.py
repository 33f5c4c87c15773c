"""The ring deck and its frequency measurement, shared by the benches that need the ring alone.

The deck (deck_head) is the oscillator as spice/pll.spice builds it: the bias block, the
V2I, the ring (four ring_stage, eight band_bank), the wire loads that spice/pll.spice puts
on their nets, and the loads that the ring's nodes see in the loop (ring_node_loads:
eight phase buffers, each with its 100 fF lane load, lane 0's output with the divider's
input and every other lane with its stand-in). The deck of
bench ring_phases (benches/ring_phases.sp) holds a copy of this circuit, since a deck
can't import Python: tests/test_ring_phases.py holds the two alike, so edit both together.
The bias block feeds the V2I and the buffers' vbp; its pump output ib_cp is loaded by a
diode-connected NMOS standing in for the pump's input diode. vctrl comes through 1 kohm with 1 pF, the band bits and en
through 1 kohm from {vdd}-level sources. Ring and V2I draw from vdd through a 0 V
ammeter (vsense); the bias and the buffers straight from vdd.

Frequency: zero crossings of v(ph0) - v(ph4) after start-up (the ring is kicked with .ic
on ph0 and ph4; everything else starts from the operating point), over nper periods;
the first and the second half must agree within 0.5 % (settled) or the run fails. Each
run's time step is a fraction of the period expected for it (an ngspice expression, so
one deck can chain runs whose guesses come from the runs before).

The band that serves a target frequency (serving_band) is ONE rule, used by every bench:
the bands' middles (fmin + fmax) / 2 over the control window fall as the code rises; of
the two adjacent bands whose middles bracket the target, the one in which the target's
vctrl, interpolated linearly between the window's ends, lies nearer the middle of the
window. It needs a band's window ends only, so a bench that holds the whole table and a
bench that searches a few bands give the same band.

The loop's preset (preset): the band that serves a frequency, found by serving_band from
cheap runs of a few bands' window ends, and the vctrl for the frequency in it (vctrl_for)
from runs with the loop deck's own time step and tolerances (NUMERICS), read 5 to 19 ns
after the ring starts, as the loop starts 4 to 9 ns after it. The loop bench presets its
loop with it, bench budget its noise budget and bench ring_spacing its phase spacing run.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from urtide.spice import ROOT, SpiceError, corner_includes, run

VMIN, VMAX = 0.35, 0.80          # control window (V): the pump's matched window
CODES = list(range(32))          # band codes, 0 = fastest band
LANE_LOAD = "100f"               # each phase buffer's lane load
SAVES = "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"
OPTIONS = ".options method=trap"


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
# the band table's runs (ring_bands) and the loop bench's band search. The ring settles
# from its kick within about 10 ns (ss, band 3, vctrl 0.35 V: 622, 613, 610, 609, 608 MHz
# over its first periods, a scratch run of the ring deck with a 33 ps step), so every run skips
# 4 ns at least; at 30 steps a period one crossing can be read 27 ps off (ss, the same
# band: two single periods read 599.9 and 607.1 MHz where the 33 ps run gave 610 and
# 609), so the halves are two periods each and may differ by 1 %
TABLE = Accuracy(nper=4, settle=2, steps=30, min_settle_s=4e-9, settle_tol=0.01)
SEARCH = Accuracy(nper=4, settle=2, steps=20, min_settle_s=4e-9, settle_tol=0.01)


# ---------------------------------------------------------------- the deck

# The eight phase buffers, one on each ordered pair (phk, ph(k+4)), so that every node is the
# inp of one buffer and the inn of another; each output carries its lane load, and lane 0's
# also the divider's input over the dclk wire, so every other lane carries the same: the
# wire estimate and DUMMY_OUT_LOAD, a kit capacitor of the divider's input (about 10 fF,
# DIVIDER_INPUT): cap_cmim 2.53 um x 2.53 um is 1.5 fF/um2 x 6.40 um2 + 40 aF/um x 10.1 um
# = 10.0 fF at typical.
DIVIDER_INPUT = "10f"
DUMMY_OUT_LOAD = "cap_cmim w=2.53u l=2.53u"
BUFFER_INPUTS_PER_NODE = 2
# The estimated wire of each phase node from the drawn ring's bus end to its two buffer
# inputs (about 15 um of shielded Metal3 at the drawn bus's extracted density, 0.66 fF/um;
# spice/pll.spice's cw_ph0..7): the ring's own wiring is its extraction's.
PHASE_WIRE = "10f"
# A kit capacitor that loads a ring node as one phase buffer's input does (cells/phase_buf.sch:
# cap_cmim 2.17 x 2.17 um, about 7.4 fF; the buffer's small-signal input is 8.9 fF at tt,
# phase_buf_drive's cin_ff, but its gates load the node less over the large swing). Not in
# spice/pll.spice or in this deck; benches/ring_core.py loads the ring alone with it.
DUMMY_LOAD = "cap_cmim w=2.17u l=2.17u"


def ring_node_loads():
    """THE LOADS ON THE RING'S NODES, as in spice/pll.spice: one phase buffer on each pair
    (phk, ph(k+4)), enabled with the ring, driving a lane load; lane 0 also drives the
    divider's input (DIVIDER_INPUT) over the dclk wire, and every other lane the same wire
    estimate and DUMMY_OUT_LOAD: every node carries BUFFER_INPUTS_PER_NODE buffer inputs, one
    as inp and one as inn. The one place where the ring deck's loads are written (with each
    phase's estimated wire to its buffers, PHASE_WIRE); benches/ring_phases.sp holds a copy
    of the deck that tests/test_ring_phases.py holds to this one."""
    lines = ["* loads on the ring nodes: phase buffers with lane loads, as in spice/pll.spice"]
    for k in range(8):
        lines += [f"xbuf{k} ph{k} ph{(k + 4) % 8} clk{k} vbp en vdd 0 phase_buf",
                  f"cl{k} clk{k} 0 {LANE_LOAD}",
                  f"cw_dclk{k} clk{k} 0 {{8f*cap_cpara}}"]
    lines += ["* lane 0 clocks the divider (its input); the other lanes carry the same load",
              f"cld clk0 0 {DIVIDER_INPUT}"]
    lines += [f"xcdm{k} clk{k} 0 {DUMMY_OUT_LOAD}" for k in range(1, 8)]
    lines += ["* each phase's wire from the drawn ring's bus end to its two buffer inputs "
              "(spice/pll.spice's estimate)"]
    lines += [f"cw_ph{k} ph{k} 0 {{{PHASE_WIRE}*cap_cpara}}" for k in range(8)]
    return lines


# The ring cell in the ring decks (this one and bench ring_core's): its vdd pin (the enable
# and vring-sense inverters) on vdd_ro, which the ammeter vsense feeds from vdd; en and the
# band code b4..b0 each through 1 kohm from a {vdd}-level source (ven, vbB), whose dc a
# control block alters (set_code).
RING_CELL = "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd_ro 0 ring"
AMMETER = "vsense vdd vdd_ro 0"


def enable_lines():
    return ["ven en_src 0 {vdd}", "ren en_src en 1k"]


def band_lines():
    return [ln for b in range(5) for ln in (f"vb{b} b{b}_src 0 0", f"rb{b} b{b}_src b{b} 1k")]


def kick(vdd):
    """The start: ph0 and ph4 apart by .ic, every other node from the operating point."""
    return f".ic v(ph0)=0 v(ph4)={0.7 * vdd:.3f}"


def deck_head(env, title, options=OPTIONS):
    """Title, includes and the circuit (bias + V2I + ring + loads), without .control;
    options: the deck's .options line."""
    lines = [
        f"* ring ({title}): bias + v2i + ring with band banks + phase-buffer loads, "
        f"corner {env['SIGNOFF_CORNER']}",
        "* measures: ring frequency from zero crossings of v(ph0)-v(ph4), supply current "
        "of ring + v2i (vsense)",
        *corner_includes(env),
        options,
        "vdd vdd 0 {vdd}",
        "* ring and v2i draw through this ammeter; the bias and the buffers straight from vdd",
        AMMETER,
        "* the bias block, enabled as in spice/pll.spice",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "* ib_cp load: the pump's input diode stand-in",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        *enable_lines(),
        f"vvc vc_src 0 {VMIN}",
        "rvc vc_src vctrl 1k",
        "cvc vctrl 0 1p",
        *band_lines(),
        "xv2i vctrl en ib_v2i vring vdd_ro 0 v2i",
        RING_CELL,
        "* the wire loads of spice/pll.spice on the oscillator's nets",
        "cw_vring vring 0 {15f*cap_cpara}",
        "cw_ibv2i ib_v2i 0 {10f*cap_cpara}",
        "cw_ibcp ib_cp 0 {10f*cap_cpara}",
        "cw_vbp vbp 0 {10f*cap_cpara}",
    ]
    lines += ring_node_loads()
    lines.append(kick(env["vdd"]))
    return lines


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
               options=OPTIONS):
    """One band at several vctrl values, in one deck; fguess: expected frequency (Hz) of
    each point, or one value for all; options: the deck's .options line. Returns the
    list of results (parse's dicts)."""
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
    log = run("\n".join(deck_head(env, name, options) + ctl) + "\n", folder, name=name)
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


def vctrl_for(env, code, ends, target, folder, cheap, accurate, options=OPTIONS, dv=0.02):
    """The operating point of band `code` at frequency target (Hz), the same way for every
    bench: ends = (fmin, fmax) at the window's ends (Hz); a run of accuracy cheap at the
    window's middle and a parabola through the three give an estimate; three runs of
    accuracy accurate at the estimate and +-dv, and a parabola through them, give
    vctrl, the gain (its slope there) and the current (interpolated)."""
    fmin, fmax = ends
    vmid = 0.5 * (VMIN + VMAX)
    fm = points_run(env, code, [vmid], 0.5 * (fmin + fmax), folder, "middle", margin=1.2,
                    acc=cheap, options=options)[0]["f"]
    v_est = parabola_v([VMIN, vmid, VMAX], [fmin, fm, fmax], target)
    vlist = [v_est - dv, v_est, v_est + dv]
    res = points_run(env, code, vlist, [target * (1 + 1.1 * (v - v_est)) for v in vlist],
                     folder, "point", margin=1.1, acc=accurate, options=options)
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
        return (f".options method=trap reltol={self.reltol:g} abstol={self.abstol:g} "
                f"vntol={self.vntol:g} chgtol={self.chgtol:g} trtol={self.trtol:g}"
                + (" klu" if self.klu else ""))

    def halved(self):
        return replace(self, step=self.step / 2, reltol=self.reltol / 2,
                       abstol=self.abstol / 2, vntol=self.vntol / 2,
                       chgtol=self.chgtol / 2, trtol=self.trtol / 2)


NUMERICS = Numerics()
PERIOD_OFFSET = 11.0         # the ring's period grows as (code + 11) (bench ring_bands, tt)


@dataclass(frozen=True)
class Preset:
    band: int
    vctrl: float             # V, for f in the ring deck
    kvco: float              # Hz/V there, from the accurate runs


def preset(env, fout, folder, num=NUMERICS):
    """Band and vctrl presets for fout from the ring deck at this corner (the module
    header: the loop's preset).

    The band: serving_band, whose binary search reads the window's ends of four to six
    bands, each from two SEARCH runs (1 % is enough to tell bands 4 % apart). The vctrl
    and the gain there: vctrl_for, a TABLE run at the middle of the window and three
    accurate runs with num's time step and tolerances, 5 to 19 ns after the ring starts,
    as the loop starts 4 to 9 ns after it.
    """
    ends = {}

    def guess(code):
        """Expected frequency (Hz) at the middle of the window, and the run's margin."""
        mids = {c: 0.5 * sum(e) for c, e in ends.items()}
        if not mids:
            return fout, 2.0
        if len(mids) == 1:
            # one band measured: the period grows about linearly with the code, as
            # (code + PERIOD_OFFSET)
            (c1, f1), = mids.items()
            return f1 * (c1 + PERIOD_OFFSET) / (code + PERIOD_OFFSET), 1.5
        near = sorted(mids, key=lambda c: abs(c - code))[:2]
        (ca, cb) = sorted(near)
        pa, pb = 1.0 / mids[ca], 1.0 / mids[cb]
        return 1.0 / (pa + (pb - pa) * (code - ca) / (cb - ca)), 1.25

    def range_of(code):
        if code not in ends:
            fg, margin = guess(code)
            r = points_run(env, code, [VMIN, VMAX], [0.75 * fg, 1.25 * fg], folder,
                           f"band{code:02d}", margin=margin, acc=SEARCH, options=num.options())
            ends[code] = (r[0]["f"], r[1]["f"])
        return ends[code]

    band = serving_band(range_of, fout)
    steps = max(8, round(1.0 / (num.step * fout)))
    acc = Accuracy(nper=8, settle=3, steps=steps, min_settle_s=5e-9)
    pt = vctrl_for(env, band, ends[band], fout, folder, TABLE, acc, num.options())
    return Preset(band, pt.vctrl, pt.kvco)
