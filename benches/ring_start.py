#!/usr/bin/env python3
"""ring_start: the oscillator path starts from any power-up and recovers by itself (command
bench, run by signoff at every corner; the project's own row start_failures reads it).

The circuit is the oscillator path of spice/pll.spice: the bias block, the V2I, the drawn ring
(signoff's extraction), the divider (s = 4, N = 12, the slowest fb and so the start kicker's
hardest case in operation) clocked by lane 0's phase buffer, the fb driver
(spice/fb_driver.spice: two kit sg13g2_buf_1), and the start kicker (cells/ring_kick.sch)
between the enable and the ring's en, with the wire loads of spice/pll.spice on their nets.
The deck places the core of the ring deck, spice/ring_harness.spice's osc_core (bias, V2I,
ring, their wire loads, the pump's input-diode stand-in; the ring's en from the kicker), with
its sources (urtide.ring), and of the lanes only what the start needs, the harness's
osc_lane0: lane 0's phase buffer, its lane load and dclk wire, driving the divider itself;
each phase's wire; the seven other buffers each replaced by the ring deck's kit-capacitor
stand-in of a buffer input on each of their two nodes (urtide.ring.DUMMY_LOAD, as bench
ring_core loads the ring), since the start is the ring's and eight buffers cost two and a
half times the CPU of one (the 200 ns ramp at tt, which starts the same with either). The
enable and the band lines follow the supply (en high) or stay low until EN_DELAY after the
ramp (en low); vctrl comes from a source through 1 kohm with 1 pF, at either end of the
control window.

Devices (MOS): the ring 156 (extracted, with its 249 band capacitors), the bias 21, the V2I 13,
the pump's diode stand-in 1, lane 0's buffer 17, the divider 106 (prescaler 28, swallow
counters 22 and their three flops 56), the kicker 30, the fb driver 8 (two kit buffers): 352,
each in the start or the kick (the bias starts the V2I, which starts the ring; the kicker
watches fb, which lane 0's buffer and the divider make from the ring, and holds the ring's
en). The seven stand-in capacitors and the wire loads are the rest.

Cases (CASES), each from every node at 0 V unless said:
  ramp 200 ns and 2 us from 0 V with the enable high (it follows the supply) and low (it rises
  EN_DELAY after the ramp's end); a dip of the supply from its level to DIP_LOW and back (the
  ring started by the ring deck's initial condition at full supply); bands 0, 10 and 31, each
  at both ends of the control window (0.35 and 0.80 V).

The verdict is urtide.measure.start_figures on the record: over its judged stretch, v(ph0) -
v(ph4) crosses 0 upward at least MIN_PERIODS times with at least MIN_SWING peak to peak
(each crossing after the difference was at or below -MIN_SWING / 2), and fb rises through
vdd / 2 at least MIN_FB_EDGES times; t_up is the time at which the supply and the enable are
both up, and the stretch must lie after it. A latched ring (ph0 = ph4) or a held one fails.

The early end: a case's verdict is decided by the first stretch after t_up in which the ring
has run MIN_PERIODS with MIN_SWING and fb has risen, and the case ends there, at the first
decision time (every CHECK_STEP after t_up) that finds it; a case that never finds it runs
to t_up + RUN_AFTER, and its last WINDOW is judged. At each decision time the transient
stops ('stop when'), the control block counts over the stretch after t_up (its last WINDOW
once it is longer) the rises of a bench-side Schmitt trigger on v(ph0) - v(ph4) (a B
source, not part of the IP: node sch driven to 1 while the difference is above
+MIN_SWING / 2, to 0 while it is below -MIN_SWING / 2, holding between; smooth tanh
switches, so its current has no step for the solver) and fb's rises through vdd / 2, and
ends the run when there are MIN_PERIODS + 1 and MIN_FB_EDGES of them; else it resumes.
That suffices for the verdict: each rise of the trigger in the stretch after its first
comes after a fall below -MIN_SWING / 2 in it, so between them v(ph0) - v(ph4) crosses 0
upward once with the hysteresis that start_figures counts, and reached both +-MIN_SWING /
2; fb's rises are counted on the samples as start_figures counts them. start_figures then
judges the record as it stands: the stretch the decision counted for a case that ended
early (judged_window), the last WINDOW for one that ran to its end; a case that ended early
but is not judged to run fails the bench (the early end's count would be wrong).

Prints:
  start_failures   cases whose ring does not run at the end (row start_failures, max 0)
  start_cases      cases run
  start_kicks_max  the most times the ring's en fell after t_up in a case (the kicker's
                   kicks; 0 where the ring started at once)
  start_time_max_us  the longest time from t_up to the oscillation that the verdict judged
Each case's result goes to cases.txt in the run folder. Exits non-zero when a simulation or
a measurement fails (a case whose ring does not start is a figure, not a failure).
"""

import math
import re
import sys
from dataclasses import dataclass

from urtide import bench, ring
from urtide.measure import start_figures
from urtide.spec import NDIV   # the divider's N
from urtide.spice import KIT_CELLS, ROOT, SpiceError, corner_includes, read_wrdata, run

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
# A case whose transient stops with ngspice's 'timestep too small' runs once more with the
# largest step halved, RETRY_TSTEP; a second failure fails the bench. The 2 us ramp with the
# enable high, band 31 at 0.35 V, at ff stopped so at 1.786 us, before its first decision,
# 'trouble with node en' (the clean-clone CI of 2ddc0e7), and at 1.920 us with the bench's
# Schmitt trigger's current set to 0; with a 100 ps step it ran to its decision (scratch
# runs of that case's deck).
RETRY_TSTEP = "100p"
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
# the early end's decision times, and its Schmitt trigger: a 5 ns step overshoots the verdict
# by at most 5 ns, a few periods of the fastest ring; the trigger's node (1 fF) follows its
# target with a time constant of 1 fF / SCHMITT_G = 20 ps, under a tenth of the fastest ring's
# period, and SCHMITT_EPS (20 mV) against its 0.2 V thresholds leaves it a hold between them
# that leaks under 1e-4 of its level a period
CHECK_STEP = 5e-9
SCHMITT_G = 5e-5
SCHMITT_EPS = 0.02
WAVES = ["v(ph0)", "v(ph4)", "v(fb)", "v(ren)", "v(vdd)", "v(en)"]


@dataclass(frozen=True)
class Case:
    name: str
    supply: str          # "ramp" or "dip"
    ramp_s: float        # the ramp's time (ramp), unused for a dip
    en_high: bool        # the enable follows the supply (True) or rises EN_DELAY later
    band: int
    vctrl: float
    regulated: bool = False   # the regulated mode: the regulator's enable is the enable's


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
    # the regulated mode (the regulator's start, cells/ldo.sch): the ramp with the enables
    # high at the window's top in band 0 (the least headroom), and the enables rising
    # after the supply in band 31 at the window's bottom (a wake: vring starts from 0)
    Case("ramp200n_en_high_b0_hi_reg", "ramp", 200e-9, True, 0, ring.VMAX, True),
    Case("ramp200n_en_low_b31_lo_reg", "ramp", 200e-9, False, 31, ring.VMIN, True),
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


def source_lines(case, vdd):
    """The supply (ramp or dip), the ring deck's ammeter, the enable, vctrl and the band
    lines, and t_up: the band's 1-bits follow the supply, its 0-bits and vctrl are held."""
    sup, en, t_up = supply_and_up(case, vdd)
    lines = [f"vdd vdd 0 {sup}", ring.AMMETER, f"ven en_src 0 {en}", "ren en_src en 1k",
             f"vereg ereg_src 0 {en if case.regulated else 0}", "rereg ereg_src ereg 1k",
             f"vvc vc_src 0 {case.vctrl:.6f}", "rvc vc_src vctrl 1k", "cvc vctrl 0 1p"]
    for b in range(5):
        lines += [f"vb{b} b{b}_src 0 {sup if (case.band >> b) & 1 else 0}",
                  f"rb{b} b{b}_src b{b} 1k"]
    return lines, t_up


def checks(t_up, t_stop):
    """The decision times: every CHECK_STEP from t_up + CHECK_STEP to t_stop."""
    n = int(math.floor((t_stop - t_up) / CHECK_STEP + 1e-9))
    if n < 1:
        raise SpiceError(f"the run ends at {t_stop!r} s, before its first decision")
    return [t_up + (k + 1) * CHECK_STEP for k in range(n)]


def judged_window(t_end, t_up, early):
    """The stretch (s) that start_figures judges: the record's last WINDOW, or, for a case
    that ended at its decision, its stretch after t_up when that is shorter."""
    return min(WINDOW, t_end - t_up) if early else WINDOW


def control_lines(case_name, t_up, vdd, tstep=TSTEP):
    """The transient to t_up + RUN_AFTER, stopped at each decision time (checks) until the
    stretch after t_up, or its last WINDOW when longer, holds MIN_PERIODS + 1 rises of the
    bench's Schmitt trigger on v(ph0) - v(ph4) and MIN_FB_EDGES rises of fb through vdd / 2
    (the module's header: the early end), then the record written."""
    t_stop = t_up + RUN_AFTER
    first = checks(t_up, t_stop)[0]
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(WAVES) + " v(sch)",
        f"let t_stop = {t_stop:.6e}",
        f"let t_check = {first:.6e}",
        f"let t_up = {t_up:.6e}",
        f"let window = {WINDOW:.6e}",
        f"let vh = {vdd / 2:.6f}",
        "let decided = 0",
        f"stop when time > {first:.6e}",
        f"tran {tstep} {t_stop:.6e}",
        f"let guard = {len(checks(t_up, t_stop)) + 1}",
        "while guard > 0",
        "  let n = length(time)",
        "  let t_last = time[n - 1]",
        "  if t_last >= t_stop * (1 - 1e-9)",
        "    break",
        "  end",
        "  * the stretch after t_up, at most its last WINDOW: rises of the Schmitt trigger",
        "  * and of fb there",
        "  let wnd = window",
        "  if (t_last - t_up) < window",
        "    let wnd = t_last - t_up",
        "  end",
        "  * (a rise between samples i and i + 1 counts when sample i lies in the stretch, so",
        "  * that its crossing does too)",
        "  let inw = time[0, n - 2] ge (t_last - wnd)",
        "  let s = v(sch) gt 0.5",
        "  let f = v(fb) ge vh",
        "  let s_up = (s[1, n - 1] - s[0, n - 2]) gt 0.5",
        "  let f_up = (f[1, n - 1] - f[0, n - 2]) gt 0.5",
        "  let n_s = mean(s_up * inw) * (n - 1)",
        "  let n_f = mean(f_up * inw) * (n - 1)",
        f"  if (n_s > {MIN_PERIODS + 0.5}) and (n_f > {MIN_FB_EDGES - 0.5})",
        "    let decided = 1",
        "    break",
        "  end",
        f"  let t_check = t_check + {CHECK_STEP:.6e}",
        "  set tc_s = \"$&t_check\"",
        "  delete all",
        "  stop when time > $tc_s",
        "  resume",
        "  let guard = guard - 1",
        "end",
        "echo early_end $&decided",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {case_name}.txt " + " ".join(WAVES),
        "echo urtide_done",
        ".endc",
        ".end",
    ]


def deck(env, case, tstep=TSTEP):
    """The oscillator path's deck for one case (the header above), with the largest time
    step tstep."""
    vdd = env["vdd"]
    sources, t_up = source_lines(case, vdd)
    s = NDIV - 8
    lines = [
        f"* ring_start ({case.name}): the oscillator path's start, corner {env['SIGNOFF_CORNER']}",
        "* measures: ph0 - ph4, fb, the ring's en (the kicker's output) over the run",
        *corner_includes(env),
        KIT_CELLS,
        f".include {ring.HARNESS}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        f".include {ROOT / 'spice' / 'fb_driver.spice'}",
        OPTIONS,
        *sources,
        "* the oscillator path's core: bias, V2I and the ring, whose en is the kicker's output",
        f"xosc vctrl en ren ereg b4 b3 b2 b1 b0 {ring.PHASES} vbp vring vdd_ro vdd 0 osc_core",
        "* lane 0's phase buffer with its lane load and dclk wire, clocking the divider; each",
        "* phase's wire to its buffers; the other buffer inputs, the ring deck's kit-capacitor",
        "* stand-in (spice/ring_harness.spice's osc_lane0)",
        *ring.lane0_lines(),
        "* divider on lane 0 (N = 12), fb driver and the start kicker, as in spice/pll.spice",
        *[f"vs{b} s{b} 0 {vdd if (s >> b) & 1 else 0.0}" for b in range(3)],
        "xdiv clk0 s2 s1 s0 en fb_div vdd 0 divider",
        "xfbdrv fb fb_div vdd 0 fb_driver",
        "xkick fb en en ren vbp vdd 0 ring_kick",
        "cw_fbdiv fb_div 0 {12f*cap_cpara}",
        "cw_fb fb 0 {12f*cap_cpara}",
        "cw_ren ren 0 {2f*cap_cpara}",
        "* bench-side Schmitt trigger on v(ph0) - v(ph4) (not the IP): sch is driven to 1 while",
        f"* the difference is above +{MIN_SWING / 2:g} V, to 0 while below -{MIN_SWING / 2:g} V, "
        "and holds between",
        f"bsch 0 sch i = {SCHMITT_G:.3e}*(0.5*(1 + tanh((v(ph0) - v(ph4) - {MIN_SWING / 2:.4g})"
        f"/{SCHMITT_EPS:.4g}))*(1 - v(sch)) - 0.5*(1 + tanh((-{MIN_SWING / 2:.4g} - v(ph0) + "
        f"v(ph4))/{SCHMITT_EPS:.4g}))*v(sch))",
        "csch sch 0 1f",
        "rsch sch 0 1e12",
    ]
    if case.supply == "dip":
        # the ring kicked into its run and the kicker's timer empty: with fb static a DC
        # operating point has no state of the timer's loop to settle to
        lines.append(f"{ring.kick(vdd)} v(xkick.x)=0")
    else:
        lines.append("* from every node at 0 V")
    lines += control_lines(case.name, t_up, vdd, tstep)
    return "\n".join(lines) + "\n", t_up


def early_end(log):
    """Whether the run ended early (its control block's 'early_end 1' line) or ran to its
    end ('early_end 0'); a log without that line once fails."""
    found = re.findall(r"^early_end (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise SpiceError(f"the run's log has {len(found)} early_end lines ({found[:3]}), not one "
                         "of 0 or 1")
    return found[0] == "1"


def run_case(env, case):
    folder = env["dir"]
    text, t_up = deck(env, case)
    retried = False
    try:
        log = run(text, folder, case.name, expect_stop=True, stop_optional=True)
    except SpiceError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        print(f"ring_start: {case.name}: timestep too small with a {TSTEP} step; again with "
              f"{RETRY_TSTEP}", file=sys.stderr)
        text, t_up = deck(env, case, RETRY_TSTEP)
        log = run(text, folder, case.name, expect_stop=True, stop_optional=True)
        retried = True
    early = early_end(log)
    w = read_wrdata(folder / f"{case.name}.txt", WAVES)
    window = judged_window(float(w["time"][-1]), t_up, early)
    r = start_figures(w["time"], w["v(ph0)"] - w["v(ph4)"], w["v(fb)"], w["v(ren)"],
                      env["vdd"], t_up, window, MIN_PERIODS, MIN_SWING, MIN_FB_EDGES)
    if early and not r["runs"]:
        raise SpiceError(f"case {case.name} ended early on its decision but the verdict on its "
                         "record is that the ring does not run: the early end's count is wrong")
    r["t_end"] = float(w["time"][-1])
    r["t_up"] = t_up
    r["early"] = early
    r["window"] = window
    r["retried"] = retried
    return r


def main():
    env = bench.corner_env()
    results = bench.two_at_a_time([lambda c=c: run_case(env, c) for c in CASES])
    with open(env["dir"] / "cases.txt", "w") as fh:
        for c, r in zip(CASES, results):
            t_run = "-" if r["t_run"] is None else f"{r['t_run'] * 1e9:.0f} ns"
            fh.write(f"{c.name}: runs {r['runs']}, {r['periods']} periods and {r['fb_edges']} "
                     f"fb edges in the last {r['window'] * 1e9:.0f} ns, kicks {r['kicks']}, "
                     f"running {t_run} after t_up {r['t_up'] * 1e9:.0f} ns, record to "
                     f"{r['t_end'] * 1e9:.0f} ns"
                     f"{' (ended at its decision)' if r['early'] else ' (ran to its end)'}"
                     f"{f', with a {RETRY_TSTEP} step' if r['retried'] else ''}\n")
    fails = [c.name for c, r in zip(CASES, results) if not r["runs"]]
    if fails:
        print("ring_start: the ring does not run at the end of " + ", ".join(fails),
              file=sys.stderr)
    times = [r["t_run"] for r in results if r["t_run"] is not None]
    fails_reg = [c.name for c, r in zip(CASES, results) if c.regulated and not r["runs"]]
    out = [("start_failures", len(fails)), ("start_cases", len(CASES)),
           ("start_failures_regulated", len(fails_reg)),
           ("start_kicks_max", max(r["kicks"] for r in results))]
    if times:
        out.append(("start_time_max_us", f"{max(times) * 1e6:.2f}"))
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "ring_start"))
