"""Tests of the loop model: the equations (urtide/model.py) on known answers, the parameter
file reader, the SystemVerilog model (model/pll_model.sv) against the equations, and the
arithmetic of the block measurements (urtide/blocks.py) and of the model bench.

Known answers are typed in from the closed forms of the second-order loop (Fahim, Clock
Generators for SOC Processors, section 2.3) with the values worked out in each test's comments.
A missing tool fails a test; nothing here is skipped.
"""

import importlib
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from urtide import blocks, logic, model, params
from urtide.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "params_ideal.txt"

# the first loop's values (README): 30 uA at N = 12, 700 MHz/V, 7.5 kOhm, 40 pF, 2 pF
ICP, KVCO, N, R1, C1, C2 = 30e-6, 700e6, 12, 7.5e3, 40e-12, 2e-12


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# ---------------------------------------------------------------- equations

def test_second_order_worked_values():
    # omega_n = sqrt(30e-6 * 700e6 / (12 * 40e-12)) = sqrt(4.375e13) = 6.6144e6 rad/s
    # zeta = 0.5 * 7.5e3 * 40e-12 * 6.6144e6 = 0.99216
    wn, zeta = model.second_order(ICP, KVCO, N, R1, C1)
    assert wn == pytest.approx(6.6144e6, rel=1e-4)
    assert zeta == pytest.approx(0.99216, rel=1e-4)
    # a factor of 2 in I_cp or K_vco moves omega_n by sqrt 2: outside these tolerances
    assert model.second_order(2 * ICP, KVCO, N, R1, C1)[0] != pytest.approx(6.6144e6, rel=0.2)
    assert model.second_order(ICP, 2 * KVCO, N, R1, C1)[0] != pytest.approx(6.6144e6, rel=0.2)


def test_second_order_closed_forms_worked():
    # zeta = 0.5: a = 1 + 2 zeta^2 = 1.5, omega_3dB / omega_n = sqrt(1.5 + sqrt(3.25)) = 1.8174
    assert model.bandwidth_second_order(2 * math.pi, 0.5) == pytest.approx(1.8174, rel=1e-4)
    # zeta = 0.5: a = 1, x* = (sqrt 3 - 1) = 0.73205, |H|^2 = 1.73205 / (0.0718 + 0.73205)
    # = 2.1547, peaking 3.3339 dB
    assert model.peaking_second_order(0.5) == pytest.approx(3.3339, abs=1e-3)
    assert model.peaking_second_order(1.0) < model.peaking_second_order(0.5)


@pytest.mark.parametrize("zeta_scale", [0.5, 1.0, 2.0])
def test_bandwidth_and_peaking_match_second_order_without_c2(zeta_scale):
    # with C2 a millionth of C1 the third-order loop is the second-order one
    r1 = R1 * zeta_scale
    c2 = C1 * 1e-6
    wn, zeta = model.second_order(ICP, KVCO, N, r1, C1)
    bw = model.bandwidth_3db(ICP, KVCO, N, r1, C1, c2)
    assert bw == pytest.approx(model.bandwidth_second_order(wn, zeta), rel=2e-3)
    pk = model.peaking_db(ICP, KVCO, N, r1, C1, c2)
    assert pk == pytest.approx(model.peaking_second_order(zeta), abs=5e-3)
    # a factor of 2 in I_cp or in K_vco fails the same comparison
    for loop in ((2 * ICP, KVCO), (ICP, 2 * KVCO)):
        bw2 = model.bandwidth_3db(*loop, N, r1, C1, c2)
        assert bw2 != pytest.approx(model.bandwidth_second_order(wn, zeta), rel=0.1)


def test_closed_loop_is_one_at_low_frequency_and_falls_above():
    s = 2j * math.pi * np.array([1e2, 1e9])
    h = model.closed_loop(s, ICP, KVCO, N, R1, C1, C2)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(h[1]) < 0.01
    e = model.error_transfer(s, ICP, KVCO, N, R1, C1, C2)
    assert np.allclose(h + e, 1.0)


def test_c2_adds_peaking_and_lowers_phase_margin():
    pk0 = model.peaking_db(ICP, KVCO, N, R1, C1, C1 * 1e-6)
    pk = model.peaking_db(ICP, KVCO, N, R1, C1, C2)
    assert pk > pk0


def test_step_response_ct_second_order_closed_form():
    # without C2: e(t) = e0 exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    r1 = R1 * 0.5
    wn, zeta = model.second_order(ICP, KVCO, N, r1, C1)
    t = np.linspace(0, 3e-6, 301)
    e = model.step_response_ct(t, 300e-12, ICP, KVCO, N, r1, C1, 0.0)
    wd = wn * math.sqrt(1 - zeta ** 2)
    ref = 300e-12 * np.exp(-zeta * wn * t) * (np.cos(wd * t)
                                               - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(e - ref)) < 1e-3 * 300e-12
    e2 = model.step_response_ct(t, 300e-12, 2 * ICP, KVCO, N, r1, C1, 0.0)
    assert np.max(np.abs(e2 - ref)) > 0.05 * 300e-12


def test_step_response_dt_matches_ct_when_the_loop_is_slow():
    # bandwidth far below f_ref: the sampled loop is the continuous one, sampled
    icp = ICP / 100
    e_dt = model.step_response_dt(200, 300e-12, icp, KVCO, N, R1 * 10, C1, C2)
    t = np.arange(200) / model.FREF
    e_ct = model.step_response_ct(t, 300e-12, icp, KVCO, N, R1 * 10, C1, C2)
    assert e_dt[0] == 300e-12
    assert np.max(np.abs(e_dt - e_ct)) < 0.02 * 300e-12


def test_step_response_dt_settles_and_fails_without_c2():
    e = model.step_response_dt(150, 300e-12, ICP, KVCO, N, R1, C1, C2)
    assert abs(e[-1]) < 1e-3 * 300e-12
    with pytest.raises(ValueError):
        model.step_response_dt(10, 300e-12, ICP, KVCO, N, R1, C1, 0.0)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_equations_refuse_bad_values(bad):
    with pytest.raises((ValueError, TypeError)):
        model.bandwidth_3db(bad, KVCO, N, R1, C1, C2)
    with pytest.raises((ValueError, TypeError)):
        model.open_loop_gain(1j, ICP, bad, N, R1, C1, C2)


# ---------------------------------------------------------------- parameter file

def test_ideal_file_reads_and_round_trips(tmp_path):
    p = model.read_params(IDEAL)
    assert p["r1_ohm"] == 7.5e3
    assert len(p.ring) == 32 and len(p.ring[10][0]) == 5
    assert p.turnon == {"UP": ([0.0], [1.0]), "DN": ([0.0], [1.0])}
    text = model.format_params(p, ["a header line"])
    assert "turnon UP 0 1.000000000e+00" in text and "turnon DN 0 1.000000000e+00" in text
    assert p.ringwake == ([1e-9], [1.0]) and "ringwake 1e-09 1.000000000e+00" in text
    q = model.parse_params(text)
    assert model.drift_pct(p, q) == (0.0, "")


def _garble(tmp_path, old, new):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "bad.txt"
    path.write_text(text.replace(old, new, 1))
    return path


GARBLED = [
    ("scalar r1_ohm 7.5e3", "scalar r1_ohm 7.5k"),           # not a number
    ("scalar r1_ohm 7.5e3", ""),                               # missing scalar
    ("scalar c2_f 2e-12", "scalar c2_ff 2e-12"),               # unknown scalar
    ("ring 10 0.46 537e6", "ring 10 0.30 537e6"),              # points not rising
    ("ring 31 0.55 2.8e8", ""),                                # a band with no point
    ("ring 5 0.55 8.8e8", "ring 5 0.55 -8.8e8"),               # negative frequency
    ("leg 2 0.2 10.0e-6 10.0e-6", "leg 2 0.2 10.0e-6"),        # short record
    ("qnet 3 0", "bogus 3 0"),                                 # unknown record
    ("ring 12 0.55 5.5e8", "ring 32 0.55 5.5e8"),              # band out of range
    ("turnon UP 0 1", ""),                                     # no turn-on UP
    ("turnon DN 0 1", ""),                                     # no turn-on DN
    ("turnon DN 0 1", "turnon DN 0 1x"),                       # not a number
    ("turnon UP 0 1", "turnon up 0 1"),                        # unknown direction
    ("turnon UP 0 1", "turnon UP 1e-9 1"),                     # not starting at 0
    ("turnon UP 0 1", "turnon UP 0 1\nturnon UP 0 0.5"),       # times not rising
    ("turnon DN 0 1", "turnon DN 0"),                          # short record
    ("ringwake 1e-9 1", ""),                                   # no ring wake
    ("ringwake 1e-9 1", "ringwake 0 1"),                       # not after 0
    ("ringwake 1e-9 1", "ringwake 1e-9 1\nringwake 1e-9 0.9"),  # times not rising
    ("ringwake 1e-9 1", "ringwake 1e-9 -0.5"),                 # not positive
    ("ringwake 1e-9 1", "ringwake 1e-9"),                      # short record
    ("ringwake 1e-9 1", "ringwake 1e-9 1x"),                   # not a number
]


@pytest.mark.parametrize("old,new", GARBLED)
def test_garbled_file_fails_in_python(tmp_path, old, new):
    with pytest.raises(model.ParamError):
        model.read_params(_garble(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParamError):
        model.read_params(tmp_path / "none.txt")


def test_drift_each_value_on_its_scale():
    p = model.read_params(IDEAL)
    q = model.read_params(IDEAL)
    q.ring[10][1][2] *= 1.01
    d, what = model.drift_pct(p, q)
    assert d == pytest.approx(1.0, rel=1e-6) and "band 10" in what
    q = model.read_params(IDEAL)
    q.scalars["c1_f"] *= 0.97
    assert model.drift_pct(p, q)[0] == pytest.approx(3.0, rel=1e-6)
    # a charge on the scale of I_up * overlap = 30 uA * 400 ps = 12 fC
    q = model.read_params(IDEAL)
    q.qnet[12] = 0.24e-15
    assert model.drift_pct(p, q)[0] == pytest.approx(2.0, rel=1e-6)
    # both orders give the same figure
    assert model.drift_pct(q, p)[0] == pytest.approx(2.0, rel=1e-6)
    q = model.read_params(IDEAL)
    q.legs[3][1][0] *= 0.5          # a leg of half its weight: 50 % of the leg's scale
    assert model.drift_pct(p, q)[0] == pytest.approx(50.0, rel=1e-6)
    # only the measured codes count when they are named
    assert model.drift_pct(p, q, qnet_codes=[8])[0] == pytest.approx(50.0, rel=1e-6)
    q = model.read_params(IDEAL)
    q.qnet[3] = 1e-15
    assert model.drift_pct(p, q, qnet_codes=[8, 12])[0] == 0.0
    assert model.drift_pct(p, q)[0] > 0
    q = model.read_params(IDEAL)
    del q.qnet[15]
    with pytest.raises(ValueError):
        model.drift_pct(p, q)
    # a band measured at other points of the same curve: no drift
    q = model.read_params(IDEAL)
    q.ring[10] = ([0.40, 0.60, 0.75], [600e6 + 700e6 * (v - 0.55) for v in (0.40, 0.60, 0.75)])
    assert model.drift_pct(p, q)[0] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- the pump's turn-on

# Unequal pieces, UP rising to an overshoot then falling, DN falling then rising; with the
# ideal set's 30 uA at code 12. Deficits (ns of the steady current, integral of 1 - f):
#   UP: 0..20: 20 - 12 = 8; 20..50: 30 - 33 = -3; 50..60: 10 - 9.5 = 0.5; total 5.5
#   DN: 0..10: 10 - 10 = 0; 10..40: 30 - 19.5 = 10.5; total 10.5
TURNON_UP = [(0.0, 0.0), (20e-9, 1.2), (50e-9, 1.0), (60e-9, 0.9)]
TURNON_DN = [(0.0, 1.5), (10e-9, 0.5), (40e-9, 0.8)]
# a pump off for 100 ns (UP) or 40 ns (DN), then on over 1 ns: deficits 100.5 and 40.5 ns
STEP_UP = [(0.0, 0.0), (100e-9, 0.0), (101e-9, 1.0)]
STEP_DN = [(0.0, 0.0), (40e-9, 0.0), (41e-9, 1.0)]


def _turnon_text(up, dn):
    text = IDEAL.read_text()
    old = "turnon UP 0 1\nturnon DN 0 1\n"
    assert old in text
    return text.replace(old, "".join(f"turnon UP {t!r} {x!r}\n" for t, x in up)
                        + "".join(f"turnon DN {t!r} {x!r}\n" for t, x in dn))


def _turnon_params(up, dn):
    return model.parse_params(_turnon_text(up, dn))


def test_turnon_fraction_is_linear_between_points_and_1_after_the_last():
    p = _turnon_params(TURNON_UP, TURNON_DN)
    known = {"UP": [(0.0, 0.0), (5e-9, 0.3), (20e-9, 1.2), (35e-9, 1.1), (50e-9, 1.0),
                    (55e-9, 0.95), (59.9e-9, 0.901), (60e-9, 1.0), (1e-6, 1.0)],
             "DN": [(0.0, 1.5), (2.5e-9, 1.25), (10e-9, 0.5), (25e-9, 0.65), (39e-9, 0.79),
                    (40e-9, 1.0), (200e-9, 1.0)]}
    for d, pts in known.items():
        for t, x in pts:
            assert model.turnon_fraction(p, d, t) == pytest.approx(x, abs=1e-12), (d, t)
    assert model.turnon_deficit(p, "UP", 20e-9) == pytest.approx(8e-9, rel=1e-12)
    assert model.turnon_deficit(p, "UP", 1e-6) == pytest.approx(5.5e-9, rel=1e-12)
    assert model.turnon_deficit(p, "DN", 10e-9) == pytest.approx(0.0, abs=1e-21)
    assert model.turnon_deficit(p, "DN", 25e-9) == pytest.approx(6.375e-9, rel=1e-12)
    assert model.turnon_deficit(p, "DN", 1e-6) == pytest.approx(10.5e-9, rel=1e-12)
    with pytest.raises(ValueError):
        model.turnon_fraction(p, "UP", -1e-9)
    # a one-point table is steady
    q = model.read_params(IDEAL)
    assert model.turnon_fraction(q, "UP", 0.0) == 1.0 and model.turnon_deficit(q, "DN", 1e-6) == 0


def test_turnon_drift_is_the_charge_missed_on_the_window():
    # UP on over 10 ns against over 20 ns: 5 ns of charge apart on a window of 20 ns
    a = _turnon_params([(0.0, 0.0), (10e-9, 1.0)], [(0.0, 1.0)])
    b = _turnon_params([(0.0, 0.0), (20e-9, 1.0)], [(0.0, 1.0)])
    assert model.turnon_drift(a, b, "UP")[0] == pytest.approx(0.25, rel=1e-9)
    assert model.turnon_drift(b, a, "UP")[0] == pytest.approx(0.25, rel=1e-9)
    assert model.turnon_drift(a, b, "DN") == (0.0, 0.0)
    d, what = model.drift_pct(a, b)
    assert d == pytest.approx(25.0, rel=1e-9) and "turn-on UP" in what
    assert model.drift_pct(b, a)[0] == pytest.approx(25.0, rel=1e-9)
    # the largest difference inside a piece, where the lines cross: 0.5 against t / 20 ns
    # cross at 10 ns, where the deficits are 5 and 7.5 ns (at 0 and 20 ns they agree):
    # 2.5 ns on 20 ns, and the same on DN, in both orders
    c = _turnon_params([(0.0, 0.5), (20e-9, 0.5)], [(0.0, 0.0), (20e-9, 1.0)])
    e = _turnon_params([(0.0, 0.0), (20e-9, 1.0)], [(0.0, 0.5), (20e-9, 0.5)])
    for x, y in ((c, e), (e, c)):
        for dd in ("UP", "DN"):
            share, t = model.turnon_drift(x, y, dd)
            assert share == pytest.approx(0.125, rel=1e-9) and t == pytest.approx(10e-9)
    # two tables whose times are a rounding apart (15 x 1e-9 against 15e-9) and the same
    # fractions: no drift, and no piece between points a rounding apart
    f = _turnon_params([(0.0, 0.0), (15e-9, 0.5), (20e-9, 1.0)], [(0.0, 1.0)])
    g = _turnon_params([(0.0, 0.0), (15 * 1e-9, 0.5), (20e-9, 1.0)], [(0.0, 1.0)])
    assert 15 * 1e-9 != 15e-9 and g.turnon["UP"][0][1] == 15 * 1e-9
    assert model.turnon_drift(f, g, "UP")[0] == pytest.approx(0.0, abs=1e-12)
    # the same table: no drift
    assert model.drift_pct(c, _turnon_params([(0.0, 0.5), (20e-9, 0.5)],
                                             [(0.0, 0.0), (20e-9, 1.0)])) == (0.0, "")


def _turnon_run(tmp_path, up, dn, direction, on_at_0=False):
    """The charge (C) the model's pump delivers in tests/cases/pll_model_turnon_tb.sv: en_cp
    on over 50 .. 350 ns, one command held set (the filter's C1 + C2 = 42 pF)."""
    tool("iverilog")
    path = tmp_path / f"turnon_{direction}_{len(up)}_{len(dn)}_{on_at_0}.txt"
    path.write_text(_turnon_text(up, dn))
    vvp = logic.compile_sv([CASES / "pll_model_turnon_tb.sv", ROOT / "model" / "pll_model.sv"],
                           tmp_path, "turnon_tb")
    args = ["vvp", "-n", str(vvp), f"+model_params={path}", f"+tb_dir={direction}",
            "+model_vctrl0=0.55"] + (["+tb_on_at_0"] if on_at_0 else [])
    proc = subprocess.run(args, capture_output=True, text=True, cwd=tmp_path)
    assert "tb_done" in proc.stdout and "error" not in proc.stdout, proc.stdout + proc.stderr
    m = re.search(r"^turnon v_start (\S+) v_end (\S+)$", proc.stdout, re.MULTILINE)
    return 42e-12 * (float(m.group(2)) - float(m.group(1)))


def test_sv_pump_follows_its_turnon_tables(tmp_path):
    i_cp, on = 30e-6, 300e-9
    # off for 100.5 ns (UP) and 40.5 ns (DN) of the 300 ns: a swapped table gives the other
    q_up = _turnon_run(tmp_path, STEP_UP, STEP_DN, "up")
    q_dn = _turnon_run(tmp_path, STEP_UP, STEP_DN, "dn")
    assert q_up == pytest.approx(i_cp * (on - 100.5e-9), rel=1e-6)
    assert q_dn == pytest.approx(-i_cp * (on - 40.5e-9), rel=1e-6)
    # unequal pieces rising then falling (UP) and falling then rising (DN), 1 after the
    # last point (holding the last point's 0.9 would give 30 uA x 270.5 ns on UP)
    q_up = _turnon_run(tmp_path, TURNON_UP, TURNON_DN, "up")
    q_dn = _turnon_run(tmp_path, TURNON_UP, TURNON_DN, "dn")
    assert q_up == pytest.approx(i_cp * (on - 5.5e-9), rel=1e-6)
    assert q_dn == pytest.approx(-i_cp * (on - 10.5e-9), rel=1e-6)
    p = _turnon_params(TURNON_UP, TURNON_DN)
    assert q_up == pytest.approx(i_cp * (on - model.turnon_deficit(p, "UP", on)), rel=1e-6)
    # a pump on from time 0 is steady: UP set at 10 ns, on to 350 ns
    q0 = _turnon_run(tmp_path, STEP_UP, STEP_DN, "up", on_at_0=True)
    assert q0 == pytest.approx(i_cp * 340e-9, rel=1e-6)


# ---------------------------------------------------------------- the ring's wake

# 0.5 of the settled frequency until 200 ns after the enable, then up to 1 over 1 ns
HALF_WAKE = [(10e-9, 0.5), (200e-9, 0.5), (201e-9, 1.0)]
# unequal pieces: 0.98 held before its first point, up to 1.004 and back to 1
RISE_WAKE = [(15e-9, 0.98), (40e-9, 0.995), (90e-9, 1.004), (300e-9, 1.0)]


def _ringwake_text(points):
    text = IDEAL.read_text()
    old = "ringwake 1e-9 1\n"
    assert old in text
    return text.replace(old, "".join(f"ringwake {t!r} {x!r}\n" for t, x in points))


def test_ringwake_fraction_holds_the_first_point_and_is_1_after_the_last():
    p = model.parse_params(_ringwake_text(RISE_WAKE))
    for t, x in ((0.0, 0.98), (5e-9, 0.98), (15e-9, 0.98), (27.5e-9, 0.9875),
                 (65e-9, 0.9995), (90e-9, 1.004), (195e-9, 1.002), (300e-9, 1.0),
                 (1e-3, 1.0)):
        assert model.ringwake_fraction(p, t) == pytest.approx(x, abs=1e-12), t
    with pytest.raises(ValueError):
        model.ringwake_fraction(p, -1e-9)
    with pytest.raises(ValueError):
        model.ringwake_fraction(p, float("nan"))
    q = model.parse_params(model.format_params(p, ["h"]))
    assert q.ringwake == p.ringwake


def test_drift_compares_the_ring_wake_pointwise():
    c = model.parse_params(_ringwake_text(RISE_WAKE))
    f = model.parse_params(_ringwake_text([(15e-9, 0.96), (40e-9, 0.995), (90e-9, 1.004),
                                           (300e-9, 1.0)]))
    d, what = model.drift_pct(c, f)
    assert d == pytest.approx(2.0, rel=1e-9) and "wake at 15.0 ns" in what
    assert model.drift_pct(f, c)[0] == pytest.approx(2.0, rel=1e-9)     # either order
    # the same curve at other points: no drift
    g = model.parse_params(_ringwake_text([(15e-9, 0.98), (27.5e-9, 0.9875), (90e-9, 1.004),
                                           (300e-9, 1.0)]))
    assert model.drift_pct(c, g)[0] == pytest.approx(0.0, abs=1e-9)


def _wake_cycles(points, f, t_start, tau):
    """Ring cycles from t_start (after the enable) to tau at f times the wake fraction:
    exact, the fraction being linear between its points."""
    ts = [t_start, tau] + [t for t, _ in points if t_start < t < tau]
    ts = sorted(set(ts))
    p = model.parse_params(_ringwake_text(points))
    return sum(f * (b - a) * 0.5 * (model.ringwake_fraction(p, a) + model.ringwake_fraction(p, b))
               for a, b in zip(ts, ts[1:]))


def _ringwake_edges(tmp_path, points, on_at_0=False):
    tool("iverilog")
    path = tmp_path / f"ringwake_{len(points)}_{on_at_0}.txt"
    path.write_text(_ringwake_text(points))
    vvp = logic.compile_sv([CASES / "pll_model_ringwake_tb.sv", ROOT / "model" / "pll_model.sv"],
                           tmp_path, "ringwake_tb")
    args = ["vvp", "-n", str(vvp), f"+model_params={path}", "+model_print_edges"] + \
        (["+tb_on_at_0"] if on_at_0 else [])
    proc = subprocess.run(args, capture_output=True, text=True, cwd=tmp_path)
    assert "tb_done" in proc.stdout and "error" not in proc.stdout, proc.stdout + proc.stderr
    return [float(x) for x in re.findall(r"^pll_model edge fb (\S+)$", proc.stdout, re.MULTILINE)]


@pytest.mark.parametrize("points", [HALF_WAKE, RISE_WAKE])
def test_sv_ring_follows_its_wake_table(tmp_path, points):
    # the ideal set: band 10 at vhold 600 MHz, ring_start_s 5 ns, the first fb edge after
    # div_first_cycles = 4 cycles, then every 12, each div_delay_s = 0.4 ns after its count
    f, t_en, start, delay = 600e6, 100e-9, 5e-9, 0.4e-9
    edges = _ringwake_edges(tmp_path, points)
    assert len(edges) > 10
    for k, t in enumerate(edges):
        tau = t - delay - t_en
        assert _wake_cycles(points, f, start, tau) == pytest.approx(4 + 12 * k, abs=1e-6), k
    if points is HALF_WAKE:
        # half the frequency until 200 ns: the 4th edge at 4 + 36 = 40 cycles, 133.3 ns of
        # the ring at 300 MHz after its start (a settled ring gives 66.7 ns)
        assert edges[3] - delay - t_en - start == pytest.approx(40 / 300e6, rel=1e-9)


def test_sv_ring_on_from_time_0_is_settled(tmp_path):
    edges = _ringwake_edges(tmp_path, HALF_WAKE, on_at_0=True)
    # counting from 0 at time 0: every 12 cycles of 600 MHz, div_delay_s later
    for k, t in enumerate(edges[:20]):
        assert t == pytest.approx((12 * (k + 1)) / 600e6 + 0.4e-9, abs=1e-15), k


# ---------------------------------------------------------------- ring and pump

def test_ring_frequency_of_a_line_and_its_gain():
    p = model.read_params(IDEAL)
    for v in (0.3, 0.35, 0.5, 0.55, 0.62, 0.8, 0.9):
        assert model.ring_frequency(p, 10, v) == pytest.approx(600e6 + 700e6 * (v - 0.55))
        assert model.ring_gain(p, 10, v) == pytest.approx(700e6, rel=1e-9)
    assert model.ring_gain(p, 11, 0.6) == pytest.approx(650e6, rel=1e-9)
    # a one-point band borrows the shape of the nearest band with three points (band 10)
    assert model.shape_band(p, 12) == 10 and model.shape_band(p, 9) == 10
    assert model.ring_frequency(p, 12, 0.55) == pytest.approx(5.5e8)
    assert model.ring_frequency(p, 12, 0.8) == pytest.approx(5.5e8 * 775 / 600)
    assert model.lock_vctrl(p, 10, 600e6) == pytest.approx(0.55, abs=1e-9)


def test_ring_hermite_through_points_and_slope_is_its_derivative():
    p = model.read_params(IDEAL)
    p.ring[10] = ([0.35, 0.46, 0.55, 0.69, 0.80], [450e6, 540e6, 600e6, 690e6, 750e6])
    for v, f in zip(*p.ring[10]):
        assert model.ring_frequency(p, 10, v) == pytest.approx(f)
    for v in (0.40, 0.5, 0.6, 0.75):
        h = 1e-6
        fd = (model.ring_frequency(p, 10, v + h) - model.ring_frequency(p, 10, v - h)) / (2 * h)
        assert model.ring_gain(p, 10, v) == pytest.approx(fd, rel=1e-5)


def test_pump_current_sums_the_legs_set():
    p = model.read_params(IDEAL)
    assert model.pump_current(p, 12, 0.5) == pytest.approx((30e-6, 30e-6))
    assert model.pump_current(p, 5, 0.5) == pytest.approx((12.5e-6, 12.5e-6))
    p.legs[0] = ([0.2, 1.0], [1e-6, 3e-6], [2e-6, 2e-6])
    assert model.pump_current(p, 1, 0.6) == pytest.approx((2e-6, 2e-6))
    with pytest.raises(ValueError):
        model.pump_current(p, 16, 0.5)


def test_loop_values_at_lock():
    p = model.read_params(IDEAL)
    i_cp, k_vco, v = model.loop_values(p, 10, 12, 12)
    assert (i_cp, k_vco, v) == pytest.approx((30e-6, 700e6, 0.55))


# ---------------------------------------------------------------- the SystemVerilog model

def _sv_vs_equations(params, tmp_path, e0=300e-12, cycles=80):
    p = model.read_params(params)
    start = model.step_start(p, 10, 12, 12, e0)
    ref, err = logic.sv_phase_errors(params, start, cycles, tmp_path)
    i_cp, k_vco, _ = model.loop_values(p, 10, 12, 12)
    loop = (i_cp, k_vco, 12, p["r1_ohm"], p["c1_f"], p["c2_f"])
    return p, ref, err, loop


def test_sv_step_response_matches_sampled_equations(tmp_path):
    tool("iverilog")
    tool("vvp")
    p, ref, err, loop = _sv_vs_equations(IDEAL, tmp_path)
    assert len(err) >= 79
    assert err[0] == pytest.approx(300e-12, abs=0.5e-12)
    assert np.all(np.diff(ref) == pytest.approx(20e-9, abs=1e-15))
    eq = model.step_response_dt(len(err), err[0], *loop)
    worst = np.max(np.abs(err - eq)) / err[0]
    assert worst < 0.03, f"SV model and equations differ by {worst:.1%} of the step"
    # the same comparison fails with a factor of 2 in I_cp or in K_vco
    for k in (0, 1):
        bad = list(loop)
        bad[k] *= 2
        eq2 = model.step_response_dt(len(err), err[0], *bad)
        assert np.max(np.abs(err - eq2)) / err[0] > 0.05


def test_sv_fb_late_and_early_both_settle(tmp_path):
    tool("iverilog")
    for e0 in (200e-12, -200e-12):
        p, ref, err, loop = _sv_vs_equations(IDEAL, tmp_path / f"e{e0 > 0}", e0=e0, cycles=60)
        assert np.sign(err[0]) == np.sign(e0)
        eq = model.step_response_dt(len(err), err[0], *loop)
        assert np.max(np.abs(err - eq)) < 0.03 * abs(e0)


def test_sv_committed_tt_set_against_equations(tmp_path):
    # the committed tt set: the error after a step settles to the static offset of its net
    # charge, -qnet / I_cp; the response about that offset follows the equations
    tool("iverilog")
    params = model.PARAMS_DIR / "tt.txt"
    p = model.read_params(params)
    band = [b for b in sorted(p.ring) if len(p.ring[b][0]) >= 3
            and p.ring[b][1][0] <= 600e6 <= p.ring[b][1][-1]][0]
    code = 12
    start = model.step_start(p, band, 12, code, 300e-12)
    ref, err = logic.sv_phase_errors(params, start, 100, tmp_path)
    i_cp, k_vco, v = model.loop_values(p, band, 12, code)
    off = -p.qnet[code] / i_cp
    loop = (i_cp, k_vco, 12, p["r1_ohm"], p["c1_f"], p["c2_f"])
    eq = off + model.step_response_dt(len(err), err[0] - off, *loop)
    assert np.max(np.abs(err - eq)) < 0.05 * abs(err[0] - off)


@pytest.mark.parametrize("old,new", GARBLED[:4] + GARBLED[7:])
def test_garbled_file_fails_in_sv(tmp_path, old, new):
    tool("iverilog")
    bad = _garble(tmp_path, old, new)
    vvp = logic.build_step_tb(tmp_path)
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={bad}", "+tb_cycles=2"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert "pll_model: error" in proc.stdout
    assert "tb_done" not in proc.stdout


def _standby_run(tmp_path):
    tool("iverilog")
    vvp = tmp_path / "sb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(CASES / "pll_model_standby_tb.sv"),
                    str(ROOT / "model" / "pll_model.sv")], check=True)
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={IDEAL}", "+model_vctrl0=0.55"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert "tb_done" in proc.stdout, proc.stdout + proc.stderr
    out = {}
    for ln in proc.stdout.splitlines():
        f = ln.split()
        if f and f[0] == "phase":
            out[f[1]] = dict(edges=int(f[3]), fvco=float(f[5]), v=float(f[7]), vmid=float(f[9]),
                             fb=f[11])
        elif f and f[0] == "first_fb_ps":
            out["first"] = float(f[1])
        elif f and f[0] in ("bias_49ns_v", "bias_61ns_v", "bias_on_v"):
            out[f[0]] = float(f[1])
        elif f and f[0] == "bias_first_fb_ps":
            out["bias_first_fb"] = float(f[1])
    return out


def test_sv_standby_stops_ring_and_divider_and_keeps_vctrl(tmp_path):
    r = _standby_run(tmp_path)
    assert r["run"]["edges"] == 100                      # 2 us at 50 MHz
    sb = r["standby"]
    assert sb["edges"] == 0 and sb["fvco"] == 0.0 and sb["fb"] == "0"
    assert sb["v"] == pytest.approx(r["run"]["v"], abs=1e-5)
    assert r["wake"]["edges"] == 100 and r["wake"]["fvco"] == pytest.approx(600, rel=1e-3)
    d0 = r["div0"]
    assert d0["edges"] == 0 and d0["fb"] == "0" and d0["fvco"] > 0
    assert d0["v"] == pytest.approx(d0["vmid"], abs=1e-6)   # pump off: vctrl holds
    # first fb edge: div_first_cycles (4) ring periods at 600 MHz plus div_delay_s (0.4 ns)
    assert r["first"] == pytest.approx(4 / 600e6 * 1e12 + 400, abs=2)


def test_sv_hold_pulls_vctrl_to_vhold(tmp_path):
    r = _standby_run(tmp_path)
    assert r["hold"]["v"] == pytest.approx(0.55, abs=1e-4)


def _held_filter(v0, vhold, t, start=None):
    """Both capacitors (v1, v2) of params_ideal's filter after t (s) held at vhold through
    rhold from (v0, v0) (or from start, a pair), pump off: x(t) = vhold + expm(A t) (x0 -
    vhold), in closed form by A's eigenvectors."""
    r1, c1, c2, rh = 7.5e3, 40e-12, 2e-12, 9.0e3
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)],
                  [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (rh * c2)]])
    lam, vec = np.linalg.eig(a)
    x0 = np.array([v0, v0]) if start is None else np.asarray(start, dtype=float)
    x = vec @ np.diag(np.exp(lam * t)) @ np.linalg.inv(vec) @ (x0 - vhold)
    return vhold + x


def test_sv_powerdown_collapses_vhold_and_the_bias_returns(tmp_path):
    """en_bias = 0: vhold 0, so the held filter falls from 0.55 V to 0 by the filter's own
    equations; en_bias back: vctrl stays until BIAS_WAKE_S (50 ns), then rises toward vhold
    by the same equations; a ring enabled without the bias does not run, and its first fb
    edge comes the bias's 50 ns, ring_start_s (5 ns), 4 ring periods and div_delay_s (0.4
    ns) after en_bias rises (pll_model_standby_tb's last phases, params_ideal)."""
    r = _standby_run(tmp_path)
    pd = r["pwrdn"]
    assert pd["edges"] == 0 and pd["fvco"] == 0.0 and pd["fb"] == "0"
    v_hold = r["hold"]["v"]
    # each sample shows vctrl 5 ns before it (the model's last event, a reference edge):
    # 2 and 4 us into the power-down, less 5 ns
    assert pd["vmid"] == pytest.approx(_held_filter(v_hold, 0.0, 2e-6 - 5e-9)[1], abs=2e-6)
    assert pd["v"] == pytest.approx(_held_filter(v_hold, 0.0, 4e-6 - 5e-9)[1], abs=2e-6)
    assert 0 < pd["v"] < 1e-3
    # 49 ns after the rise (its event at 45 ns): still falling, vhold still 0
    assert r["bias_49ns_v"] == pytest.approx(_held_filter(v_hold, 0.0, 4.045e-6)[1], abs=2e-6)
    # 61 ns (its event at 55 ns): 5 ns of vhold back, from 50 ns on
    v50 = _held_filter(v_hold, 0.0, 4.05e-6)
    x = _held_filter(0.0, 0.55, 5e-9, start=v50)
    assert r["bias_61ns_v"] == pytest.approx(x[1], abs=2e-6)
    assert r["bias_61ns_v"] > 0.05
    assert r["bias"]["v"] == pytest.approx(0.55, abs=1e-4)
    nb = r["nobias"]
    assert nb["edges"] == 0 and nb["fvco"] == 0.0 and nb["fb"] == "0"
    assert nb["v"] == pytest.approx(nb["vmid"], abs=1e-9)        # released, pump off: kept
    f = 600e6 + 700e6 * (r["bias_on_v"] - 0.55)                  # band 10: 700 MHz/V
    assert r["bias_first_fb"] == pytest.approx((50e-9 + 5e-9 + 4 / f + 0.4e-9) * 1e12, abs=2)


def test_sv_runs_under_verilator(tmp_path):
    tool("verilator")
    p = model.read_params(IDEAL)
    start = model.step_start(p, 10, 12, 12, 300e-12)
    ref_i, err_i = logic.sv_phase_errors(IDEAL, start, 20, tmp_path / "icarus")
    obj = tmp_path / "obj"
    build = subprocess.run(["verilator", "--binary", "--timing", "-j", "2", "-CFLAGS", "-O0",
                            "-Mdir", str(obj), "--top-module", "pll_model_step_tb", "-o", "step"]
                           + [str(s) for s in logic.SV_SOURCES], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    args = [f"+model_params={IDEAL}", "+tb_band=10", "+tb_icp=12", "+tb_s=4", "+tb_cycles=20",
            "+tb_tref=2e-08", "+tb_ref_first=2e-08", f"+model_vctrl0={start['vctrl_v']:.12f}",
            f"+model_fb_first={20e-9 + 300e-12:.15e}", "+model_print_edges"]
    proc = subprocess.run([str(obj / "step")] + args, capture_output=True, text=True)
    assert "tb_done" in proc.stdout, proc.stdout[-2000:]
    t_ref = [float(x.split()[3]) for x in proc.stdout.splitlines() if x.startswith("pll_model edge ref")]
    t_fb = [float(x.split()[3]) for x in proc.stdout.splitlines() if x.startswith("pll_model edge fb")]
    from urtide import measure
    ref_v, err_v = measure.phase_errors(np.array(t_ref), np.array(t_fb), 20e-9)
    assert np.max(np.abs(err_v - err_i)) < 1e-15      # the two simulators agree to 1 fs


# ---------------------------------------------------------------- the logic and the bench

def test_parse_preset_and_the_pump_code_known_answer():
    bits = logic.parse_preset("VCD info\npreset_dout = 010101100100011010001\n")
    assert bits == [0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1]
    assert logic.pump_code(bits) == 12          # dout[15:12] = 1100
    assert logic.pump_code(logic.parse_preset("preset_dout = 100001000000011100011")) == 8
    assert logic.pump_code([0] * 5 + [0, 0, 1, 1] + [0] * 12) == 3
    assert logic.OUT_NODES[logic.ICP] == ("icp3", "icp2", "icp1", "icp0")
    # en_bias is the last output (dout[0]), ref_ok the one before; the others keep their places
    assert len(logic.OUT_NODES) == 21 and logic.OUT_NODES[-2:] == ("ref_ok", "en_bias")
    assert logic.OUT_NODES.index("search_fail") == 18 and logic.OUT_NODES.index("en_reg") == 16
    assert "ref_ok" not in logic.CONTROL
    # the pll's control pins: en_bias after en_reg
    assert logic.CONTROL[-2:] == ("en_reg", "en_bias")


def test_pump_code_refuses_a_short_preset():
    with pytest.raises(logic.LogicError, match="20 preset bits"):
        logic.pump_code([0] * 20)


@pytest.mark.parametrize("text", [
    "", "preset_dout = 0101\n", "preset_dout = 01010110010001101001x\n",
    "preset_dout = 01010110010001110000\n", "preset = 100001100100011100001\n",
    "preset_dout = 010101100100011100001\npreset_dout = 010101100100011100001\n",
    "preset_dout = 0101011001000111000011\n"])
def test_parse_preset_missing_or_garbled_fails(text):
    with pytest.raises(logic.LogicError, match="preset_dout"):
        logic.parse_preset(text)


def test_control_bits_and_the_pll_instance():
    bits = logic.control_bits(5, 12, 12, 1, 0, 1, 0)
    assert sorted(bits) == sorted(logic.CONTROL)
    assert [bits[f"band{b}"] for b in range(5)] == [1, 0, 1, 0, 0]
    assert [bits[f"icp{b}"] for b in range(4)] == [0, 0, 1, 1]
    assert [bits[f"s{b}"] for b in range(3)] == [0, 0, 1]            # N - 8 = 4
    assert (bits["hold"], bits["en_cp"], bits["en_ring"], bits["en_div"]) == (1, 0, 1, 0)
    # en_reg 0 and en_bias 1 by default (the bias on in every state but the power-down)
    assert (bits["en_reg"], bits["en_bias"]) == (0, 1)
    pd = logic.control_bits(5, 12, 12, 1, 0, 0, 0, en_reg=0, en_bias=0)
    assert (pd["hold"], pd["en_ring"], pd["en_reg"], pd["en_bias"]) == (1, 0, 0, 0)
    # spice/pll.spice's pll: ref, eight lanes, the control inputs in dout order, fb
    words = " ".join(logic.pll_instance()).replace("+ ", "").split()
    assert words[:10] == ["xpll", "ref"] + [f"clk{k}" for k in range(8)]
    assert words[10:-4] == list(logic.CONTROL)
    assert words[-4:] == ["fb", "vdd", "0", "pll"]
    pll = (ROOT / "spice" / "pll.spice").read_text()
    sub = re.search(r"^\.subckt pll (.*(?:\n\+.*)*)", pll, re.MULTILINE).group(1)
    pins = sub.replace("\n+", " ").split()
    assert pins[:-1] == words[1:-2] and pins[-1] == "vss"   # each pin on its own node's name


def _relock_log(t_wake, errors, band=(9, 9), rises=0, done=True, searches=0):
    lines = [f"tb_locked 1e-05", f"tb_standby 1.3e-05", f"tb_wake {t_wake:.15e}"]
    for k, e in enumerate(errors):
        t = t_wake + 10e-9 + k * 20e-9
        lines += [f"pll_model edge ref {t:.15e}", f"pll_model edge fb {t + e:.15e}"]
    lines += [f"tb_band {band[0]} {band[1]}", f"tb_hold_rises {rises}",
              f"tb_searches {searches}"]
    if done:
        lines.append("tb_done")
    return "\n".join(lines) + "\n"


def test_relock_figure_known_answer():
    errs = [400e-12 * 0.8 ** k for k in range(120)]      # under 50 ps from k = 10
    k_in = next(k for k, e in enumerate(errs) if e < 50e-12)
    r = logic.relock_figures(_relock_log(20e-6, errs))
    assert r["relock_s"] == pytest.approx(10e-9 + k_in * 20e-9, abs=1e-15)
    # fb early by the same amounts: the same figure
    r2 = logic.relock_figures(_relock_log(20e-6, [-e for e in errs]))
    assert r2["relock_s"] == pytest.approx(r["relock_s"], abs=1e-15)
    # one late excursion over 50 ps moves the figure past it
    errs3 = list(errs)
    errs3[40] = 60e-12
    r3 = logic.relock_figures(_relock_log(20e-6, errs3))
    assert r3["relock_s"] == pytest.approx(10e-9 + 41 * 20e-9, abs=1e-15)


@pytest.mark.parametrize("kw", [dict(band=(9, 10)), dict(rises=1), dict(done=False)])
def test_relock_figure_refuses_a_bad_run(kw):
    errs = [400e-12 * 0.8 ** k for k in range(120)]
    with pytest.raises(ValueError):
        logic.relock_figures(_relock_log(20e-6, errs, **kw))


@pytest.mark.parametrize("kw", [dict(band=(9, 10)), dict(rises=1), dict(searches=1)])
def test_relock_figure_without_the_kept_band_is_no_relock(kw):
    # a moved band or a search after the wake is no relock with the kept band
    errs = [400e-12 * 0.8 ** k for k in range(120)]
    with pytest.raises(logic.NoRelock):
        logic.relock_figures(_relock_log(20e-6, errs, **kw))


def test_standby_outs():
    log = _relock_log(20e-6, [400e-12 * 0.8 ** k for k in range(120)])
    assert logic.relock_figures(log)["standby_outs"] is None
    log = log.replace("tb_band", "tb_standby_outs 1 0 0 0 12\ntb_band")
    assert logic.relock_figures(log)["standby_outs"] == dict(hold=1, en_cp=0, en_ring=0,
                                                              en_div=0, icp=12)
    assert logic.standby_outs(["0", "1", "0", "1", "3"]) == dict(hold=0, en_cp=1, en_ring=0,
                                                                 en_div=1, icp=3)
    for bad in (["1", "0", "0", "0"], ["2", "0", "0", "0", "12"], ["1", "0", "0", "0", "16"],
                ["1", "0", "x", "0", "12"]):
        with pytest.raises(ValueError):
            logic.standby_outs(bad)


def _pd_lines(clear=3.0e-5, locked=3.5e-5, band=(9, 9), steps=0):
    return (f"tb_powerdown 2.9e-05\ntb_powerdown_outs 1 0 0 0 0 0 12 9\ntb_pd_vctrl 0.000000\n"
            f"tb_pd_clear {clear:.15e}\ntb_pd_locked {locked:.15e}\n"
            f"tb_pd_band {band[0]} {band[1]}\ntb_pd_steps {steps}\n")


def test_powerdown_outs_and_relock_known_answer():
    log = _relock_log(20e-6, [400e-12 * 0.8 ** k for k in range(120)])
    r = logic.relock_figures(log)
    assert r["powerdown_outs"] is None and r["relock_powerdown_s"] is None
    r = logic.relock_figures(log.replace("tb_done", _pd_lines() + "tb_done"))
    assert r["powerdown_outs"] == dict(hold=1, en_cp=0, en_ring=0, en_div=0, en_reg=0,
                                       en_bias=0, icp=12, band=9)
    assert r["relock_powerdown_s"] == pytest.approx(5.0e-6, abs=1e-15)
    # edges of the power-down phase (after tb_powerdown) are not the wake's: a large error
    # there leaves the relock figure as it was
    base = logic.relock_figures(log)["relock_s"]
    late = "".join(f"pll_model edge ref {t:.15e}\npll_model edge fb {t + 3e-9:.15e}\n"
                   for t in (3.0e-5 + k * 20e-9 for k in range(60)))
    r = logic.relock_figures(log.replace("tb_done", _pd_lines() + late + "tb_done"))
    assert r["relock_s"] == pytest.approx(base, abs=1e-15)
    assert logic.powerdown_outs(["0", "1", "1", "1", "1", "1", "3", "31"]) == dict(
        hold=0, en_cp=1, en_ring=1, en_div=1, en_reg=1, en_bias=1, icp=3, band=31)


@pytest.mark.parametrize("bad", [
    ["1", "0", "0", "0", "0", "12", "9"],            # a field short
    ["1", "0", "0", "0", "0", "0", "12", "9", "1"],  # one too many
    ["1", "0", "0", "0", "0", "2", "12", "9"],       # en_bias not a bit
    ["1", "0", "0", "0", "0", "0", "16", "9"],       # icp over 4 bits
    ["1", "0", "0", "0", "0", "0", "12", "32"],      # band over 5 bits
    ["1", "0", "0", "0", "0", "x", "12", "9"],
])
def test_powerdown_outs_garbled_fails(bad):
    with pytest.raises(ValueError, match="tb_powerdown_outs"):
        logic.powerdown_outs(bad)


def test_powerdown_relock_refuses_a_bad_run():
    log = _relock_log(20e-6, [400e-12 * 0.8 ** k for k in range(120)])
    # a search after the clear, or a moved band: no relock with the kept band
    for kw in (dict(steps=68), dict(band=(9, 10))):
        with pytest.raises(logic.NoRelock):
            logic.relock_figures(log.replace("tb_done", _pd_lines(**kw) + "tb_done"))
    # locked before the clear, a line missing, a garbled line, a line twice
    with pytest.raises(ValueError, match="not after"):
        logic.relock_figures(log.replace("tb_done", _pd_lines(locked=2.0e-5) + "tb_done"))
    cut = _pd_lines().replace("tb_pd_steps 0\n", "")
    with pytest.raises(ValueError, match="tb_pd_steps"):
        logic.relock_figures(log.replace("tb_done", cut + "tb_done"))
    with pytest.raises(ValueError, match="garbled"):
        logic.relock_figures(log.replace("tb_done", _pd_lines().replace(
            "tb_pd_steps 0", "tb_pd_steps x") + "tb_done"))
    with pytest.raises(ValueError, match="twice"):
        logic.relock_figures(log.replace("tb_done", _pd_lines() + _pd_lines() + "tb_done"))


def test_relock_figure_needs_a_held_lock():
    errs = [400e-12 * 0.8 ** k for k in range(30)]       # 20 edges under 50 ps only
    with pytest.raises(logic.NoRelock):
        logic.relock_figures(_relock_log(20e-6, errs))
    # settled at -69 ps (a static phase error over the limit): no relock
    errs = [-69e-12 - 400e-12 * 0.8 ** k for k in range(120)]
    with pytest.raises(logic.NoRelock):
        logic.relock_figures(_relock_log(20e-6, errs))


# ---------------------------------------------------------------- the model's wake

WAKE_LOG = """tb_band 5
tb_outs 2.000000000000000e-12 1 0 0 0 0
pll_model edge ref 1.050000000000000e-09
pll_model edge ref 2.105000000000000e-08
tb_outs 2.105000000000000e-08 1 0 1 0 0
pll_model edge ref 4.105000000000000e-08
tb_outs 4.105000000000000e-08 0 0 1 0 0
pll_model edge ref 6.105000000000000e-08
tb_outs 6.105000000000000e-08 0 0 1 1 0
tb_outs 6.105000000000000e-08 0 1 1 1 0
pll_model edge fb 6.790000000000000e-08
pll_model edge ref 8.105000000000000e-08
pll_model edge fb 8.590000000000000e-08
tb_outs 9.000000000000000e-08 0 1 1 1 1
tb_done
"""


def test_wake_log_known_answer():
    w = logic.wake_log(WAKE_LOG)
    assert w["band"] == 5
    assert np.allclose(w["t_ref"], [1.05e-9, 21.05e-9, 41.05e-9, 61.05e-9, 81.05e-9])
    assert np.allclose(w["t_fb"], [67.9e-9, 85.9e-9])
    assert w["outs"][0] == (2e-12, dict(hold=1, en_cp=0, en_ring=0, en_div=0, locked=0))
    assert len(w["outs"]) == 6
    # the first change of each output to a level, not its level at the start
    assert logic.first_change(w["outs"], "en_ring", 1) == pytest.approx(21.05e-9)
    assert logic.first_change(w["outs"], "hold", 0) == pytest.approx(41.05e-9)
    assert logic.first_change(w["outs"], "en_cp", 1) == pytest.approx(61.05e-9)
    assert logic.first_change(w["outs"], "en_div", 1) == pytest.approx(61.05e-9)
    assert logic.first_change(w["outs"], "locked", 1) == pytest.approx(90e-9)
    assert logic.first_change(w["outs"], "hold", 1) is None       # hold never rises again
    assert logic.first_change(w["outs"], "en_cp", 1, after=70e-9) is None
    with pytest.raises(ValueError):
        logic.first_change(w["outs"], "en_reg", 1)


@pytest.mark.parametrize("old, new", [
    ("tb_done\n", ""),                                              # unfinished
    ("tb_band 5\n", ""),                                            # no band
    ("tb_band 5\n", "tb_band 5\ntb_band 6\n"),                    # two
    ("tb_band 5", "tb_band 40"),                                    # not a band code
    ("1 0 1 0 0\n", "1 0 1 0\n"),                                  # a bit missing
    ("1 0 1 0 0\n", "1 0 2 0 0\n"),                                # not a bit
    ("tb_outs 4.105000000000000e-08", "tb_outs 1.0e-09"),           # time goes back
    ("edge ref 4.105000000000000e-08", "edge ref 2.105000000000000e-08"),  # an edge twice
    ("edge fb 8.590000000000000e-08", "edge fb 8.5x"),              # garbled time
])
def test_wake_log_refuses_a_garbled_log(old, new):
    assert old in WAKE_LOG
    with pytest.raises(ValueError):
        logic.wake_log(WAKE_LOG.replace(old, new, 1))
    with pytest.raises(ValueError):
        logic.wake_log(WAKE_LOG.replace("tb_outs", "tb_out"))      # no tb_outs line


@pytest.mark.parametrize("wake_edge", [4, 6])
def test_sv_wake_follows_the_logic_from_standby(tmp_path, wake_edge):
    """The model's wake from the standby preset on the committed tt set: the outputs change
    at the reference edges that the logic's rules give after the wrapper's write at
    wake_edge (en_ring at +1, hold at +3, en_cp and en_div at +4), vctrl starts where it is
    set, and fb's first edge comes within the release rule's 6.6 to 10.2 ns of the release
    edge, the pump then pulling the error down (fb late, positive)."""
    tool("iverilog")
    from urtide import measure
    pp = ROOT / "model" / "params" / "tt.txt"
    vh = model.read_params(pp).scalars["vhold_v"]
    w = logic.sv_wake(pp, 5, 12, wake_edge, 40, tmp_path, 1.05e-9, vh)
    assert w["band"] == 5 and w["t_ref"].size == 40
    assert np.allclose(np.diff(w["t_ref"]), 20e-9, rtol=0, atol=1e-15)
    assert w["t_ref"][0] == pytest.approx(1.05e-9, abs=1e-15)
    edge = {k: measure.edge_index(w["t_ref"], logic.first_change(w["outs"], k, v), 20e-9) + 1
            for k, v in (("en_ring", 1), ("hold", 0), ("en_cp", 1), ("en_div", 1))}
    assert edge == dict(en_ring=wake_edge + 1, hold=wake_edge + 3, en_cp=wake_edge + 4,
                        en_div=wake_edge + 4)
    assert not np.any(w["t_fb"] < w["t_ref"][wake_edge + 3])       # fb stopped before TRACK
    k0, _, err = measure.wake_errors(w["t_ref"], w["t_fb"], 20e-9,
                                     logic.first_change(w["outs"], "en_cp", 1))
    assert k0 == wake_edge + 3
    assert 6.6e-9 <= err[0] <= 10.2e-9
    assert err[10] < err[0] / 2
    with pytest.raises(logic.LogicError, match="wake edge"):
        logic.sv_wake(pp, 5, 12, 2, 40, tmp_path / "early", 1.05e-9, vh)


def test_cosim_defines():
    assert logic.cosim_defines(12, 5) == ["-DBAND=5", "-DNDIV=12", "-DSTART_TRACKING"]
    assert logic.cosim_defines(10, 3, lock_start=12, regulated=True) == [
        "-DBAND=3", "-DNDIV=10", "-DSTART_TRACKING", "-DLOCK_START=12", "-DREGULATE"]
    assert logic.cosim_defines(12, 5, wake_edge=4) == [
        "-DBAND=5", "-DNDIV=12", "-DSTANDBY_PRESET", "-DWAKE_EDGE=4"]
    for bad in (2, 4.0, True, "4"):
        with pytest.raises(logic.LogicError):
            logic.cosim_defines(12, 5, wake_edge=bad)
    with pytest.raises(logic.LogicError):
        logic.cosim_defines(12, 5, lock_start=12, wake_edge=4)


# ---------------------------------------------------------------- block arithmetic

def test_pfd_levels():
    # UP set (the reference ran, fb stopped), DN clear; and the other way round
    assert blocks.pfd_levels(1.19, 0.01, 0.0, 1.2, 1.2) == (1, 0)
    assert blocks.pfd_levels(0.0, 1.14, 1.13, 0.02, 1.14) == (0, 1)
    with pytest.raises(ValueError):
        blocks.pfd_levels(0.6, 0.6, 0.0, 1.2, 1.2)          # up at no logic level
    with pytest.raises(ValueError):
        blocks.pfd_levels(1.2, 1.2, 0.0, 1.2, 1.2)          # up and upb both high
    with pytest.raises(ValueError):
        blocks.pfd_levels(1.2, 0.0, 0.0, 0.0, 1.2)          # dn and dnb both low
    with pytest.raises(ValueError):
        blocks.pfd_levels(float("nan"), 0.0, 0.0, 1.2, 1.2)


def test_fit_filter_known_answer_and_garbage():
    f = np.array(blocks.FILTER_FREQS)
    w = 2 * np.pi * f
    y = 1j * w * 2e-12 + 1j * w * 40e-12 / (1 + 1j * w * 7.5e3 * 40e-12)
    assert blocks.fit_filter(f, y) == pytest.approx((7.5e3, 40e-12, 2e-12), rel=1e-6)
    # C1 and C2 swapped give other values, not the same ones
    y2 = 1j * w * 40e-12 + 1j * w * 2e-12 / (1 + 1j * w * 7.5e3 * 2e-12)
    assert blocks.fit_filter(f, y2) == pytest.approx((7.5e3, 2e-12, 40e-12), rel=1e-6)
    with pytest.raises(ValueError):
        blocks.fit_filter(f[:2], y[:2])
    with pytest.raises(ValueError):
        blocks.fit_filter(f, y * (1 + 0.05 * np.cos(np.arange(len(f)) * 2.0)))  # no R-C fits
    with pytest.raises(ValueError):
        blocks.fit_filter(f, np.where(np.arange(len(f)) == 3, np.nan, y))


def test_hold_figures_known_answer():
    assert blocks.hold_figures(0.57, 0.59, 2e-6, 0.55, -2e-6) == pytest.approx((0.57, 1e4))
    with pytest.raises(ValueError):
        blocks.hold_figures(0.57, 0.55, 2e-6, 0.59, -2e-6)     # points swapped
    with pytest.raises(ValueError):
        blocks.hold_figures(0.57, 0.59, -2e-6, 0.55, 2e-6)     # negative resistance


def test_divider_figures_known_answer():
    t_clk = 1e-9 + np.arange(40) / 600e6
    t_en = 1.3e-9
    # first fb from clock edge 4 (counting from the first after en), 460 ps later
    t_fb = np.array([t_clk[4] + 460e-12, t_clk[16] + 460e-12])
    d, first = blocks.divider_figures(t_clk, t_en, t_fb, 12)
    assert d == pytest.approx(460e-12, abs=1e-15)
    assert first == pytest.approx((t_clk[4] - t_en) * 600e6, rel=1e-9)
    with pytest.raises(SpiceError):
        blocks.divider_figures(t_clk, t_en, np.array([t_clk[4], t_clk[15]]) + 460e-12, 12)
    with pytest.raises(SpiceError):      # a delay near the period: the edge is ambiguous
        blocks.divider_figures(t_clk, t_en, np.array([t_clk[4] + 1.5e-9]), 12)
    with pytest.raises(SpiceError):
        blocks.divider_figures(t_clk, t_en, np.array([]), 12)


def _turnon_waves(sign=1, t_end=1.1e-6, tau=10e-9, steady=30e-6, second_en=False):
    # en: a 1 ns ramp 0 .. 1.2 V from 19.5 ns (vdd/2 at 20 ns); the current 0 before en's
    # crossing, steady (1 - exp(-t / tau)) after it; into the output for UP (sign +1), out
    # of it for DN (i(vout) negative)
    t = np.linspace(0.0, t_end, 220001)
    v_en = np.clip((t - 19.5e-9) / 1e-9, 0.0, 1.0) * 1.2
    if second_en:
        v_en = np.where(t > 600e-9, 0.0, v_en) + np.where(t > 700e-9, 1.2, 0.0)
    i = np.where(t > 20e-9, steady * (1 - np.exp(-(t - 20e-9) / tau)), 0.0)
    return t, v_en, sign * i


def test_turnon_table_known_answer():
    for sign in (1, -1):
        t, v_en, i = _turnon_waves(sign)
        tab = blocks.turnon_table(t, v_en, i, 1.2, sign)
        assert [g for g, _ in tab] == list(blocks.TURNON_GRID_S)
        for g, x in tab:
            assert x == pytest.approx(1 - math.exp(-g / 10e-9), abs=1e-4), g
    # a slower turn-on reads slower: tau 20 ns gives 1 - e^-0.5 at 10 ns, not 1 - e^-1
    tab = dict(blocks.turnon_table(*_turnon_waves(tau=20e-9)[:3], 1.2, 1))
    assert tab[10e-9] == pytest.approx(1 - math.exp(-0.5), abs=1e-4)


@pytest.mark.parametrize("kw,sign", [
    ({}, -1),                          # UP read as DN: the steady current is negative
    ({"sign": -1}, 1),                 # DN read as UP
    ({"t_end": 380e-9}, 1),            # the steady tail starts before the last grid point
    ({"second_en": True}, 1),          # en rises twice
])
def test_turnon_table_refuses_a_bad_run(kw, sign):
    t, v_en, i = _turnon_waves(**kw)
    with pytest.raises(SpiceError):
        blocks.turnon_table(t, v_en, i, 1.2, sign)
    with pytest.raises(SpiceError):
        blocks.turnon_table(t, v_en[:-1], i, 1.2, 1)


def test_wake_figures_known_answer():
    # en at 1 ns, the ring's first crossing 4 ns later; periods 2 % long at first, coming
    # back as exp(-t / 50 ns) to 1.6 ns; the run ends at 400 ns
    t_en, t0, period = 1e-9, 5e-9, 1.6e-9
    tc = [t0]
    while tc[-1] < 399e-9 - 2 * period:
        tc.append(tc[-1] + period * (1 + 0.02 * np.exp(-(tc[-1] - t_en) / 50e-9)))
    tc = np.array(tc)
    start, pts = blocks.wake_figures(t_en, tc, 400e-9)
    assert start == pytest.approx(blocks.start_delay(t_en, tc, 3, 5), abs=1e-18)
    times = [t for t, _ in pts]
    assert np.all(np.diff(times) > 0) and pts[-1][1] == 1.0
    # each point's fraction is the settled period over its window's mean period
    for t, x in pts[:-1]:
        assert x == pytest.approx(1 / (1 + 0.02 * np.exp(-t / 50e-9)), abs=5e-4), t
    assert pts[0][1] < 0.985 and pts[-2][1] > 0.9998
    # the first point is the window of crossings 3 .. 7
    assert times[0] == pytest.approx(0.5 * (tc[3] + tc[7]) - t_en, abs=1e-18)
    with pytest.raises(SpiceError):
        blocks.wake_figures(t_en, tc[:20], 400e-9)          # too few crossings
    with pytest.raises(SpiceError):
        blocks.wake_figures(t_en, tc[::-1], 400e-9)
    with pytest.raises(SpiceError):
        blocks.wake_figures(t_en, tc, 300e-9)               # crossings after the run's end
    with pytest.raises(SpiceError):
        blocks.wake_figures(6e-9, tc, 400e-9)               # a crossing before en
    with pytest.raises(SpiceError):
        blocks.wake_figures(t_en, tc[:60], 400e-9)          # a window runs into the end's


def test_start_delay_known_answer():
    t_en, start, period = 1e-9, 3e-9, 1.6e-9
    tc = t_en + start + np.arange(10) * period
    assert blocks.start_delay(t_en, tc) == pytest.approx(start, abs=1e-15)
    with pytest.raises(SpiceError):
        blocks.start_delay(t_en, tc[:4])
    with pytest.raises(SpiceError):
        blocks.start_delay(t_en + 5e-9, tc)


def test_adjacent_pair_brackets_the_target():
    f = [1.0e9, 0.9e9, 0.8e9, 0.7e9]
    assert blocks.adjacent_pair(f, 0.85e9) == ((1, "below"), (2, "above"))
    assert blocks.adjacent_pair(f, 0.9e9) == ((1, "below"), (2, "above"))
    # every band faster than the target at vhold: the two slowest, both lock below vhold
    assert blocks.adjacent_pair(f, 0.6e9) == ((2, "below"), (3, "below"))
    assert blocks.adjacent_pair(f, 1.1e9) == ((0, "above"), (1, "above"))
    with pytest.raises(ValueError):
        blocks.adjacent_pair([0.7e9, 0.8e9], 0.75e9)      # not falling with the code


def test_step_error_pct_known_answer():
    loop = [300e-12, 200e-12, 100e-12, 0.0]
    mdl = [300e-12, 230e-12, 90e-12, 5e-12]
    assert model.step_error_pct(loop, mdl) == pytest.approx(10.0)
    # a larger miss later in the run is the one that counts, either sign
    assert model.step_error_pct(loop, [300e-12, 200e-12, 100e-12, -60e-12]) == pytest.approx(20.0)
    # fb early: the same share
    assert model.step_error_pct([-x for x in loop], [-x for x in mdl]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.step_error_pct([0.0, 1e-12], mdl)
    with pytest.raises(ValueError):
        model.step_error_pct(loop, [300e-12])
    with pytest.raises(ValueError):
        model.step_error_pct(loop, [300e-12, float("nan")])


def test_window_points_each_side():
    assert blocks.window_points(0.57, {"below"}) == pytest.approx([0.35, 0.48, 0.80])
    assert blocks.window_points(0.57, {"above"}) == pytest.approx([0.35, 0.66, 0.80])
    assert blocks.window_points(0.57, {"below", "above"}) == pytest.approx([0.35, 0.48, 0.66, 0.80])
    with pytest.raises(ValueError):
        blocks.window_points(0.57, {"left"})


def test_sampled_closed_loop_is_one_at_dc_and_matches_ct_when_slow():
    h = model.closed_loop_sampled([1.0], ICP, KVCO, N, R1, C1, C2)
    assert abs(h[0]) == pytest.approx(1.0, abs=1e-6)
    # a slow loop (I_cp / 100, R1 * 10): the sampled and continuous responses agree
    loop = (ICP / 100, KVCO, N, R1 * 10, C1, C2)
    f = np.array([1e4, 5e4, 2e5, 1e6])
    hs = model.closed_loop_sampled(f, *loop)
    hc = model.closed_loop(2j * np.pi * f, *loop)
    assert np.max(np.abs(np.abs(hs) - np.abs(hc))) < 0.01
    assert model.peaking_sampled_db(*loop) == pytest.approx(model.peaking_db(*loop), abs=0.05)
    # the first loop's values: sampling adds peaking
    assert model.peaking_sampled_db(ICP, KVCO, N, R1, C1, C2) > model.peaking_db(ICP, KVCO, N, R1, C1, C2)


def test_relock_figure_drops_a_last_reference_edge_without_its_fb():
    # the run ends 3 ps after the last reference edge, before its fb edge (6.9 ps late):
    # that edge is left out, not paired with the fb edge a period earlier
    errs = [400e-12 * 0.8 ** k for k in range(80)] + [6.9e-12] * 40
    log = _relock_log(20e-6, errs)
    lines = log.splitlines()
    last_fb = max(i for i, ln in enumerate(lines) if ln.startswith("pll_model edge fb"))
    del lines[last_fb]
    r = logic.relock_figures("\n".join(lines) + "\n")
    k_in = next(k for k, e in enumerate(errs) if e < 50e-12)
    assert r["relock_s"] == pytest.approx(10e-9 + k_in * 20e-9, abs=1e-15)
    assert r["last_error_s"] == pytest.approx(6.9e-12, abs=1e-15)
    # and a first fb edge without a reference edge before it does not shift the pairing
    r0 = logic.relock_figures(log)
    assert r0["relock_s"] == pytest.approx(r["relock_s"], abs=1e-15)


def test_relock_figure_takes_a_slip_while_settling():
    errs = [400e-12 * 0.8 ** k for k in range(120)]
    log = _relock_log(20e-6, errs)
    # an extra fb edge 5 ns after the 3rd reference edge: a slip early in the relock
    t3 = 20e-6 + 10e-9 + 3 * 20e-9
    lines = log.splitlines()
    lines.insert(11, f"pll_model edge fb {t3 + 5e-9:.15e}")    # after fb edge 3
    r = logic.relock_figures("\n".join(lines) + "\n")
    k_in = next(k for k, e in enumerate(errs) if e < 50e-12)
    assert r["relock_s"] == pytest.approx(10e-9 + k_in * 20e-9, abs=1e-15)


def test_nearest_errors_known_answer():
    ref, err = logic.nearest_errors([0.0, 20e-9, 40e-9], [1e-9, 19e-9, 45e-9])
    assert err == pytest.approx([1e-9, -1e-9, 5e-9])
    with pytest.raises(ValueError):
        logic.nearest_errors([0.0, 0.0], [1e-9])


def test_qnet_line_through_two_codes_and_one():
    q = {8: 0.6e-15, 12: 1.2e-15}
    assert params.qnet_line(q, 10) == pytest.approx(0.9e-15)
    assert params.qnet_line(q, 4) == pytest.approx(0.0, abs=1e-30)
    assert params.qnet_line({12: 1.2e-15}, 6) == pytest.approx(0.6e-15)
    with pytest.raises(ValueError):
        params.qnet_line({}, 3)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_sets_read_and_say_they_are_generated(corner):
    path = model.PARAMS_DIR / f"{corner}.txt"
    p = model.read_params(path)
    head = path.read_text().splitlines()[:3]
    assert f"corner {corner} " in head[0] and "GENERATED" in head[1]
    assert "(measure_corner) in bench" in head[1] and f"--corner {corner}" in head[2]
    assert len(p.qnet) == 15


def test_step_set_header_says_which_bands_are_copied_and_install_refuses_it(tmp_path,
                                                                            monkeypatch):
    gp = importlib.import_module("model.gen_params")     # the command-line installer
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ring, extracted by Magic\n.subckt ring a b\n.ends\n")
    env = {"SIGNOFF_CORNER": "tt", "vdd": 1.2, "temp": 27.0, "dir": tmp_path,
           "SIGNOFF_NETLIST": str(netlist)}
    info = {"pairs": {}, "qnet_codes": [8, 12], "copied_bands": [c for c in range(32) if c != 3]}
    head = params.header(env, info, "signoff sim signoff/urtide.toml loop --corner tt")
    assert "urtide/params.py (measure_for_step)" in head[1]
    assert "the ring's extracted layout" in head[3]
    assert params.COPIED_MARK in head[4] and "band 3, measured afresh" in head[4]
    assert "bands 0, 1, 2, 4," in head[4] and "ringwake" not in head[4]
    # a step whose ring's start and wake are the committed set's says so too
    head_w = params.header(env, dict(info, copied_wake=True), "signoff sim ... loop")
    assert "ring_start_s and the ringwake table" in head_w[4]
    # a step comparison's set is never installed as a corner's set
    p = model.read_params(model.PARAMS_DIR / "tt.txt")
    src = tmp_path / "params_tt.txt"
    src.write_text(model.format_params(p, head))
    monkeypatch.setattr(model, "PARAMS_DIR", tmp_path / "params")
    with pytest.raises(SystemExit):
        gp.install(src, "tt")
    # a corner's set (no copied bands) is: its header names the pairs instead
    info2 = {"pairs": {600e6: (3, 4)}, "qnet_codes": [8, 12]}
    head2 = params.header(env, info2, "signoff sim signoff/urtide.toml model --corner tt")
    assert "measure_corner" in head2[1] and "600 MHz: 3/4" in head2[4]
    assert all(params.COPIED_MARK not in h for h in head2)
    (tmp_path / "params").mkdir()
    src.write_text(model.format_params(p, head2))
    gp.install(src, "tt")
    assert (tmp_path / "params" / "tt.txt").exists()


def test_step_start_adds_the_offset_to_the_lock_point():
    # band 10 of the ideal set is 600 MHz at 0.55 V, 700 MHz/V: the lock vctrl for
    # 12 x 50 MHz is 0.55 V; an offset of -0.3 mV starts 0.3 mV below it, +0.3 mV above
    p = model.read_params(IDEAL)
    for off in (-0.3e-3, 0.0, 0.3e-3):
        st = model.step_start(p, 10, 12, 12, 300e-12, vctrl_offset_v=off)
        assert st["vctrl_v"] == pytest.approx(0.55 + off, abs=1e-9)
        assert (st["band"], st["ndiv"], st["code"], st["initial_error_s"]) == (10, 12, 12, 300e-12)


def test_step_set_takes_the_ring_wake_given_instead_of_its_run(tmp_path):
    # _timing_runs with a wake given runs no ring deck for it: the figures come back as
    # given (the step stand-in records each run by name and runs none)
    calls = []

    def step(name, fn):
        calls.append(name)
        return {"pfd_pump": (0.0, 0.0), "ring_wake": (0.0, [])}.get(name)

    given = (7e-9, [(1.5e-8, 0.97), (3e-7, 1.0)])
    (start, wake), codes, _, _, _ = params._timing_runs(None, tmp_path, step, 3, 0.55, (8, 12),
                                                        given)
    assert (start, wake) == given and codes == [8, 12]
    assert calls == ["pfd_pump", "divider"]
    params._timing_runs(None, tmp_path, step, 3, 0.55, (8, 12))
    assert calls[2] == "ring_wake"
