"""Tests of the measurement helpers inside the command benches (loop: figures). Inputs are
written here, with known answers."""

import importlib.util
from pathlib import Path

import pytest

from urtide.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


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
