#!/usr/bin/env python3
"""ring_bands: the ring's band table at one corner (command bench, run by signoff).

Measures, on the transistor schematic of bias + v2i + ring (ring_stage, band_bank):
  - every band's frequency range over the control window: fmin at vctrl = 0.35 V,
    fmax at vctrl = 0.80 V, for band codes 0 to 31. The window is the one over which
    the charge pump keeps its sources saturated and UP matched to DN (cells/cp.sch,
    benches/cp_match.sp: within 0.4 % from 0.35 to 0.80 V at tt, ss and ff);
  - targets_in_two_bands and band_margin_pct for 400, 450, 500, 550, 600 MHz
    (urtide.measure.band_figures: a target counts when an adjacent pair k, k+1
    both contain it);
  - the band nearest 600 MHz (band600), its vctrl for 600 MHz (vctrl600_v), the
    oscillator gain there (kvco600_mhz_per_v, from vctrl600 -/+ 20 mV) and the
    power of ring + V2I from vdd at that point (ring_power600_mw).

Frequency: zero crossings of v(ph0) - v(ph4), after start-up (the ring is kicked
with .ic on ph0 and ph4; everything else starts from the operating point), over six
periods; the first and the second half must agree within 0.5 % (settled) or
the bench fails. Each run's time step is a fiftieth of the period expected from
the previous runs (ngspice control variables), so one deck holds the whole sweep.

Circuit: the bias block gives v2i its 20 uA (ib_v2i) and the phase buffers their vbp;
ib_cp is loaded by a diode-connected NMOS standing in for the pump's input diode. Each
ring node is loaded by its phase buffer (cells/phase_buf.sch, driving a 100 fF lane load),
as in spice/pll.spice, with the ninth buffer on ph0/ph4 that clocks the divider (its
output loaded by 10 fF, about the divider's clock input). vctrl comes through 1 kohm with
1 pF; the band bits and en through 1 kohm from {vdd}-level sources.

Environment: signoff's SIGNOFF_* variables (urtide.spice.corner_env);
URTIDE_RING_POINTS = number of vctrl points per band (default 2: the window
ends); more points are written to $SIGNOFF_DIR/tuning.csv for the tuning plot
(tuning.csv always holds the points measured).

Prints 'name = value' lines only for the figures; exits non-zero when any
simulation or measurement fails.
"""

import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urtide.spice import ROOT, SpiceError, corner_env, run  # noqa: E402

VMIN, VMAX = 0.35, 0.80          # control window (V)
TARGETS_MHZ = [400.0, 450.0, 500.0, 550.0, 600.0]
CODES = list(range(32))
NPER = 6                         # periods measured per run
SETTLE_PERIODS = 3               # periods skipped after the kick (at least 2 ns)
STEPS_PER_PERIOD = 50
DV_KVCO = 0.02                   # vctrl step either side of the 600 MHz point (V)


def deck_head(env, title):
    """Title, measures comment, includes and the circuit, without .control."""
    vdd = env["vdd"]
    lines = [
        f"* ring_bands ({title}): bias + v2i + ring with band banks, corner {env['SIGNOFF_CORNER']}",
        "* measures: ring frequency from zero crossings of v(ph0)-v(ph4), supply current "
        "of ring + v2i (vsense)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'ring.spice'}",
        ".options method=trap",
        "vdd vdd 0 {vdd}",
        "* ring and v2i draw through this ammeter; the bias and the buffers straight from vdd",
        "vsense vdd vdd_ro 0",
        "xbias bias_en ib_cp ib_v2i vbp vhold vdd 0 bias",
        "rbias_en vdd bias_en 1k",
        "* ib_cp load: the pump's input diode stand-in",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        f"vvc vc_src 0 {VMIN}",
        "rvc vc_src vctrl 1k",
        "cvc vctrl 0 1p",
    ]
    for b in range(5):
        lines += [f"vb{b} b{b}_src 0 0", f"rb{b} b{b}_src b{b} 1k"]
    lines += [
        "xv2i vctrl en ib_v2i vring vdd_ro 0 v2i",
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd_ro 0 ring",
        "* phase buffers and their loads, as in spice/pll.spice",
    ]
    for k in range(8):
        lines += [f"xbuf{k} ph{k} ph{(k + 4) % 8} clk{k} vbp vdd 0 phase_buf",
                  f"cl{k} clk{k} 0 100f"]
    lines += ["xbufd ph0 ph4 dclk vbp vdd 0 phase_buf", "cld dclk 0 10f"]
    lines.append(f".ic v(ph0)=0 v(ph4)={0.7 * vdd:.3f}")
    return lines


def set_code(code, vdd):
    """alter lines that put band code on b4..b0."""
    return [f"alter vb{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(5)]


def run_block(tag, fest, margin):
    """Control lines for one transient. fest is an expression for the expected
    frequency (Hz); margin widens the time window and shortens the step. Echoes
    'ringres TAG ta tb tc iavg vring vmax vmin' and keeps the frequency in the
    control variable f_TAG (variables outlive 'destroy all', vectors do not)."""
    return [
        f"let fe_ = {fest}",
        f"let tmax_ = 1/({STEPS_PER_PERIOD}*fe_*{margin})",
        f"let tset_ = {SETTLE_PERIODS}*{margin}/fe_",
        "if tset_ < 2e-9",
        "let tset_ = 2e-9",
        "end",
        f"let tstop_ = tset_ + ({NPER}+1)*{margin}/fe_",
        "set tmax_s = $&tmax_",
        "set tset_s = $&tset_",
        "set tstop_s = $&tstop_",
        "tran $tmax_s $tstop_s 0 $tmax_s",
        "let vd_ = v(ph0) - v(ph4)",
        "meas tran ta_ when vd_=0 rise=1 td=$tset_s",
        f"meas tran tb_ when vd_=0 rise={NPER // 2 + 1} td=$tset_s",
        f"meas tran tc_ when vd_=0 rise={NPER + 1} td=$tset_s",
        "meas tran ia_ avg i(vsense) from=$&ta_ to=$&tc_",
        "meas tran vra_ avg v(vring) from=$&ta_ to=$&tc_",
        "meas tran vrx_ max v(ph1) from=$&ta_ to=$&tc_",
        "meas tran vrn_ min v(ph1) from=$&ta_ to=$&tc_",
        f"echo ringres {tag} $&ta_ $&tb_ $&tc_ $&ia_ $&vra_ $&vrx_ $&vrn_",
        f"let ff_ = {NPER}/(tc_ - ta_)",
        f"set f_{tag} = $&ff_",
        "destroy all",
    ]


def parse(log, tags):
    """Results per tag: dict with f (Hz), i (A drawn), vring, vmax, vmin (V)."""
    res = {}
    for ln in log.splitlines():
        p = ln.split()
        if len(p) == 9 and p[0] == "ringres":
            ta, tb, tc, ia, vr, vx, vn = (float(x) for x in p[2:])
            if not (tc > tb > ta > 0):
                raise SpiceError(f"run {p[1]}: crossings {ta} {tb} {tc} out of order")
            f = NPER / (tc - ta)
            f1 = (NPER // 2) / (tb - ta)
            f2 = (NPER // 2) / (tc - tb)
            if abs(f1 - f2) > 0.005 * f:
                raise SpiceError(f"run {p[1]}: not settled ({f1 / 1e6:.1f} then "
                                 f"{f2 / 1e6:.1f} MHz)")
            res[p[1]] = {"f": f, "i": ia, "vring": vr, "vmax": vx, "vmin": vn}
    missing = [t for t in tags if t not in res]
    if missing:
        raise SpiceError(f"no result for runs {missing[:5]}")
    return res


def sweep(env, vpoints, folder):
    """Every band at every vctrl point, in one deck. Returns {(code, j): result}."""
    vdd = env["vdd"]
    ctl = [".control", "set num_threads=1", "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"]
    tags = []
    for code in CODES:
        ctl += set_code(code, vdd)
        for j, v in enumerate(vpoints):
            tag = f"c{code}v{j}"
            ctl.append(f"alter vvc dc = {v:.4f}")
            if code >= 2:
                est, margin = f"($f_c{code - 1}v{j}*$f_c{code - 1}v{j}/$f_c{code - 2}v{j})", 1.1
            elif code == 1:
                est, margin = f"(0.93*$f_c0v{j})", 1.4
            elif j == 0:
                est, margin = "1.2e9", 2.2
            else:
                est, margin = f"($f_c0v{j - 1}*{1 + 1.5 * (v - vpoints[j - 1]):.4f})", 1.6
            ctl += run_block(tag, est, margin)
            tags.append(tag)
    ctl += ["echo urtide_done", ".endc", ".end"]
    log = run("\n".join(deck_head(env, "band sweep") + ctl) + "\n", folder, name="sweep")
    res = parse(log, tags)
    return {(c, j): res[f"c{c}v{j}"] for c in CODES for j in range(len(vpoints))}


def points_run(env, code, vlist, fguess, folder, name, margin=1.3):
    """One band at several vctrl values; fguess: expected frequency (Hz) of each
    point, or one value for all. Returns the list of results."""
    if not isinstance(fguess, (list, tuple)):
        fguess = [fguess] * len(vlist)
    vdd = env["vdd"]
    ctl = [".control", "set num_threads=1", "save v(ph0) v(ph4) v(ph1) v(vring) i(vsense)"]
    ctl += set_code(code, vdd)
    tags = []
    for j, v in enumerate(vlist):
        tag = f"p{j}"
        ctl.append(f"alter vvc dc = {v:.5f}")
        ctl += run_block(tag, f"{fguess[j]:.6e}", margin)
        tags.append(tag)
    ctl += ["echo urtide_done", ".endc", ".end"]
    log = run("\n".join(deck_head(env, name) + ctl) + "\n", folder, name=name)
    res = parse(log, tags)
    return [res[t] for t in tags]


def interp_v(vs, fs, target):
    """vctrl at which the piecewise-linear f(v) through (vs, fs) reaches target."""
    for k in range(len(vs) - 1):
        f0, f1 = fs[k], fs[k + 1]
        if (f0 - target) * (f1 - target) <= 0 and f1 != f0:
            return vs[k] + (target - f0) * (vs[k + 1] - vs[k]) / (f1 - f0)
    raise SpiceError(f"{target / 1e6:.0f} MHz is not reached between vctrl "
                     f"{vs[0]:.3f} and {vs[-1]:.3f} V (f {fs[0] / 1e6:.1f} .. "
                     f"{fs[-1] / 1e6:.1f} MHz)")


def main():
    from urtide.measure import band_figures

    env = corner_env()
    folder = env["dir"]
    npts = int(os.environ.get("URTIDE_RING_POINTS", "2"))
    if npts < 2:
        raise SpiceError("URTIDE_RING_POINTS must be at least 2")
    vpoints = [VMIN + (VMAX - VMIN) * j / (npts - 1) for j in range(npts)]

    res = sweep(env, vpoints, folder)
    bands = []
    for c in CODES:
        fs = [res[(c, j)]["f"] / 1e6 for j in range(npts)]
        if any(b <= a for a, b in zip(fs, fs[1:])):
            raise SpiceError(f"band {c}: frequency does not rise with vctrl: {fs}")
        bands.append((c, fs[0], fs[-1]))
    with open(folder / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl_v", "f_mhz", "vring_v", "i_ring_v2i_ma"])
        for c in CODES:
            for j, v in enumerate(vpoints):
                r = res[(c, j)]
                w.writerow([c, f"{v:.4f}", f"{r['f'] / 1e6:.3f}", f"{r['vring']:.4f}",
                            f"{r['i'] * 1e3:.4f}"])

    figs = band_figures(bands, TARGETS_MHZ)

    # The band nearest 600 MHz: of the bands that hold it, the one whose range
    # has 600 MHz nearest its geometric middle.
    holding = [b for b in bands if b[1] <= 600.0 <= b[2]]
    if not holding:
        raise SpiceError("no band holds 600 MHz over the control window")
    band600 = min(holding, key=lambda b: abs(math.log(600.0 / math.sqrt(b[1] * b[2]))))[0]
    # vctrl for 600 MHz: five points over the window, then three around the
    # crossing, then the gain and power run at the interpolated point.
    vs = [VMIN + (VMAX - VMIN) * j / 4 for j in range(5)]
    _, fmin6, fmax6 = bands[band600]
    guess = [1e6 * (fmin6 + (fmax6 - fmin6) * (v - VMIN) / (VMAX - VMIN)) for v in vs]
    r0 = points_run(env, band600, vs, guess, folder, "search")
    v_est = interp_v(vs, [r["f"] for r in r0], 600e6)
    vlist = [max(VMIN, v_est - 0.015), v_est, min(VMAX, v_est + 0.015)]
    r1 = points_run(env, band600, vlist, 600e6, folder, "refine", margin=1.15)
    v600 = interp_v(vlist, [r["f"] for r in r1], 600e6)
    r2 = points_run(env, band600, [v600 - DV_KVCO, v600, v600 + DV_KVCO], 600e6,
                    folder, "kvco", margin=1.15)
    f_mid = r2[1]["f"]
    if abs(f_mid - 600e6) > 0.005 * 600e6:
        raise SpiceError(f"vctrl {v600:.4f} V gives {f_mid / 1e6:.2f} MHz, not 600 MHz")
    kvco = (r2[2]["f"] - r2[0]["f"]) / (2 * DV_KVCO) / 1e6
    power_mw = env["vdd"] * r2[1]["i"] * 1e3
    if not (kvco > 0 and power_mw > 0):
        raise SpiceError(f"kvco {kvco} MHz/V or power {power_mw} mW is not positive")

    with open(folder / "ring600.txt", "w") as fh:
        fh.write(f"band {band600} vctrl {v600:.4f} V f {f_mid / 1e6:.2f} MHz\n"
                 f"vring mean {r2[1]['vring']:.4f} V, ph1 swing {r2[1]['vmin']:.4f} .. "
                 f"{r2[1]['vmax']:.4f} V\n"
                 f"ring + v2i current {r2[1]['i'] * 1e3:.4f} mA\n")

    out = [("targets_in_two_bands", f"{figs['targets_in_two_bands']}"),
           ("band_margin_pct", f"{figs['band_margin_pct']:.2f}")]
    out += [(f"fmin_b{c:02d}_mhz", f"{fmin:.1f}") for c, fmin, _ in bands]
    out += [(f"fmax_b{c:02d}_mhz", f"{fmax:.1f}") for c, _, fmax in bands]
    out += [("kvco600_mhz_per_v", f"{kvco:.1f}"), ("band600", f"{band600}"),
            ("vctrl600_v", f"{v600:.4f}"), ("ring_power600_mw", f"{power_mw:.3f}")]
    for name, value in out:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as exc:
        print(f"ring_bands failed: {exc}", file=sys.stderr)
        sys.exit(1)
