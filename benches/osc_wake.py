#!/usr/bin/env python3
"""osc_wake: the oscillator path's frequency after a wake from the logic's standby, against
its settled frequency (command bench of signoff/urtide.toml and signoff/pvt.toml, every
corner; the project's own row wake_creep reads it).

The circuit is the ring deck's core (urtide.ring: spice/ring_harness.spice's osc_core, the
oscillator path as spice/pll.spice wires it: the bias block, the ring's regulator in the
direct mode, the V2I, the drawn ring from signoff's extraction) with the lanes as bench
ring_start loads the ring (the harness's osc_lane0: lane 0's phase buffer with its lane
load and the divider's input, each phase's wire, and a kit capacitor for each other buffer
input), in the band that the logic's search chooses for 600 MHz (N = 12) on the corner's
committed model parameters (urtide.preset.search_band), with vctrl held at vhold, as the
filter holds it through a standby and the wake's WAKE and RELEASE: the bias block's vhold
through the filter's hold switch at the corner (urtide.blocks.hold_values, an operating
point), given by the deck's source through its 1 kohm with 1 pF.
One buffer, not eight: eight cost 2.2 times the CPU, and after any start of the ring they
move its frequency by themselves: a run with all eight, started with en high and the ring
kicked, drifted by -0.09 % from 0.5 to 2.9 us at tt (their tails on the bias's vbp line,
whose trim loop settles over microseconds), the same in a wake and in a kicked start, while
the wake's own deviation with one buffer and with eight agreed within 0.1 % of the
frequency over the first 0.5 us (scratch runs of this bench at tt on 3 us, 2026-12-22).
 1. The wake run: the operating point with en low (the logic's standby as the oscillator
    path sees it: the V2I, the ring and the buffers off, the bias on), en rising at
    EN_RISE_S through the deck's 1 kohm (en_ring in the loop: the V2I's, the ring's and the
    buffers' enable), then RUN_S; the ring starts from en alone (no kick).
 2. The settled run beside it: the same deck with en high in its operating point (every
    slow node at its operating level), the ring kicked (.ic), SETTLED_SKIP_S skipped and
    SETTLED_PERIODS periods measured.
Both with the loop deck's tolerances (urtide.ring.NUMERICS) and at most 1 / STEPS of the
period that the committed set gives for the band at vhold; URTIDE_OSC_WAKE_CONVERGENCE=1
runs both with twice the steps and every tolerance halved (NUMERICS.halved()), the
convergence run that the printed digits rest on (signoff/urtide.toml's comment).

The frequency of the wake run at each offset of OFFSETS_S after en's 50 % crossing is the
mean over the WINDOW_PERIODS whole periods after it (urtide.measure.window_frequencies, on
the rising zero crossings of ph0 - ph4); its deviation from the settled frequency is
printed for each, and the largest from CREEP_FROM_S on is the row's figure:
  osc_wake_creep_pct       the largest deviation (signed, % of the settled frequency) over
                           the offsets from CREEP_FROM_S to the run's end
  osc_wake_dev_NNNNns_pct  the deviation at each offset (ns after en); 60 ns is the wake's
                           TRACK, where the loop closes (WAKE's 2 reference cycles and
                           RELEASE's one after en_ring rises, rtl/pll_ctrl.sv)
  osc_wake_f_settled_mhz   the settled frequency, osc_wake_band the band, osc_wake_vhold_v
  osc_wake_ibf_dev_mv      the V2I's filtered floor gate (node ibf) at TRACK_OFFSET_S after
                           en, less its settled level (the settled run's operating point)
What the row bounds, and why there: the first hundreds of ns after en the V2I's floor comes
back with the bias diode's time constant (tens of ns), a short transient that the loop takes
as a phase step and the loop model follows (urtide.blocks.ring_wake, the model's wake
table); what is left after CREEP_FROM_S moves with the V2I's filter, RF CF = 1 us
(cells/v2i.sch), and a type-2 loop tracks such a creep d exp(-t / tau) with a phase error of
up to d / (tau K) quasi-statically, K = I_cp K_vco / (N C_t) the loop's constant (urtide.model):
K = 2.3e13 /s^2 at ss_cold, the least of the five corners at N = 12 (the search's band,
code 1100, the committed parameters), 44 ps per 0.1 % of creep with tau = 1 us, an upper
estimate, since tau is not long against the filter's zero R1 C1 = 0.45 us. The row's 0.1 % is
a twelfth of what the V2I that released its filter's short at en read at 500 ns at tt
(-1.2 %); how the creep that is left moves the relock is bench wake's (make relock).

Exits non-zero when a simulation or a measurement fails.
"""

import sys
from pathlib import Path

from urtide import bench, blocks, model, preset
from urtide import ring as rdeck
from urtide.measure import crossings, largest_deviation, window_frequencies
from urtide.spice import SpiceError, read_wrdata, run

FOUT = 600e6                 # the relock's target (N = 12, the relock rows' N)
EN_RISE_S = 5e-9             # en's rise in the wake run
RUN_S = 2.0e-6               # the wake run after en's rise
OFFSETS_S = [20e-9, 60e-9, 100e-9, 200e-9, 500e-9, 1000e-9, 1500e-9, 1900e-9]
TRACK_OFFSET_S = 60e-9       # WAKE (2 cycles) and RELEASE (1 cycle) of the 50 MHz reference
CREEP_FROM_S = 500e-9        # the row's offsets: from here to the run's end
WINDOW_PERIODS = 16
STEPS = 25                   # time steps a period at most
SETTLED_SKIP_S = 20e-9
SETTLED_PERIODS = 32
IBF = "v(xosc.xv2i.ibf)"
WAVES = ["v(ph0)", "v(ph4)", "v(en)", IBF]


def numerics():
    """(steps a period, the .options line): the bench's, or with
    URTIDE_OSC_WAKE_CONVERGENCE=1 twice the steps and the tolerances halved."""
    if bench.flag("URTIDE_OSC_WAKE_CONVERGENCE") == "1":
        return 2 * STEPS, rdeck.NUMERICS.halved().options()
    return STEPS, rdeck.NUMERICS.options()


def deck(env, band, vhold, f_guess, wake):
    """The ring deck at band and vhold; wake: en low in the operating point and rising at
    EN_RISE_S, no kick, RUN_S after it; else en high and kicked, the settled run."""
    steps, options = numerics()
    vdd = env["vdd"]
    head = rdeck.deck_at(env, band, vhold, "wake" if wake else "settled")
    if head.count(rdeck.OSC_LANES) != 1:
        raise SpiceError("the ring deck's lanes are not found once")
    k = head.index(rdeck.OSC_LANES)
    head[k:k + 1] = [*rdeck.lane0_lines(), "* the divider's input on lane 0, as in osc_lanes",
                     "cld clk0 0 10f"]
    text = "\n".join(head) + "\n"
    if wake:
        old = "ven en_src 0 {vdd}\n"
        if text.count(old) != 1:
            raise SpiceError("the ring deck's enable source is not found once")
        text = text.replace(old, f"ven en_src 0 pwl(0 0 {EN_RISE_S:.4e} 0 "
                                 f"{EN_RISE_S + 100e-12:.4e} {{vdd}})\n")
        kick = rdeck.kick(vdd) + "\n"
        if text.count(kick) != 1:
            raise SpiceError("the ring deck's kick is not found once")
        text = text.replace(kick, "")
        tstop = EN_RISE_S + RUN_S
    else:
        tstop = SETTLED_SKIP_S + (SETTLED_PERIODS + 2) * 1.3 / f_guess
    tmax = 1.0 / (steps * 1.3 * f_guess)
    wave = "wake.txt" if wake else "settled.txt"
    ctl = [".control", "set num_threads=1", "save " + " ".join(WAVES),
           f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}", "set wr_singlescale", "set wr_vecnames",
           f"wrdata {wave} " + " ".join(WAVES), "echo urtide_done", ".endc", ".end"]
    if text.count(rdeck.OPTIONS + "\n") != 1:
        raise SpiceError("the ring deck's options line is not found once")
    return text.replace(rdeck.OPTIONS + "\n", options + "\n", 1) + \
        "\n".join(ctl) + "\n", wave


def main(argv):
    if argv:
        raise SpiceError(f"unknown arguments {argv}: osc_wake takes none")
    env = bench.corner_env()
    folder = env["dir"]
    vdd = env["vdd"]
    bench.stage("osc_wake", f"{env['SIGNOFF_CORNER']}: the search's band, vhold")
    band = preset.search_band(env, FOUT, folder / "preset")
    vhold, _ = blocks.hold_values(env, folder / "hold")
    f_guess = model.ring_frequency(model.read_params(preset.committed_path(env)), band, vhold)
    bench.stage("osc_wake", f"band {band}, vhold {vhold:.4f} V: the wake run and the settled "
                "run")
    jobs = []
    for wake in (True, False):
        text, wave = deck(env, band, vhold, f_guess, wake)
        jobs.append(lambda text=text, wave=wave, wake=wake: (
            run(text, folder, name="wake" if wake else "settled"),
            read_wrdata(Path(folder) / wave, WAVES)))
    (_, ww), (_, ws) = bench.two_at_a_time(jobs)

    ts = ws["time"]
    cs = crossings(ts, ws["v(ph0)"] - ws["v(ph4)"], 0.0, "rise")
    f_set = window_frequencies(cs, SETTLED_SKIP_S, [0.0], SETTLED_PERIODS)[0]
    ibf_set = float(ws[IBF][0])

    tw = ww["time"]
    t_en = crossings(tw, ww["v(en)"], vdd / 2, "rise")
    if t_en.size != 1:
        raise SpiceError(f"en crossed vdd / 2 upward {t_en.size} times in the wake run")
    cw = crossings(tw, ww["v(ph0)"] - ww["v(ph4)"], 0.0, "rise")
    f_w = window_frequencies(cw[cw > t_en[0]], t_en[0], OFFSETS_S, WINDOW_PERIODS)
    devs = [(o, f / f_set - 1.0) for o, f in zip(OFFSETS_S, f_w)]
    late = [f for o, f in zip(OFFSETS_S, f_w) if o >= CREEP_FROM_S]
    creep, _ = largest_deviation(late, f_set)
    k = int(abs(tw - (t_en[0] + TRACK_OFFSET_S)).argmin())
    out = [("osc_wake_band", str(band)), ("osc_wake_vhold_v", f"{vhold:.4f}"),
           ("osc_wake_f_settled_mhz", f"{f_set / 1e6:.0f}")]
    out += [(f"osc_wake_dev_{round(o * 1e9):04d}ns_pct", f"{100 * d:.2f}") for o, d in devs]
    out += [("osc_wake_ibf_dev_mv", f"{1e3 * (ww[IBF][k] - ibf_set):.2f}"),
            ("osc_wake_creep_pct", f"{100 * creep:.3f}")]
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv[1:]), "osc_wake"))
