"""Tests of the ring cell benches' own measurement code: the V2I window's parse
(benches/v2i_window.py), the duty cycle (benches/ring_spacing.py), and the decks' loads and
range figures of ring_core and ring_core_buffers (urtide/ring_cell.py; the harness's own:
tests/test_ring_harness.py). Inputs are written here, with known answers. (Bench
ring_spacing measures the spacing with urtide.measure.phase_spacing, tested in
tests/test_ring_phases.py.)"""

import numpy as np
import pytest

from benches import ring_spacing, v2i_window
from urtide import ring_cell, spec
from urtide.spice import ROOT, SpiceError
T = 1.6e-9                  # 625 MHz


# ---------------------------------------------------------------- v2i window

def _window_log(skip=None, dup=None, iout=None):
    lines = ["Circuit: v2i_window", "noise line"]
    for vr in v2i_window.VRING_LEVELS:
        for vc in (0.0, v2i_window.VMIN, v2i_window.VMAX):
            if (vr, vc) == skip:
                continue
            i = 300e-6 + 1e-3 * vc - 1e-4 * vr if iout is None else iout
            ln = f"winres {vr:.3f} {vc:.3f} {i:.6e} 3.4e-3 3.3e-3 0.43 0.02"
            lines.append(ln)
            if (vr, vc) == dup:
                lines.append(ln)
    return "\n".join(lines)


def test_parse_window_known_answer():
    res = v2i_window.parse_window(_window_log())
    assert res[(0.8, 0.8)][0] == pytest.approx(300e-6 + 0.8e-3 - 0.8e-4)
    assert res[(0.6, 0.35)][0] == pytest.approx(300e-6 + 0.35e-3 - 0.6e-4)
    assert res[(0.8, 0.0)][1:3] == (3.4e-3, 3.3e-3)
    assert len(res) == 3 * len(v2i_window.VRING_LEVELS)


def test_parse_window_missing_point_fails():
    with pytest.raises(SpiceError, match="no window result"):
        v2i_window.parse_window(_window_log(skip=(0.8, 0.8)))


def test_parse_window_repeated_point_fails():
    with pytest.raises(SpiceError, match="twice"):
        v2i_window.parse_window(_window_log(dup=(0.7, 0.35)))


def test_parse_window_current_of_wrong_sign_fails():
    with pytest.raises(SpiceError, match="not positive"):
        v2i_window.parse_window(_window_log(iout=-5e-4))


def test_parse_window_garbled_line_fails():
    with pytest.raises(SpiceError, match="garbled"):
        v2i_window.parse_window(_window_log() + "\nwinres 0.8 0.35 1e-3")


# ---------------------------------------------------------------- deck

def test_core_deck_refuses_an_unknown_load():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "vdd": 1.2}
    with pytest.raises(SpiceError, match="unknown load"):
        ring_cell.core_deck_head(env, "ideal")


def test_core_deck_loads_every_phase_alike():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "vdd": 1.2}
    lines = ring_cell.core_deck_head(env, "cap")
    loads = [ln for ln in lines if ln.startswith("xcl")]
    assert len(loads) == 8
    assert len({ln.split(None, 2)[2] for ln in loads}) == 1
    assert {ln.split()[1] for ln in loads} == {f"ph{k}" for k in range(8)}


# ---------------------------------------------------------------- duty

def test_duty_known_answer():
    rise = 1e-9 + np.arange(10) * T
    assert ring_spacing.duty_pct(rise, rise + 0.3 * T, T) == pytest.approx(30.0)
    assert ring_spacing.duty_pct(rise, rise + 0.7 * T, T) == pytest.approx(70.0)


def test_duty_first_fall_before_first_rise_is_skipped():
    rise = 1e-9 + np.arange(10) * T
    fall = np.concatenate(([rise[0] - 0.5 * T], rise + 0.45 * T))
    assert ring_spacing.duty_pct(rise, fall, T) == pytest.approx(45.0)


def test_duty_missing_fall_fails():
    rise = 1e-9 + np.arange(10) * T
    fall = np.delete(rise + 0.5 * T, 4)
    with pytest.raises(ValueError, match="missing"):
        ring_spacing.duty_pct(rise, fall, T)


def test_duty_garbled_input_fails():
    with pytest.raises(ValueError):
        ring_spacing.duty_pct([1e-9], [1.5e-9], T)
    with pytest.raises(ValueError):
        ring_spacing.duty_pct([1e-9, 2e-9], [], T)
    with pytest.raises(ValueError):
        ring_spacing.duty_pct([1e-9, 2e-9], [1.5e-9], 0.0)
    with pytest.raises(ValueError, match="no falling edge"):
        ring_spacing.duty_pct([1e-9, 2e-9, 3e-9], [0.5e-9], T)


# ---------------------------------------------------------------- loads alike

def test_core_deck_with_buffers_places_the_harness_lanes():
    from urtide import ring

    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "vdd": 1.2}
    lines = ring_cell.core_deck_head(env, "buffers")
    assert lines.count(ring.OSC_LANES) == 1 and lines.count(f".include {ring.HARNESS}") == 1
    assert lines.count(ring.RING_CELL) == 1
    assert not any(ln.split()[-1:] == ["osc_core"] for ln in lines)


# ---------------------------------------------------------------- range figures

def test_core_figures_count_a_target_in_no_band():
    # the planted case (as tests/test_ring_bands.py's): band k spans 301 / (1 + 0.055 k) ..
    # 583 / (1 + 0.055 k) MHz, so 600 MHz lies in no band and 550 MHz in bands 0 and 1:
    # 4 targets; 600's best pair (0, 1) has band 1's top 552.6 MHz, -7.90 %
    bands = [(k, 301.0 / (1 + 0.055 * k), 583.0 / (1 + 0.055 * k)) for k in range(32)]
    out = dict(ring_cell.core_figures(bands))
    assert out["targets_in_two_bands"] == "4"
    assert out["band_margin_pct"] == "-7.90"
    assert out["fmax_b00_mhz"] == "583.0" and out["fmin_b01_mhz"] == "285.3"


def test_core_window_has_every_corner_of_row_ring_range():
    # ring_core runs wherever row ring_range does: every corner of signoff/ring.limits.toml
    # and the corners the row names in signoff/pvt.limits.toml (the crossings)
    import tomllib
    want = set()
    for name in ("ring.limits.toml", "pvt.limits.toml"):
        cfg = tomllib.loads((ROOT / "signoff" / name).read_text())
        all_corners = [c["name"] for c in cfg["corner"]]
        for row in cfg["spec"]:
            if row["figure"] == "ring_core.targets_in_two_bands":
                want |= set(row.get("corners", all_corners))
    assert want and want <= set(ring_cell.WINDOW_A)
    assert set(ring_cell.WINDOW_A) == set(spec.CORNERS)     # a window at every corner
    for lo, hi in ring_cell.WINDOW_A.values():
        assert 0 < lo < hi
