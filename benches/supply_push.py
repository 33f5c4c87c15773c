#!/usr/bin/env python3
"""supply_push: the ring's supply pushing at the 600 MHz point (command bench, run by signoff).

The deck is the ring benches' oscillator path (urtide.ring's deck: the bias block, the
V2I, the ring with its band banks, the eight phase buffers with their lane loads), every
block on the one supply vdd, as in the loop; the enable and the band lines that are high
follow vdd, as the logic's outputs do (a voltage-controlled source on each, a bench
stimulus), vctrl is held to ground.

The point: the band that the logic's search chooses for 600 MHz at the corner and the ring
deck's vctrl for 600 MHz in it (urtide.preset.search_preset, the loop's preset).

Figures:
  - k_vdd_mhz_per_v, k_vdd_pct_per_v: the DC pushing (urtide.supply.dc_pushing) from runs
    at vdd - 20 mV, vdd and vdd + 20 mV, each from its own operating point, 16 periods
    settled and 40 counted (f0_mhz: the middle run's frequency).
  - push_1mhz_mhz_per_v, push_10mhz_mhz_per_v: the pushing at 1 and 10 MHz, from one run
    with two tones of 10 mV, 10 mV sin(2 pi 1 MHz t) + 10 mV sin(2 pi 10 MHz t), on vdd
    from the operating point at the nominal supply: every period's frequency, fitted over
    0.1 to 1.1 us (one period of the 1 MHz tone, ten of the 10 MHz one) with a cubic for
    the slow nodes' drift (urtide.supply.tone_fit); the magnitudes of the transfers.
  - tie_5mv_1mhz_ps, tie_5mv_10mhz_ps: the peak-to-peak time-interval error at the output
    of a 5 mV tone at 1 and 10 MHz (urtide.supply.tone_tie_pp_s): the tone's pushing scaled
    to 5 mV, through the loop at N = 12 on the corner's committed model parameters
    (model/params/CORNER.txt), in the point's band with the register block's pump code for
    N = 12 (urtide.logic.pump_code_table). The ring's pushing alone: the supply's effect on
    the pump, the PFD and the divider is not in it.

Accuracy: 50 time steps a period at most (33 ps, the loop bench's step) in every run, the
ring deck's own options (trap, ngspice's default tolerances); URTIDE_PUSH_CONVERGENCE=1 runs
the convergence run (numerics()). Writes point.txt (the runs' frequencies) and tone.csv
(each period's middle and frequency) in its run folder.

Digits: two significant digits. The convergence run (URTIDE_PUSH_CONVERGENCE=1, tt, `signoff
sim signoff/pvt.toml supply_push --corner tt`, tree of this bench's first commit) moved the
DC pushing from 239.3 to 241.2 MHz/V (0.8 %), the 10 MHz pushing from 163.6 to 162.1 MHz/V
(0.9 %) and the 1 MHz pushing from 142 to 155 MHz/V (9 %: the fit of one period of the 1 MHz
tone beside the cubic for the drift; fits over 0.05 to 1.05 us and 0.2 to 1.2 us gave 142 to
158 MHz/V on these runs), so the 1 MHz figures are good to about 10 %, the others to about
1 %.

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

Environment: signoff's SIGNOFF_* variables (urtide.bench.corner_env). Prints 'name = value'
lines only for the figures; exits non-zero when any simulation or measurement fails.
"""

import csv
import sys
from pathlib import Path

from urtide import bench, logic, measure, model, preset, ring, supply
from urtide.spice import SpiceError, read_wrdata, run

F_OUT = 600e6
NDIV = 12
DV = 0.02                        # the DC runs' supply step either side (V)
TONES_HZ = (1e6, 10e6)
TONE_V = 0.01                    # each tone's amplitude on vdd (V)
TIE_V = 0.005                    # the tone of the time-interval error figures (V)
FIT = (0.1e-6, 1.1e-6)           # the tone fit's window (s): whole periods of both tones
STEPS = 50                       # time steps a period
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


def supply_lines(head, supply, band, title):
    """head (urtide.ring.deck_at's lines) with the supply source replaced by `supply`
    (source lines between vdd and 0), the enable source and the band sources that are
    high made to follow v(vdd); each source must be there once."""
    out = []
    seen = {"vdd": 0, "ven": 0}
    for ln in head:
        name = ln.split()[0] if ln.split() else ""
        if name == "vdd":
            out += supply
            seen["vdd"] += 1
        elif name == "ven":
            out.append("even en_src 0 vdd 0 1")
            seen["ven"] += 1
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


def dc_run(env, band, vctrl, vdd, folder, name, num):
    """The frequency (Hz) at supply vdd (V), from its own operating point; num:
    numerics()."""
    _, acc, options = num
    head = supply_lines(ring.deck_at(env, band, vctrl, name), [f"vdd vdd 0 {vdd:.6f}"],
                        band, name)
    ctl = ring.control_head() + ring.run_block("dc", f"{F_OUT:.6e}", 1.1, acc) + \
        ring.control_tail()
    log = run("\n".join(with_options(head, options) + ctl) + "\n", folder, name=name)
    return ring.parse(log, ["dc"], acc.nper, acc.settle_tol)["dc"]["f"]


def tone_run(env, band, vctrl, folder, num, name="tone"):
    """(t_mid, f) of every period in the run with the tones on vdd; num: numerics()."""
    steps, _, options = num
    vdd = env["vdd"]
    f_lo, f_hi = TONES_HZ
    src = [f"vdd vdd vdd_t 0 sin(0 {TONE_V:g} {f_hi:g})",
           f"vdd_lo vdd_t 0 dc {vdd:.6f} sin({vdd:.6f} {TONE_V:g} {f_lo:g})"]
    head = with_options(supply_lines(ring.deck_at(env, band, vctrl, name), src, band, name),
                        options)
    step = 1.0 / (steps * F_OUT)
    tstop = FIT[1] + 10e-9
    wave = Path(folder) / f"{name}.txt"
    ctl = ring.control_head() + [
        f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}",
        "let vd = v(ph0) - v(ph4)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {wave.name} vd"] + ring.control_tail()
    run("\n".join(head + ctl) + "\n", folder, name=name)
    w = read_wrdata(wave, ["vd"])
    return supply.period_frequencies(measure.crossings(w["time"], w["vd"], 0.0, "rise"))


def main():
    env = bench.corner_env()
    corner = env["SIGNOFF_CORNER"]
    folder = env["dir"]
    vdd = env["vdd"]
    num = numerics()
    pre = preset.search_preset(env, F_OUT, folder / "preset")
    band, vctrl = pre.band, pre.vctrl
    vdds = [vdd - DV, vdd, vdd + DV]
    jobs = [lambda v=v, k=k: dc_run(env, band, vctrl, v, folder, f"dc{k}", num)
            for k, v in enumerate(vdds)]
    jobs.append(lambda: tone_run(env, band, vctrl, folder, num))
    *freqs, (tm, fi) = bench.two_at_a_time(jobs)
    k, share = supply.dc_pushing(vdds, freqs)
    fits = supply.tone_fit(tm, fi, TONES_HZ, *FIT)
    push = {fm: supply.sine_transfer(p, TONE_V) for fm, p in fits.items()}

    committed = model.read_params(preset.committed_path(env))
    code = logic.pump_code_table(folder / "logic")[NDIV]
    i_cp, k_vco, _ = model.loop_values(committed, band, NDIV, code)
    loop = (i_cp, k_vco, NDIV, committed["r1_ohm"], committed["c1_f"], committed["c2_f"])
    tie = {fm: supply.tone_tie_pp_s(h, TIE_V, fm, F_OUT, loop) for fm, h in push.items()}

    with open(folder / "point.txt", "w") as fh:
        fh.write(f"corner {corner}: band {band}, vctrl {vctrl:.4f} V\n")
        for v, f in zip(vdds, freqs):
            fh.write(f"vdd {v:.3f} V: {f / 1e6:.4f} MHz\n")
        for fm, h in push.items():
            fh.write(f"tone {fm / 1e6:g} MHz: pushing {h.real / 1e6:.2f} {h.imag / 1e6:+.2f}j "
                     f"MHz/V, TIE of 5 mV {tie[fm] * 1e12:.2f} ps p-p\n")
        fh.write(f"loop: N {NDIV}, code {code}, I_cp {i_cp * 1e6:.2f} uA, K_vco "
                 f"{k_vco / 1e6:.1f} MHz/V\n")
    with open(folder / "tone.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["t_mid_s", "f_hz"])
        w.writerows((f"{a:.6e}", f"{b:.1f}") for a, b in zip(tm, fi))

    # Digits: two significant digits each (the header's convergence run)
    sig = supply.significant
    out = [("band", f"{band}"), ("vctrl_v", f"{vctrl:.3f}"), ("f0_mhz", f"{freqs[1] / 1e6:.1f}"),
           ("k_vdd_mhz_per_v", sig(k / 1e6)), ("k_vdd_pct_per_v", sig(100 * share)),
           ("push_1mhz_mhz_per_v", sig(abs(push[1e6]) / 1e6)),
           ("push_10mhz_mhz_per_v", sig(abs(push[10e6]) / 1e6)),
           ("tie_5mv_1mhz_ps", sig(tie[1e6] * 1e12)),
           ("tie_5mv_10mhz_ps", sig(tie[10e6] * 1e12))]
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "supply_push"))
