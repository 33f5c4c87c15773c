"""Tests of urtide.supply: pushing and tone fits on signals with known answers, the sign
and the order of tones, and garbled inputs that must raise."""

import math

import numpy as np
import pytest

from urtide import measure, model
from urtide import supply as s

F0 = 600e6
LOOP = (30e-6, 600e6, 12, 7e3, 51e-12, 1.5e-12)      # i_cp, k_vco, n, r1, c1, c2


def fm_record(tones, t_stop=1.25e-6, f0=F0, steps=50, seed=3):
    """v(t) = sin(phase) of a ring at f0 whose frequency is f0 + sum(k a sin(w t + ph)),
    on an uneven time grid of about `steps` points a period; tones: (f_m, k a in Hz, ph)."""
    rng = np.random.default_rng(seed)
    dt = 1.0 / (steps * f0)
    t = np.cumsum(dt * (0.7 + 0.6 * rng.random(int(1.1 * t_stop / dt) + 10)))
    t = np.concatenate(([0.0], t[t < t_stop]))
    phase = f0 * t
    for fm, dev, ph in tones:
        # integral of dev sin(w t + ph) over 0 .. t, in cycles
        phase += dev * (math.cos(ph) - np.cos(2 * math.pi * fm * t + ph)) / (2 * math.pi * fm)
    return t, np.sin(2 * math.pi * phase)


def fitted(tones, window=(0.2e-6, 1.2e-6), **kw):
    t, v = fm_record(tones, **kw)
    tm, f = s.period_frequencies(measure.crossings(t, v, 0.0, "rise"))
    return s.tone_fit(tm, f, [1e6, 10e6], *window)


def test_dc_pushing_known_slope_and_share():
    k, share = s.dc_pushing([1.18, 1.20, 1.22], [595e6, 600e6, 605e6])
    assert k == pytest.approx(250e6)
    assert share == pytest.approx(250e6 / 600e6)
    k2, _ = s.dc_pushing([1.18, 1.20, 1.22], [605e6, 600e6, 595e6])
    assert k2 == pytest.approx(-250e6)           # a ring that slows with its supply


@pytest.mark.parametrize("vdds, freqs", [
    ([1.22, 1.20, 1.18], [595e6, 600e6, 605e6]),   # supplies falling
    ([1.18, 1.21, 1.22], [595e6, 600e6, 605e6]),   # not evenly spaced
    ([1.18, 1.22], [595e6, 605e6]),                 # two runs
    ([1.18, 1.20, 1.22], [595e6, float("nan"), 605e6]),
    ([1.18, 1.20, 1.22], [595e6, 0.0, 605e6]),
])
def test_dc_pushing_refuses_garbled_runs(vdds, freqs):
    with pytest.raises(ValueError):
        s.dc_pushing(vdds, freqs)


def test_dc_pushing_pair_known_slope_share_and_middle():
    k, share, fm = s.dc_pushing_pair([1.18, 1.22], [595e6, 605e6])
    assert k == pytest.approx(250e6)
    assert fm == pytest.approx(600e6)
    assert share == pytest.approx(250e6 / 600e6)
    k2, share2, _ = s.dc_pushing_pair([1.18, 1.22], [605e6, 595e6])
    assert k2 == pytest.approx(-250e6) and share2 == pytest.approx(-250e6 / 600e6)


@pytest.mark.parametrize("vdds, freqs", [
    ([1.22, 1.18], [595e6, 605e6]),                 # supplies falling
    ([1.20, 1.20], [595e6, 605e6]),                 # no step
    ([1.18, 1.20, 1.22], [595e6, 600e6, 605e6]),   # three runs
    ([1.18], [595e6]),
    ([1.18, 1.22], [595e6, float("nan")]),
    ([1.18, 1.22], [-595e6, 605e6]),
])
def test_dc_pushing_pair_refuses_garbled_runs(vdds, freqs):
    with pytest.raises(ValueError):
        s.dc_pushing_pair(vdds, freqs)


def test_period_frequencies_uniform_clock():
    t = np.arange(10) / F0
    tm, f = s.period_frequencies(t)
    assert np.allclose(f, F0)
    assert tm[0] == pytest.approx(0.5 / F0)
    with pytest.raises(ValueError):
        s.period_frequencies(t[::-1])
    with pytest.raises(ValueError):
        s.period_frequencies(t[:2])


def test_tone_fit_recovers_each_tone_in_its_place():
    # 1.2 MHz of deviation at 1 MHz, 0.3 MHz at 10 MHz: unequal, so a swap shows
    res = fitted([(1e6, 1.2e6, 0.0), (10e6, 0.3e6, 0.0)])
    h1 = s.sine_transfer(res[1e6], 0.01)
    h10 = s.sine_transfer(res[10e6], 0.01)
    assert h1.real == pytest.approx(120e6, rel=0.01) and abs(h1.imag) < 0.01 * 120e6
    assert h10.real == pytest.approx(30e6, rel=0.01) and abs(h10.imag) < 0.01 * 30e6


def test_tone_fit_sign_and_phase():
    # a ring that slows when the supply rises: the pushing is negative
    res = fitted([(1e6, -0.5e6, 0.0), (10e6, 0.2e6, math.pi / 2)])
    assert s.sine_transfer(res[1e6], 0.01).real == pytest.approx(-50e6, rel=0.01)
    # a deviation 90 degrees ahead of the tone: +j in the transfer
    h10 = s.sine_transfer(res[10e6], 0.01)
    assert h10.imag == pytest.approx(20e6, rel=0.01) and abs(h10.real) < 0.01 * 20e6


def test_tone_fit_takes_the_drift():
    t = np.linspace(0, 1.2e-6, 4000)
    # a slow node settling from the tone's start, ten times the tone
    f = F0 + 1e6 * np.exp(-t / 1e-6) + 1e5 * np.sin(2 * math.pi * 1e6 * t)
    res = s.tone_fit(t, f, [1e6, 10e6], 0.2e-6, 1.2e-6)
    assert abs(res[1e6]) == pytest.approx(1e5, rel=0.01)
    assert abs(res[10e6]) < 1e3


@pytest.mark.parametrize("window", [(0.2e-6, 1.15e-6), (0.0, 1.3e-6), (0.5e-6, 0.2e-6)])
def test_tone_fit_refuses_a_bad_window(window):
    t = np.linspace(0, 1.25e-6, 4000)
    with pytest.raises(ValueError):
        s.tone_fit(t, F0 + 0 * t, [1e6, 10e6], *window)


def test_tone_fit_refuses_garbled_input():
    t = np.linspace(0, 1.25e-6, 4000)
    f = F0 + 0 * t
    with pytest.raises(ValueError):
        s.tone_fit(t, f[:-1], [1e6], 0.2e-6, 1.2e-6)
    bad = f.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        s.tone_fit(t, bad, [1e6], 0.2e-6, 1.2e-6)
    with pytest.raises(ValueError):
        s.tone_fit(t, f, [1e6, 1e6], 0.2e-6, 1.2e-6)
    with pytest.raises(ValueError):
        s.tone_fit(t[:20], f[:20], [1e6, 10e6], 0.0, t[19])


def test_tie_known_answer_and_scaling():
    tie = s.tone_tie_pp_s(100e6, 5e-3, 10e6, F0, LOOP)
    e = abs(model.error_transfer(2j * math.pi * 10e6, *LOOP))
    assert tie == pytest.approx(2 * 100e6 * 5e-3 * e / (2 * math.pi * F0 * 10e6))
    assert s.tone_tie_pp_s(200e6, 5e-3, 10e6, F0, LOOP) == pytest.approx(2 * tie)
    assert s.tone_tie_pp_s(-100e6, 5e-3, 10e6, F0, LOOP) == pytest.approx(tie)
    # far above the loop the ring's own phase modulation is left: 2 k a / (2 pi f0 f_m)
    far = s.tone_tie_pp_s(100e6, 5e-3, 5e9, F0, LOOP)
    assert far == pytest.approx(2 * 100e6 * 5e-3 / (2 * math.pi * F0 * 5e9), rel=0.01)
    # the loop suppresses a slow tone
    assert s.tone_tie_pp_s(100e6, 5e-3, 1e5, F0, LOOP) < \
        2 * 100e6 * 5e-3 / (2 * math.pi * F0 * 1e5) / 10
    with pytest.raises(ValueError):
        s.tone_tie_pp_s(100e6, 0.0, 10e6, F0, LOOP)
    with pytest.raises(ValueError):
        s.tone_tie_pp_s(float("nan"), 5e-3, 10e6, F0, LOOP)


@pytest.mark.parametrize("x, digits, text", [
    (239.0, 2, "240"), (241.2, 3, "241"), (48.1, 2, "48"), (0.0123, 2, "0.012"),
    (-48.1, 2, "-48"), (1520.0, 2, "1500"), (9.96, 2, "10"), (0.0, 2, "0")])
def test_significant(x, digits, text):
    assert s.significant(x, digits) == text


def test_significant_refuses_garbage():
    for bad in (float("nan"), float("inf"), "12"):
        with pytest.raises(ValueError):
            s.significant(bad)
    with pytest.raises(ValueError):
        s.significant(1.0, 0)


# ------------------------------------------------------------ the bench's deck

def test_supply_lines_follow_vdd_in_each_mode():
    from benches import supply_push
    from urtide import ring
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N", "vdd": 1.2}
    head = ring.deck_at(env, 5, 0.58, "t")
    reg = supply_push.supply_lines(head, ["vdd vdd 0 1.22"], 5, "regulated", "t")
    assert "vdd vdd 0 1.22" in reg and "even en_src 0 vdd 0 1" in reg
    assert "evereg ereg_src 0 vdd 0 1" in reg
    # band 5 = 00101: bits 0 and 2 follow vdd, the others are held at 0
    assert "eb0 b0_src 0 vdd 0 1" in reg and "eb2 b2_src 0 vdd 0 1" in reg
    assert "vb1 b1_src 0 0" in reg and "vb4 b4_src 0 0" in reg
    direct = supply_push.supply_lines(head, ["vdd vdd 0 1.18"], 5, "direct", "t")
    assert "vereg ereg_src 0 0" in direct and not any(ln.startswith("evereg") for ln in direct)
    with pytest.raises(Exception, match="mode"):
        supply_push.supply_lines(head, ["vdd vdd 0 1.2"], 5, "boosted", "t")
    with pytest.raises(Exception, match="sources"):
        supply_push.supply_lines([ln for ln in head if not ln.startswith("ven ")],
                                 ["vdd vdd 0 1.2"], 5, "direct", "t")


def test_mode_lines():
    from urtide import ring
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N", "vdd": 1.2}
    head = ring.deck_head(env, "t")
    assert ring.mode_lines(head, "direct") == head
    reg = ring.mode_lines(head, "regulated")
    assert "vereg ereg_src 0 {vdd}" in reg and "vereg ereg_src 0 0" not in reg
    with pytest.raises(Exception, match="mode"):
        ring.mode_lines(head, "on")
    with pytest.raises(Exception, match="vereg"):
        ring.mode_lines([ln for ln in head if not ln.startswith("vereg")], "regulated")


def test_tone_sources():
    from benches import supply_push
    assert supply_push.tone_sources(1.2, [10e6]) == ["vdd vdd 0 dc 1.200000 sin(1.200000 0.01 1e+07)"]
    two = supply_push.tone_sources(1.14, [1e6, 10e6])
    assert two == ["vdd vdd vdd_t0 0 sin(0 0.01 1e+07)",
                   "vtone1 vdd_t0 0 dc 1.140000 sin(1.140000 0.01 1e+06)"]
    for bad in ([], [1e6, 1e6], [0.0]):
        with pytest.raises(Exception, match="tones"):
            supply_push.tone_sources(1.2, bad)
