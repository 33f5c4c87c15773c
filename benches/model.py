#!/usr/bin/env python3
"""model: the loop model at one corner (command bench, run by signoff at every corner).

1. Measures the model's parameters afresh on the blocks at the corner (the drawn ring and PFD
   extracted, the others their schematics)
   (urtide.params.measure_corner; urtide/blocks.py has the decks): the ring at vhold
   for every band and over the control window for the two bands next to each target, the
   pump's legs and its turn-on after en, the PFD's reset overlap and the net charge per
   cycle, R1, C1, C2, vhold and the hold path, the divider's delay, the ring's start after
   en and its frequency after it from the standby's operating point (the ring's wake table,
   urtide.blocks.ring_wake). At most two ngspice runs
   at a time. The fresh set is written to $SIGNOFF_DIR/params_CORNER.txt (the file that
   `make model-params` installs as model/params/CORNER.txt).
2. parameter_drift_pct: the largest difference between the committed set
   model/params/CORNER.txt and the fresh one (urtide.model.drift_pct: each value on its own
   scale, the net charge at the codes measured, the pump's turn-on as the charge it misses,
   the ring's wake point by point; the worst is named on stderr). A committed set that does not read (a record missing or
   garbled, as after the format gained one) has no drift to print, so the row fails; stderr
   says why, the ring runs take their generic guesses, and the fresh set is still measured
   and written, to be installed.
3. bw_min_mhz, bw_max_mhz, peaking_db: the loop's equations (urtide.model, Fahim, Clock
   Generators for SOC Processors, section 2.3) on the fresh set, over N = 8..12 and over
   both bands next to each N's target (50 MHz N), each N with the pump code of the register
   block's table (pll_ctrl_cosim +print_preset): I_cp the mean of UP and DN, K_vco the
   band's slope, both at the lock vctrl.
4. relock_us: rtl/pll_ctrl.sv around the model (model/pll_relock_tb.sv, Icarus) with the
   fresh set, N = 12: lock, 5 us of standby, wake; the time from the wake write to the
   first reference edge from which the phase error stays under 50 ps
   (urtide.logic.relock_figures). When the error never stays under 50 ps in the 6 us
   after the wake (a static phase error over 50 ps), relock_us is not printed, so its row
   fails, and stderr gives the error the loop settled to.
   relock_long_us: the same after a standby long enough for vctrl to settle where the
   standby state leaves it. standby_vctrl_v, that point, from the transistors at the
   corner (urtide.blocks.standby_vctrl: the PFD's state with the reference running and fb
   stopped, then the operating point of the bias, pump, filter, V2I and ring in the
   logic's standby outputs, which the relock run prints); the relock run again with the
   model's vctrl set there at the end of the standby (+tb_wake_vctrl). Not printed when
   the loop does not relock with the kept band (the row fails; stderr says why).
5. relock_powerdown_us: the start from the power-down (control bit powerdown) to lock, in
   the model with the fresh set, N = 12: the relock run of item 4 with a power-down of
   PD_US after the wake's run, the model's vctrl set to 0 V at its end (+tb_pd_vctrl: where
   a longer power-down leaves the filter, C1 following vhold, which is 0 with the bias off),
   then the clear; the time from the clear to `locked` rising, through BIAS (64 cycles: the
   model's bias back pll_model's BIAS_WAKE_S after en_bias), RING (128 cycles: the filter
   pulled back to vhold) and, with the band code kept valid, no search: the release and
   the loop's own lock (urtide.logic.powerdown_relock; a search or a moved band prints
   nothing, stderr says why). No row reads it.
The noise budget and its jitter figure are bench budget's (benches/budget.py), not this
bench's: the fault that reruns this bench at every corner does not carry it.
Also printed: the bench's usage, cpu_s and wall_s (urtide.usage).
Exits 1 when a simulation, a measurement or a file fails (nothing is printed as a figure
then but what was already measured).
"""

import sys

from urtide import bench, blocks, logic, model, params
from urtide.bench import two_at_a_time
from urtide.spec import FREF, NDIV, NDIVS, config_of

RELOCK_N = NDIV
PD_US = 1.0              # item 5's power-down (us); its end sets vctrl to 0 V

# The printed digits of each figure (decimals in the figure's unit), and why. Two convergence
# runs at tt decide them, each against the same run as the bench makes it:
# (a) the ring runs of step 1 (urtide.blocks ring_at_vhold and ring_curves, which give every
#     ring frequency of the set) with 50 steps a period instead of 25 and reltol 1e-4,
#     abstol 1e-13, vntol 1e-7, chgtol 1e-14, on the netlists of a bench model run (the
#     ring, V2I and bias of the circuit then; the runs as the bench made them gave that
#     run's fresh set exactly); the fresh set with its ring replaced by the finer one,
#     through the same code. The ring frequencies rose by up to 0.35 % (band 0 at vhold),
#     K_vco (a band's slope) moved by up to 0.8 %. That was on the chains of one skipped
#     and one measured period after each band step, which read a band up to 1.1 % low
#     after a step that switched capacitors off (band 16 after 15 at tt, 0.35 V); the ring
#     runs are now urtide.ring.band_table's (its BAND_TABLE comment: within 0.20 % of twice
#     its steps, settles and count), and (a) has not been rerun on them.
# (b) a copy of the pfd_pump run (urtide.blocks.pfd_pump: the reset overlap and the net charge)
#     of a bench model run on the present circuit, PFD extracted, with its largest step 10 ps
#     instead of 20 ps, with the tolerances of (a), and with both.
# The other parameters come from DC sweeps, operating points and an AC fit.
# - bw_min_mhz, bw_max_mhz: (a) moved them by 0.006 and 0.021 MHz: to 0.1 MHz.
# - peaking_db: (a) moved it by 0.002 dB: to 0.01 dB.
# - parameter_drift_pct: each term is one parameter's difference between the committed and
#   the fresh set, measured alike, so an error of the numerics that both share cancels: the
#   ring frequencies' 0.35 % of (a) (the largest term at every corner in this bench) and the
#   reset overlap's, 422.3 ps against 420.3 ps with half the step in (b). To
#   0.1 %, which holds for those terms. Not for the net charge: (b) gave qnet of code 12 as
#   0.57 fC at the bench's numerics against 0.04 to 0.07 fC with half the step, the tighter
#   tolerances or both, an error of 4 % of the charge scale that the drift divides by (I_up
#   times the overlap, 13 fC); urtide.blocks.pfd_pump takes the 10 ps step (PFD_MAX_STEP),
#   so the qnet term's numerics are those of the converged run.
# - relock_us, relock_long_us: the time from the wake to a reference edge, the edges 20 ns
#   apart (urtide.logic.relock_figures), so the figure lies on that grid and is uncertain by
#   one edge: to 0.01 us, the digit of the grid. The ring of (a) moved the relock at tt from
#   1.92 to 1.12 us on the fresh set of that bench model run on the present circuit (1.76 to
#   0.96 us on another run's fresh set): the search took band 5 instead of band 4 (both hold
#   600 MHz), a choice that a shift of the frequencies by under 0.35 % decided, so the figure
#   rests on that choice far more than on its second decimal.
# - relock_powerdown_us: from the clear's reference edge to locked's rise at a reference
#   edge, on the 20 ns grid: to 0.01 us, as relock_us.
# - standby_vctrl_v: an operating point (urtide.blocks.standby_vctrl) that no run of its own
#   tested; bench bias_op's operating points held to 2e-5 of themselves with tighter
#   tolerances: to 1 mV.
PRINT_DIGITS = {"parameter_drift_pct": 1, "bw_min_mhz": 1, "bw_max_mhz": 1, "peaking_db": 2,
                "relock_us": 2, "standby_vctrl_v": 3, "relock_long_us": 2,
                "relock_powerdown_us": 2}


def printed(name, value):
    """The figure name's value (in its unit) as the bench prints it: PRINT_DIGITS[name]
    decimals, a rounded -0 as 0."""
    d = PRINT_DIGITS[name]
    return f"{round(float(value), d) + 0.0:.{d}f}"


def main():
    env = bench.corner_env()
    corner = env["SIGNOFF_CORNER"]
    folder = env["dir"]
    committed_path = model.PARAMS_DIR / f"{corner}.txt"
    try:
        committed = model.read_params(committed_path)
    except model.ParamError as exc:
        # no silent default: no drift figure (its row fails), the fresh set still written
        print(f"model: the committed set does not read, no drift: {exc}", file=sys.stderr)
        committed = None

    table = logic.pump_code_table(folder / "logic")
    fresh, info = params.measure_corner(env, folder / "blocks", committed,
                                        runner=two_at_a_time,
                                        qnet_codes=(min(table.values()), max(table.values())))
    command = f"signoff sim {config_of(corner)} model --corner {corner}"
    fresh_path = folder / f"params_{corner}.txt"
    fresh_path.write_text(model.format_params(fresh, params.header(env, info, command)))
    for name, t in info["steps"].items():
        print(f"model: {name} simulations {t:.1f} CPU-s", file=sys.stderr)

    if committed is not None:
        drift, what = model.drift_pct(committed, fresh, qnet_codes=info["qnet_codes"])
        print(f"model: largest drift from {committed_path.name}: {what}", file=sys.stderr)

    cases = []
    for n in NDIVS:
        lo, hi = info["pairs"][n * FREF]
        cases += [(lo, n, table[n]), (hi, n, table[n])]
    figs = model.bandwidth_and_peaking(fresh, cases)
    for f in figs:
        print(f"model: N = {f['ndiv']} band {f['band']} code {f['code']}: vctrl "
              f"{f['vctrl']:.4f} V, I_cp {f['i_cp'] * 1e6:.2f} uA, K_vco "
              f"{f['k_vco'] / 1e6:.1f} MHz/V, bw {f['bw_hz'] / 1e6:.3f} MHz, peaking "
              f"{f['peaking_db']:.3f} dB (sampled loop {f['peaking_sampled_db']:.3f} dB)",
              file=sys.stderr)
    bw = [f["bw_hz"] for f in figs]
    pk = [f["peaking_db"] for f in figs]

    out = [("parameter_drift_pct", printed("parameter_drift_pct", drift))] \
        if committed is not None else []
    out += [("bw_min_mhz", printed("bw_min_mhz", min(bw) / 1e6)),
            ("bw_max_mhz", printed("bw_max_mhz", max(bw) / 1e6)),
            ("peaking_db", printed("peaking_db", max(pk)))]
    try:
        relock = logic.run_relock(fresh_path, folder / "relock", ndiv=RELOCK_N)
    except logic.NoRelock as exc:
        # the run went through but the error never stayed under 50 ps: there is no relock
        # time to print, so row relock has no value (it fails) and the others are judged
        print(f"model: no relock at N = {RELOCK_N}: {exc}", file=sys.stderr)
    else:
        print(f"model: relock at N = {RELOCK_N} in band {relock['band']}, last error "
              f"{relock['last_error_s'] * 1e12:.1f} ps", file=sys.stderr)
        out.append(("relock_us", printed("relock_us", relock["relock_s"] * 1e6)))
        outs = relock["standby_outs"]
        if outs is None:
            raise RuntimeError("the relock run printed no standby outputs")
        v_eq, (up, dn) = blocks.standby_vctrl(env, folder / "standby", outs)
        print(f"model: standby outputs {outs}, the PFD's state up {up} dn {dn}: vctrl settles "
              f"at {v_eq:.4f} V", file=sys.stderr)
        out.append(("standby_vctrl_v", printed("standby_vctrl_v", v_eq)))
        try:
            long = logic.run_relock(fresh_path, folder / "relock_long", ndiv=RELOCK_N,
                                    wake_vctrl=v_eq)
        except logic.NoRelock as exc:
            print(f"model: no relock with the kept band after a long standby (vctrl "
                  f"{v_eq:.4f} V at the wake): {exc}", file=sys.stderr)
        else:
            out.append(("relock_long_us", printed("relock_long_us", long["relock_s"] * 1e6)))
    try:
        pd = logic.run_relock(fresh_path, folder / "relock_powerdown", ndiv=RELOCK_N,
                              powerdown_us=PD_US, pd_vctrl=0.0)
    except logic.NoRelock as exc:
        print(f"model: no relock with the kept band after the power-down: {exc}",
              file=sys.stderr)
    else:
        t_pd = pd["relock_powerdown_s"]
        if t_pd is None:
            raise RuntimeError("the power-down run printed no power-down lines")
        print(f"model: power-down outputs {pd['powerdown_outs']}; from the clear to locked "
              f"{t_pd * 1e6:.3f} us", file=sys.stderr)
        out.append(("relock_powerdown_us", printed("relock_powerdown_us", t_pd * 1e6)))
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "model bench"))
