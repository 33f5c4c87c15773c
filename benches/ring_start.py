#!/usr/bin/env python3
"""ring_start: the oscillator path starts from any power-up and recovers by itself (command
bench, run by signoff at every corner; the project's own row start_failures reads it).

The circuit is the oscillator path of spice/pll.spice: the bias block, the V2I, the drawn ring
(signoff's extraction), the divider (s = 4, N = 12, the slowest fb and so the start kicker's
hardest case in operation) clocked by lane 0's phase buffer, the fb driver (two kit
sg13g2_buf_1), and the start kicker (cells/ring_kick.sch) between the enable and the ring's
en, with the wire loads of spice/pll.spice on their nets. The deck is urtide.ring's ring deck
(its header) with these changes: lane 0's phase buffer drives the divider itself instead of
its 10 fF stand-in; the seven other buffers are each replaced by the ring deck's kit-capacitor
stand-in of a buffer input on each of their two nodes (urtide.ring.DUMMY_LOAD, as bench
ring_core loads the ring), since the start is the ring's and eight buffers cost two and a
half times the CPU of one (the 200 ns ramp at tt, which starts the same with either); the
enable and the band lines follow the supply (en high) or stay low until
EN_DELAY after the ramp (en low); vctrl comes from a source through 1 kohm with 1 pF, at
either end of the control window.

Cases (CASES), each from every node at 0 V unless said:
  ramp 200 ns and 2 us from 0 V with the enable high (it follows the supply) and low (it rises
  EN_DELAY after the ramp's end); a dip of the supply from its level to DIP_LOW and back (the
  ring started by the ring deck's initial condition at full supply); bands 0, 10 and 31, each
  at both ends of the control window (0.35 and 0.80 V).

Each run: a bench-side detector (B sources, not part of the IP; smooth functions, sqrt and
tanh, in place of abs and a comparison) lowpasses |d(v(ph0) - v(ph4))/dt| over DETECT_TAU,
and a second node integrates the time that it stays above DETECT_LEVEL after t_up (the time
at which the supply and the enable are both up); the run stops ('stop when') once that has
lasted STOP_MARGIN x WINDOW, or ends RUN_AFTER after t_up. The verdict is
urtide.measure.start_figures on the record: over its last WINDOW, v(ph0) - v(ph4) crosses 0
upward at least MIN_PERIODS times with at least MIN_SWING peak to peak, and fb rises at
least once. A latched ring (ph0 = ph4) or a held one fails; so does a run whose record ends
before t_up + WINDOW.

Prints:
  start_failures   cases whose ring does not run at the end (row start_failures, max 0)
  start_cases      cases run
  start_kicks_max  the most times the ring's en fell after t_up in a case (the kicker's
                   kicks; 0 where the ring started at once)
  start_time_max_us  the longest time from t_up to the oscillation that the verdict judged
Each case's result goes to cases.txt in the run folder. Exits non-zero when a simulation or
a measurement fails (a case whose ring does not start is a figure, not a failure).
"""

import sys
from dataclasses import dataclass

from urtide import bench, ring
from urtide.measure import start_figures
from urtide.spice import KIT_CELLS, ROOT, SpiceError, read_wrdata, run

NDIV = 12
EN_DELAY = 100e-9        # en low: it rises this long after the ramp's end
DIP_START = 50e-9        # the dip: from the supply's level, down in DIP_EDGE, DIP_HOLD at
DIP_EDGE = 20e-9         # DIP_LOW, up in DIP_EDGE
DIP_HOLD = 100e-9
DIP_LOW = 0.6
# The stretch judged at the end, and what it must hold: a differential oscillation and the
# divider counting, at whatever frequency the ring has reached. A ring given its enable during
# a fast ramp runs slowly until the bias has settled (1.28 us from the ramp's start at most,
# row bias_start): at ss_cold, band 31 at 0.35 V ran 53 MHz 600 ns after the ramp (8 periods
# and one fb edge in 150 ns), against 130 MHz settled; 200 ns then holds one fb period of a
# 60 MHz ring at N = 12 and five of its periods.
WINDOW = 200e-9
MIN_PERIODS = 5
MIN_SWING = 0.4          # V, of v(ph0) - v(ph4): the running ring swings about +-0.7 V
MIN_FB_EDGES = 1
# the longest wait after t_up: the bias's start (its row: 1.28 us from the ramp's start at
# most), the kicker's timer (390 ns at ss_cold, cells/ring_kick.sch), a second kick, WINDOW
RUN_AFTER = 1.6e-6
TSTEP = "200p"           # the largest step; the ring's edges set the step while it runs
# Gear, not the ring deck's trap, and a 200 ps largest step: with trap the bias block's nodes
# failed to converge in three of the thirty runs, after a kick or the dip (timestep too small
# at xbias.vbn or vbpc: ff and ff_hot, band 31 at 0.35 V, the 200 ns ramp; ss_cold, the dip),
# at ff_hot still with a 200 ps step and at ff with the detector below taken out; Gear with a
# 500 ps step then failed once (ss_cold, band 31 at 0.35 V, the 200 ns ramp, at xbias.vbpc)
# and ran it with 200 ps, and once more at tt with 200 ps (band 31 at 0.35 V, the 2 us ramp,
# xbias.vbpc again), which rshunt 1e12 ohm (every node to ground; 1 pA at 1 V, against the
# kicker's 0.2 uA timer current, the smallest current here) ran to the same start where
# gmin 1e-10 or itl4 100 did not (scratch reruns of those decks).
OPTIONS = ".options method=gear rshunt=1e12"
STOP_MARGIN = 1.05       # the run stops 5 % past WINDOW of running, so the record holds WINDOW
DETECT_TAU = 10e-9
DETECT_LEVEL = 0.05      # V/ns of the lowpassed |d(ph0 - ph4)/dt|: 0.13 at 53 MHz, 0.36 at 130
WAVES = ["v(ph0)", "v(ph4)", "v(fb)", "v(ren)", "v(vdd)", "v(en)"]


@dataclass(frozen=True)
class Case:
    name: str
    supply: str          # "ramp" or "dip"
    ramp_s: float        # the ramp's time (ramp), unused for a dip
    en_high: bool        # the enable follows the supply (True) or rises EN_DELAY later
    band: int
    vctrl: float


# The 2 us ramp with the enable high runs the ring through most of the ramp, so it takes the
# slowest band and end (band 31 at 0.35 V: about a fifth of the periods of band 0 at 0.80 V,
# which the 200 ns ramp takes instead); every band meets both ends of the window.
CASES = [
    Case("ramp200n_en_high_b0_hi", "ramp", 200e-9, True, 0, ring.VMAX),
    Case("ramp200n_en_high_b10_hi", "ramp", 200e-9, True, 10, ring.VMAX),
    Case("ramp2u_en_high_b31_lo", "ramp", 2e-6, True, 31, ring.VMIN),
    Case("ramp200n_en_low_b0_lo", "ramp", 200e-9, False, 0, ring.VMIN),
    Case("ramp2u_en_low_b31_hi", "ramp", 2e-6, False, 31, ring.VMAX),
    Case("dip_en_high_b10_lo", "dip", 0.0, True, 10, ring.VMIN),
]


def supply_and_up(case, vdd):
    """(the supply's pwl, the enable's pwl, t_up)."""
    if case.supply == "ramp":
        sup = f"pwl(0 0 {case.ramp_s:.4e} {vdd})"
        if case.en_high:
            return sup, sup, case.ramp_s
        t_en = case.ramp_s + EN_DELAY
        return sup, f"pwl(0 0 {t_en:.4e} 0 {t_en + 100e-12:.4e} {vdd})", t_en
    if case.supply == "dip":
        t1 = DIP_START
        t2, t3, t4 = t1 + DIP_EDGE, t1 + DIP_EDGE + DIP_HOLD, t1 + 2 * DIP_EDGE + DIP_HOLD
        sup = (f"pwl(0 {vdd} {t1:.4e} {vdd} {t2:.4e} {DIP_LOW} {t3:.4e} {DIP_LOW} "
               f"{t4:.4e} {vdd})")
        return sup, sup, t4
    raise SpiceError(f"case {case.name}: unknown supply {case.supply!r}")


def _replace_once(lines, pred, new, what):
    hits = [i for i, ln in enumerate(lines) if pred(ln)]
    if len(hits) != 1:
        raise SpiceError(f"the ring deck has {len(hits)} lines of {what}, not one")
    lines[hits[0]] = new


def deck(env, case):
    """The oscillator path's deck for one case (the header above)."""
    vdd = env["vdd"]
    sup, en, t_up = supply_and_up(case, vdd)
    lines = ring.deck_at(env, case.band, case.vctrl, f"start, {case.name}")
    first = lambda name: (lambda ln: ln.split()[:1] == [name])  # noqa: E731
    _replace_once(lines, lambda ln: ln == ring.OPTIONS, OPTIONS, "the options")
    _replace_once(lines, first("vdd"), f"vdd vdd 0 {sup}", "the supply")
    _replace_once(lines, first("ven"), f"ven en_src 0 {en}", "the enable")
    for b in range(5):
        if (case.band >> b) & 1:
            _replace_once(lines, first(f"vb{b}"), f"vb{b} b{b}_src 0 {sup}", f"band bit {b}")
    _replace_once(lines, lambda ln: ln.startswith("xring "),
                  "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 ren vring vdd_ro 0 ring",
                  "the ring")
    _replace_once(lines, first("cld"), "* lane 0 clocks the divider itself (below)",
                  "the divider's stand-in")
    ic = [i for i, ln in enumerate(lines) if ln.startswith(".ic ")]
    if len(ic) != 1:
        raise SpiceError(f"the ring deck has {len(ic)} .ic lines, not one")
    if case.supply != "dip":
        lines[ic[0]] = "* from every node at 0 V"
    else:
        # the ring kicked into its run and the kicker's timer empty: with fb static a DC
        # operating point has no state of the timer's loop to settle to
        lines[ic[0]] += " v(xkick.x)=0"
    # the seven buffers other than lane 0's become kit-capacitor stand-ins of their inputs
    gone = {f"xbuf{k}" for k in range(1, 8)} | {f"cl{k}" for k in range(1, 8)} | \
        {f"cw_dclk{k}" for k in range(1, 8)} | {f"xcdm{k}" for k in range(1, 8)}
    kept = []
    for ln in lines:
        w = ln.split()
        kept.append("* (stand-in below) " + ln if w[:1] and w[0] in gone else ln)
    if sum(ln.startswith("* (stand-in below) ") for ln in kept) != len(gone):
        raise SpiceError("the ring deck's buffer lines are not those this bench replaces")
    lines = kept
    # buffer 0 takes ph0 as inp and ph4 as inn; every other buffer input is a stand-in
    lines.append("* the other buffer inputs: the ring deck's kit-capacitor stand-in, one each")
    lines += [f"xcin{k} ph{k} 0 {ring.DUMMY_LOAD} m={1 if k in (0, 4) else 2}"
              for k in range(8)]
    s = NDIV - 8
    # smooth switches (tanh) for the detector, so its current has no step for the solver
    on = f"0.5*(1 + tanh((v(detf) - {DETECT_LEVEL:.4g})/{0.2 * DETECT_LEVEL:.4g}))"
    late = f"0.5*(1 + tanh((time - {t_up:.4e})/1e-9))"
    lines += [
        "* divider on lane 0 (N = 12), fb driver and the start kicker, as in spice/pll.spice",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        KIT_CELLS,
        *[f"vs{b} s{b} 0 {vdd if (s >> b) & 1 else 0.0}" for b in range(3)],
        "xdiv clk0 s2 s1 s0 en fb_div vdd 0 divider",
        "xfbdrv0 fb fb_div vdd 0 sg13g2_buf_1",
        "xfbdrv1 fb fb_div vdd 0 sg13g2_buf_1",
        "xkick fb en en ren vbp vdd 0 ring_kick",
        "cw_fbdiv fb_div 0 {12f*cap_cpara}",
        "cw_fb fb 0 {12f*cap_cpara}",
        "cw_ren ren 0 {2f*cap_cpara}",
        "* bench-side detector (not the IP): how long the ring has run since t_up",
        "bdet det 0 v = 1e-9*(sqrt(ddt(v(ph0) - v(ph4))^2 + 1e14) - 1e7)",
        "rdet det detf 1k",
        f"cdet detf 0 {DETECT_TAU / 1e3:.4e}",
        f"bok 0 okc i = {1.0 / (STOP_MARGIN * WINDOW) * 1e-13:.4e}*{on}*{late}"
        f" - 1e-3*v(okc)*(1 - {on})",
        "cokc okc 0 100f",
        "rokc okc 0 1e12",
        ".control",
        "set num_threads=1",
        "save " + " ".join(WAVES) + " v(okc)",
        "stop when v(okc) > 1",
        f"tran {TSTEP} {t_up + RUN_AFTER:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {case.name}.txt " + " ".join(WAVES),
        "echo urtide_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_up


def run_case(env, case):
    text, t_up = deck(env, case)
    folder = env["dir"]
    run(text, folder, case.name, expect_stop=True, stop_optional=True)
    w = read_wrdata(folder / f"{case.name}.txt", WAVES)
    r = start_figures(w["time"], w["v(ph0)"] - w["v(ph4)"], w["v(fb)"], w["v(ren)"],
                      env["vdd"], t_up, WINDOW, MIN_PERIODS, MIN_SWING, MIN_FB_EDGES)
    r["t_end"] = float(w["time"][-1])
    r["t_up"] = t_up
    return r


def main():
    env = bench.corner_env()
    results = bench.two_at_a_time([lambda c=c: run_case(env, c) for c in CASES])
    with open(env["dir"] / "cases.txt", "w") as fh:
        for c, r in zip(CASES, results):
            t_run = "-" if r["t_run"] is None else f"{r['t_run'] * 1e9:.0f} ns"
            fh.write(f"{c.name}: runs {r['runs']}, {r['periods']} periods and {r['fb_edges']} "
                     f"fb edges in the last {WINDOW * 1e9:.0f} ns, kicks {r['kicks']}, "
                     f"running {t_run} after t_up {r['t_up'] * 1e9:.0f} ns, record to "
                     f"{r['t_end'] * 1e9:.0f} ns\n")
    fails = [c.name for c, r in zip(CASES, results) if not r["runs"]]
    if fails:
        print("ring_start: the ring does not run at the end of " + ", ".join(fails),
              file=sys.stderr)
    times = [r["t_run"] for r in results if r["t_run"] is not None]
    out = [("start_failures", len(fails)), ("start_cases", len(CASES)),
           ("start_kicks_max", max(r["kicks"] for r in results))]
    if times:
        out.append(("start_time_max_us", f"{max(times) * 1e6:.2f}"))
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "ring_start"))
