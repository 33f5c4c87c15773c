#!/usr/bin/env python3
"""model: the loop model at one corner (command bench, run by signoff at every corner).

1. Measures the model's parameters afresh on the block schematics at the corner
   (model/gen_params.py measure_corner; urtide/blocks.py has the decks): the ring at vhold
   for every band and over the control window for the two bands next to each target, the
   pump's legs, the PFD's reset overlap and the net charge per cycle, R1, C1, C2, vhold and
   the hold path, the divider's delay, the ring's start after en. At most two ngspice runs
   at a time. The fresh set is written to $SIGNOFF_DIR/params_CORNER.txt (the file that
   `make model-params` installs as model/params/CORNER.txt).
2. parameter_drift_pct: the largest difference between the committed set
   model/params/CORNER.txt and the fresh one (urtide.model.drift_pct: each value on its own
   scale, the net charge at the codes measured; the worst is named on stderr).
3. bw_min_mhz, bw_max_mhz, peaking_db: the loop's equations (urtide.model, Fahim, Clock
   Generators for SOC Processors, section 2.3) on the fresh set, over N = 8..12 and over
   both bands next to each N's target (50 MHz N), each N with the pump code of the register
   block's table (pll_ctrl_cosim +print_preset): I_cp the mean of UP and DN, K_vco the
   band's slope, both at the lock vctrl.
4. relock_us: rtl/pll_ctrl.sv around the model (model/pll_relock_tb.sv, Icarus) with the
   fresh set, N = 12: lock, 5 us of standby, wake; the time from the wake write to the
   first reference edge from which the phase error stays under 50 ps
   (urtide.model.relock_figures). When the error never stays under 50 ps in the 6 us
   after the wake (a static phase error over 50 ps), relock_us is not printed, so its row
   fails, and stderr gives the error the loop settled to.
   relock_long_us: the same after a standby long enough for vctrl to settle where the
   standby state leaves it. standby_vctrl_v, that point, from the transistors at the
   corner (urtide.blocks.standby_vctrl: the PFD's state with the reference running and fb
   stopped, then the operating point of the bias, pump, filter, V2I and ring in the
   logic's standby outputs, which the relock run prints); the relock run again with the
   model's vctrl set there at the end of the standby (+tb_wake_vctrl). Not printed when
   the loop does not relock with the kept band (the row fails; stderr says why).
5. rj_ps: the noise budget (urtide/noise.py, the same code as bench budget, run here
   afresh: benches share no results) on the fresh set: the band and the ring deck's vctrl
   for 600 MHz from the fresh set's curves of the two bands next to 600 MHz
   (urtide.noise.band_from_params: the one whose lock vctrl is nearer the window's middle,
   with no ring run of its own; bench budget finds them as the loop bench does), the
   ring's ISF from charge kicks, .noise of
   its sources, the loop at N = 12 with the table's pump code; integrated random jitter,
   10 kHz to 25 MHz at 600 MHz, an ESTIMATE from simulated sensitivities and device noise.
   The free-running ring's implied figure of merit, from its white noise alone, is printed
   with it (fom_white_db; the L(1 MHz) on stderr includes flicker); when it
   beats the physical bound for ring oscillators the bench fails (no rj_ps).
Also printed: the bench's usage, cpu_s and wall_s (urtide.usage).
Exits 1 when a simulation, a measurement or a file fails (nothing is printed as a figure
then but what was already measured).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import gen_params  # noqa: E402  (model/gen_params.py)
from urtide import blocks, model, noise  # noqa: E402
from urtide.spice import SpiceError, corner_env, two_at_a_time  # noqa: E402
from urtide.usage import run_main  # noqa: E402

RELOCK_N = 12


def main():
    env = corner_env()
    corner = env["SIGNOFF_CORNER"]
    folder = env["dir"]
    committed_path = model.PARAMS_DIR / f"{corner}.txt"
    committed = model.read_params(committed_path)

    table = model.pump_code_table(folder / "logic")
    fresh, info = gen_params.measure_corner(env, folder / "blocks", committed,
                                            runner=two_at_a_time,
                                            qnet_codes=(min(table.values()), max(table.values())))
    command = f"signoff sim {model.config_of(corner)} model --corner {corner}"
    fresh_path = folder / f"params_{corner}.txt"
    fresh_path.write_text(model.format_params(fresh, gen_params.header(env, info, command)))
    for name, t in info["steps"].items():
        print(f"model: {name} simulations {t:.1f} CPU-s", file=sys.stderr)

    drift, what = model.drift_pct(committed, fresh, qnet_codes=info["qnet_codes"])
    print(f"model: largest drift from {committed_path.name}: {what}", file=sys.stderr)

    cases = []
    for n in range(8, 13):
        lo, hi = info["pairs"][n * model.FREF]
        cases += [(lo, n, table[n]), (hi, n, table[n])]
    figs = model.loop_figures(fresh, cases)
    for f in figs:
        print(f"model: N = {f['ndiv']} band {f['band']} code {f['code']}: vctrl "
              f"{f['vctrl']:.4f} V, I_cp {f['i_cp'] * 1e6:.2f} uA, K_vco "
              f"{f['k_vco'] / 1e6:.1f} MHz/V, bw {f['bw_hz'] / 1e6:.3f} MHz, peaking "
              f"{f['peaking_db']:.3f} dB (sampled loop {f['peaking_sampled_db']:.3f} dB)",
              file=sys.stderr)
    bw = [f["bw_hz"] for f in figs]
    pk = [f["peaking_db"] for f in figs]

    out = [("parameter_drift_pct", f"{drift:.3f}"),
           ("bw_min_mhz", f"{min(bw) / 1e6:.3f}"),
           ("bw_max_mhz", f"{max(bw) / 1e6:.3f}"),
           ("peaking_db", f"{max(pk):.3f}")]
    try:
        relock = model.run_relock(fresh_path, folder / "relock", ndiv=RELOCK_N)
    except model.NoRelock as exc:
        # the run went through but the error never stayed under 50 ps: there is no relock
        # time to print, so row relock has no value (it fails) and the others are judged
        print(f"model: no relock at N = {RELOCK_N}: {exc}", file=sys.stderr)
    else:
        print(f"model: relock at N = {RELOCK_N} in band {relock['band']}, last error "
              f"{relock['last_error_s'] * 1e12:.1f} ps", file=sys.stderr)
        out.append(("relock_us", f"{relock['relock_s'] * 1e6:.3f}"))
        outs = relock["standby_outs"]
        if outs is None:
            raise RuntimeError("the relock run printed no standby outputs")
        v_eq, (up, dn) = blocks.standby_vctrl(env, folder / "standby", outs)
        print(f"model: standby outputs {outs}, the PFD's state up {up} dn {dn}: vctrl settles "
              f"at {v_eq:.4f} V", file=sys.stderr)
        out.append(("standby_vctrl_v", f"{v_eq:.3f}"))
        try:
            long = model.run_relock(fresh_path, folder / "relock_long", ndiv=RELOCK_N,
                                    wake_vctrl=v_eq)
        except model.NoRelock as exc:
            print(f"model: no relock with the kept band after a long standby (vctrl "
                  f"{v_eq:.4f} V at the wake): {exc}", file=sys.stderr)
        else:
            out.append(("relock_long_us", f"{long['relock_s'] * 1e6:.3f}"))
    band600, vctrl600 = noise.band_from_params(fresh, info["pairs"][noise.NDIV * model.FREF])
    budget, facts = noise.run_budget(env, folder / "budget", fresh, band600, vctrl600,
                                     table[noise.NDIV], runner=two_at_a_time)
    print(f"model: noise budget in band {band600} (ring deck vctrl {vctrl600:.4f} V): ring FoM "
          f"(white part) {budget.fom_db:.1f} dB, free-running L(1 MHz, flicker included) "
          f"{budget.l_ring_1mhz:.1f} dBc/Hz; "
          + ", ".join(f"{s} {100 * budget.shares[s]:.1f} %" for s in noise.SOURCES),
          file=sys.stderr)
    out.append(("rj_ps", f"{budget.rj_s * 1e12:.1f}"))    # the digits of bench budget's convergence runs
    out.append(("fom_white_db", f"{budget.fom_db:.1f}"))  # the free-running ring's, white part, beside its bound
    for name, value in out:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(run_main(main, "model bench", (SpiceError, model.ParamError, ValueError,
                                            RuntimeError, OSError)))
