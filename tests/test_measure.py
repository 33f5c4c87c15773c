"""Tests of urtide.measure: signals with known answers, worst/best picked in both
orders, and garbled inputs that must raise."""

from pathlib import Path

import numpy as np
import pytest

from urtide import measure as m
from urtide.spice import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
T_REF = 20e-9            # 50 MHz reference period
PS = 1e-12


def uneven_time(t_stop, dt, seed=1):
    """A time grid from 0 to t_stop with steps between 0.5 and 1.5 dt, like ngspice's."""
    rng = np.random.default_rng(seed)
    steps = dt * (0.5 + rng.random(int(1.2 * t_stop / dt) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def sine_clock(t, f, t0):
    """0.6 + 0.6 sin(2 pi f (t - t0)): rises through 0.6 V at t0 + k/f."""
    return 0.6 + 0.6 * np.sin(2 * np.pi * f * (t - t0))


def edge_train(n, start, period=T_REF):
    return start + period * np.arange(n)


# ---------------------------------------------------------------- crossings

def test_crossings_sine_rise_and_fall():
    f, t0 = 500e6, 0.3e-9
    t = uneven_time(20e-9, 1e-11)
    v = sine_clock(t, f, t0)
    rise = m.crossings(t, v, 0.6, "rise")
    fall = m.crossings(t, v, 0.6, "fall")
    k = np.arange(rise.size)
    assert rise.size == 10 and fall.size == 10
    np.testing.assert_allclose(rise, t0 + k / f, atol=0.05 * PS)
    np.testing.assert_allclose(fall, t0 + (np.arange(fall.size) + 0.5) / f, atol=0.05 * PS)


def test_crossings_off_centre_level():
    # 0.9 V = 0.6 + 0.6 sin(x) at x = pi/6 rising and 5 pi/6 falling
    f, t0 = 500e6, 0.0
    t = uneven_time(10e-9, 2e-12)
    v = sine_clock(t, f, t0)
    rise = m.crossings(t, v, 0.9, "rise")
    fall = m.crossings(t, v, 0.9, "fall")
    np.testing.assert_allclose(rise[:3], np.arange(3) / f + 1 / (12 * f), atol=0.2 * PS)
    np.testing.assert_allclose(fall[:3], np.arange(3) / f + 5 / (12 * f), atol=0.2 * PS)


def test_crossings_interpolate_between_two_samples():
    # from 0 V at 1 ns to 1.2 V at 2 ns: 0.3 V is crossed at 1.25 ns
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    np.testing.assert_allclose(m.crossings(t, v, 0.3), [1.25e-9], rtol=1e-12)
    assert m.crossings(t, v, 0.3, "fall").size == 0
    np.testing.assert_allclose(m.crossings(t, v[::-1].copy(), 0.3, "fall"), [1.75e-9],
                               rtol=1e-12)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.6, 0.6, 1.2, 1.2])
    np.testing.assert_allclose(m.crossings(t, v, 0.6), [1e-9])


def test_crossings_hysteresis_rejects_ripple():
    t = np.arange(6) * 1e-9
    v = np.array([0.0, 0.7, 0.5, 0.7, 1.2, 1.2])
    assert m.crossings(t, v, 0.6).size == 2
    got = m.crossings(t, v, 0.6, hysteresis=0.2)
    assert got.size == 1
    np.testing.assert_allclose(got, [0.6 / 0.7 * 1e-9])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 1.2]),
    ([0.0, np.nan, 2e-9], [0.0, 0.6, 1.2]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 2e-9, 1e-9], [0.0, 0.6, 1.2]),
    ([0.0, 1e-9, 1e-9], [0.0, 0.6, 1.2]),
    (None, [0.0, 1.2]),
    ([[0.0, 1e-9]], [[0.0, 1.2]]),
    (["a", "b"], [0.0, 1.2]),
])
def test_crossings_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.6)


@pytest.mark.parametrize("kw", [dict(level=np.nan), dict(level=None),
                                dict(level=0.6, edge="up"),
                                dict(level=0.6, hysteresis=-0.1)])
def test_crossings_garbled_options_raise(kw):
    with pytest.raises(ValueError):
        m.crossings([0.0, 1e-9], [0.0, 1.2], **kw)


def test_crossings_refuses_time_restart_from_file():
    w = read_wrdata(CASES / "edges_time_restarts.txt", ["v(ref)", "v(fb)"])
    with pytest.raises(ValueError, match="strictly increase"):
        m.crossings(w["time"], w["v(ref)"], 0.6)


# ---------------------------------------------------------------- phase_errors

def test_phase_errors_fb_late_is_positive():
    ref = edge_train(30, 1e-9)
    t_r, e = m.phase_errors(ref, ref + 150 * PS, T_REF)
    np.testing.assert_array_equal(t_r, ref)
    np.testing.assert_allclose(e, 150 * PS, atol=1e-6 * PS)


def test_phase_errors_fb_early_is_negative():
    ref = edge_train(30, 1e-9)
    _, e = m.phase_errors(ref, ref - 150 * PS, T_REF)
    np.testing.assert_allclose(e, -150 * PS, atol=1e-6 * PS)


def test_phase_errors_takes_nearest_edge():
    ref = edge_train(10, 40e-9)
    _, e = m.phase_errors(ref, ref + 0.4 * T_REF, T_REF)
    np.testing.assert_allclose(e, 0.4 * T_REF, rtol=1e-9)
    # 0.6 period late is 0.4 period early for the next reference edge
    _, e = m.phase_errors(ref, ref + 0.6 * T_REF, T_REF)
    np.testing.assert_allclose(e, -0.4 * T_REF, rtol=1e-9)


def test_phase_errors_from_waveforms():
    # trapezoidal clocks with 80 ps edges on an uneven grid; fb 150 ps late
    t = uneven_time(400e-9, 5 * PS)

    def clock(delay):
        ph = ((t - 1e-9 - delay) % T_REF)
        return 1.2 * np.clip(ph / 80e-12, 0, 1) * (ph < 10e-9) + \
            1.2 * np.clip(1 - (ph - 10e-9) / 80e-12, 0, 1) * (ph >= 10e-9)

    ref = m.crossings(t, clock(0.0), 0.6)
    fb = m.crossings(t, clock(150 * PS), 0.6)
    t_r, e = m.phase_errors(ref, fb, T_REF)
    assert t_r.size >= 19
    np.testing.assert_allclose(e, 150 * PS, atol=0.5 * PS)
    assert m.static_phase_error(e) == pytest.approx(150 * PS, abs=0.5 * PS)


def test_phase_errors_from_wrdata_case():
    w = read_wrdata(CASES / "edges_fb_150ps_late.txt", ["v(ref)", "v(fb)"])
    ref = m.crossings(w["time"], w["v(ref)"], 0.6)
    fb = m.crossings(w["time"], w["v(fb)"], 0.6)
    np.testing.assert_allclose(ref, 1.05e-9 + T_REF * np.arange(4), atol=1e-6 * PS)
    t_r, e = m.phase_errors(ref, fb, T_REF)
    assert t_r.size == 4
    np.testing.assert_allclose(e, 150 * PS, atol=1e-6 * PS)


def test_phase_errors_drops_one_unmatched_edge_at_each_end():
    ref = edge_train(12, 1e-9)
    fb = ref[1:-1] + 150 * PS            # divider starts one cycle late, record ends early
    t_r, e = m.phase_errors(ref, fb, T_REF)
    np.testing.assert_array_equal(t_r, ref[1:-1])
    np.testing.assert_allclose(e, 150 * PS, atol=1e-6 * PS)


def test_phase_errors_too_many_unmatched_at_an_end_raises():
    ref = edge_train(12, 1e-9)
    with pytest.raises(ValueError, match="leading"):
        m.phase_errors(ref, ref[2:] + 150 * PS, T_REF)
    with pytest.raises(ValueError, match="trailing"):
        m.phase_errors(ref, ref[:-2] + 150 * PS, T_REF)
    # allowed when the caller says so
    t_r, _ = m.phase_errors(ref, ref[2:] + 150 * PS, T_REF, max_unmatched_end=2)
    assert t_r.size == 10


def test_phase_errors_missing_edge_in_the_middle_raises():
    ref = edge_train(12, 1e-9)
    fb = np.delete(ref + 150 * PS, 5)
    with pytest.raises(ValueError, match="reference edge 5"):
        m.phase_errors(ref, fb, T_REF)


def test_phase_errors_extra_feedback_edge_raises():
    ref = edge_train(12, 1e-9)
    fb = np.sort(np.append(ref + 150 * PS, ref[6] + 0.5 * T_REF))
    with pytest.raises(ValueError, match="slipped"):
        m.phase_errors(ref, fb, T_REF)
    # a feedback at twice the reference frequency is a miscount, not a lock
    fb2 = edge_train(24, 1e-9 + 150 * PS, T_REF / 2)
    with pytest.raises(ValueError, match="slipped"):
        m.phase_errors(ref, fb2, T_REF)


def test_phase_errors_wrong_period_raises():
    ref = edge_train(12, 1e-9)
    with pytest.raises(ValueError, match="period"):
        m.phase_errors(ref, ref + 150 * PS, 2 * T_REF)
    with pytest.raises(ValueError, match="period"):
        m.phase_errors(ref, ref + 150 * PS, T_REF / 2)


@pytest.mark.parametrize("ref, fb, period", [
    ([], [1e-9], T_REF),
    ([1e-9], [], T_REF),
    ([1e-9, np.nan], [1.1e-9, 21.1e-9], T_REF),
    ([1e-9, 21e-9], [21.1e-9, 1.1e-9], T_REF),
    ([21e-9, 1e-9], [1.1e-9, 21.1e-9], T_REF),
    ([1e-9, 21e-9], [1.1e-9, 21.1e-9], 0.0),
    ([1e-9, 21e-9], [1.1e-9, 21.1e-9], np.nan),
    ([1e-9, 21e-9], [100e-9, 120e-9], T_REF),
])
def test_phase_errors_garbled_raises(ref, fb, period):
    with pytest.raises(ValueError):
        m.phase_errors(ref, fb, period)


# ---------------------------------------------------------------- static_phase_error

def test_static_phase_error_is_magnitude_of_mean():
    wobble = 10 * PS * np.array([1, -1] * 10)
    assert m.static_phase_error(150 * PS + wobble) == pytest.approx(150 * PS, rel=1e-9)
    assert m.static_phase_error(-150 * PS + wobble) == pytest.approx(150 * PS, rel=1e-9)
    # mean, not the largest value or the mean magnitude
    assert m.static_phase_error([100 * PS, -60 * PS]) == pytest.approx(20 * PS, rel=1e-9)


@pytest.mark.parametrize("e", [[], [np.nan, 1e-12], None, [[1e-12]]])
def test_static_phase_error_garbled_raises(e):
    with pytest.raises(ValueError):
        m.static_phase_error(e)


# ---------------------------------------------------------------- lock_figure

def lock_run(n=100, err=10 * PS):
    """n reference cycles of a run ending at n*T_REF, errors err, locked high."""
    ref = edge_train(n, 0.5e-9)
    errors = np.full(n, err)
    lt = uneven_time(n * T_REF, 0.5e-9)
    lv = np.full(lt.size, 1.2)
    return ref, errors, lt, lv, n * T_REF


def test_lock_figure_locked_run_is_1():
    assert m.lock_figure(*lock_run()) == 1
    assert m.lock_figure(*lock_run(err=-79 * PS)) == 1


def test_lock_figure_error_limit_uses_magnitude():
    assert m.lock_figure(*lock_run(err=81 * PS)) == 0
    assert m.lock_figure(*lock_run(err=-81 * PS)) == 0


@pytest.mark.parametrize("k", [80, 99])        # first and last edge of the window
def test_lock_figure_one_large_error_in_window_is_0(k):
    ref, e, lt, lv, t_end = lock_run()
    e[k] = 120 * PS
    assert m.lock_figure(ref, e, lt, lv, t_end) == 0


def test_lock_figure_large_error_before_window_is_ignored():
    ref, e, lt, lv, t_end = lock_run()
    e[79] = 500 * PS                        # cycle 79 ends where the last 20 begin
    e[:50] = 3e-9
    assert m.lock_figure(ref, e, lt, lv, t_end) == 1


@pytest.mark.parametrize("where", ["early", "late"])
def test_lock_figure_locked_drop_in_window_is_0(where):
    ref, e, lt, lv, t_end = lock_run()
    win = np.nonzero(lt >= t_end - 20 * T_REF)[0]
    lv[win[1] if where == "early" else win[-1]] = 0.1
    assert m.lock_figure(ref, e, lt, lv, t_end) == 0


def test_lock_figure_locked_drop_before_window_is_ignored():
    ref, e, lt, lv, t_end = lock_run()
    lv[lt < t_end - 20.5 * T_REF] = 0.0
    assert m.lock_figure(ref, e, lt, lv, t_end) == 1


def test_lock_figure_window_length_follows_n_cycles():
    ref, e, lt, lv, t_end = lock_run()
    e[75] = 120 * PS                        # outside 20 cycles, inside 30
    assert m.lock_figure(ref, e, lt, lv, t_end, n_cycles=20) == 1
    assert m.lock_figure(ref, e, lt, lv, t_end, n_cycles=30) == 0


def test_lock_figure_without_data_for_the_window_raises():
    ref, e, lt, lv, t_end = lock_run()
    with pytest.raises(ValueError, match="cover"):          # locked record ends early
        m.lock_figure(ref, e, lt[lt < t_end - 5 * T_REF], lv[lt < t_end - 5 * T_REF], t_end)
    with pytest.raises(ValueError, match="reference edges"):  # errors end early
        m.lock_figure(ref[:-5], e[:-5], lt, lv, t_end)
    # one missing edge at the end (fb past the run's end) is allowed
    assert m.lock_figure(ref[:-1], e[:-1], lt, lv, t_end) == 1


@pytest.mark.parametrize("change", [
    lambda a: a.update(errors=a["errors"][:-1]),
    lambda a: a.update(errors=np.where(np.arange(100) == 90, np.nan, a["errors"])),
    lambda a: a.update(ref_times=a["ref_times"][::-1].copy()),
    lambda a: a.update(locked_v=a["locked_v"][:-1]),
    lambda a: a.update(locked_t=a["locked_t"][::-1].copy()),
    lambda a: a.update(locked_v=np.full_like(a["locked_v"], np.nan)),
    lambda a: a.update(errors=[], ref_times=[]),
    lambda a: a.update(n_cycles=20.5),
    lambda a: a.update(n_cycles=0),
    lambda a: a.update(limit=-80e-12),
    lambda a: a.update(t_end=np.nan),
])
def test_lock_figure_garbled_raises(change):
    ref, e, lt, lv, t_end = lock_run()
    args = dict(ref_times=ref, errors=e, locked_t=lt, locked_v=lv, t_end=t_end)
    change(args)
    with pytest.raises(ValueError):
        m.lock_figure(**args)


# ---------------------------------------------------------------- spur_dbc

F_C, F_M = 500e6, 50e6
SPAN = 10 * T_REF            # 10 offset periods, 100 carrier periods


def test_spur_am_sidebands_at_minus_40_dbc():
    t = uneven_time(SPAN + 20e-9, 10 * PS, seed=2)
    mod = 0.02                                    # sidebands of mod/2 each: -40 dBc
    v = 0.6 + 0.5 * (1 + mod * np.cos(2 * np.pi * F_M * t)) * np.sin(2 * np.pi * F_C * t)
    lo, hi = m.sidebands_dbc(t, v, F_C, F_M, 10e-9, 10e-9 + SPAN)
    assert lo == pytest.approx(-40.0, abs=0.5)
    assert hi == pytest.approx(-40.0, abs=0.5)
    assert m.spur_dbc(t, v, F_C, F_M, 10e-9, 10e-9 + SPAN) == pytest.approx(-40.0, abs=0.5)


def test_spur_pm_on_a_square_clock():
    # phase-modulated soft square wave: beta = 0.02 rad gives J1/J0 = -40.0 dBc
    t = uneven_time(SPAN + 20e-9, 5 * PS, seed=3)
    phi = 2 * np.pi * F_C * t + 0.02 * np.sin(2 * np.pi * F_M * t)
    v = 0.6 + 0.6 * np.tanh(4 * np.sin(phi))
    got = m.spur_dbc(t, v, F_C, F_M, 5e-9, 5e-9 + SPAN)
    assert got == pytest.approx(-40.0, abs=0.5)


def sideband_pair(lo_dbc, hi_dbc):
    t = uneven_time(SPAN, 10 * PS, seed=4)
    a_lo, a_hi = 10 ** (lo_dbc / 20), 10 ** (hi_dbc / 20)
    v = (np.sin(2 * np.pi * F_C * t) + a_lo * np.sin(2 * np.pi * (F_C - F_M) * t + 0.3)
         + a_hi * np.sin(2 * np.pi * (F_C + F_M) * t + 1.1))
    return t, v


@pytest.mark.parametrize("lo, hi", [(-40.0, -30.0), (-30.0, -40.0)])
def test_spur_takes_the_larger_sideband_either_side(lo, hi):
    t, v = sideband_pair(lo, hi)
    got_lo, got_hi = m.sidebands_dbc(t, v, F_C, F_M, 0.0, SPAN)
    assert got_lo == pytest.approx(lo, abs=0.1)
    assert got_hi == pytest.approx(hi, abs=0.1)
    assert m.spur_dbc(t, v, F_C, F_M, 0.0, SPAN) == pytest.approx(-30.0, abs=0.1)


def test_spur_window_must_hold_whole_periods():
    t, v = sideband_pair(-40.0, -40.0)
    with pytest.raises(ValueError, match="whole number"):       # 9.5 offset periods
        m.spur_dbc(t, v, F_C, F_M, 0.0, 9.5 * T_REF)
    with pytest.raises(ValueError, match="whole number"):       # carrier 102.5 periods
        m.spur_dbc(t, v, 512.5e6, F_M, 0.0, SPAN)
    with pytest.raises(ValueError, match="at least 2"):
        m.spur_dbc(t, v, F_C, F_M, 0.0, T_REF)


def test_spur_wrong_carrier_raises():
    t, v = sideband_pair(-40.0, -40.0)
    with pytest.raises(ValueError, match="peaks"):
        m.spur_dbc(t, v, 2 * F_C, F_M, 0.0, SPAN)
    with pytest.raises(ValueError, match="peaks"):
        m.spur_dbc(t, v, F_C / 2, F_M, 0.0, SPAN)


@pytest.mark.parametrize("change", [
    lambda a: a.update(v=np.where(np.arange(a["v"].size) == 7, np.nan, a["v"])),
    lambda a: a.update(v=a["v"][:-1]),
    lambda a: a.update(t=a["t"][::-1].copy()),
    lambda a: a.update(t=[], v=[]),
    lambda a: a.update(t_stop=SPAN + 20e-9),                 # past the record
    lambda a: a.update(t_start=-20e-9, t_stop=SPAN - 20e-9),  # before it
    lambda a: a.update(t_start=SPAN, t_stop=0.0),
    lambda a: a.update(f_offset=0.0),
    lambda a: a.update(f_offset=F_C * 2),
    lambda a: a.update(f_carrier=np.nan),
    lambda a: a.update(v=np.full_like(a["v"], 0.6)),          # constant
])
def test_spur_garbled_raises(change):
    t, v = sideband_pair(-40.0, -40.0)
    args = dict(t=t, v=v, f_carrier=F_C, f_offset=F_M, t_start=0.0, t_stop=SPAN)
    change(args)
    with pytest.raises(ValueError):
        m.spur_dbc(**args)


# ---------------------------------------------------------------- mean_power

def test_mean_power_ngspice_sign_at_1v2():
    # the source delivers 1 mA + 0.5 mA ripple at 50 MHz: ngspice reads it negative
    t = uneven_time(400e-9, 20 * PS, seed=5)
    i_src = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 50e6 * t))
    p = m.mean_power(t, i_src, 1.2, 100e-9, 300e-9)
    assert p == pytest.approx(1.2e-3, rel=1e-4)
    assert m.mean_power(t, -i_src, 1.2, 100e-9, 300e-9, convention="drawn") == \
        pytest.approx(1.2e-3, rel=1e-4)


def test_mean_power_window_between_samples():
    # i drawn = 1 mA + 1 mA/us * t: mean over [t1, t2] is 1 mA + (t1 + t2)/2 * 1 mA/us
    t = np.array([0.0, 0.3e-6, 0.45e-6, 1.0e-6, 2.0e-6])
    i_src = -(1e-3 + 1e3 * t)
    t1, t2 = 0.2e-6, 1.7e-6
    want = 1.2 * (1e-3 + 1e3 * (t1 + t2) / 2)
    assert m.mean_power(t, i_src, 1.2, t1, t2) == pytest.approx(want, rel=1e-12)


def test_mean_power_supply_waveform():
    t = uneven_time(200e-9, 50 * PS, seed=6)
    vdd = 1.2 + 0.05 * np.sin(2 * np.pi * 50e6 * t)
    assert m.mean_power(t, np.full(t.size, -2e-3), vdd, 0.0, 200e-9) == \
        pytest.approx(2.4e-3, rel=1e-4)


def test_mean_power_wrong_sign_raises():
    t = uneven_time(100e-9, 50 * PS)
    with pytest.raises(ValueError, match="sign"):
        m.mean_power(t, np.full(t.size, 1e-3), 1.2, 0.0, 100e-9)          # ngspice: delivers < 0
    with pytest.raises(ValueError, match="sign"):
        m.mean_power(t, np.full(t.size, -1e-3), 1.2, 0.0, 100e-9, convention="drawn")
    with pytest.raises(ValueError, match="sign"):
        m.mean_power(t, np.zeros(t.size), 1.2, 0.0, 100e-9)


@pytest.mark.parametrize("change", [
    lambda a: a.update(i_supply=np.where(np.arange(a["t"].size) == 3, np.nan, a["i_supply"])),
    lambda a: a.update(i_supply=a["i_supply"][1:]),
    lambda a: a.update(t=a["t"][::-1].copy()),
    lambda a: a.update(t=[], i_supply=[]),
    lambda a: a.update(t_stop=200e-9),
    lambda a: a.update(t_start=50e-9, t_stop=50e-9),
    lambda a: a.update(vdd=np.nan),
    lambda a: a.update(vdd=-1.2),
    lambda a: a.update(vdd=np.full(5, 1.2)),
    lambda a: a.update(convention="magnitude"),
])
def test_mean_power_garbled_raises(change):
    t = uneven_time(100e-9, 50 * PS)
    args = dict(t=t, i_supply=np.full(t.size, -1e-3), vdd=1.2, t_start=0.0, t_stop=100e-9)
    change(args)
    with pytest.raises(ValueError):
        m.mean_power(**args)


# ---------------------------------------------------------------- band_figures

def test_band_figures_known_margins():
    bands = [(0, 390.0, 470.0), (1, 430.0, 510.0)]
    got = m.band_figures(bands, [450.0, 480.0])
    # 450: min(60, 20, 20, 60) = 20 MHz; 480: min(90, -10, 50, 30) = -10 MHz
    assert got["targets_in_two_bands"] == 1
    assert got["margin_pct"] == pytest.approx([20 / 450 * 100, -10 / 480 * 100])
    assert got["band_margin_pct"] == pytest.approx(-10 / 480 * 100)
    # the worst target decides, in either order
    assert m.band_figures(bands, [480.0, 450.0])["band_margin_pct"] == \
        pytest.approx(-10 / 480 * 100)
    ok = m.band_figures(bands, [450.0, 440.0])
    assert ok["targets_in_two_bands"] == 2
    assert ok["band_margin_pct"] == pytest.approx(10 / 440 * 100)


@pytest.mark.parametrize("bands, pair", [
    ([(0, 400.0, 520.0), (1, 440.0, 500.0), (2, 450.0, 600.0)], (0, 1)),
    ([(0, 450.0, 600.0), (1, 440.0, 500.0), (2, 400.0, 520.0)], (1, 2)),
])
def test_band_figures_best_pair_either_order(bands, pair):
    # at 460 MHz one pair leaves 20 MHz, the other 10 MHz: the best (20) counts
    got = m.band_figures(bands, [460.0])
    assert got["band_margin_pct"] == pytest.approx(20 / 460 * 100)
    assert got["best_pair"] == [pair]
    # bands listed in any order give the same answer
    assert m.band_figures(bands[::-1], [460.0])["band_margin_pct"] == \
        pytest.approx(20 / 460 * 100)


def test_band_figures_pair_must_be_adjacent():
    # 500 MHz is inside bands 0 and 2 but not 1: no adjacent pair holds it
    bands = [(0, 450.0, 550.0), (1, 300.0, 400.0), (2, 480.0, 560.0)]
    got = m.band_figures(bands, [500.0])
    assert got["targets_in_two_bands"] == 0
    assert got["band_margin_pct"] < 0
    # best pair (1, 2): min(200, -100, 20, 60) = -100; pair (0, 1): -100 too
    assert got["band_margin_pct"] == pytest.approx(-100 / 500 * 100)


def test_band_figures_edge_is_inside():
    got = m.band_figures([(3, 400.0, 450.0), (4, 400.0, 500.0)], [400.0])
    assert got["targets_in_two_bands"] == 1
    assert got["band_margin_pct"] == 0.0


@pytest.mark.parametrize("bands, targets", [
    ([(0, 470.0, 390.0), (1, 430.0, 510.0)], [450.0]),         # fmin > fmax
    ([(0, 390.0, 470.0), (0, 430.0, 510.0)], [450.0]),         # duplicate code
    ([(0, 390.0, 470.0), (2, 430.0, 510.0)], [450.0]),         # not consecutive
    ([(0, 390.0, 470.0), (1.5, 430.0, 510.0)], [450.0]),       # code not an integer
    ([(0, 390.0, np.nan), (1, 430.0, 510.0)], [450.0]),
    ([(0, 390.0, 470.0), (1, 430.0)], [450.0]),                # short row
    ([(0, 390.0, 470.0)], [450.0]),                            # one band
    ([], [450.0]),
    (None, [450.0]),
    ([(0, 390.0, 470.0), (1, 430.0, 510.0)], []),
    ([(0, 390.0, 470.0), (1, 430.0, 510.0)], [np.nan]),
    ([(0, 390.0, 470.0), (1, 430.0, 510.0)], [-450.0]),
])
def test_band_figures_garbled_raises(bands, targets):
    with pytest.raises(ValueError):
        m.band_figures(bands, targets)


def test_read_wrdata_merges_repeated_time_points():
    names = ["v(ref)", "v(fb)"]
    plain = read_wrdata(CASES / "edges_fb_150ps_late.txt", names)
    w = read_wrdata(CASES / "edges_repeated_time.txt", names)
    assert len(w["time"]) == len(plain["time"])
    assert np.all(np.diff(w["time"]) > 0)
    t_ref = m.crossings(w["time"], w["v(ref)"], 0.6, "rise")
    t_fb = m.crossings(w["time"], w["v(fb)"], 0.6, "rise")
    _, err = m.phase_errors(t_ref, t_fb, 20e-9)
    assert np.allclose(err, 150e-12, atol=1e-15)


def test_read_wrdata_keeps_a_time_that_goes_back():
    w = read_wrdata(CASES / "edges_time_restarts.txt", ["v(ref)", "v(fb)"])
    assert np.any(np.diff(w["time"]) < 0)


# ---------------------------------------------------------------- spur: window, leakage

F_OUT = 600e6
SPAN_LOOP = 20 * T_REF           # the loop's window: 20 reference cycles, 240 carrier cycles


def test_spur_off_bin_carrier_leaks_nothing_with_the_hann_window():
    # a clean 600 MHz clock running 40 ppm fast: 0.0096 bins off its bin in 400 ns. With
    # the Hann window the bins 20 away read about -117 dBc; without it the carrier's
    # leakage reads about -66 dBc there.
    t = uneven_time(SPAN_LOOP + 40e-9, 10 * PS, seed=7)
    v = 0.57 + 0.57 * np.sin(2 * np.pi * F_OUT * (1 + 40e-6) * t + 0.3)
    assert m.spur_dbc(t, v, F_OUT, 1 / T_REF, 20e-9, 20e-9 + SPAN_LOOP) < -100


def test_spur_off_bin_carrier_known_sidebands():
    # -80 dBc sidebands at +-50 MHz on the same off-bin carrier read -80 dBc (about -65
    # dBc without the window, where the leakage adds to them)
    t = uneven_time(SPAN_LOOP + 40e-9, 10 * PS, seed=7)
    f = F_OUT * (1 + 40e-6)
    a = 1e-4
    v = 0.57 + 0.57 * (np.sin(2 * np.pi * f * t + 0.3)
                       + a * np.sin(2 * np.pi * (f - 50e6) * t + 1.0)
                       + a * np.sin(2 * np.pi * (f + 50e6) * t + 2.0))
    lo, hi = m.sidebands_dbc(t, v, F_OUT, 50e6, 20e-9, 20e-9 + SPAN_LOOP)
    assert lo == pytest.approx(-80.0, abs=0.5)
    assert hi == pytest.approx(-80.0, abs=0.5)


@pytest.mark.parametrize("at_1, at_2, want", [(-40.0, -30.0, -40.0), (-30.0, -50.0, -30.0)])
def test_spur_is_taken_at_the_offset_not_twice_it(at_1, at_2, want):
    # sidebands at +-f_offset and, unequal to them, at +-2 f_offset: the spur reads the first
    t = uneven_time(SPAN + 20e-9, 10 * PS, seed=8)
    a1, a2 = 10 ** (at_1 / 20), 10 ** (at_2 / 20)
    v = np.sin(2 * np.pi * F_C * t)
    for k, a in ((1, a1), (2, a2)):
        v = v + a * (np.sin(2 * np.pi * (F_C - k * F_M) * t + 0.4 * k)
                     + np.sin(2 * np.pi * (F_C + k * F_M) * t + 0.9 * k))
    assert m.spur_dbc(t, v, F_C, F_M, 10e-9, 10e-9 + SPAN) == pytest.approx(want, abs=0.2)


# ---------------------------------------------------------------- loop_figures

VDD_SS = 1.14                    # the supply's low end: a figure that assumes 1.2 V fails
T_FIRST = 7e-9                   # the first reference edge


def clock(t, rises, vdd, period=T_REF, edge=100 * PS):
    """A 0-to-vdd clock on the time grid t rising through vdd / 2 at each time in rises
    (linear 100 ps edges), high for 0.3 period or half the time to the next rise."""
    rises = np.asarray(rises, dtype=float)
    nxt = np.append(rises[1:], rises[-1] + period)
    falls = rises + np.minimum(0.3 * period, 0.5 * (nxt - rises))
    bx, by = [t[0]], [0.0]
    for r, f in zip(rises, falls):
        bx += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        by += [0.0, vdd, vdd, 0.0]
    bx.append(max(t[-1], bx[-1] + 1e-12))
    by.append(0.0)
    return np.interp(t, bx, by)


def loop_run(errors, vdd=VDD_SS, locked_from=0.1e-6, tail=0.6, fb_edit=None,
             spur_1=-40.0, spur_2=-30.0, i_before=-8e-3, i_window=-5e-3, window=20,
             t_first=T_FIRST):
    """A closed-loop record with known answers.

    ref rises at t_first + k T_REF (k = 0 .. len(errors) - 1); fb at each ref edge plus
    errors[k] (fb late > 0), then fb_edit(list of fb rises) may drop or add edges; the
    record ends tail periods after the last ref edge. locked goes high at locked_from.
    clk0 is a 600 MHz sine with sidebands of spur_1 dBc at +-50 MHz and spur_2 dBc at
    +-100 MHz. The supply source reads i_before (A, ngspice's sign) up to the window's
    start and i_window, with a 50 MHz ripple of 1 mA, after it.
    Returns (arguments for loop_figures, the window's start and end).
    """
    n = len(errors)
    t_ref = t_first + T_REF * np.arange(n)
    t_stop = t_ref[-1] + tail * T_REF
    t = uneven_time(t_stop, 10 * PS, seed=11)
    fb = list(t_ref + np.asarray(errors))
    if fb_edit:
        fb = sorted(fb_edit(fb))
    last = n - 1 if tail >= 0.5 else n - 2
    t_end = t_ref[last] + 0.5 * T_REF
    t0 = t_end - window * T_REF
    a1, a2 = 10 ** (spur_1 / 20), 10 ** (spur_2 / 20)
    ph = 2 * np.pi * F_OUT * t
    clk0 = np.sin(ph)
    for k, a in ((1, a1), (2, a2)):
        wm = 2 * np.pi * k * 50e6 * t
        clk0 = clk0 + a * (np.sin(ph - wm + 0.3 * k) + np.sin(ph + wm + 0.7 * k))
    i_sup = np.where(t < t0, i_before, i_window + 1e-3 * np.sin(2 * np.pi * 50e6 * t))
    # fb's edges are slower than ref's (200 ps against 100 ps): a threshold other than
    # vdd / 2 moves the errors
    args = dict(t=t, v_ref=clock(t, t_ref, vdd), v_fb=clock(t, fb, vdd, edge=200 * PS),
                v_locked=np.where(t >= locked_from, vdd, 0.0),
                v_clk0=vdd / 2 * (1 + clk0), i_supply=i_sup, vdd=vdd,
                fref=1 / T_REF, fout=F_OUT, window_cycles=window)
    return args, (t0, t_end)


# 300 ps at the start, 85 ps at edge 7 (79 ps at edge 6), then under 80 ps from edge 8 on;
# 40 +- 5 ps in the last 20 of 40 cycles
SETTLING = [300, 250, 200, 150, 120, 90, 79, 85, 60, 50] + [45] * 10 + [40 + 5 * (-1) ** k
                                                                         for k in range(20)]
SETTLING = [e * PS for e in SETTLING]


def test_loop_figures_locked_known_answers():
    args, (t0, t_end) = loop_run(SETTLING)
    f = m.loop_figures(**args)
    assert f["locked"] == 1
    assert f["initial_phase_error_s"] == pytest.approx(300 * PS, abs=0.1 * PS)
    assert f["static_phase_error_s"] == pytest.approx(40 * PS, abs=0.1 * PS)
    # the window's power: 5 mA at 1.14 V (8 mA before it would read more)
    assert f["power_w"] == pytest.approx(5e-3 * VDD_SS, rel=1e-4)
    # the spur at 50 MHz (-40 dBc), not at 100 MHz (-30 dBc)
    assert f["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.3)
    # settled at edge 8, eight periods after the first reference edge (edge 7, the last
    # over 80 ps, is seven; from t = 0 it would be 7 ns more)
    assert f["settle_s"] == pytest.approx(8 * T_REF, abs=1 * PS)
    assert f["window_s"] == pytest.approx((t0, t_end), abs=1e-15)
    assert t_end == pytest.approx(T_FIRST + 39.5 * T_REF)
    assert f["notes"] == []


def test_loop_figures_spur_at_the_reference_either_way():
    args, _ = loop_run(SETTLING, spur_1=-30.0, spur_2=-50.0)
    assert m.loop_figures(**args)["ref_spur_dbc"] == pytest.approx(-30.0, abs=0.3)


def test_loop_figures_power_follows_the_window():
    args, _ = loop_run(SETTLING, i_before=-2e-3, i_window=-6e-3)
    assert m.loop_figures(**args)["power_w"] == pytest.approx(6e-3 * VDD_SS, rel=1e-4)


@pytest.mark.parametrize("errors_ps, settled_at", [
    ([300, 79, 85, 79] + [40] * 30, 3),        # under, over, under: the last over counts
    ([300, 200, 100] + [40] * 31, 3),
    ([300] + [40] * 33, 1),                    # settled at the second edge
    ([300, -300, 300, -90] + [-40] * 30, 4),   # errors of either sign
])
def test_loop_figures_settle_is_the_first_edge_that_stays_under(errors_ps, settled_at):
    args, _ = loop_run([e * PS for e in errors_ps])
    f = m.loop_figures(**args)
    assert f["settle_s"] == pytest.approx(settled_at * T_REF, abs=1 * PS)


def test_loop_figures_not_settled_at_the_end():
    # under 80 ps for a while, then 100 ps at the last edge: not settled, not locked
    args, _ = loop_run([300 * PS] + [40 * PS] * 32 + [100 * PS])
    f = m.loop_figures(**args)
    assert f["settle_s"] is None
    assert f["locked"] == 0
    assert any("not settled" in n for n in f["notes"])


@pytest.mark.parametrize("start_ps, ok", [(210, True), (190, False), (-300, False),
                                          (-210, False), (0, False)])
def test_loop_figures_start_must_be_fb_late_by_200ps(start_ps, ok):
    args, _ = loop_run([start_ps * PS] + [40 * PS] * 33)
    if ok:
        f = m.loop_figures(**args)
        assert f["initial_phase_error_s"] == pytest.approx(start_ps * PS, abs=0.1 * PS)
    else:
        with pytest.raises(ValueError, match="fb late"):
            m.loop_figures(**args)


def test_loop_figures_start_threshold_is_a_parameter():
    args, _ = loop_run([150 * PS] + [40 * PS] * 33)
    f = m.loop_figures(**args, min_start_error=100e-12)
    assert f["initial_phase_error_s"] == pytest.approx(150 * PS, abs=0.1 * PS)


def test_loop_figures_first_edge_without_fb_raises():
    # fb's first edge is missing: the start can't be measured
    args, _ = loop_run([300 * PS] * 3 + [40 * PS] * 31, fb_edit=lambda fb: fb[1:])
    with pytest.raises(ValueError, match="start"):
        m.loop_figures(**args)


@pytest.mark.parametrize("k", [15, 25, 39])        # before the window, in it, its last edge
def test_loop_figures_missing_fb_edge(k):
    args, _ = loop_run(SETTLING, fb_edit=lambda fb: fb[:k] + fb[k + 1:])
    f = m.loop_figures(**args)
    if k < 20:
        # a slip while settling: still locked in the window; settled after the slip
        assert f["locked"] == 1
        assert f["static_phase_error_s"] == pytest.approx(40 * PS, abs=0.1 * PS)
        assert f["settle_s"] == pytest.approx((k + 1) * T_REF, abs=1 * PS)
    else:
        assert f["locked"] == 0
        assert f["static_phase_error_s"] is None
        assert any("slip" in n for n in f["notes"])
        if k == 39:
            assert f["settle_s"] is None
        else:
            assert f["settle_s"] == pytest.approx((k + 1) * T_REF, abs=1 * PS)


def test_loop_figures_extra_fb_edge_in_the_window_is_not_locked():
    # a glitch: an extra fb edge half a period after edge 30 (every error stays 40 ps)
    args, _ = loop_run(SETTLING, fb_edit=lambda fb: fb + [fb[30] + 0.5 * T_REF])
    f = m.loop_figures(**args)
    assert f["locked"] == 0 and f["static_phase_error_s"] is None
    assert any("slip" in n for n in f["notes"])
    assert f["settle_s"] == pytest.approx(31 * T_REF, abs=1 * PS)


def test_loop_figures_error_over_limit_in_window():
    errors = SETTLING[:-1] + [-100 * PS]          # the window's last edge: -100 ps
    f = m.loop_figures(**loop_run(errors)[0])
    assert f["locked"] == 0
    assert f["static_phase_error_s"] == pytest.approx(abs(sum(SETTLING[20:39]) - 100 * PS)
                                                      / 20, abs=0.1 * PS)
    errors = SETTLING[:20] + [-85 * PS] + SETTLING[21:]    # the window's first edge
    assert m.loop_figures(**loop_run(errors)[0])["locked"] == 0
    errors = SETTLING[:19] + [500 * PS] + SETTLING[20:]    # the edge just before it
    assert m.loop_figures(**loop_run(errors)[0])["locked"] == 1


@pytest.mark.parametrize("locked_from, want", [
    (T_FIRST + 19.4 * T_REF, 1),      # rises before the window (it starts at 19.5 periods)
    (T_FIRST + 19.6 * T_REF, 0),      # rises just inside it
    (T_FIRST + 39.4 * T_REF, 0),      # rises at the window's end
])
def test_loop_figures_lock_detector_must_hold_the_window(locked_from, want):
    args, _ = loop_run(SETTLING, locked_from=locked_from)
    assert m.loop_figures(**args)["locked"] == want


def test_loop_figures_window_ends_half_a_period_after_a_held_edge():
    # the record ends 0.3 period after the last ref edge: the window ends half a period
    # after the edge before, so the last edge's 200 ps is outside it
    args, (t0, t_end) = loop_run(SETTLING[:-1] + [200 * PS], tail=0.3)
    f = m.loop_figures(**args)
    assert f["window_s"][1] == pytest.approx(T_FIRST + 38.5 * T_REF, abs=1e-15)
    assert f["locked"] == 1
    # with 0.6 period after it, the last edge is in the window
    args, _ = loop_run(SETTLING[:-1] + [200 * PS], tail=0.6)
    assert m.loop_figures(**args)["locked"] == 0


def test_loop_figures_window_length_follows_window_cycles():
    errors = SETTLING[:12] + [120 * PS] + SETTLING[13:]    # 27 cycles before the end
    assert m.loop_figures(**loop_run(errors, window=20)[0])["locked"] == 1
    assert m.loop_figures(**loop_run(errors, window=30)[0])["locked"] == 0


def test_loop_figures_vdd_sets_the_thresholds():
    # at 1.26 V the same run reads the same, with power at 1.26 V
    f = m.loop_figures(**loop_run(SETTLING, vdd=1.26)[0])
    assert f["locked"] == 1
    assert f["power_w"] == pytest.approx(5e-3 * 1.26, rel=1e-4)
    assert f["static_phase_error_s"] == pytest.approx(40 * PS, abs=0.1 * PS)


def test_loop_figures_window_must_start_after_the_first_edge():
    # 34 reference edges, the first at 15 ns: a 33-cycle window starts at 25 ns, after
    # it; a 34-cycle window would start at 5 ns, inside the record but before the start
    args, _ = loop_run(SETTLING[:34], t_first=15e-9, window=33)
    assert m.loop_figures(**args)["window_s"][0] == pytest.approx(25e-9, abs=1e-15)
    args, _ = loop_run(SETTLING[:34], t_first=15e-9, window=34)
    with pytest.raises(ValueError, match="window of 34 cycles"):
        m.loop_figures(**args)


@pytest.mark.parametrize("change, match", [
    (lambda a: a.update(fout=575e6), "whole multiple"),
    (lambda a: a.update(fref=25e6), "period"),
    (lambda a: a.update(fref=100e6), "period"),
    (lambda a: a.update(window_cycles=40), "window"),
    (lambda a: a.update(v_fb=np.zeros_like(a["t"])), "fb never"),
    (lambda a: a.update(v_ref=np.zeros_like(a["t"])), "reference never"),
    (lambda a: a.update(v_fb=a["v_fb"][:-1]), "samples"),
    (lambda a: a.update(i_supply=None), "missing"),
    (lambda a: a.update(v_clk0=np.where(np.arange(a["t"].size) == 9, np.nan, a["v_clk0"])),
     "NaN"),
    (lambda a: a.update(t=a["t"][::-1].copy()), "increase"),
    (lambda a: a.update(i_supply=-a["i_supply"]), "sign"),
    (lambda a: a.update(vdd=0.0), "positive"),
    (lambda a: a.update(window_cycles=20.0), "integer"),
])
def test_loop_figures_garbled_raises(change, match):
    args, _ = loop_run(SETTLING)
    change(args)
    with pytest.raises(ValueError, match=match):
        m.loop_figures(**args)


# ---------------------------------------------------------------- edge_period

def test_edge_period_known_answer():
    assert m.edge_period(edge_train(30, 7e-9)) == pytest.approx(T_REF, rel=1e-12)
    assert m.edge_period(edge_train(2, 7e-9, 2.5e-9)) == pytest.approx(2.5e-9, rel=1e-12)
    # 1 % of jitter on each interval is within the tolerance
    e = edge_train(10, 0.0) + np.array([0, 1, -1, 1, -1, 1, -1, 1, -1, 0]) * 0.1e-9
    assert m.edge_period(e) == pytest.approx(T_REF, rel=1e-12)


@pytest.mark.parametrize("edges", [
    np.delete(edge_train(30, 7e-9), 12),                      # a missing edge
    np.sort(np.append(edge_train(30, 7e-9), 250e-9)),         # an extra one
    [7e-9], [], None, [7e-9, np.nan, 47e-9],
    edge_train(30, 7e-9)[::-1].copy(),
])
def test_edge_period_gap_or_garbled_raises(edges):
    with pytest.raises(ValueError):
        m.edge_period(edges)


@pytest.mark.parametrize("order", [1, -1])
def test_range_lines_known_answer_and_digits(order):
    # bands 0 (500 .. 700 MHz) and 1 (450 .. 610 MHz): 600 MHz lies in both, 10 MHz from
    # band 1's top (1.667 %); 460 MHz lies in band 1 only (its best pair's margin -8.70 %)
    bands = [(0, 500.0, 700.0), (1, 450.0, 610.0)][::order]
    out = dict(m.range_lines(bands, [600.0, 460.0], 2, lambda f: f"{f:.0f}"))
    assert out["targets_in_two_bands"] == "1"
    assert out["band_margin_pct"] == "-8.70"
    assert (out["fmin_b00_mhz"], out["fmax_b01_mhz"]) == ("500", "610")
    assert dict(m.range_lines(bands, [600.0], 1, str))["band_margin_pct"] == "1.7"
    with pytest.raises(ValueError):
        m.range_lines([(0, 700.0, 500.0), (1, 450.0, 610.0)], [600.0], 1, str)


# ---------------------------------------------------------------- start_figures

VDD_S = 1.2
T_S = np.arange(0.0, 1.0e-6, 50e-12)        # 1 us record, 50 ps samples


def start_record(f_ring=500e6, t_osc=300e-9, sign=1.0, fb_on=True, dips=()):
    """vd: 0 V (latched) until t_osc, then +-0.7 V at f_ring; fb: a 50 MHz square wave while
    the ring runs; ren: high but for 10 ns dips starting at the times in dips."""
    run = T_S >= t_osc
    vd = np.where(run, sign * 0.7 * np.sin(2 * np.pi * f_ring * (T_S - t_osc)), 0.0)
    fb = np.where(run & fb_on & (((T_S - t_osc) * 50e6) % 1.0 < 0.5), VDD_S, 0.0)
    ren = np.full_like(T_S, VDD_S)
    for t0 in dips:
        ren[(T_S >= t0) & (T_S < t0 + 10e-9)] = 0.0
    return vd, fb, ren


def start(vd, fb, ren, t_up=100e-9, window=100e-9, min_periods=10, min_fb_edges=1):
    return m.start_figures(T_S, vd, fb, ren, VDD_S, t_up, window, min_periods, 0.4,
                           min_fb_edges)


def test_start_figures_known_answer():
    r = start(*start_record(dips=(50e-9, 280e-9)))
    # 500 MHz over the last 100 ns: 50 upward crossings (one either side of the edges)
    assert r["runs"] and abs(r["periods"] - 50) <= 1
    assert r["fb_edges"] == 5
    assert r["t_run"] == pytest.approx(200e-9, abs=2e-9)
    # the dip before t_up is not a kick; the one after it is
    assert r["kicks"] == 1
    # half the frequency: half the periods (a factor of 2 is caught)
    r2 = start(*start_record(f_ring=250e6))
    assert abs(r2["periods"] - 25) <= 1 and r2["runs"]
    # either sign of the pair
    assert start(*start_record(sign=-1.0))["runs"]


def test_start_figures_latched_held_or_silent_fail():
    vd, fb, ren = start_record()
    latched = np.full_like(T_S, 0.01) * np.sin(2 * np.pi * 500e6 * T_S)  # noise-sized
    assert not start(latched, fb, ren)["runs"]
    held = np.full_like(T_S, -0.7)
    r = start(held, fb, ren)
    assert not r["runs"] and r["t_run"] is None and r["periods"] == 0
    # the ring runs but fb is silent (the divider stopped): not a start
    vd2, fb2, ren2 = start_record(fb_on=False)
    assert not start(vd2, fb2, ren2)["runs"]
    assert start(vd2, fb2, ren2, min_fb_edges=0)["runs"]
    # started too late for the window to hold enough periods
    assert not start(*start_record(t_osc=985e-9))["runs"]


@pytest.mark.parametrize("bad", ["short_record", "nan", "length", "reversed"])
def test_start_figures_garbled_raises(bad):
    vd, fb, ren = start_record()
    t = T_S
    t_up = 100e-9
    if bad == "short_record":
        t_up = 950e-9                        # the window would start before t_up
    elif bad == "nan":
        vd = vd.copy()
        vd[100] = np.nan
    elif bad == "length":
        fb = fb[:-1]
    elif bad == "reversed":
        t = T_S[::-1].copy()
    with pytest.raises(ValueError):
        m.start_figures(t, vd, fb, ren, VDD_S, t_up, 100e-9, 10, 0.4, 1)


# ---------------------------------- the window's drift, its settled flag, the tail fit

K20 = np.arange(20.0)
REF20 = T_FIRST + T_REF * (19 + K20)          # edges 19 to 38 of a run


def decay_ps(a_ps, b_ps, tau, k=K20):
    """e(k) = a + b exp(-k / tau), in s from ps."""
    return (a_ps + b_ps * np.exp(-k / tau)) * PS


def test_phase_drift_known_answers():
    up = (-30 + 0.47 * K20) * PS
    assert m.phase_drift(REF20, up, T_REF) == pytest.approx(0.47 * PS, rel=1e-9)
    # the sign: an error that shrinks from above drifts negative
    assert m.phase_drift(REF20, (30 - 0.47 * K20) * PS, T_REF) == pytest.approx(-0.47 * PS,
                                                                                 rel=1e-9)
    flat = np.full(20, -12 * PS)
    assert m.phase_drift(REF20, flat, T_REF) == pytest.approx(0.0, abs=1e-20)
    # per reference cycle: a missing edge keeps its place
    keep = K20 != 7
    assert m.phase_drift(REF20[keep], up[keep], T_REF) == pytest.approx(0.47 * PS, rel=1e-9)
    # the same edges read with a period twice as long span half the cycles (factor 2)
    assert m.phase_drift(REF20, up, 2 * T_REF) == pytest.approx(0.94 * PS, rel=1e-9)
    # least squares: numpy's line through the points, noise and all
    rng = np.random.default_rng(5)
    noisy = decay_ps(-7, -30, 6) + rng.normal(0, 1 * PS, 20)
    assert m.phase_drift(REF20, noisy, T_REF) == pytest.approx(np.polyfit(K20, noisy, 1)[0],
                                                               rel=1e-9)


@pytest.mark.parametrize("drift_ps, cycles, want", [
    (0.19, 10, 1), (-0.19, 10, 1), (0.0, 10, 1),
    (0.21, 10, 0), (-0.21, 10, 0),            # either sign
    (0.19, 20, 0),                             # twice the window: 3.8 ps over it
    (1.01, 10, 0),
])
def test_window_settled_bound(drift_ps, cycles, want):
    assert m.window_settled(drift_ps * PS, cycles, 2 * PS) == want


def test_window_settled_bound_is_a_parameter():
    assert m.window_settled(0.3 * PS, 10, 4 * PS) == 1
    assert m.window_settled(0.3 * PS, 10, 2 * PS) == 0


@pytest.mark.parametrize("bad", ["nan", "few", "length", "order", "period"])
def test_drift_garbled_raises(bad):
    ref, err, period = REF20.copy(), decay_ps(-7, -30, 6), T_REF
    n_drift = 20
    if bad == "nan":
        err[5] = np.nan
    elif bad == "few":
        n_drift = 2                           # a line needs 3 edges
    elif bad == "length":
        err = err[:-1]
    elif bad == "order":
        ref = ref[::-1].copy()
    elif bad == "period":
        period = 0.0
    with pytest.raises(ValueError):
        m.phase_drift(ref[:n_drift], err[:n_drift], period)


@pytest.mark.parametrize("args", [(np.nan, 10, 2 * PS), (None, 10, 2 * PS),
                                  (0.1 * PS, 0, 2 * PS), (0.1 * PS, 10.0, 2 * PS),
                                  (0.1 * PS, 10, 0.0), (0.1 * PS, 10, -2 * PS)])
def test_window_settled_garbled_raises(args):
    with pytest.raises(ValueError):
        m.window_settled(*args)


def tail_run(tau, window=10):
    """300 ps at the start, then from edge 4 on a decay from -40 ps to -7 ps."""
    k = np.arange(40.0)
    errors = [300, 250, 150, 60] + list(-7 - 33 * np.exp(-(k[4:] - 4) / tau))
    return [e * PS for e in errors], loop_run([e * PS for e in errors], window=window)[0]


@pytest.mark.parametrize("tau, settled", [(8, 1), (16, 0)])
def test_loop_figures_drift_and_settled(tau, settled):
    errors, args = tail_run(tau)
    f = m.loop_figures(**args)
    # the window: edges 30 to 39
    want = np.polyfit(np.arange(10.0), np.array(errors[30:]), 1)[0]
    assert f["static_phase_drift_s"] == pytest.approx(want, rel=1e-6)
    assert f["static_phase_drift_s"] > 0
    assert f["static_phase_settled"] == settled
    assert f["static_phase_error_s"] == pytest.approx(abs(np.mean(errors[30:])),
                                                      abs=0.01 * PS)
    assert f["static_phase_mean_s"] == pytest.approx(np.mean(errors[30:]), abs=0.01 * PS)
    assert f["static_phase_mean_s"] < 0


def test_loop_figures_alternating_window_is_not_settled():
    # SETTLING's last edges: 40 +- 5 ps; the alternation reads a slope over the 10-cycle
    # window of -0.30 ps a cycle (3 ps over it: not settled)
    f = m.loop_figures(**loop_run(SETTLING, window=10)[0])
    assert f["static_phase_drift_s"] == pytest.approx(-25 / 82.5 * PS, rel=1e-6)
    assert f["static_phase_settled"] == 0
    assert f["notes"] == []
    with pytest.raises(ValueError):
        m.loop_figures(**loop_run(SETTLING, window=10)[0], settled_bound=0.0)


# ---------------------------------------------------------------- settled run

def settled_args(errors, **kw):
    args, win = loop_run(errors, window=10, **kw)
    del args["v_locked"]
    return args, win


@pytest.mark.parametrize("offset_ps", [12.0, -15.0])
def test_settled_figures_known_answers_either_sign(offset_ps):
    # a run at its settled error, of either sign (the step run's 200 ps start is not asked)
    errors = [offset_ps * PS] * 14
    args, (t0, t_end) = settled_args(errors)
    f = m.settled_figures(**args)
    assert f["start_phase_error_s"] == pytest.approx(offset_ps * PS, abs=0.05 * PS)
    assert f["static_phase_mean_s"] == pytest.approx(offset_ps * PS, abs=0.05 * PS)
    assert f["static_phase_error_s"] == pytest.approx(abs(offset_ps) * PS, abs=0.05 * PS)
    assert abs(f["static_phase_drift_s"]) < 0.01 * PS and f["static_phase_settled"] == 1
    assert f["window_s"] == pytest.approx((t0, t_end))
    assert f["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert f["power_w"] == pytest.approx(5e-3 * VDD_SS, rel=1e-3)


def test_settled_figures_drift_and_short_run():
    # 0.3 ps a cycle over the 10-cycle window: 3 ps, over the 2 ps bound
    errors = [(20 + 0.3 * k) * PS for k in range(14)]
    f = m.settled_figures(**settled_args(errors)[0])
    assert f["static_phase_drift_s"] == pytest.approx(0.3 * PS, rel=1e-3)
    assert f["static_phase_settled"] == 0
    with pytest.raises(ValueError, match="window"):
        m.settled_figures(**settled_args([10 * PS] * 10)[0])


@pytest.mark.parametrize("drift_ps, want_mv", [(1.0, 0.075), (-1.0, -0.075), (0.0, 0.0)])
def test_settled_vctrl_known_answers(drift_ps, want_mv):
    # fb 1 ps later each 20 ns cycle: the ring 600 MHz x 5e-5 = 30 kHz slow; at 400 MHz/V
    # that is 0.075 mV of vctrl to add
    v = m.settled_vctrl(0.55, drift_ps * PS, 600e6, 50e6, 400e6)
    assert (v - 0.55) * 1e3 == pytest.approx(want_mv, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("bad", [dict(kvco=0.0), dict(kvco=-4e8), dict(drift=float("nan")),
                                 dict(v_mean=None), dict(f_ref=0.0)])
def test_settled_vctrl_garbled_raises(bad):
    args = dict(v_mean=0.55, drift=1e-12, f_out=600e6, f_ref=50e6, kvco=4e8)
    args.update(bad)
    with pytest.raises(ValueError):
        m.settled_vctrl(**args)


def test_loop_figures_slip_in_the_window_leaves_drift_and_settled_none():
    args, _ = loop_run(SETTLING, fb_edit=lambda fb: fb[:25] + fb[26:])
    f = m.loop_figures(**args)
    assert f["static_phase_drift_s"] is None and f["static_phase_settled"] is None
    assert f["static_phase_mean_s"] is None


# ---------------------------------------------------------------- window_mean

def test_window_mean_known_answers():
    t = uneven_time(1e-6, 1e-9)
    t = t[t <= 1e-6]
    # a ramp's mean over the samples of a window is the value at their middle
    ramp = 0.5 + 2.0 * t / 1e-6
    sel = t[(t >= 0.2e-6) & (t <= 0.6e-6)]
    mid = 0.5 + 2.0 * 0.5 * (sel[0] + sel[-1]) / 1e-6
    assert m.window_mean(t, ramp, 0.2e-6, 0.6e-6) == pytest.approx(mid, rel=1e-12)
    # twice the signal, twice the mean; a constant is itself
    assert m.window_mean(t, 2 * ramp, 0.2e-6, 0.6e-6) == pytest.approx(2 * mid, rel=1e-12)
    assert m.window_mean(t, np.full_like(t, 0.587), 0.1e-6, 0.9e-6) == pytest.approx(0.587)
    # a square wave at 50 % duty: the mean over whole periods is its middle, and a later
    # window of a signal that steps up reads higher (the window is not taken from the start)
    tt = np.linspace(0.0, 1.0, 100001)
    sq = np.where(np.floor(tt * 10) % 2 == 0, 1.0, 0.0)
    assert m.window_mean(tt, sq, 0.0, 1.0) == pytest.approx(0.5, abs=1e-3)
    step = np.where(tt < 0.5, 0.0, 1.0)
    assert m.window_mean(tt, step, 0.6, 0.9) == pytest.approx(1.0)
    assert m.window_mean(tt, step, 0.1, 0.4) == pytest.approx(0.0)


def test_window_mean_garbled():
    t = np.linspace(0.0, 1.0, 11)
    x = np.ones(11)
    with pytest.raises(ValueError):
        m.window_mean(t, x[:-1], 0.0, 1.0)          # unequal lengths
    with pytest.raises(ValueError):
        m.window_mean(t[::-1], x, 0.0, 1.0)         # time not increasing
    with pytest.raises(ValueError):
        m.window_mean(t, x, 0.6, 0.4)               # reversed window
    with pytest.raises(ValueError):
        m.window_mean(t, x, 0.41, 0.49)             # no sample in it
    with pytest.raises(ValueError):
        m.window_mean(t, x, 0.45, 0.55)             # one sample
    with pytest.raises(ValueError):
        m.window_mean(t, x, None, 1.0)              # missing bound


# ---------------------------------------------------------------- the wake

def _wake_edges(errors, release=7, n_ref=30, first=1.05e-9):
    """Reference edges every T_REF from first, and an fb edge errors[j] after reference
    edge release + j for each j."""
    t_ref = edge_train(n_ref, first)
    t_fb = t_ref[release:release + len(errors)] + np.asarray(errors)
    return t_ref, t_fb


def test_edge_index_picks_the_edge_that_made_the_event():
    t_ref = edge_train(10, 1.05e-9)
    assert m.edge_index(t_ref, t_ref[7] + 60 * PS, T_REF) == 7
    assert m.edge_index(t_ref, t_ref[3], T_REF) == 3
    with pytest.raises(ValueError, match="quarter period"):
        m.edge_index(t_ref, t_ref[3] + 6e-9, T_REF)
    with pytest.raises(ValueError):
        m.edge_index([], 1e-9, T_REF)
    with pytest.raises(ValueError):
        m.edge_index(t_ref, float("nan"), T_REF)


def test_wake_errors_pairs_by_count_from_the_release_edge():
    # fb's first edge 9.0 ns after the release edge (beyond half a period), then decaying
    # as 0.8^j: the nearest-edge pairing of phase_errors can't read it, the count can
    err = 9.0e-9 * 0.8 ** np.arange(20)
    t_ref, t_fb = _wake_edges(err)
    k0, ref, got = m.wake_errors(t_ref, t_fb, T_REF, t_ref[7] + 45 * PS)
    assert k0 == 7
    assert np.allclose(ref, t_ref[7:27], rtol=0, atol=1e-18)
    assert np.allclose(got, err, rtol=0, atol=1e-18)
    with pytest.raises(m.CycleSlip):
        m.phase_errors(t_ref[7:], t_fb, T_REF)


def test_wake_errors_keeps_the_sign_and_the_release_edge():
    # fb's first edge 6 ns after the release edge, then early (negative) by up to 2 ns
    err = 8.0e-9 * 0.7 ** np.arange(15) - 2.0e-9
    t_ref, t_fb = _wake_edges(err, release=5)
    k0, _, got = m.wake_errors(t_ref, t_fb, T_REF, t_ref[5] + 30 * PS)
    assert k0 == 5 and np.allclose(got, err, rtol=0, atol=1e-18)
    assert got[0] > 0 and got[-1] < -1.9e-9
    # a release edge one too early pairs every fb edge with the edge before its own: the
    # first error then exceeds a whole period; one too late leaves fb's first edge before
    # it. Neither passes.
    with pytest.raises(m.CycleSlip):
        m.wake_errors(t_ref, t_fb, T_REF, t_ref[4])
    with pytest.raises(ValueError, match="before the release"):
        m.wake_errors(t_ref, t_fb, T_REF, t_ref[6])


def test_wake_errors_agree_with_phase_errors_within_half_a_period():
    err = 4.0e-9 * np.cos(0.4 * np.arange(20)) * 0.8 ** np.arange(20)
    t_ref, t_fb = _wake_edges(err)
    _, ref_w, got_w = m.wake_errors(t_ref, t_fb, T_REF, t_ref[7])
    ref_p, got_p = m.phase_errors(t_ref[7:27], t_fb, T_REF)
    assert np.array_equal(ref_w, ref_p) and np.allclose(got_w, got_p, rtol=0, atol=1e-18)


def test_wake_errors_refuse_what_they_cannot_pair():
    err = 2.0e-9 * 0.8 ** np.arange(10)
    t_ref, t_fb = _wake_edges(err)
    release = t_ref[7]
    with pytest.raises(ValueError, match="before the release"):
        m.wake_errors(t_ref, np.concatenate(([t_ref[3] + 1e-9], t_fb)), T_REF, release)
    with pytest.raises(ValueError, match="no fb edge"):
        m.wake_errors(t_ref, [], T_REF, release)
    with pytest.raises(ValueError, match="glitch"):
        m.wake_errors(t_ref, np.sort(np.append(t_fb, t_fb[4] + 0.2e-9)), T_REF, release)
    with pytest.raises(ValueError, match="quarter period"):
        m.wake_errors(t_ref, t_fb, T_REF, release + 8e-9)
    with pytest.raises(ValueError, match="not the period"):      # a period off by 2
        m.wake_errors(t_ref, t_fb, 2 * T_REF, release)
    with pytest.raises(ValueError):
        m.wake_errors(t_ref, np.append(t_fb, np.nan), T_REF, release)
    # fb 3 ns a cycle slower than the reference: the error passes a whole period at edge 7
    # after the release, where the PFD slips
    t_ref2, t_fb2 = _wake_edges(1e-9 + 3e-9 * np.arange(12))
    with pytest.raises(m.CycleSlip, match="whole period"):
        m.wake_errors(t_ref2, t_fb2, T_REF, release)
    _, _, ok = m.wake_errors(t_ref2, t_fb2[:7], T_REF, release)     # up to 19 ns: read
    assert ok[-1] == pytest.approx(19e-9, abs=1e-18)


def test_settle_index_known_answers():
    e = np.array([900, 120, 60, 40, -30, 49, 10, -5, 3, 2]) * PS
    assert m.settle_index(e, 50 * PS, 3) == 3
    assert m.settle_index(e, 50 * PS, 7) == 3
    assert m.settle_index(e, 50 * PS, 8) is None          # only 7 edges stay under it
    assert m.settle_index(e, 30 * PS, 3) == 6             # -30 and 49 ps are not under 30 ps
    assert m.settle_index(np.append(e, 51 * PS), 50 * PS, 1) is None
    assert m.settle_index(np.abs(e) * 0 + PS, 50 * PS, 10) == 0
    with pytest.raises(ValueError):
        m.settle_index([], 50 * PS, 3)
    with pytest.raises(ValueError):
        m.settle_index(e, 50 * PS, 0)


def test_wake_difference_over_the_span_only():
    a = 1e-9 * 0.9 ** np.arange(60)
    d = np.zeros(60)
    d[17] = 40 * PS                 # the largest inside the first microsecond (edges 0..49)
    d[3] = -25 * PS
    d[55] = 900 * PS                # after the span: not counted
    worst, j, diff = m.wake_difference(a + d, a, T_REF, 1e-6)
    assert j == 17 and worst == pytest.approx(40 * PS, abs=1e-18)
    assert diff.size == 50 and diff[3] == pytest.approx(-25 * PS, abs=1e-18)
    worst2, j2, _ = m.wake_difference(a, a + d, T_REF, 1e-6)     # either order: |a - b|
    assert (j2, worst2) == (j, worst)
    with pytest.raises(ValueError, match="hold 50 edges"):
        m.wake_difference(a[:49], a[:49], T_REF, 1e-6)
    with pytest.raises(ValueError):
        m.wake_difference(a, a, 0.0, 1e-6)


# ------------------------------------------------------------ the oscillator path's wake

def test_window_frequencies_known_answers():
    # 600 MHz for 100 ns after t_start, then 594 MHz (1 % slower)
    p1, p2 = 1 / 600e6, 1 / 594e6
    n1 = 60
    c = np.concatenate((2e-9 + p1 * np.arange(n1 + 1),
                        2e-9 + p1 * n1 + p2 * np.arange(1, 200)))
    f = m.window_frequencies(c, 2e-9, [0.0, 50e-9, 150e-9], 16)
    assert f[0] == pytest.approx(600e6, rel=1e-12)
    assert f[1] == pytest.approx(600e6, rel=1e-12)          # 16 periods end before 100 ns
    assert f[2] == pytest.approx(594e6, rel=1e-12)
    # a window of 8 periods is the same frequency: the count is not off by one
    assert m.window_frequencies(c, 2e-9, [150e-9], 8)[0] == pytest.approx(594e6, rel=1e-12)
    with pytest.raises(ValueError, match="needs 17 crossings"):
        m.window_frequencies(c, 2e-9, [440e-9], 16)       # the record ends too soon
    with pytest.raises(ValueError):
        m.window_frequencies(c, 2e-9, [50e-9, 20e-9], 16)  # offsets not increasing
    with pytest.raises(ValueError):
        m.window_frequencies(c, 2e-9, [-1e-9], 16)
    with pytest.raises(ValueError):
        m.window_frequencies(c[::-1], 2e-9, [0.0], 16)
    with pytest.raises(ValueError):
        m.window_frequencies(np.append(c, np.nan), 2e-9, [0.0], 16)
    with pytest.raises(ValueError):
        m.window_frequencies(c, 2e-9, [0.0], 0)


def test_largest_deviation_keeps_the_sign_in_either_order():
    ref = 500e6
    d, k = m.largest_deviation([499e6, 502e6, 500.5e6], ref)
    assert (k, d) == (1, pytest.approx(0.004, rel=1e-12))
    d, k = m.largest_deviation([500.5e6, 498e6, 501e6], ref)
    assert (k, d) == (1, pytest.approx(-0.004, rel=1e-12))
    d, k = m.largest_deviation([501e6, 498e6], ref)
    assert (k, d) == (1, pytest.approx(-0.004, rel=1e-12))
    with pytest.raises(ValueError):
        m.largest_deviation([], ref)
    with pytest.raises(ValueError):
        m.largest_deviation([500e6], 0.0)
    with pytest.raises(ValueError):
        m.largest_deviation([500e6, np.inf], ref)
