"""Tests of the measurement helpers inside the command benches (ring_bands: interp_v and the
parse of its 'ringres' lines). Inputs are written here, with known answers."""

import importlib.util
from pathlib import Path

import pytest

from urtide.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


def _ring():
    spec = importlib.util.spec_from_file_location("ring_bands", ROOT / "benches" / "ring_bands.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ring = _ring()


def test_interp_v_known_answer():
    # f = 400 + 1000 * (v - 0.35) MHz: 600 MHz at 0.55 V
    vs = [0.35, 0.45, 0.55, 0.65]
    fs = [400e6 + 1e9 * (v - 0.35) for v in vs]
    assert ring.interp_v(vs, fs, 600e6) == pytest.approx(0.55, abs=1e-9)
    assert ring.interp_v(vs, fs, 450e6) == pytest.approx(0.40, abs=1e-9)


def test_interp_v_falling_curve_either_order():
    vs = [0.3, 0.5]
    assert ring.interp_v(vs, [500e6, 300e6], 400e6) == pytest.approx(0.4)
    assert ring.interp_v(vs, [300e6, 500e6], 400e6) == pytest.approx(0.4)


def test_interp_v_target_outside_raises():
    with pytest.raises(SpiceError, match="not reached"):
        ring.interp_v([0.35, 0.8], [400e6, 500e6], 600e6)


def _line(tag, ta, tb, tc):
    return f"ringres {tag} {ta:.6e} {tb:.6e} {tc:.6e} 1e-3 0.8 0.84 -0.01"


def test_parse_frequency_from_crossings():
    # six periods of 2 ns: 500 MHz; the half counts agree
    log = "\n".join(["noise", _line("p0", 10e-9, 16e-9, 22e-9)])
    res = ring.parse(log, ["p0"])
    assert res["p0"]["f"] == pytest.approx(500e6)
    assert res["p0"]["i"] == pytest.approx(1e-3)


def test_parse_unsettled_run_raises():
    # first half 3 periods in 6 ns, second half in 6.1 ns: 1.6 % apart
    with pytest.raises(SpiceError, match="not settled"):
        ring.parse(_line("p0", 10e-9, 16e-9, 22.1e-9), ["p0"])


def test_parse_crossings_out_of_order_raise():
    with pytest.raises(SpiceError, match="out of order"):
        ring.parse(_line("p0", 10e-9, 9e-9, 22e-9), ["p0"])


def test_parse_missing_run_raises():
    with pytest.raises(SpiceError, match="no result"):
        ring.parse(_line("p0", 10e-9, 16e-9, 22e-9), ["p0", "p1"])


def test_parse_garbled_number_raises():
    with pytest.raises(ValueError):
        ring.parse("ringres p0 1e-8 x 2.2e-8 1e-3 0.8 0.84 -0.01", ["p0"])


# ------------------------------------------------------------ loop bench figures

def _loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


loop = _loop()


def _loop_waves(start_err, late_err, n_cycles=30, locked_from=0.1e-6, dt=10e-12):
    """30 cycles (the window: the last 20, from about 0.19 us). ref at 50 MHz rising
    through 0.6 V at 1 ns + k * 20 ns; fb the same clock start_err
    late for the first three edges, late_err late after; clk0 a clean 600 MHz sine;
    the supply draws 5 mA (ngspice's sign: i(vdd) negative)."""
    import numpy as np
    t = np.arange(0.0, 1e-9 + n_cycles * 20e-9 + 5e-9, dt)
    t0, T = 1e-9, 20e-9
    # the error steps at the crest after the third edge, where fb does not cross 0.6 V
    e = np.where(t < t0 + 2 * T + T / 4, start_err, late_err)
    return {
        "time": t,
        "v(ref)": 0.6 + 0.6 * np.sin(2 * np.pi * (t - t0) / T),
        "v(fb)": 0.6 + 0.6 * np.sin(2 * np.pi * (t - t0 - e) / T),
        "v(locked)": np.where(t >= locked_from, 1.2, 0.0),
        "v(clk0)": 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * t),
        "i(vdd)": np.full_like(t, -5e-3),
        "v(xpll.vctrl)": np.full_like(t, 0.56),
    }


def test_loop_figures_locked_known_answers():
    figs = dict(loop.figures(_loop_waves(300e-12, 40e-12), 1.2, 600e6))
    assert float(figs["initial_phase_error_ps"]) == pytest.approx(300, abs=0.5)
    assert figs["locked"] == "1"
    assert float(figs["static_phase_error_ps"]) == pytest.approx(40, abs=0.5)
    assert float(figs["power_mw"]) == pytest.approx(6.0, rel=1e-3)
    assert float(figs["ref_spur_dbc"]) < -60
    # settled at the fourth reference edge: the third edge (40 ns after the first) was the last at 300 ps
    assert float(figs["settle_us"]) == pytest.approx(0.040, abs=1e-3)


def test_loop_figures_error_over_80ps_is_not_locked():
    figs = dict(loop.figures(_loop_waves(300e-12, -100e-12), 1.2, 600e6))
    assert figs["locked"] == "0"
    assert float(figs["static_phase_error_ps"]) == pytest.approx(100, abs=0.5)


def test_loop_figures_locked_low_in_window_is_not_locked():
    figs = dict(loop.figures(_loop_waves(300e-12, 40e-12, locked_from=0.3e-6), 1.2, 600e6))
    assert figs["locked"] == "0"


def test_loop_figures_small_start_error_raises():
    with pytest.raises(SpiceError, match="200 ps"):
        loop.figures(_loop_waves(150e-12, 40e-12), 1.2, 600e6)
