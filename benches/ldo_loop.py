#!/usr/bin/env python3
"""ldo_loop: the loop stability of the ring's supply regulator (cells/ldo.sch) in the
regulated mode, by Tian's method (command bench, run by signoff; the project's own rows
ldo_phase_margin and ldo_gain_margin read it).

Figures (`signoff sim signoff/urtide.toml ldo_loop --corner C` for tt, ss, ff and `signoff
sim signoff/pvt.toml ldo_loop --corner C` for ss_cold, ff_hot, tree of this bench's first
commit; the worst over the points with a loop; fu the unity-gain frequencies' range; the
error at 1 / 10 MHz in V per V of vdd, the largest; CPU the bench's own cpu_s line, of a
draft of this bench with the same figures, then of this tree):

    corner   PM deg  GM dB  fu MHz        dropout  error 1 / 10 MHz  CPU s
    tt       57.3    14.4   17.4 .. 20.1  0        0.010 / 0.096     83, 89
    ss       61.9    15.9   14.0 .. 14.6  2        0.054 / 0.149     65, 71
    ff       55.7    15.2   20.1 .. 23.8  0        0.014 / 0.085     91, 86
    ss_cold  58.4    15.8    1.3 .. 14.6  0        0.078 / 0.748     94, 87
    ff_hot   62.5    17.2   16.4 .. 18.6  0        0.018 / 0.084     86, 84

The smallest phase margin is band 0 at the window's bottom (ff), the smallest gain margin
band 0 at its top (tt). At ss both points at the window's top are in dropout (vctrl 0.80 V:
vdd - vreg 3.2 mV, the pass gate at 0.08 V: 1.2 vring, 1.158 V, is above what the 1.14 V
supply gives). At ss_cold the window's top is near it (vdd - vreg 20 and 21 mV, the pass
gate at 0.54 V), with a loop of 29 dB and fu 1.3 MHz there, so its error at 10 MHz is 0.75
V/V; its margins there are 71 deg and 16 dB.

The points (points()): bands 0 and 31, the ring's least and most band capacitance, each at
the control window's ends (urtide.ring.VMIN, VMAX), and the 600 MHz point: the band that the
logic's search chooses at the corner (urtide.preset.search_band, the band of
urtide.preset.search_preset and bench supply_push) and the vctrl for 600 MHz in it on the
corner's committed curve of that band (model/params/CORNER.txt, model_vctrl; the direct
mode's, which row model_parameters holds to the ring deck). Not search_preset's own ring
runs: they cost 42 CPU-s at tt, a third of this bench's budget, for 0.5 mV (0.5885 V from
search_preset against 0.5890 V from the curve at tt, scratch runs), where the margins move
0.1 to 0.4 deg per 10 mV of vctrl (tt's points). Every point runs in the regulated mode,
whose ring runs slower at the same vctrl (560 MHz at tt at the 600 MHz point, as bench
supply_push's f0_reg).

The ring's load, measured at each point (a bench fixture in the AC deck, as said below).
Two short transients of the oscillator path in the regulated mode, at the point's vctrl and
DV_V from it (inwards at the window's top): the ring deck of urtide.ring (bias, regulator,
V2I, the drawn ring from signoff's extraction, the wire loads), with a 0 V ammeter in the
ring's supply pin (vring) and the eight phase buffers replaced by the ring deck's stand-ins
of their inputs (urtide.ring.DUMMY_LOAD, two a node, and each node's 10 fF wire, as bench
ring_start does): the buffers draw from vdd, not from the regulator, and eight of them cost
five times the CPU (a scratch pair at tt, band 0, 0.35 V, stepped to 0.38 V: vring 0.7729
against 0.7719 V, the ring's current 0.5656 against 0.5654 mA, its incremental resistance
within 1 %). Each run starts from its operating point, the ring kicked by the deck's .ic;
after SETTLE_S the next NPER whole periods of v(ph0) - v(ph4) are averaged (vring, the
ring's current, vreg, the pass gate), and the window's two halves must agree (TOL). From
the two runs (urtide.ldo.ring_load): the ring's incremental resistance r = dV / dI and the
voltage v0 behind it at the point; its capacitance c = I / (2 f V) (urtide.ldo.
ring_capacitance: the half of its nodes that are high hang on vring through their on PMOS).

The AC deck, at each point: the oscillator core of spice/ring_harness.spice (osc_core: the
bias, the regulator, the V2I, the pump's input-diode stand-in, the wire loads), the same
sources as the ring deck in the regulated mode, with two changes, both bench fixtures: the
ring cell replaced by its linear load (a resistor r to a 0 V source at v0, and c, at
vring), and the regulator replaced by a copy of build/cells/ldo.spice's subcircuit (from
$SIGNOFF_NETLIST) with Tian's probe at the pass device XMP's gate (urtide.ldo.
probe_subckt: XMP's gate on its own node, the 0 V and the 0 A source from it to ng, nothing
else changed; the cell is not changed). The bias, the V2I and the regulator stay
transistors. The operating point is nodeset to the transient's averages and must land
within OP_TOL_V of them (vring, vreg); two AC sweeps (AC_PER_DECADE points a decade, AC_F0
to AC_F1) give the loop gain (urtide.ldo.tian_loop_gain), its margins (urtide.ldo.margins:
unity-gain frequency, phase margin, gain margin, the smallest of each over the sweep's
crossings), and a third sweep with vdd's AC at 1 V gives the regulator's error at 1 and
10 MHz, |v(vreg) - 1.2 v(vring)| per volt of vdd.

Dropout: a point whose pass device is fully on has no loop to measure: at the AC deck's
operating point the pass gate within DROPOUT_GATE_V of ground (the error amplifier and M5 at
their rail; at ss's dropout it sits at 0.08 V, in regulation at 0.5 V and more at every
corner). Such a point is counted (ldo_dropout_points), printed ('dropout: ...' lines) and
written to points.txt, and gives no margin; every other point must have a loop (|T| over 1
at the sweep's start) or the bench fails. vdd - vreg alone does not decide: at ss_cold the
window's top regulates with 20 mV across the pass (its gate at 0.54 V) and a loop of 29 dB,
which a 20 mV rule would have dropped; a point under NEAR_DROPOUT_V is marked 'near dropout'
in points.txt and measured.

Figures (the worst over the points with a loop):
  ldo_phase_margin_deg, ldo_gain_margin_db   the smallest margins (row ldo_phase_margin
                                             min 45 deg, row ldo_gain_margin min 10 dB)
  ldo_fu_min_mhz, ldo_fu_max_mhz             the unity-gain frequencies' range
  ldo_dc_gain_min_db                         the smallest |T| at AC_F0
  ldo_dropout_points, ldo_loop_points        the points in dropout, and with a loop
  ldo_error_1mhz_per_v, ldo_error_10mhz_per_v  the largest regulator error per volt of vdd
  and each point's pm_deg_TAG, gm_db_TAG, fu_mhz_TAG (TAG: POINTS' names).
points.txt in the run folder holds each point's ring load, operating point and figures.

Accuracy: URTIDE_LDO_CONVERGENCE=1 runs the convergence run (numerics()): twice the
transients' steps a period, four times the AC points a decade, the AC deck's tolerances
tightened a hundredfold, and each point's AC deck again with the ring's capacitance halved
and doubled (the figures pm_deg_TAG_chalf, ..._cdouble). At tt (`URTIDE_LDO_CONVERGENCE=1
signoff sim signoff/urtide.toml ldo_loop --corner tt`, 261 CPU-s) every point's phase
margin moved 0.24 deg at most, its gain margin 0.02 dB, its fu 0.4 %, the ring's resistance
0.3 %; the worst figures stayed 57.3 deg and 14.4 dB. The ring's capacitance halved moved
the phase margins by -0.2 to -0.4 deg and the gain margins by -0.2 to -0.6 dB, doubled by
+0.3 to +1.4 deg and +0.4 to +0.9 dB. So the figures are good to about 0.3 deg and 0.1 dB
in the numerics and to about 1 deg and 1 dB in the ring's load model; they are printed to
0.1.

Environment: signoff's SIGNOFF_* variables (urtide.bench.corner_env). Prints 'name = value'
lines for the figures, 'dropout: ...' lines; exits non-zero when any simulation or
measurement fails.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from urtide import bench, ldo, model, preset, ring
from urtide.spec import F_OUT
from urtide.spice import SpiceError, corner_includes, read_wrdata, run

DV_V = 0.04                      # the second transient's vctrl step (V)
# skipped after the kick: vring and the ring's current settle within about 15 ns of it, vreg
# within about 25 ns (tt, band 0, 0.35 V, a scratch run)
SETTLE_S = 25e-9
NPER = 8                         # whole periods averaged
STEPS = 20                       # time steps a period (of the guess) at most
GUESS_MARGIN = 1.3               # the guess's frequency may be this much low or high
# the window's two halves: (absolute, relative) bounds on their difference, on what the
# ring's load is made of (its voltage and current: points on its I-V curve, whatever vreg
# does meanwhile; vreg and the pass gate settle slowest where the loop is slow, at ss_cold
# at the window's top, where they still moved 0.4 and 1 mV a 4 ns period after 60 ns in a
# scratch run, vring and the ring's current 0.1 mV and 0.1 %)
TOL = {"vring": (1e-3, 0.0), "ir": (0.0, 0.01)}
OP_TOL_V = 0.01                  # the AC deck's operating point against the averages
DROPOUT_GATE_V = 0.15            # the pass gate this near ground: the pass fully on
NEAR_DROPOUT_V = 0.02            # vdd - vreg under this: marked in points.txt
AC_F0, AC_F1 = 1e3, 1e10
AC_PER_DECADE = 20
ERROR_F = (1e6, 1e7)
AC_OPTIONS = ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 itl1=500"
AC_OPTIONS_TIGHT = ".options reltol=1e-7 abstol=1e-16 vntol=1e-10 itl1=500"


@dataclass(frozen=True)
class Numerics:
    """The transients' steps a period, settle and periods averaged; the AC sweeps' points a
    decade and the AC deck's .options; the ring capacitance's scales run besides 1."""
    steps: int = STEPS
    settle_s: float = SETTLE_S
    nper: int = NPER
    per_decade: int = AC_PER_DECADE
    ac_options: str = AC_OPTIONS
    c_scales: tuple = ()


def numerics():
    """The bench's numerics, or with URTIDE_LDO_CONVERGENCE=1 the convergence run's: twice
    the steps a period, the settle and the periods averaged, four times the AC points a
    decade, AC_OPTIONS_TIGHT, and the ring's capacitance also halved and doubled."""
    if bench.flag("URTIDE_LDO_CONVERGENCE") == "1":
        return Numerics(steps=2 * STEPS, settle_s=2 * SETTLE_S, nper=2 * NPER,
                        per_decade=4 * AC_PER_DECADE, ac_options=AC_OPTIONS_TIGHT,
                        c_scales=(0.5, 2.0))
    return Numerics()


# ---------------------------------------------------------------- the transients

RING_LINE = "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 ren vring vreg vss ring\n"
LDO_LINE = "xldo ereg vdd ib_v2i vring vreg vdd_ro vss ldo\n"
METER = "vimr"                   # the ammeter in the ring's supply pin (in osc_core)
WAVES = ["v(ph0)", "v(ph4)", "v(vring)", "v(xosc.vreg)", f"i(v.xosc.{METER})",
         "v(xosc.xldo.ng)"]
KEYS = {"vring": "v(vring)", "vreg": "v(xosc.vreg)", "ir": f"i(v.xosc.{METER})",
        "ng": "v(xosc.xldo.ng)"}


def _once(text, old, new):
    if text.count(old) != 1:
        raise SpiceError(f"spice/ring_harness.spice: the line {old.strip()!r} is not found "
                         "once")
    return text.replace(old, new)


def metered_harness(folder):
    """spice/ring_harness.spice with the ammeter METER between vring and the ring's supply
    pin (a 0 V source; nothing else changed), written to folder; its path."""
    text = _once(ring.HARNESS.read_text(), RING_LINE,
                 RING_LINE.replace(" vring vreg ", " vring_pin vreg ") +
                 f"{METER} vring vring_pin 0\n")
    path = Path(folder) / "ring_harness_metered.spice"
    path.write_text(text)
    return path


def stand_in_lanes():
    """In place of osc_lanes: each node's wire (spice/pll.spice's) and two buffer inputs'
    stand-ins."""
    return ["* the phase buffers' inputs as the ring deck's stand-ins (bench ring_start's)",
            *[f"cw_ph{k} ph{k} 0 {{{'8.9f' if k in (0, 4) else '10f'}*cap_cpara}}" for k in range(8)],
            *[f"xcin{k} ph{k} 0 {ring.DUMMY_LOAD} m={ring.BUFFER_INPUTS_PER_NODE}"
              for k in range(8)]]


def tran_deck(env, band, vctrl, harness, fguess, num, name):
    """The regulated ring deck at (band, vctrl) for one averaging run; its wave file."""
    head = ring.mode_lines(ring.deck_at(env, band, vctrl, name), "regulated")
    inc = [k for k, ln in enumerate(head) if ln == f".include {ring.HARNESS}"]
    lanes = [k for k, ln in enumerate(head) if ln == ring.OSC_LANES]
    if len(inc) != 1 or len(lanes) != 1:
        raise SpiceError("the ring deck's harness include or lanes line is not found once")
    head[inc[0]] = f".include {harness}"
    head[lanes[0]:lanes[0] + 1] = stand_in_lanes()
    step = 1.0 / (num.steps * fguess)
    tstop = num.settle_s + (num.nper + 1.5) * GUESS_MARGIN / fguess
    wave = f"{name}.txt"
    ctl = [".control", "set num_threads=1", "save " + " ".join(WAVES),
           f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}", "set wr_singlescale",
           "set wr_vecnames", f"wrdata {wave} " + " ".join(WAVES), "echo urtide_done",
           ".endc", ".end"]
    return "\n".join(head + ctl) + "\n", wave


def averages(env, band, vctrl, harness, fguess, num, folder, name):
    """urtide.ldo.RunAverages of one regulated run at (band, vctrl)."""
    deck, wave = tran_deck(env, band, vctrl, harness, fguess, num, name)
    run(deck, folder, name=name)
    w = read_wrdata(Path(folder) / wave, WAVES)
    try:
        return ldo.run_averages(w["time"], w["v(ph0)"] - w["v(ph4)"],
                                {k: w[v] for k, v in KEYS.items()}, num.settle_s, num.nper,
                                TOL)
    except ValueError as exc:
        raise SpiceError(f"run {name} (band {band}, vctrl {vctrl:.4f} V): {exc}") from exc


# ---------------------------------------------------------------- the AC deck

CORE_PORTS = "vctrl en ereg vbp vring vdd_ro vdd vss"
DROPPED = ("ren", "b4", "b3", "b2", "b1", "b0", *(f"ph{k}" for k in range(8)))


def ac_core(load):
    """osc_core of spice/ring_harness.spice as osc_core_ac: the ring cell replaced by its
    linear load (r, v0, c) and the regulator by ldo_tian; nothing else changed."""
    r, v0, c = load
    block = ldo.subckt_lines(ring.HARNESS.read_text(), "osc_core")
    text = "\n".join(block[1:-1]) + "\n"
    text = _once(text, RING_LINE,
                 "* the ring as its linear load at this point (a bench fixture, "
                 "benches/ldo_loop.py)\n"
                 f"rring vring vring_0 {r:.6g}\nvring0 vring_0 vss {v0:.6f}\n"
                 f"cring vring vss {c:.6g}\n")
    text = _once(text, LDO_LINE, LDO_LINE.replace(" ldo\n", " ldo_tian\n"))
    left = [w for ln in text.splitlines() if not ln.startswith("*") for w in ln.split()]
    stale = [p for p in DROPPED if p in left]
    if stale:
        raise SpiceError(f"osc_core still uses {stale} without the ring")
    return f".subckt osc_core_ac {CORE_PORTS}\n{text}.ends osc_core_ac\n"


def ac_deck(env, vctrl, load, nodes, probe_path, num, name):
    """The AC deck at one point (the module header); nodes: the transient's averages for
    the nodesets."""
    vdd = env["vdd"]
    per = num.per_decade
    vt, it = f"v.xosc.xldo.{ldo.PROBE_V}", f"i.xosc.xldo.{ldo.PROBE_I}"
    x = f"v(xosc.xldo.{ldo.GATE_NODE})"
    lines = [
        f"* ldo_loop ({name}): the regulator's loop by Tian's method, corner "
        f"{env['SIGNOFF_CORNER']}",
        *corner_includes(env), f".include {probe_path}", ac_core(load), num.ac_options,
        "vdd vdd 0 dc {vdd} ac 0", "vsense vdd vdd_ro 0",
        "ven en_src 0 {vdd}", "ren en_src en 1k",
        "vereg ereg_src 0 {vdd}", "rereg ereg_src ereg 1k",
        f"vvc vc_src 0 {vctrl:.6f}", "rvc vc_src vctrl 1k", "cvc vctrl 0 1p",
        f"xosc vctrl en ereg vbp vring vdd_ro vdd 0 osc_core_ac",
        f".nodeset v(vring)={nodes['vring']:.5f} v(xosc.vreg)={nodes['vreg']:.5f} "
        f"v(xosc.xldo.ng)={nodes['ng']:.5f}",
        ".control", "set num_threads=1", "op",
        "let op_vring = v(vring)", "let op_vreg = v(xosc.vreg)",
        "let op_ng = v(xosc.xldo.ng)", "let op_vdd = v(vdd)",
        "echo ldoop vring $&op_vring vreg $&op_vreg ng $&op_ng vdd $&op_vdd",
        "set wr_singlescale", "set wr_vecnames",
        f"alter @{vt}[acmag] = 1", f"ac dec {per} {AC_F0:g} {AC_F1:g}",
        f"let v1r = real({x})", f"let v1i = imag({x})",
        f"let i1r = real(i({vt}))", f"let i1i = imag(i({vt}))",
        f"wrdata {name}_t1.txt v1r v1i i1r i1i",
        f"alter @{vt}[acmag] = 0", f"alter @{it}[acmag] = 1",
        f"ac dec {per} {AC_F0:g} {AC_F1:g}",
        f"let v2r = real({x})", f"let v2i = imag({x})",
        f"let i2r = real(i({vt}))", f"let i2i = imag(i({vt}))",
        f"wrdata {name}_t2.txt v2r v2i i2r i2i",
        f"alter @{it}[acmag] = 0", "alter vdd acmag = 1",
        f"ac dec 1 {ERROR_F[0]:g} {ERROR_F[1]:g}",
        "let er = real(v(xosc.vreg) - 1.2 * v(vring))",
        "let ei = imag(v(xosc.vreg) - 1.2 * v(vring))",
        f"wrdata {name}_err.txt er ei",
        "echo urtide_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class AcResult:
    op: dict
    dropout: bool
    margins: object          # urtide.ldo.Margins, None in dropout
    error: dict              # {f: |e| per volt}


def ac_point(env, vctrl, load, nodes, probe_path, num, folder, name):
    """Run one AC deck and read it (urtide.ldo's margins, the operating point, dropout)."""
    log = run(ac_deck(env, vctrl, load, nodes, probe_path, num, name), folder, name=name)
    op = ldo.echo_values(log, "ldoop", ["vring", "vreg", "ng", "vdd"])
    for k in ("vring", "vreg"):
        if abs(op[k] - nodes[k]) > OP_TOL_V:
            raise SpiceError(f"{name}: the AC deck's {k} {op[k]:.4f} V is not within "
                             f"{OP_TOL_V * 1e3:.0f} mV of the transient's {nodes[k]:.4f} V")
    dropout = op["ng"] < DROPOUT_GATE_V
    folder = Path(folder)
    e = read_wrdata(folder / f"{name}_err.txt", ["er", "ei"])
    error = {}
    for fe in ERROR_F:
        k = [j for j, fv in enumerate(e["time"]) if abs(fv / fe - 1) < 1e-6]
        if len(k) != 1:
            raise SpiceError(f"{name}: the error sweep has no point at {fe:g} Hz")
        error[fe] = abs(complex(e["er"][k[0]], e["ei"][k[0]]))
    if dropout:
        return AcResult(op, True, None, error)
    a = read_wrdata(folder / f"{name}_t1.txt", ["v1r", "v1i", "i1r", "i1i"])
    b = read_wrdata(folder / f"{name}_t2.txt", ["v2r", "v2i", "i2r", "i2i"])
    if len(a["time"]) != len(b["time"]) or any(abs(p - q) > 1e-9 * p for p, q in
                                               zip(a["time"], b["time"])):
        raise SpiceError(f"{name}: the two AC sweeps' frequencies differ")
    t = ldo.tian_loop_gain(a["v1r"] + 1j * a["v1i"], a["i1r"] + 1j * a["i1i"],
                           b["v2r"] + 1j * b["v2i"], b["i2r"] + 1j * b["i2i"])
    with open(folder / f"{name}_loop.csv", "w") as fh:
        fh.write("f_hz,t_db,t_deg\n")
        for fv, db, ph in zip(a["time"], 20 * np.log10(abs(t)), ldo.phase_deg(t)):
            fh.write(f"{fv:.6e},{db:.4f},{ph:.3f}\n")
    return AcResult(op, False, ldo.margins(a["time"], t), error)


# ---------------------------------------------------------------- the points

@dataclass(frozen=True)
class Point:
    tag: str
    band: int
    vctrl: float


def model_vctrl(params, band, f):
    """The vctrl (V) at which the committed set's curve of band (urtide.model.
    ring_frequency) reaches f, by bisection over the control window; a band that does not
    reach f in the window fails."""
    lo, hi = ring.VMIN, ring.VMAX
    flo, fhi = (model.ring_frequency(params, band, v) for v in (lo, hi))
    if not flo <= f <= fhi:
        raise SpiceError(f"band {band} runs {flo / 1e6:.1f} to {fhi / 1e6:.1f} MHz over the "
                         f"window in the committed set: {f / 1e6:.0f} MHz is not in it")
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if model.ring_frequency(params, band, mid) < f:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def points(env, params, folder):
    """POINTS: bands 0 and 31 at the window's ends, and the 600 MHz point (the search's
    band, model_vctrl)."""
    band = preset.search_band(env, F_OUT, folder)
    return [Point("b0_vmin", 0, ring.VMIN), Point("b0_vmax", 0, ring.VMAX),
            Point("b31_vmin", 31, ring.VMIN), Point("b31_vmax", 31, ring.VMAX),
            Point("p600", band, model_vctrl(params, band, F_OUT))]


def second_vctrl(v):
    """The second run's vctrl: DV_V up, or down where that leaves the window."""
    return v + DV_V if v + DV_V <= ring.VMAX + 1e-9 else v - DV_V


def main():
    env = bench.corner_env()
    folder = env["dir"]
    num = numerics()
    params = model.read_params(preset.committed_path(env))
    pts = points(env, params, folder)
    harness = metered_harness(folder)
    probe_path = folder / "ldo_tian.spice"
    probe_path.write_text(ldo.probe_subckt(Path(env["SIGNOFF_NETLIST"]).read_text()))

    jobs = []
    for p in pts:
        for k, v in enumerate((p.vctrl, second_vctrl(p.vctrl))):
            fg = model.ring_frequency(params, p.band, v)
            jobs.append(lambda p=p, v=v, k=k, fg=fg: averages(
                env, p.band, v, harness, fg, num, folder, f"tran_{p.tag}_{k}"))
    runs = bench.two_at_a_time(jobs)

    loads, acjobs, keys = {}, [], []
    for j, p in enumerate(pts):
        a, b = runs[2 * j], runs[2 * j + 1]
        r, v0 = ldo.ring_load(a.mean["vring"], a.mean["ir"], b.mean["vring"], b.mean["ir"])
        c = ldo.ring_capacitance(a.mean["ir"], a.f, a.mean["vring"])
        loads[p.tag] = (r, v0, c, a, b)
        for s in (1.0, *num.c_scales):
            sfx = "" if s == 1.0 else ("_chalf" if s < 1 else "_cdouble")
            acjobs.append(lambda p=p, r=r, v0=v0, c=c, s=s, a=a, sfx=sfx: ac_point(
                env, p.vctrl, (r, v0, c * s), a.mean, probe_path, num, folder,
                f"ac_{p.tag}{sfx}"))
            keys.append((p.tag, sfx))
    acs = dict(zip(keys, bench.two_at_a_time(acjobs)))

    lines, out, per_point, dropouts = [], [], [], []
    for p in pts:
        r, v0, c, a, b = loads[p.tag]
        res = acs[(p.tag, "")]
        op = res.op
        lines.append(
            f"{p.tag}: band {p.band}, vctrl {p.vctrl:.4f} V: ring {a.f / 1e6:.1f} MHz, "
            f"vring {a.mean['vring']:.4f} V, {a.mean['ir'] * 1e3:.4f} mA (and "
            f"{b.mean['vring']:.4f} V, {b.mean['ir'] * 1e3:.4f} mA): r {r:.1f} ohm to "
            f"{v0:.4f} V, c {c * 1e12:.3f} pF; vreg {a.mean['vreg']:.4f} V, pass gate "
            f"{a.mean['ng']:.4f} V; AC op: vring {op['vring']:.4f}, vreg {op['vreg']:.4f}, "
            f"ng {op['ng']:.4f}, vdd {op['vdd']:.4f} V; error "
            f"{res.error[1e6]:.4f} / {res.error[1e7]:.4f} per V at 1 / 10 MHz"
            f"{'; near dropout' if op['vdd'] - op['vreg'] < NEAR_DROPOUT_V else ''}")
        if res.dropout:
            msg = (f"dropout: {p.tag}, band {p.band} at vctrl {p.vctrl:.4f} V: vdd - vreg "
                   f"{(op['vdd'] - op['vreg']) * 1e3:.1f} mV, pass gate {op['ng']:.3f} V")
            dropouts.append(msg)
            lines.append("  " + msg)
            continue
        m = res.margins
        lines.append(f"  T0 {m.t0_db:.2f} dB, fu {m.fu_hz / 1e6:.3f} MHz, PM {m.pm_deg:.2f} "
                     f"deg, GM {m.gm_db:.2f} dB at {m.f180_hz / 1e6:.1f} MHz"
                     f"{' (no -180 deg crossing in the sweep: a bound)' if m.gm_bound else ''}"
                     f", {m.crossings} crossing(s) of 0 dB")
        per_point.append((p, res))
        out += [(f"pm_deg_{p.tag}", f"{m.pm_deg:.1f}"), (f"gm_db_{p.tag}", f"{m.gm_db:.1f}"),
                (f"fu_mhz_{p.tag}", f"{m.fu_hz / 1e6:.2f}")]
        for s in num.c_scales:
            sfx = "_chalf" if s < 1 else "_cdouble"
            ms = acs[(p.tag, sfx)].margins
            if ms is None:
                raise SpiceError(f"{p.tag}{sfx}: in dropout where the point itself is not")
            lines.append(f"  c x {s:g}: fu {ms.fu_hz / 1e6:.3f} MHz, PM {ms.pm_deg:.2f} deg, "
                         f"GM {ms.gm_db:.2f} dB")
            out += [(f"pm_deg_{p.tag}{sfx}", f"{ms.pm_deg:.2f}"),
                    (f"gm_db_{p.tag}{sfx}", f"{ms.gm_db:.2f}")]
    (Path(folder) / "points.txt").write_text("\n".join(lines) + "\n")
    for msg in dropouts:
        print(msg)
    if not per_point:
        raise SpiceError("every point is in dropout: no loop to measure")
    ms = [res.margins for _, res in per_point]
    figures = [
        ("ldo_phase_margin_deg", f"{min(m.pm_deg for m in ms):.1f}"),
        ("ldo_gain_margin_db", f"{min(m.gm_db for m in ms):.1f}"),
        ("ldo_fu_min_mhz", f"{min(m.fu_hz for m in ms) / 1e6:.2f}"),
        ("ldo_fu_max_mhz", f"{max(m.fu_hz for m in ms) / 1e6:.2f}"),
        ("ldo_dc_gain_min_db", f"{min(m.t0_db for m in ms):.1f}"),
        ("ldo_loop_points", f"{len(per_point)}"),
        ("ldo_dropout_points", f"{len(dropouts)}"),
        ("ldo_error_1mhz_per_v", f"{max(r.error[1e6] for _, r in per_point):.4f}"),
        ("ldo_error_10mhz_per_v", f"{max(r.error[1e7] for _, r in per_point):.4f}")]
    bench.print_figures(figures + out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "ldo_loop"))
