#!/usr/bin/env python3
"""supply_push: the ring's supply pushing at the 600 MHz point, in the direct and in the
regulated mode (command bench, run by signoff).

The deck is the ring benches' oscillator path (urtide.ring's deck: the bias block, the ring's
supply regulator with the V2I and the ring behind it, the ring's band banks, the eight phase
buffers with their lane loads), every block on the one supply vdd, as in the loop; the
enable, the band lines that are high and, in the regulated mode, the regulator's enable
follow vdd, as the logic's outputs do (a voltage-controlled source on each, a bench
stimulus); vctrl is held to ground.

The point: the band that the logic's search chooses for 600 MHz at the corner and the ring
deck's vctrl for 600 MHz in it in the direct mode (urtide.preset.search_preset, the loop's
preset). The regulated mode runs at the same band and vctrl (f0_reg_mhz: its frequency
there).

Figures (the suffix _reg: the regulated mode; the rows read the regulated mode's, and only
the regulated mode runs unless URTIDE_PUSH_TONES=full, below):
  - k_vdd_reg_mhz_per_v, k_vdd_reg_pct_per_v (and k_vdd_... in the direct mode): the DC
    pushing from runs at vdd - 20 mV and vdd + 20 mV (urtide.supply.dc_pushing_pair; with
    URTIDE_PUSH_TONES=full also one at vdd, urtide.supply.dc_pushing), each from its own
    operating point, 16 periods settled and 40 counted (f0_reg_mhz, f0_mhz: the frequency
    at vdd, the mean of the outer runs or the middle run); with both modes, k_vdd_ratio =
    |k_vdd_reg| / |k_vdd|.
  - push_10mhz_reg_mhz_per_v, tie_5mv_10mhz_reg_ps: the regulated mode's pushing at 10 MHz,
    from a run with a 10 mV tone, 10 mV sin(2 pi 10 MHz t), on vdd from the operating point
    at the nominal supply: every period's frequency, fitted over 0.1 to 0.3 us (two of the
    tone's periods) with a cubic for the slow nodes' drift (urtide.supply.tone_fit), the
    magnitude of the transfer; and the peak-to-peak time-interval error at the output of a
    5 mV tone at 10 MHz (urtide.supply.tone_tie_pp_s): the tone's pushing scaled to 5 mV,
    through the loop at N = 12 on the corner's committed model parameters
    (model/params/CORNER.txt), in the point's band with the register block's pump code for
    N = 12 (urtide.logic.pump_code_table). The ring's pushing alone: the supply's effect on
    the pump, the PFD and the divider is not in it.
  - With URTIDE_PUSH_TONES=full (make supply, for the datasheet; not in CI, for its time):
    the DC runs in both modes, and in both modes one run with two tones, 10 mV sin(2 pi 1 MHz t) + 10 mV sin(2 pi 10 MHz t),
    fitted over 0.1 to 1.1 us (one period of the 1 MHz tone, ten of the 10 MHz one), in
    place of the 10 MHz run: push_1mhz_mhz_per_v, push_10mhz_mhz_per_v, tie_5mv_1mhz_ps,
    tie_5mv_10mhz_ps and the same with _reg.

Accuracy: 100 time steps a period at most (15 ps) in every run, the
ring deck's own options (trap, ngspice's default tolerances); URTIDE_PUSH_CONVERGENCE=1 runs
the convergence run (numerics()). Writes point.txt (the runs' frequencies) and tone.csv
(each period's middle and frequency) in its run folder.

Digits: two significant digits. The convergence run (URTIDE_PUSH_CONVERGENCE=1, tt, `signoff
sim signoff/pvt.toml supply_push --corner tt`, tree of this bench's first commit, then at 50
steps a period) moved the direct mode's DC pushing from 239.3 to 241.2 MHz/V (0.8 %), the 10
MHz pushing from 163.6 to 162.1 MHz/V (0.9 %) and the 1 MHz pushing from 142 to 155 MHz/V (9
%: the fit of one period of the 1 MHz tone beside the cubic for the drift; fits over 0.05 to
1.05 us and 0.2 to 1.2 us gave 142 to 158 MHz/V on these runs), so the 1 MHz figures are good
to about 10 %, the others to about 1 %. The regulated mode's DC pushing is a difference of
0.5 to 1 MHz between two runs, and at 50 steps a period it was not converged: at ss_cold its
two runs gave -2.0 %/V, against -3.48 %/V at 100 steps a period (its runs on two trees whose
ring side is the same agreed within 0.03 %/V, where at 50 steps they differed by 0.14, and a
settle of 200 or 500 periods at 50 steps gave -2.3 to -3.0) and -3.57 %/V at 200 steps with
the convergence run's tolerances and counts (scratch copies of the bench's two DC decks,
docs/failures.md, the regulated mode). So the bench takes 100 steps a period: its regulated
DC figures are good to about 0.1 %/V, and the tones' figures did not move (13 / 22 / 10 / 18 /
15 ps at 100 steps, as at 50).

Figures (the direct mode, the design before the regulator: `signoff sim signoff/urtide.toml
supply_push --corner C` for tt, ss, ff and `signoff sim signoff/pvt.toml supply_push --corner
C` for ss_cold, ff_hot, tree of this bench's first commit; k_vdd in MHz/V and %/V, the
pushing at 1 and 10 MHz in MHz/V, the time-interval errors of a 5 mV tone in ps p-p):

    corner   band  vctrl   k_vdd       push 1 MHz  push 10 MHz  TIE 1 MHz  TIE 10 MHz
    tt        5    0.587   239  40 %/V   142         164          184        48.2
    ss        1    0.557   346  58 %/V   218         222          300        65.1
    ff       12    0.611   211  35 %/V   132         139          172        40.7
    ss_cold   0    0.668   335  56 %/V   231         249          339        72.5
    ff_hot   16    0.598   185  31 %/V   107         111          150        32.3

(printed to one more digit than the rule above, by the bench's first form). Every corner
pushes the ring 31 to 58 %/V; the 10 MHz tone of 5 mV
moves the output by 32 to 73 ps p-p, several times the random-jitter row's 12 ps.

After the bias's mend (cells/bias.sch: unit currents within 1 %/V of vdd; the same commands,
tree of the mend, at tt and ss_cold): k_vdd 140 MHz/V (24 %/V) at tt and 230 MHz/V (39 %/V) at
ss_cold; the tones' pushing and time-interval errors stay as they were (160 and 160 MHz/V,
200 and 48 ps at tt; 240 and 250 MHz/V, 330 and 73 ps at ss_cold), since above the V2I's
bias filter (about 160 kHz, cells/v2i.sch) the bias's share was cut already: what is left
is the V2I's own supply path and the buffers', the regulated mode's work.

The regulated mode (the ring's supply regulator, cells/ldo.sch, at the direct mode's 600 MHz
point; `signoff sim signoff/urtide.toml supply_push --corner C` for tt, ss, ff and `signoff
sim signoff/pvt.toml supply_push --corner C` for ss_cold, ff_hot, at 100 steps a period, tree
of 1b86f2a with STEPS at 100; f0_reg in MHz, k_vdd_reg in MHz/V and %/V, the 10 MHz pushing in
MHz/V, the time-interval error of a 5 mV tone at 10 MHz in ps p-p):

    corner   f0_reg  k_vdd_reg     push 10 MHz  TIE 10 MHz
    tt       557.8   -19  -3.4 %/V   42           13
    ss       575     -20  -3.4 %/V   75           22
    ff       541.5   -13  -2.4 %/V   36           10
    ss_cold  577.9   -20  -3.5 %/V   62           18
    ff_hot   544.9   -6.4 -1.2 %/V   53           15

against 22 to 39 %/V and 32 to 73 ps in the direct mode (above). The regulated ring runs 4
to 10 % slower at the same band and vctrl (the V2I's mirror has 0.2 vring across it in
place of vdd - vring). Where the DC pushing comes from at ss_cold (scratch copies of the two
DC decks at 100 steps a period, each time one set of lines held at 1.14 V while the others
followed vdd): the phase buffers' D2S tails (their MT's source) -6.0 %/V, the enables +0.9,
the regulator's pin +0.3, the other lines together +1.3 (docs/failures.md, the regulated mode).

Environment: signoff's SIGNOFF_* variables (urtide.bench.corner_env). Prints 'name = value'
lines only for the figures; exits non-zero when any simulation or measurement fails.
"""

import csv
import os
import sys
from pathlib import Path

from urtide import bench, logic, measure, model, preset, ring, supply
from urtide.spec import F_OUT, NDIV
from urtide.spice import SpiceError, read_wrdata, run

DV = 0.02                        # the DC runs' supply step either side (V)
TONES_HZ = (1e6, 10e6)           # the two-tone run's tones (the full set)
TONE_V = 0.01                    # each tone's amplitude on vdd (V)
TIE_V = 0.005                    # the tone of the time-interval error figures (V)
FIT = (0.1e-6, 1.1e-6)           # the two-tone fit's window (s): whole periods of both
FIT_10M = (0.1e-6, 0.3e-6)       # the 10 MHz run's window: two periods
STEPS = 100                      # time steps a period (Digits, in the header)
DC_ACC = ring.Accuracy(nper=40, settle=16, steps=STEPS, min_settle_s=5e-9)


def numerics():
    """(steps a period, the DC runs' accuracy, the .options line): the bench's (the ring
    deck's own options, ngspice's default tolerances), or with URTIDE_PUSH_CONVERGENCE=1
    the convergence run's: twice the steps and the DC runs' settle and count, and the
    loop deck's tolerances halved (urtide.ring.NUMERICS.halved(): reltol 5e-4, trtol 3.5,
    tighter than the defaults)."""
    if bench.flag("URTIDE_PUSH_CONVERGENCE") == "1":
        return 2 * STEPS, ring.Accuracy(nper=2 * DC_ACC.nper, settle=2 * DC_ACC.settle,
                                        steps=2 * STEPS, min_settle_s=DC_ACC.min_settle_s), \
            ring.NUMERICS.halved().options()
    return STEPS, DC_ACC, ring.OPTIONS


def supply_lines(head, supply, band, mode, title):
    """head (urtide.ring.deck_at's lines) with the supply source replaced by `supply`
    (source lines between vdd and 0), the enable source, the band sources that are high
    and, in the regulated mode, the regulator's enable made to follow v(vdd); each source
    must be there once."""
    if mode not in ring.MODES:
        raise SpiceError(f"mode {mode!r} is not one of {ring.MODES}")
    out = []
    seen = {"vdd": 0, "ven": 0, "vereg": 0}
    for ln in head:
        name = ln.split()[0] if ln.split() else ""
        if name == "vdd":
            out += supply
            seen["vdd"] += 1
        elif name == "ven":
            out.append("even en_src 0 vdd 0 1")
            seen["ven"] += 1
        elif name == "vereg":
            out.append("evereg ereg_src 0 vdd 0 1" if mode == "regulated" else
                       "vereg ereg_src 0 0")
            seen["vereg"] += 1
        elif name.startswith("vb") and name[2:].isdigit():
            b = int(name[2:])
            out.append(f"eb{b} b{b}_src 0 vdd 0 1" if (band >> b) & 1 else
                       f"vb{b} b{b}_src 0 0")
            seen[name] = seen.get(name, 0) + 1
        else:
            out.append(ln)
    bad = {k: n for k, n in seen.items() if n != 1}
    if bad or sum(1 for k in seen if k.startswith("vb")) != 5:
        raise SpiceError(f"{title}: the ring deck's sources are not as expected: {seen}")
    return out


def with_options(head, options):
    """head with its .options line replaced by options (there must be one)."""
    hits = [i for i, ln in enumerate(head) if ln.startswith(".options")]
    if len(hits) != 1:
        raise SpiceError(f"the ring deck has {len(hits)} .options lines, not one")
    return head[:hits[0]] + [options] + head[hits[0] + 1:]


def dc_run(env, band, vctrl, vdd, mode, folder, name, num):
    """The frequency (Hz) at supply vdd (V) in mode, from its own operating point; num:
    numerics()."""
    _, acc, options = num
    head = supply_lines(ring.deck_at(env, band, vctrl, name), [f"vdd vdd 0 {vdd:.6f}"],
                        band, mode, name)
    # the window's margin on F_OUT's period: the regulated mode runs 5 to 12 % slower than
    # the direct mode at the same band and vctrl (f0_reg_mhz), so its window is longer
    margin = 1.1 if mode == "direct" else 1.3
    ctl = ring.control_head() + ring.run_block("dc", f"{F_OUT:.6e}", margin, acc, 1.1) + \
        ring.control_tail()
    # noopiter: each DC point's operating point by gmin stepping from the start, as bench
    # standby's decks take theirs (the first plain Newton attempt of the regulated mode's run
    # at the nominal supply met a singular matrix at ss_cold, check nodes xosc.vreg and
    # vsense#branch, before gmin stepping solved it: the clean-clone CI of 23be276, a warning
    # that the runner fails; with noopiter that deck ran without one)
    log = run("\n".join(with_options(head, options + " noopiter") + ctl) + "\n", folder,
              name=name)
    return ring.parse(log, ["dc"], acc.nper, acc.settle_tol)["dc"]["f"]


def tone_sources(vdd, tones):
    """The supply as sources in series from vdd down to ground, one a tone: the last
    carries the supply's dc (the operating point's), each sin(0 or vdd, 10 mV, f_m) from
    t = 0."""
    fs = sorted(tones, reverse=True)
    if not fs or len(set(fs)) != len(fs) or min(fs) <= 0:
        raise SpiceError(f"tones {tones!r} are not distinct positive frequencies")
    nodes = ["vdd"] + [f"vdd_t{k}" for k in range(len(fs) - 1)] + ["0"]
    src = []
    for k, fm in enumerate(fs):
        name = "vdd" if k == 0 else f"vtone{k}"
        level = f"dc {vdd:.6f} sin({vdd:.6f}" if k == len(fs) - 1 else "0 sin(0"
        src.append(f"{name} {nodes[k]} {nodes[k + 1]} {level} {TONE_V:g} {fm:g})")
    return src


def tone_run(env, band, vctrl, mode, tones, window, folder, num, name):
    """(t_mid, f) of every period in a run with 10 mV tones at `tones` (Hz) on vdd in mode,
    from the operating point at the nominal supply, to the end of window."""
    steps, _, options = num
    src = tone_sources(env["vdd"], tones)
    head = with_options(supply_lines(ring.deck_at(env, band, vctrl, name), src, band, mode,
                                     name), options)
    step = 1.0 / (steps * F_OUT)
    tstop = window[1] + 10e-9
    wave = Path(folder) / f"{name}.txt"
    ctl = ring.control_head() + [
        f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}",
        "let vd = v(ph0) - v(ph4)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {wave.name} vd"] + ring.control_tail()
    run("\n".join(head + ctl) + "\n", folder, name=name)
    w = read_wrdata(wave, ["vd"])
    return supply.period_frequencies(measure.crossings(w["time"], w["vd"], 0.0, "rise"))


def tone_set():
    """The runs: 'rows' (the default, what the rows read: the regulated mode's DC runs and
    its 10 MHz tone) or 'full' (URTIDE_PUSH_TONES=full, make supply: the DC runs and the
    two-tone run, 1 and 10 MHz, in both modes, for the datasheet)."""
    value = os.environ.get("URTIDE_PUSH_TONES", "rows")
    if value not in ("rows", "full"):
        raise SpiceError(f"URTIDE_PUSH_TONES must be rows or full, got {value!r}")
    return value


def main():
    env = bench.corner_env()
    corner = env["SIGNOFF_CORNER"]
    folder = env["dir"]
    vdd = env["vdd"]
    num = numerics()
    tones = tone_set()
    pre = preset.search_preset(env, F_OUT, folder / "preset")
    band, vctrl = pre.band, pre.vctrl
    modes = ring.MODES if tones == "full" else ("regulated",)
    # the rows' set: the two outer runs, their mean for the frequency at vdd
    # (urtide.supply.dc_pushing_pair); the full set: the three runs (dc_pushing)
    vdds = [vdd - DV, vdd, vdd + DV] if tones == "full" else [vdd - DV, vdd + DV]
    jobs, keys = [], []
    for mode in modes:
        for k, v in enumerate(vdds):
            jobs.append(lambda v=v, k=k, m=mode: dc_run(env, band, vctrl, v, m, folder,
                                                        f"dc_{m}{k}", num))
            keys.append(("dc", mode, k))
    runs = [(m, TONES_HZ, FIT) for m in modes] if tones == "full" else \
        [("regulated", (10e6,), FIT_10M)]
    for mode, tn, win in runs:
        jobs.append(lambda m=mode, tn=tn, win=win: tone_run(env, band, vctrl, m, tn, win,
                                                            folder, num, f"tone_{m}"))
        keys.append(("tone", mode, tn))
    res = dict(zip(keys, bench.two_at_a_time(jobs)))

    committed = model.read_params(preset.committed_path(env))
    code = logic.pump_code_table(folder / "logic")[NDIV]
    i_cp, k_vco, _ = model.loop_values(committed, band, NDIV, code)
    loop = (i_cp, k_vco, NDIV, committed["r1_ohm"], committed["c1_f"], committed["c2_f"])

    sig = supply.significant
    out = [("band", f"{band}"), ("vctrl_v", f"{vctrl:.3f}")]
    lines = [f"corner {corner}: band {band}, vctrl {vctrl:.4f} V, tones {tones}",
             f"loop: N {NDIV}, code {code}, I_cp {i_cp * 1e6:.2f} uA, K_vco "
             f"{k_vco / 1e6:.1f} MHz/V"]
    kdc = {}
    for mode in modes:
        freqs = [res[("dc", mode, k)] for k in range(len(vdds))]
        if len(vdds) == 3:
            k, share = supply.dc_pushing(vdds, freqs)
            f_mid = freqs[1]
        else:
            k, share, f_mid = supply.dc_pushing_pair(vdds, freqs)
        kdc[mode] = k
        sfx = "" if mode == "direct" else "_reg"
        lines += [f"{mode}: vdd {v:.3f} V: {f / 1e6:.4f} MHz" for v, f in zip(vdds, freqs)]
        out += [(f"f0{sfx}_mhz", f"{f_mid / 1e6:.1f}"), (f"k_vdd{sfx}_mhz_per_v", sig(k / 1e6)),
                (f"k_vdd{sfx}_pct_per_v", sig(100 * share))]
    if "direct" in kdc:
        out.append(("k_vdd_ratio", sig(abs(kdc["regulated"]) / abs(kdc["direct"]))))
    rows = []
    with open(folder / "tone.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["mode", "t_mid_s", "f_hz"])
        for mode, tn, win in runs:
            tm, fi = res[("tone", mode, tn)]
            w.writerows((mode, f"{a:.6e}", f"{b:.1f}") for a, b in zip(tm, fi))
            sfx = "" if mode == "direct" else "_reg"
            for fm, ph in supply.tone_fit(tm, fi, tn, *win).items():
                h = supply.sine_transfer(ph, TONE_V)
                tie = supply.tone_tie_pp_s(h, TIE_V, fm, F_OUT, loop)
                lines.append(f"{mode}: tone {fm / 1e6:g} MHz: pushing {h.real / 1e6:.2f} "
                             f"{h.imag / 1e6:+.2f}j MHz/V, TIE of 5 mV {tie * 1e12:.2f} ps p-p")
                tag = f"{fm / 1e6:g}mhz"
                rows += [(f"push_{tag}{sfx}_mhz_per_v", sig(abs(h) / 1e6)),
                         (f"tie_5mv_{tag}{sfx}_ps", sig(tie * 1e12))]
    (folder / "point.txt").write_text("\n".join(lines) + "\n")
    # Digits: two significant digits each (the header's convergence run)
    bench.print_figures(out + rows)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "supply_push"))
