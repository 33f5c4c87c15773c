#!/usr/bin/env python3
"""standby: the whole loop on transistors in the logic's standby state and in its power-down
state (command bench, run by signoff at every corner; the project's own rows standby_power
and powerdown_power read it).

The logic's outputs in both states come from the logic itself: pll_relock_tb (rtl/pll_ctrl.sv
around the loop model on model/params/CORNER.txt, N = 12) locks, enters standby and prints
its outputs at the end of the standby (urtide.logic.run_relock: standby_outs, and the band
it kept), wakes, relocks, then enters the power-down (control bit powerdown) for PD_US and
prints its outputs at the end of it (powerdown_outs: hold, the enables, en_reg, en_bias,
icp and the band), and is cleared to lock again. Two decks, one a state: spice/pll.spice
with each of the state's outputs on its pin from a source at 0 or vdd through 1 kohm
(en_reg 0 and en_bias 1 in standby, the logic's own in the power-down), s = N - 8, the kept
band; the reference running, 50 MHz with 100 ps edges through 50 ohm (the PFD, whose UP the
reference keeps setting, is in the deck: it has no enable, so it switches in the power-down
too); a 100 fF lane load on each output. Each run: RUN_CYCLES reference cycles from the
operating point (trap, the largest step MAX_STEP), the figures over the last
WINDOW_CYCLES:
  standby_power_mw    mean power from vdd in standby (every analog block; the logic is not
                      in the deck)
  lane_high_v         the highest level of any lane output over the window in standby (the
                      outputs park low)
  lane_low_v          the lowest
  powerdown_power_uw  mean power from vdd in the power-down (the bias off: leakage and the
                      PFD's switching), in uW to three significant digits (power_uw_text)
  powerdown_lane_high_v  the highest level of any lane output over the window in the power-down
                      (the outputs park low there too; no row reads it)
Also printed: standby_band, the kept band. Exits non-zero when a simulation or a
measurement fails, or the logic printed no outputs of a state.
"""

import math
import sys

import numpy as np

from urtide import bench, logic, measure, model, spice
from urtide.spec import FREF, LANE_LOAD, NDIV
from urtide.spice import ROOT, SpiceError, read_wrdata

RUN_CYCLES = 5
WINDOW_CYCLES = 2
MAX_STEP = 100e-12
WAVES = ["i(vdd)"] + [f"v(clk{k})" for k in range(8)]
PD_US = 3.0              # the relock run's power-down (us) before its outputs are printed


def deck(env, outs, band, ndiv, state="standby"):
    """The loop deck in the logic's state (standby: outs from urtide.logic.standby_outs, en_reg
    0 and en_bias 1; powerdown: from urtide.logic.powerdown_outs, every level the logic's)
    with the kept band; its waves go to STATE.txt."""
    vdd = env["vdd"]
    if state not in ("standby", "powerdown"):
        raise ValueError(f"state {state!r}: standby or powerdown")
    extra = {} if state == "standby" else dict(en_reg=outs["en_reg"], en_bias=outs["en_bias"])
    levels = logic.control_bits(band, outs["icp"], ndiv, outs["hold"], outs["en_cp"],
                                outs["en_ring"], outs["en_div"], **extra)
    per = 1.0 / FREF
    tstop = RUN_CYCLES * per
    lines = [
        f"* {state}: the whole loop in the logic's {state} state, corner {env['SIGNOFF_CORNER']}",
        "* measures: the supply current and the lane outputs",
        *spice.corner_includes(env),
        spice.KIT_CELLS,
        f".include {ROOT / 'spice' / 'divider.spice'}",
        f".include {ROOT / 'spice' / 'fb_driver.spice'}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        "* noopiter: the operating point by gmin stepping from the start (the first plain Newton",
        "* attempt of the power-down deck met a singular matrix at ff_hot before gmin stepping solved",
        "* it, and at ss_cold the deck found no operating point: 'timestep too small' at node ref)",
        ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-13 noopiter",
        "vdd vdd 0 {vdd}",
        "* 50 MHz reference: 100 ps edges through 50 ohm",
        f"vref refs 0 pulse(0 {{vdd}} 1n 100p 100p {per / 2 - 100e-12:.4e} {per:.4e})",
        "* the reference's 50 ohm, the pll and the lane loads (spice/loop_bench.spice)",
        f".param lane_load={LANE_LOAD}",
        f".include {ROOT / 'spice' / 'loop_bench.spice'}",
    ]
    lines.append(f"* the logic's outputs in {state}, each from a source through 1 kohm")
    for name, bit in sorted(levels.items()):
        lines += [f"v_{name} {name}_s 0 {vdd if bit else 0.0}", f"r_{name} {name}_s {name} 1k"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(WAVES),
        f"tran {MAX_STEP:.3e} {tstop:.4e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {state}.txt " + " ".join(WAVES),
        "echo urtide_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", tstop


def figures(t, i_vdd, lanes, vdd, tstop):
    """(power_w, lane_high_v, lane_low_v) over the last WINDOW_CYCLES of the run."""
    t0 = tstop - WINDOW_CYCLES / FREF
    p = measure.mean_power(t, i_vdd, vdd, t0, tstop)
    inw = (t >= t0) & (t <= tstop)
    if np.count_nonzero(inw) < 2:
        raise ValueError("fewer than two samples in the window")
    high = max(float(np.max(v[inw])) for v in lanes)
    low = min(float(np.min(v[inw])) for v in lanes)
    return p, high, low


def power_uw_text(p_w, digits=3):
    """The power p_w (W) in uW as printed: `digits` significant digits in fixed notation (no
    exponent; a leakage of a few nW keeps its digits), at least one decimal."""
    x = float(p_w) * 1e6
    if not math.isfinite(x):
        raise ValueError(f"power {p_w!r} is not a number")
    if x == 0.0:
        return f"{0.0:.{digits}f}"
    decimals = max(1, digits - 1 - math.floor(math.log10(abs(x))))
    return f"{round(x, decimals) + 0.0:.{decimals}f}"


def run_state(env, folder, outs, band, state):
    """One deck of the state: (power_w, lane_high_v, lane_low_v)."""
    text, tstop = deck(env, outs, band, NDIV, state)
    spice.run(text, folder, name=state)
    w = read_wrdata(folder / f"{state}.txt", WAVES)
    return figures(w["time"], w["i(vdd)"], [w[f"v(clk{k})"] for k in range(8)], env["vdd"],
                   tstop)


def main():
    env = bench.corner_env()
    folder = env["dir"]
    corner = env["SIGNOFF_CORNER"]
    relock = logic.run_relock(model.PARAMS_DIR / f"{corner}.txt", folder / "logic", ndiv=NDIV,
                              powerdown_us=PD_US)
    outs = relock["standby_outs"]
    if outs is None:
        raise SpiceError("the logic's relock run printed no standby outputs")
    pd = relock["powerdown_outs"]
    if pd is None:
        raise SpiceError("the logic's relock run printed no power-down outputs")
    if pd["band"] != relock["band"]:
        raise SpiceError(f"the power-down kept band {pd['band']}, the standby {relock['band']}")
    p, high, low = run_state(env, folder, outs, relock["band"], "standby")
    print(f"standby: the logic's outputs {outs}, band {relock['band']}", file=sys.stderr)
    p_pd, pd_high, _ = run_state(env, folder, pd, pd["band"], "powerdown")
    print(f"standby: the logic's outputs in the power-down {pd}", file=sys.stderr)
    bench.print_figures([("standby_band", relock["band"]),
                         ("standby_power_mw", f"{p * 1e3:.3f}"),
                         ("lane_high_v", f"{high:.3f}"), ("lane_low_v", f"{low:.3f}"),
                         ("powerdown_power_uw", power_uw_text(p_pd)),
                         ("powerdown_lane_high_v", f"{pd_high:.3f}")])
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "standby bench"))
