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
    # the third edge (40 ns after the first) was the last at 300 ps: settled from the
    # fourth, 60 ns after the first
    assert float(figs["settle_us"]) == pytest.approx(0.060, abs=1e-3)
    assert float(figs["vctrl_settled_v"]) == pytest.approx(0.56, abs=1e-4)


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


def test_loop_figures_start_with_fb_early_raises():
    # the intended start is fb late (a positive error); fb 300 ps early is a bench fault
    with pytest.raises(SpiceError, match="fb late"):
        loop.figures(_loop_waves(-300e-12, 40e-12), 1.2, 600e6)


def test_loop_figures_settle_from_the_last_bad_edge():
    # 300 ps for three edges, 100 ps (still over 80 ps) until the error steps again at
    # the crest after the sixth edge; 40 ps after: the last bad edge is the sixth
    # (100 ns after the first), settled from the seventh (120 ns)
    import numpy as np
    w = _loop_waves(300e-12, 100e-12)
    t, t0, T = w["time"], 1e-9, 20e-9
    e = np.where(t < t0 + 2 * T + T / 4, 300e-12, np.where(t < t0 + 5 * T + T / 4, 100e-12,
                                                          40e-12))
    w["v(fb)"] = 0.6 + 0.6 * np.sin(2 * np.pi * (t - t0 - e) / T)
    figs = dict(loop.figures(w, 1.2, 600e6))
    assert float(figs["settle_us"]) == pytest.approx(0.120, abs=1e-3)
    assert figs["locked"] == "1"


# ------------------------------------------------------------ loop bench set-up

def test_ndiv_from_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NDIV", "11.0")
    assert loop.ndiv_from_env() == 11
    monkeypatch.setenv("SIGNOFF_NDIV", "8")
    assert loop.ndiv_from_env() == 8


@pytest.mark.parametrize("raw", [None, "", "13", "7", "10.5", "twelve"])
def test_ndiv_missing_or_wrong_fails(monkeypatch, raw):
    if raw is None:
        monkeypatch.delenv("SIGNOFF_NDIV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NDIV", raw)
    with pytest.raises(SpiceError, match="SIGNOFF_NDIV"):
        loop.ndiv_from_env()


def test_convergence_numerics_halve_step_and_tolerances(monkeypatch):
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "1")
    n = loop.numerics_from_env()
    assert n.step == pytest.approx(loop.NUMERICS.step / 2)
    assert n.reltol == pytest.approx(loop.NUMERICS.reltol / 2)
    assert n.chgtol == pytest.approx(loop.NUMERICS.chgtol / 2)
    assert n.trtol == pytest.approx(loop.NUMERICS.trtol / 2)
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "0")
    assert loop.numerics_from_env() == loop.NUMERICS
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "yes")
    with pytest.raises(SpiceError):
        loop.numerics_from_env()


_STOPPED = """Initial Transient Solution
 Reference value :  3.90148e-09 Reference value :  4.03804e-097 : condition met: stop  when v(fb) > 0.6
doAnalyses: Too many iterations without convergence

tran simulation interrupted
urtide_done
"""


def test_log_faults_accept_an_event_stop():
    assert loop.log_faults(_STOPPED, event_stop=True) == []
    # without event_stop the same log is refused (urtide.spice's rule)
    assert loop.log_faults(_STOPPED, event_stop=False)


def test_log_faults_event_stop_still_refuses_errors():
    bad = _STOPPED + "Error: timestep too small; time = 2.8e-07\n"
    assert any("timestep too small" in ln for ln in loop.log_faults(bad, event_stop=True))


def test_log_faults_event_stop_refuses_a_failure_away_from_the_stop():
    # the same message where no stop condition was met before it is a failure
    log = ("Initial Transient Solution\ndoAnalyses: Too many iterations without convergence\n"
           "tran simulation interrupted\n1 : condition met: stop  when v(fb) > 0.6\n"
           "urtide_done\n")
    bad = loop.log_faults(log, event_stop=True)
    assert any("Too many iterations" in ln for ln in bad)


def test_log_faults_event_stop_needs_the_event():
    log = "Initial Transient Solution\nurtide_done\n"
    assert loop.log_faults(log, event_stop=True) == [
        "the run did not end at its 'stop when' event"]


def test_parse_preset_known_answer():
    bits = loop.parse_preset("VCD info\npreset_dout = 010101100100011100\n")
    assert bits == [0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0]
    # the logic without START_TRACKING: the same bits as its registers out of reset
    assert loop.code_bits(10, 12) == bits


@pytest.mark.parametrize("text", [
    "", "preset_dout = 0101\n", "preset_dout = 01010110010001110x\n",
    "preset_dout = 010101100100011100\npreset_dout = 010101100100011100\n"])
def test_parse_preset_missing_or_garbled_fails(text):
    with pytest.raises(SpiceError, match="preset_dout"):
        loop.parse_preset(text)


def _pwl_points(line):
    import re
    body = line[line.index("pwl(") + 4:line.rindex(")")].replace("\n+", " ")
    vals = [float(x) for x in body.split()]
    return vals[0::2], vals[1::2]


def test_ref_source_is_the_pulse_with_extra_corners():
    import numpy as np
    vdd, tdref, tstop, gap = 1.2, 3.8e-9, 130e-9, 66e-12
    ts, vs = _pwl_points(loop.ref_source(vdd, tdref, tstop, gap))
    assert all(b > a for a, b in zip(ts, ts[1:]))
    t = np.linspace(0.0, tstop, 200001)
    v = np.interp(t, ts, vs)
    # the pulse: rises from tdref + k T over 100 ps, falls from tdref + k T + T/2
    ph = np.mod(t - tdref, 20e-9)
    want = np.where(ph < 100e-12, vdd * ph / 100e-12,
                    np.where(ph < 10e-9, vdd, np.where(ph < 10.1e-9, vdd * (1 - (ph - 10e-9) / 100e-12), 0.0)))
    want = np.where(t < tdref, 0.0, want)
    assert np.max(np.abs(v - want)) < 1e-6
    # corners every gap from 300 ps before to 750 ps after each rising edge
    near = [x for x in ts if 3.8e-9 - 300e-12 - 1e-15 <= x <= 3.8e-9 + 850e-12 + 1e-15]
    assert len(near) >= int(1.05e-9 / gap)


def test_ref_source_refuses_a_zero_gap():
    with pytest.raises(SpiceError, match="gap"):
        loop.ref_source(1.2, 3.8e-9, 100e-9, 0.0)


def test_loop_figures_printed_to_the_digits_the_convergence_run_supports():
    figs = dict(loop.figures(_loop_waves(300e-12, -47e-12), 1.2, 600e6))
    assert figs["static_phase_error_ps"] == "50"       # 47 ps, to 10 ps
    assert figs["power_mw"] == "6.00"
    assert figs["vctrl_settled_v"] == "0.560"
