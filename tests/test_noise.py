"""Tests of the noise budget's measurement code (urtide/noise.py) and of the loop's noise
transfer functions (urtide/model.py), on known answers.

Closed forms: Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators
(the sections on white and on 1/f noise): for a stationary white current noise of PSD S
through an ISF Gamma(x) on a node of maximum charge q_max,
L(df) = Gamma_rms^2 S / (2 q_max^2 (2 pi df)^2); for 1/f noise S_f(df) through
Gamma = c0/2 + sum c_n cos(n x + theta_n), L(df) = c0^2 S_f(df) / (8 q_max^2 (2 pi df)^2).
The loop: Fahim, Clock Generators for SOC Processors, section 2.3, solved here as a linear
system of its blocks (an independent route to the transfer functions). Inputs typed in
tests/cases/noise_* (tests/cases/README.md); waveforms are built in the tests, each with its
known answer in a comment.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from urtide import model, noise
from urtide.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
T = 1 / 600e6                    # the ring's period (s)
F0 = 600e6


def near(x, rel=1e-6):
    """pytest.approx with a relative tolerance alone (its default absolute tolerance of
    1e-12 would pass any two densities of 1e-20)."""
    return pytest.approx(x, rel=rel, abs=0)


# ---------------------------------------------------------------- the ISF from kicks

def synthetic_runs(kick_times, shifts, tau_slow, slow_share, n_cycles, steps=200):
    """Eight phases sin(2 pi (t - s(t)) / T - 2 pi k / 8) without (U) and with (K) the
    timing shift s(t) = sum_j shifts_j (1 - slow_share exp(-(t - t_j) / tau_slow)) for
    t > t_j: each kick's shift settles with a slow mode of share slow_share."""
    t = np.arange(int(n_cycles * steps) + 1) * (T / steps)
    s = np.zeros_like(t)
    for tj, dj in zip(kick_times, shifts):
        after = t > tj
        s[after] += dj * (1 - slow_share * np.exp(-(t[after] - tj) / tau_slow))
    u, k = {"time": t}, {"time": t}
    for p in range(8):
        u[f"v(ph{p})"] = np.sin(2 * np.pi * t / T - 2 * np.pi * p / 8)
        k[f"v(ph{p})"] = np.sin(2 * np.pi * (t - s) / T - 2 * np.pi * p / 8)
    return u, k


def test_isf_recovered_from_known_kicked_shifts():
    # 8 kicks a class (n = 8), slot (1 + 1/8) T, two classes and the 2 q kick: known
    # shifts of both signs and unequal sizes, each settling with a slow mode of 30 % and
    # tau = 0.6 T (as the ring's); the deconvolution must give them to 0.5 %
    n = 8
    cross = (np.arange(200) + 0.0) * T + 3 * T       # rising zero crossings of ph0 - ph4
    kicks, phases = noise.kick_schedule(cross, n, 1)
    assert list(phases[:n]) == list(range(n)) and phases[2 * n] == 0
    # kick j sits (j mod 8)/8 of a period after its cycle's crossing
    assert kicks[3] == pytest.approx(cross[3] + 3 * T / 8, abs=1e-18)
    assert kicks[n] == pytest.approx(cross[n + 1], abs=1e-18)
    known = np.array([1.1, -0.8, 0.3, -1.5, 0.0, 0.6, 2.0, -0.2,     # ph0 class (ps)
                      -0.9, -0.9, -1.0, -0.9, -0.95, -0.9, -0.85, -0.9,
                      2.2]) * 1e-12
    u, k = synthetic_runs(kicks, known, 0.6 * T, 0.3, 3 + 2 * n + 2 + 12)
    cu, ck = noise.merged_crossings(u), noise.merged_crossings(k)
    t_stop = u["time"][-1] - T
    sel = cu >= kicks[-1] + 0.5 * T
    nc = np.count_nonzero(cu < t_stop)
    sel = sel[:nc]
    tau = noise.tail_tau(cu[:nc][sel], (ck[:nc] - cu[:nc])[sel], kicks[-1], 0.05 * T, 10 * T)
    assert tau == near(0.6 * T, rel=0.02)
    got, levels = noise.isf_shifts(cu, ck, kicks, t_stop, T / 16, 0.5 * T, guard_s=T / 100,
                                   tau_s=tau)
    assert levels[0] == 0.0
    assert np.max(np.abs(got - known)) < 0.005 * 2.2e-12
    # without the slow mode's fit the shifts read short (the slow part not yet settled)
    plain, _ = noise.isf_shifts(cu, ck, kicks, t_stop, T / 16, 0.5 * T, guard_s=T / 100)
    assert abs(plain[3] - known[3]) > 0.01 * abs(known[3])


def test_isf_plain_mean_without_slow_mode():
    # the same without a slow mode: the window means are the shifts (to 1 fs: the crossings'
    # linear interpolation)
    n = 8
    cross = np.arange(100) * T + 3 * T
    kicks, _ = noise.kick_schedule(cross, n, 1)
    known = np.linspace(-1.0, 1.4, 2 * n + 1) * 1e-12
    u, k = synthetic_runs(kicks, known, 0.6 * T, 0.0, 3 + 2 * n + 6)
    got, _ = noise.isf_shifts(noise.merged_crossings(u), noise.merged_crossings(k), kicks,
                              u["time"][-1] - T, T / 16, 0.5 * T)
    assert np.max(np.abs(got - known)) < 1e-15


def test_isf_shifts_refuses_bad_runs():
    cross = np.arange(60) * T + 3 * T
    kicks, _ = noise.kick_schedule(cross, 8, 1)
    u, k = synthetic_runs(kicks, np.full(17, 1e-12), 0.6 * T, 0.0, 30)
    cu, ck = noise.merged_crossings(u), noise.merged_crossings(k)
    stop = u["time"][-1] - T
    with pytest.raises(NoiseError, match="do not pair"):      # a crossing lost in K
        noise.isf_shifts(cu, np.delete(ck, 50), kicks, stop, T / 16, 0.5 * T)
    with pytest.raises(NoiseError, match="do not pair"):
        noise.isf_shifts(cu, np.where(np.arange(ck.size) == 50, ck + T / 10, ck), kicks, stop,
                         T / 16, 0.5 * T)
    with pytest.raises(NoiseError, match="before the first kick"):
        noise.isf_shifts(cu, ck + 1e-13, kicks, stop, T / 16, 0.5 * T)
    with pytest.raises(NoiseError, match="window"):
        noise.isf_shifts(cu, ck, kicks, stop, T / 16, 1.2 * T)
    with pytest.raises(NoiseError, match="do not increase"):
        noise.isf_shifts(cu, ck, kicks[::-1], stop, T / 16, 0.5 * T)
    with pytest.raises(NoiseError, match="finite"):
        noise.isf_shifts(cu, np.where(ck > 10 * T, np.nan, ck), kicks, stop, T / 16, 0.5 * T)
    with pytest.raises(NoiseError, match="needs crossing"):
        noise.kick_schedule(cross[:15], 8, 1)


def test_tail_tau_refuses_a_tail_that_is_no_exponential():
    t = np.linspace(0, 10 * T, 80)
    with pytest.raises(NoiseError):
        noise.tail_tau(t, 1e-12 * (t / T) ** 2, 0.0, 0.05 * T, 10 * T)


# ---------------------------------------------------------------- the ring's phase noise

def test_white_source_through_known_isf_against_closed_form():
    # Gamma(x) = cos(2 pi x) (Gamma_rms^2 = 1/2), q_max = 100 fC, S = 1e-22 A^2/Hz, 1 MHz:
    # L = 10 log10(0.5 * 1e-22 / (2 * 1e-26 * (2 pi 1e6)^2)) = -101.98 dBc/Hz
    q, s, df = 100e-15, 1e-22, 1e6
    x = np.arange(24) / 24
    gamma = np.cos(2 * np.pi * x)
    h = -gamma / (2 * np.pi * F0 * q)
    want = 10 * math.log10(0.5 * s / (2 * q ** 2 * (2 * np.pi * df) ** 2))
    assert want == pytest.approx(-101.98, abs=0.01)
    st = noise.stationary_timing_psd([df], h, [s], [s] * 11)
    assert noise.timing_to_dbc(st, F0)[0] == pytest.approx(want, abs=1e-6)
    # the same source as a cyclostationary one of constant density, one node
    out = noise.ring_timing_psd([df], h, np.zeros(24), {"d": ("n", np.full(24, s),
                                                               np.zeros((24, 1)))}, n_nodes=1)
    assert noise.timing_to_dbc(out["d"], F0)[0] == pytest.approx(want, abs=1e-6)
    # twice the density: 3.01 dB more (a factor of 2 shows)
    st2 = noise.stationary_timing_psd([df], h, [2 * s], [2 * s] * 11)
    assert noise.timing_to_dbc(st2, F0)[0] - want == pytest.approx(3.0103, abs=1e-3)


def test_flicker_source_through_known_isf_against_closed_form():
    # Gamma = 0.3 + cos(2 pi x): c0 = 0.6; S_f(100 kHz) = 1e-20 A^2/Hz, q_max = 100 fC:
    # L = 10 log10(0.36 * 1e-20 / (8 * 1e-26 * (2 pi 1e5)^2)) = -69.43 dBc/Hz
    q, sf, df = 100e-15, 1e-20, 1e5
    x = np.arange(24) / 24
    h = -(0.3 + np.cos(2 * np.pi * x)) / (2 * np.pi * F0 * q)
    want = 10 * math.log10(0.36 * sf / (8 * q ** 2 * (2 * np.pi * df) ** 2))
    assert want == pytest.approx(-69.43, abs=0.01)
    out = noise.ring_timing_psd([df], h, np.zeros(24),
                                {"d": ("n", np.zeros(24), np.full((24, 1), sf))}, n_nodes=1)
    assert noise.timing_to_dbc(out["d"], F0)[0] == pytest.approx(want, abs=1e-6)
    st = noise.stationary_timing_psd([df], h, [sf], [0.0] * 11)
    assert noise.timing_to_dbc(st, F0)[0] == pytest.approx(want, abs=1e-6)


def test_pmos_sees_node_minus_vring_and_eight_nodes():
    # a PMOS carries its current from vring into the node: with h_vring = h_node its
    # effect is nil (a swapped sign, h_node + h_vring, would double it); an NMOS sees h_node
    n = 16
    x = np.arange(n) / n
    h0 = 1000 * np.sin(2 * np.pi * x) + 200
    w = 1e-22 * (1 + x)
    devs = {"p": ("p", w, np.zeros((n, 1))), "n": ("n", w, np.zeros((n, 1)))}
    out = noise.ring_timing_psd([1e6], h0, h0.copy(), devs, n_nodes=1)
    assert out["p"][0] == 0.0
    assert out["n"][0] == near(np.mean(h0 ** 2 * w) / (2 * np.pi * 1e6) ** 2)
    # eight nodes: node k's PMOS sees h_vring(x + k/8); the eight terms summed in the test
    hv = 300 * np.cos(4 * np.pi * x) - 900
    out = noise.ring_timing_psd([1e6], h0, hv, devs, n_nodes=8)
    summed = sum(np.mean((h0 - np.roll(hv, -2 * k)) ** 2 * w) for k in range(8))
    assert out["p"][0] == near(summed / (2 * np.pi * 1e6) ** 2, rel=1e-12)
    assert out["n"][0] == near(8 * np.mean(h0 ** 2 * w) / (2 * np.pi * 1e6) ** 2)
    with pytest.raises(NoiseError, match="multiple of 8"):
        noise.ring_timing_psd([1e6], h0[:12], hv[:12], {}, n_nodes=8)
    with pytest.raises(NoiseError, match="negative"):
        noise.ring_timing_psd([1e6], h0, hv, {"p": ("p", -w, np.zeros((n, 1)))})


def test_gated_noise_white_and_flicker_limits():
    # duty d = 0.02: white noise S at every harmonic -> d S; a noise at baseband only -> d^2 S
    d, s = 0.02, 4e-22
    assert noise.gated_psd([s], [s] * 500, d)[0] == near(d * s, rel=1e-9)
    assert noise.gated_psd([s], [0.0] * 500, d)[0] == near(d * d * s, rel=1e-12)
    with pytest.raises(NoiseError):
        noise.gated_psd([s], [s], 1.5)
    with pytest.raises(NoiseError):
        noise.gated_psd([s], [-s], 0.1)


# ---------------------------------------------------------------- integration, units

def test_integral_of_known_phase_noise():
    # L = -100 dBc/Hz flat from 10 kHz to 25 MHz on 600 MHz: S_phi = 2e-10 rad^2/Hz,
    # integral 2e-10 * (25e6 - 1e4) = 4.998e-3 rad^2, 70.70 mrad, 18.753 ps
    f = noise.log_grid(1e4, 1e8)
    st = noise.dbc_to_timing(np.full(f.size, -100.0), F0)
    assert noise.integrated_rms(f, st) == near(
        math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * np.pi * F0), rel=1e-9)
    assert noise.integrated_rms(f, st) * 1e12 == pytest.approx(18.753, abs=0.001)
    # 1/f^2: S = A / f^2, integral A (1/f1 - 1/f2); 1/f: A ln(f2/f1); off-grid ends
    a = 1e-14
    assert noise.integrated_rms(f, a / f ** 2, 2e4, 3e6) ** 2 == near(
        a * (1 / 2e4 - 1 / 3e6), rel=1e-9)
    assert noise.integrated_rms(f, a / f, 1.5e4, 7e6) ** 2 == near(
        a * math.log(7e6 / 1.5e4), rel=1e-9)
    with pytest.raises(NoiseError):
        noise.integrated_rms(f, st, 1e3, 1e6)
    with pytest.raises(NoiseError):
        noise.integrated_rms(f, -st)


def test_units_and_reference_specification():
    # L = -150 dBc/Hz on 50 MHz: S_t = 2e-15 / (2 pi 5e7)^2 = 2.0264e-32 s^2/Hz
    st = noise.reference_timing_psd([1e6])
    assert st[0] == near(2e-15 / (2 * np.pi * 5e7) ** 2, rel=1e-9)
    assert noise.timing_to_dbc(noise.reference_timing_psd([1e4]), 5e7)[0] == near(-140)
    assert noise.timing_to_dbc(noise.dbc_to_timing(-93.2, F0), F0) == near(-93.2)
    with pytest.raises(NoiseError):
        noise.reference_timing_psd([1e3])
    # ngspice's dec grid: 41 points from 1e4 to 1e8 at 10 a decade, the last 1e8
    g = noise.log_grid(1e4, 1e8)
    assert g.size == 41 and g[-1] == near(1e8)


def test_figure_of_merit_and_its_bound():
    # L = -100 dBc/Hz at 1 MHz on 600 MHz, 1 mW: 100 + 20 log10(600) = 155.563 dB; 2 mW 3.01 less
    assert noise.fom_db(-100, F0, 1e6, 1e-3) == pytest.approx(155.563, abs=1e-3)
    assert noise.fom_db(-100, F0, 1e6, 2e-3) == pytest.approx(152.553, abs=1e-3)
    assert noise.check_fom(150.0) == 150.0
    for bad in (165.5, float("nan")):
        with pytest.raises(NoiseError):
            noise.check_fom(bad)
    assert noise.check_fom(164.9) == 164.9


def test_worst_corner_in_both_orders():
    assert noise.worst_corner({"tt": 9.0, "ss": 14.0, "ff": 8.0}) == "ss"
    assert noise.worst_corner({"ff": 14.0, "ss": 9.0, "tt": 8.0}) == "ff"
    with pytest.raises(NoiseError):
        noise.worst_corner({})
    with pytest.raises(NoiseError):
        noise.worst_corner({"tt": float("nan")})


def test_white_and_flicker_split():
    # s = 1e-23 + 1e-16 / f + 1e-43 f^2 on 1e4 .. 1e10: the least value over 1e9 .. 1e10 is
    # at 1e9, 1e-23 + 1e-25 + 1e-25 = 1.02e-23 (2 % over the white); the flicker excess at
    # 1e4 is 1e-20 + 1e-23 - 1.02e-23 = 0.99998e-20
    f = noise.log_grid(1e4, 1e10)
    s = 1e-23 + 1e-16 / f + 1e-43 * f ** 2
    w, fl = noise.white_and_flicker(f, s[None, :])
    assert w[0] == near(1.02e-23, rel=1e-6)
    assert fl[0, 0] == near(0.99998e-20, rel=1e-6)
    assert np.all(fl >= 0)
    with pytest.raises(NoiseError):
        noise.white_and_flicker(f[:30], s[None, :30])


# ---------------------------------------------------------------- the loop's shaping

def block_solve(s, i_cp, k_vco, n, r1, c1, c2, r=0.0, v_n=0.0, i_n=0.0, t_vco=0.0,
                f_ref=model.FREF):
    """fb timing of the loop from its blocks, as a linear system (unknowns t_fb, vctrl, v_x):
    t_fb = -(K_vco / (N f_ref s)) vctrl + t_vco (the ring, fb early when vctrl is high);
    the pump's current I_cp f_ref (t_fb - r) + i_n into vctrl; C2 at vctrl; R1 in series
    with a noise voltage v_n and C1 (v_x at C1)."""
    k = k_vco / (n * f_ref * s)
    a = np.array([[1, k, 0],
                  [-i_cp * f_ref, s * c2 + 1 / r1, -1 / r1],
                  [0, -1 / r1, 1 / r1 + s * c1]], dtype=complex)
    b = np.array([t_vco, -i_cp * f_ref * r + i_n + v_n / r1, -v_n / r1], dtype=complex)
    return np.linalg.solve(a, b)[0]


@pytest.mark.parametrize("f", [3e4, 1e6, 3.2e6, 2e7])
def test_noise_transfers_against_the_blocks(f):
    loop = (31e-6, 627e6, 12, 8.75e3, 59.9e-12, 1.5e-12)
    s = 2j * np.pi * f
    assert model.closed_loop(s, *loop) == near(block_solve(s, *loop, r=1.0), rel=1e-9)
    assert model.error_transfer(s, *loop) == near(block_solve(s, *loop, t_vco=1.0),
                                                           rel=1e-9)
    assert model.pump_noise_transfer(s, *loop) == near(block_solve(s, *loop, i_n=1.0),
                                                                rel=1e-9)
    assert model.r1_noise_transfer(s, *loop) == near(block_solve(s, *loop, v_n=1.0),
                                                              rel=1e-9)
    # loop_shaping: |T|^2 times each source's PSD (2.0 here)
    out = noise.loop_shaping([f], {"a": ("ring", [2.0]), "b": ("ref", [2.0]),
                                   "c": ("pump", [2.0]), "d": ("r1", [2.0])},
                             loop[0], loop[1], loop[3], loop[4], loop[5])
    assert out["a"][0] == near(2 * abs(block_solve(s, *loop, t_vco=1.0)) ** 2)
    assert out["b"][0] == near(2 * abs(block_solve(s, *loop, r=1.0)) ** 2)
    assert out["c"][0] == near(2 * abs(block_solve(s, *loop, i_n=1.0)) ** 2)
    assert out["d"][0] == near(2 * abs(block_solve(s, *loop, v_n=1.0)) ** 2)


def test_loop_shaping_refuses_an_unknown_kind():
    with pytest.raises(NoiseError):
        noise.loop_shaping([1e6], {"a": ("vco", [1.0])}, 31e-6, 627e6, 8.75e3, 6e-11, 1.5e-12)


# ---------------------------------------------------------------- reading ngspice output

def test_raw_noise_groups_from_case():
    # tests/cases/noise_three_devices_rawfile.txt (README): at 1 kHz bias = 5e-10^2 + 1.3e-10^2
    # = 2.669e-19 A^2/Hz (flicker 3e-10^2 + 1.2e-10^2 = 1.044e-19), v2i = 4e-20 (no flicker);
    # at 1 MHz bias = 1.625e-19 (no flicker), v2i 4e-20
    names, vals = noise.parse_raw_ascii((CASES / "noise_three_devices_rawfile.txt").read_text())
    assert "onoise_n.xbias.xr1.nr1_body 1/f noise" in names
    f, g, fl, tot = noise.noise_groups(names, vals, {"bias": ".xbias.", "v2i": ".xv2i."})
    assert list(f) == [1e3, 1e6]
    assert g["bias"] == near([2.669e-19, 1.625e-19], rel=1e-9)
    assert fl["bias"] == pytest.approx([1.044e-19, 0.0], rel=1e-9, abs=1e-40)
    assert g["v2i"] == near([4e-20, 4e-20], rel=1e-9)
    assert fl["v2i"] == pytest.approx([0.0, 0.0], abs=1e-40)
    assert np.all(g["other"] == 0)


def test_raw_file_garbled_or_inconsistent_fails():
    text = (CASES / "noise_three_devices_rawfile.txt").read_text()
    lines = text.splitlines()
    with pytest.raises(NoiseError, match="values"):
        noise.parse_raw_ascii("\n".join(lines[:-1]))
    with pytest.raises(NoiseError):
        noise.parse_raw_ascii(text.replace("Values:", "Valeurs:"))
    with pytest.raises(NoiseError, match="bad value"):
        noise.parse_raw_ascii("\n".join(lines[:-1] + ["\tnot-a-number"]))
    # a device total that its components do not make
    k = next(i for i, ln in enumerate(lines) if ln.startswith(" 0\t"))
    lines2 = list(lines)
    lines2[k + 2] = "\t9.0000000000e-10"        # device A's total at 1 kHz
    names, vals = noise.parse_raw_ascii("\n".join(lines2))
    with pytest.raises(NoiseError, match="add up"):
        noise.noise_groups(names, vals, {"bias": ".xbias."})
    with pytest.raises(NoiseError):
        noise.noise_groups(["frequency"], vals[:, :1], {})


def test_parse_nres_lines():
    log = "x\nnres a 1 2 3\nnres b 4e-3 5E+1 6\nother line\n"
    r = noise.parse_nres(log, ["a", "b"], 3)
    assert list(r["b"]) == [4e-3, 50.0, 6.0]
    with pytest.raises(NoiseError, match="no noise result"):
        noise.parse_nres(log, ["a", "c"], 3)
    with pytest.raises(NoiseError, match="values"):
        noise.parse_nres(log, ["a"], 4)
    with pytest.raises(NoiseError, match="twice"):
        noise.parse_nres(log + "nres a 1 2 3\n", ["a"], 3)
    with pytest.raises(NoiseError):
        noise.parse_nres("nres a 1 x 3\n", ["a"], 3)


def test_stage_devices_from_case_netlist():
    text = (CASES / "noise_ring_stage.spice").read_text()
    d = noise.stage_devices(text)
    assert d["main_n"] == ("sg13_lv_nmos", "w=6u l=0.15u ng=2 m=1")
    assert d["latch_p"] == ("sg13_lv_pmos", "w=2.25u l=0.15u ng=1 m=1")
    with pytest.raises(NoiseError, match="differ"):
        noise.stage_devices(text.replace("XMPB outp inn vring vring sg13_lv_pmos w=15u",
                                         "XMPB outp inn vring vring sg13_lv_pmos w=12u"))
    with pytest.raises(NoiseError, match="no .subckt"):
        noise.stage_devices(text.replace("ring_stage", "ring_cell"))
    with pytest.raises(NoiseError):
        noise.stage_devices(text.replace("XMNLP outp outn vss vss", "XMNLP outp outn vss vdd"))


def test_ph0_stage_nets():
    text = "xs3 ph2 ph6 ph3 ph7 vring vdd vss ring_stage\nxs4 ph3 ph7 ph4 ph0 vring vdd vss ring_stage\n"
    assert noise.ph0_stage_nets(text) == ("ph3", "ph4")
    with pytest.raises(NoiseError):
        noise.ph0_stage_nets(text.replace("ph4 ph0", "ph4 ph8"))


def test_interpolation_and_harmonics():
    # a power law S = 1e-20 (f / 1e6)^-1.5 is exact under log-log interpolation
    f = np.array([1e6, 1e7, 1e8])
    s = 1e-20 * (f / 1e6) ** -1.5
    assert noise.interp_loglog(f, s, [3e6])[0] == near(1e-20 * 3 ** -1.5, rel=1e-12)
    h = noise.harmonic_series(f, s, 2e7, 5)
    assert h == near(1e-20 * (np.arange(1, 6) * 20) ** -1.5, rel=1e-12)
    with pytest.raises(NoiseError):
        noise.interp_loglog(f, s, [1e9])


def test_table_round_trip_and_bad_tables(tmp_path):
    f = noise.log_grid(1e4, 1e6)
    one = np.full(f.size, 1e-30)
    b = noise.Budget(f=f, out={s: one for s in noise.SOURCES}, ring_free={"ring_stages": one},
                     rj_s=1.234e-12, shares={}, fom_db=150.0, l_ring_1mhz=-90.0, info={})
    path = tmp_path / "phase_noise_tt.txt"
    noise.write_table(path, b, {"f0": F0}, ["corner tt", "a test table"])
    head, cols, a = noise.read_table(path)
    assert head["corner"] == "tt" and float(head["rj_ps"]) == near(1.234)
    assert cols[0] == "total" and a.shape == (f.size, len(noise.SOURCES) + 3)
    # each source 1e-30 s^2/Hz: L = 10 log10((2 pi 6e8)^2 1e-30 / 2) = -111.48 dBc/Hz;
    # the total of the eight: 9.03 dB more
    assert a[0, 2] == pytest.approx(-111.48, abs=0.01)
    assert a[0, 1] - a[0, 2] == pytest.approx(10 * math.log10(8), abs=0.002)
    text = path.read_text()
    path.write_text(text.replace("# rj_ps", "# rj"))
    with pytest.raises(NoiseError, match="header"):
        noise.read_table(path)
    path.write_text(text + "1e9 2 3\n")
    with pytest.raises(NoiseError, match="columns"):
        noise.read_table(path)
    with pytest.raises(NoiseError, match="missing"):
        noise.read_table(tmp_path / "none.txt")


# ---------------------------------------------------------------- the budget bench's options

def test_budget_convergence_flag(monkeypatch):
    from benches import budget as bench
    from urtide.spice import SpiceError
    monkeypatch.delenv("URTIDE_BUDGET_CONVERGENCE", raising=False)
    assert bench.isf_options() == ("0", {})
    monkeypatch.setenv("URTIDE_BUDGET_CONVERGENCE", "kicks")
    assert bench.isf_options() == ("kicks", {"n": 48})
    for bad in ("1", "steps ", "double"):
        monkeypatch.setenv("URTIDE_BUDGET_CONVERGENCE", bad)
        with pytest.raises(SpiceError):
            bench.isf_options()


