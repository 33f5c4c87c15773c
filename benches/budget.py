#!/usr/bin/env python3
"""budget: Urtide's noise budget at one corner (command bench, run by signoff at every corner
of signoff/urtide.toml and signoff/pvt.toml; rows jitter and jitter_stretch read its rj_ps).

An ESTIMATE from simulated sensitivities and device noise (ngspice has no periodic noise
analysis and its devices are silent in transient): urtide/noise.py has the method and its
equations. Steps, at the corner that signoff gives:
 1. The band and the ring deck's vctrl for 600 MHz, as the loop bench finds them
    (urtide.preset.search_preset: the band that the logic's search chooses on the corner's
    committed parameters, and the vctrl in it from ring deck runs).
 2. The ring's ISF (urtide.noise.measure_isf): the ring deck there, an unkicked and a
    kicked transient (trap, 200 steps a cycle), 8 kicks a node class, two cycles apart (ph0, vring) and one
    of twice the charge (the linearity check).
 3. .noise of the stage devices at the cycle's bias points, of the V2I's output into
    vring, of the pump with UP and DN on, and of the fb driver (two ngspice runs at a time).
 4. The loop at N = 12 on the committed model parameters of the corner
    (model/params/CORNER.txt), in that band, with the pump code of the register block's
    table for N = 12 (pll_ctrl_cosim +print_preset). The loop's parameters (the pump's
    current, the band's gain at the lock point, R1, C1, C2, the reset overlap) are read
    from the committed set, not measured here: row model_parameters (bench model) holds
    that set to the one measured afresh at the corner, within its limit.
Prints: rj_ps (10 kHz to 25 MHz at 600 MHz), share_SOURCE_pct (each source's share of
rj^2), fom_white_db (the ring's figure of merit from its white noise alone, its 1/f^2
part), l_ring_1mhz_with_flicker_dbc (the free-running ring's phase noise at 1 MHz, flicker
included, so a FoM taken from it is lower), isf_linearity (the 2 q kick's shift over twice
the q kick's), power_mw (V2I and ring), f0_mhz, band; and its usage (urtide.usage). Writes
$SIGNOFF_DIR/phase_noise_CORNER.txt (the phase noise by source, for benches/plot_noise.py).
Exits 1, with no rj_ps, when a simulation or a measurement fails, or when the ring's
figure of merit beats the physical bound (the estimate is then not physical).
Environment: URTIDE_BUDGET_CONVERGENCE = steps (400 steps a cycle), kicks (48 a class) or
spacing (2 cycles between kicks): the convergence runs; unset or 0: the bench's own.
"""

import sys

from urtide import bench, logic, model, noise, params, preset

CONVERGENCE = {"0": {}, "steps": {"steps": 400}, "kicks": {"n": 48},
               "spacing": {"slot_cycles": 2}}


def isf_options():
    flag = bench.flag("URTIDE_BUDGET_CONVERGENCE", tuple(CONVERGENCE))
    return flag, CONVERGENCE[flag]


def report(b, facts, corner, prefix):
    """stderr lines of the budget's facts."""
    isf = facts["isf"]
    say = lambda s: print(f"{prefix}: {s}", file=sys.stderr)  # noqa: E731
    say(f"band {facts['band']}, ring deck vctrl {facts['vctrl_ring']:.4f} V, f0 "
        f"{facts['f0'] / 1e6:.2f} MHz, vring {facts['vring']:.4f} V, power (V2I + ring) "
        f"{facts['power_w'] * 1e3:.3f} mW")
    say(f"loop: N = {noise.NDIV}, pump code {facts['code']}, lock vctrl "
        f"{facts['vctrl_lock']:.4f} V, I_cp {facts['i_cp'] * 1e6:.2f} uA, K_vco "
        f"{facts['k_vco'] / 1e6:.1f} MHz/V, reset overlap duty {facts['duty']:.4f}")
    say(f"ISF: {isf.n} kicks a class of {noise.KICK_Q_C * 1e15:.1f} fC; h_ph0 from "
        f"{min(isf.h['ph0']):.1f} to {max(isf.h['ph0']):.1f} s/C (mean "
        f"{isf.h['ph0'].mean():.1f}), h_vring from {min(isf.h['vring']):.1f} to "
        f"{max(isf.h['vring']):.1f} s/C (mean {isf.h['vring'].mean():.1f}); linearity "
        f"{facts['linearity']:.4f}")
    say("h_ph0 (s/C): " + " ".join(f"{x:.0f}" for x in isf.h["ph0"]))
    say("h_vring (s/C): " + " ".join(f"{x:.0f}" for x in isf.h["vring"]))
    say(f"fb driver edge jitter {facts['sigma_fb'] * 1e15:.1f} fs; divider (x sqrt("
        f"{noise.DIV_STAGES}), an estimate) {facts['sigma_div'] * 1e15:.1f} fs")
    for k, v in b.info["per_device"].items():
        say(f"ring stage devices {k}: {v * 1e12:.3f} ps rms in the loop")
    say(f"free-running ring: L(1 MHz) {b.l_ring_1mhz:.1f} dBc/Hz (white part alone "
        f"{b.info['l_white_1mhz']:.1f} dBc/Hz), FoM from the white part {b.fom_db:.1f} dB (bound "
        f"{noise.FOM_BOUND_DB:.0f} dB)")
    for s in noise.SOURCES:
        say(f"source {s}: {100 * b.shares[s]:.2f} % of rj^2, "
            f"{noise.integrated_rms(b.f, b.out[s] + 1e-300) * 1e12:.3f} ps rms")
    say(f"stage devices read from {facts['stage_source']}")


def main():
    env = bench.corner_env()
    corner = env["SIGNOFF_CORNER"]
    folder = env["dir"]
    flag, opts = isf_options()
    committed = model.read_params(model.PARAMS_DIR / f"{corner}.txt")
    code = logic.pump_code_table(folder / "logic")[noise.NDIV]
    pre = preset.search_preset(env, noise.F_OUT, folder / "preset")
    band, vctrl = pre.band, pre.vctrl
    b, facts = noise.run_budget(env, folder / "noise", committed, band, vctrl, code,
                                runner=bench.two_at_a_time, isf_opts=opts)
    report(b, facts, corner, "budget")
    head = [f"corner {corner}",
            f"Urtide phase noise by source at the output, {facts['f0'] / 1e6:.2f} MHz, N = "
            f"{noise.NDIV}: an estimate from simulated sensitivities and device noise "
            "(urtide/noise.py)",
            f"written by benches/budget.py (signoff sim signoff/urtide.toml budget --corner "
            f"{corner}{'' if flag == '0' else ', URTIDE_BUDGET_CONVERGENCE=' + flag}), on the "
            f"committed model parameters model/params/{corner}.txt; band {band}",
            f"tree {params.tree_state()}",
            "netlist " + ("ring extracted" if "extracted layout" in params.netlist_kind(env)
                          else "schematic")]
    noise.write_table(folder / f"phase_noise_{corner}.txt", b, facts, head)
    # digits: as the convergence runs support them (signoff/urtide.toml, bench budget)
    out = [("rj_ps", f"{b.rj_s * 1e12:.1f}")]
    out += [(f"share_{s}_pct", f"{100 * b.shares[s]:.1f}") for s in noise.SOURCES]
    out += [("fom_white_db", f"{b.fom_db:.1f}"),
            ("l_ring_1mhz_with_flicker_dbc", f"{b.l_ring_1mhz:.1f}"),
            ("isf_linearity", f"{facts['linearity']:.2f}"),
            ("power_mw", f"{facts['power_w'] * 1e3:.2f}"), ("f0_mhz", f"{facts['f0'] / 1e6:.1f}"),
            ("band", f"{band}")]
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "budget bench"))
