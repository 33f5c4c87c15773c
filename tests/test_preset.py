"""Tests of the band rule that every bench takes at a target frequency (urtide.logic
search_band, lock_band; urtide.preset): the logic's own search around the loop model on a
parameter set written for the tests (tests/cases/params_ideal.txt: band 10 runs 600 MHz and
band 12 550 MHz at vhold, their neighbours 3 to 7 % away), the log's reading, and the
preset's arithmetic. A missing tool fails a test."""

from pathlib import Path

import pytest

from urtide import logic, model, preset

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "params_ideal.txt"


def test_search_chooses_the_band_that_runs_the_target_at_vhold(tmp_path):
    # 600 MHz: band 10 runs it exactly at vhold (count 64), band 9 6.7 % fast, band 11
    # 3.3 % slow; 550 MHz (N = 11): band 12 exactly, bands 11 and 13 5.5 % and 3.6 % away
    assert logic.search_band(IDEAL, tmp_path / "a", ndiv=12) == 10
    assert logic.search_band(IDEAL, tmp_path / "b", ndiv=11) == 12


def test_search_of_a_missing_set_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.search_band(tmp_path / "none.txt", tmp_path / "a")


def _log(*lines, done=True):
    return "\n".join(["pll_model: params read", *lines] + (["tb_done"] if done else [])) + "\n"


def test_lock_band_reads_its_line():
    assert logic.lock_band(_log("tb_locked 9.1e-06", "tb_lock_band 7")) == 7
    assert logic.lock_band(_log("tb_lock_band 31")) == 31


@pytest.mark.parametrize("text", [
    _log("tb_locked 9.1e-06"),                           # no band line
    _log("tb_lock_band 7", "tb_lock_band 8"),            # twice
    _log("tb_lock_band seven"),                          # garbled
    _log("tb_lock_band 32"),                             # not a 5-bit code
    _log("tb_lock_band 7", done=False),                  # the run did not finish
])
def test_lock_band_garbled_or_missing_fails(text):
    with pytest.raises(ValueError):
        logic.lock_band(text)


def test_ndiv_of_known_answers_and_refusals():
    assert preset.ndiv_of(600e6) == 12
    assert preset.ndiv_of(400e6) == 8
    for bad in (625e6, 350e6, 650e6):
        with pytest.raises(ValueError):
            preset.ndiv_of(bad)


def test_window_ends_of_a_measured_band_and_refusal_of_one_point():
    p = model.read_params(IDEAL)
    assert preset.window_ends(p, 10) == pytest.approx((460e6, 775e6))
    lo, hi = preset.window_ends(p, 11)           # two points: the window's ends
    assert lo < 580e6 < hi
    with pytest.raises(ValueError, match="window"):
        preset.window_ends(p, 9)                 # one point, at vhold


def test_committed_path_of_an_unknown_corner_fails():
    with pytest.raises(FileNotFoundError):
        preset.committed_path({"SIGNOFF_CORNER": "no_such_corner"})
    assert preset.committed_path({"SIGNOFF_CORNER": "tt"}).name == "tt.txt"
