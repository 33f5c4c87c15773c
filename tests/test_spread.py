"""Tests of urtide.spread and benches/spacing_mc.py (the summary of make spacing-mc): known
answers, unequal values in both orders, and missing or garbled inputs, which must fail. The
run folders are written here; no simulation is run."""

import math

import numpy as np
import pytest

from urtide import spread
from urtide.spread import distribution, spacing_sigma


# ---------------------------------------------------------------- distribution

def test_distribution_known_answer():
    d = distribution([1.0, 2.0, 3.0, 4.0, 10.0])
    assert d["samples"] == 5
    assert d["mean"] == pytest.approx(4.0)
    # linear interpolation: position 0.95 * 4 = 3.8 between 4 and 10
    assert d["p95"] == pytest.approx(4.0 + 0.8 * 6.0)
    assert d["largest"] == 10.0 and d["largest_label"] == 5
    assert d["above"] == {7.0: 1, 8.0: 1, 9.0: 1, 10.0: 0}     # strictly above


@pytest.mark.parametrize("values,label", [([9.5, 3.0, 7.5], "a"), ([3.0, 7.5, 9.5], "c")])
def test_distribution_largest_in_both_orders(values, label):
    d = distribution(values, labels=["a", "b", "c"])
    assert d["largest"] == 9.5 and d["largest_label"] == label
    assert d["above"][7.0] == 2 and d["above"][9.0] == 1


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [[1.0, 2.0]], "x"])
def test_distribution_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        distribution(bad)


def test_distribution_refuses_labels_of_another_length():
    with pytest.raises(ValueError, match="labels"):
        distribution([1.0, 2.0], labels=[1])


# ---------------------------------------------------------------- spacing_sigma

def test_spacing_sigma_known_answer_and_systematic_part():
    # spacing 0 has a systematic +2 with a spread of +-1, spacing 1 a systematic -1 and no
    # spread: pooled variance (1 + 1 + 0 + 0) / (2 spacings x (2 - 1)) = 1
    sigma, means = spacing_sigma([[3.0, -1.0], [1.0, -1.0]])
    assert sigma == pytest.approx(1.0)
    assert np.allclose(means, [2.0, -1.0])


def test_spacing_sigma_scales_with_the_spread_not_the_offset():
    rng = np.random.default_rng(5)
    e = rng.normal(0.0, 1.0, size=(400, 8))
    s1, _ = spacing_sigma(e)
    s2, m2 = spacing_sigma(2.0 * e + 5.0)         # twice the spread, a constant offset
    assert s2 == pytest.approx(2.0 * s1, rel=1e-12)
    assert np.allclose(m2, 2.0 * e.mean(axis=0) + 5.0)
    assert s1 == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("bad", [[[1.0, 2.0]], [[1.0], [float("inf")]], [1.0, 2.0], [[]]])
def test_spacing_sigma_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        spacing_sigma(bad)


# ---------------------------------------------------------------- the summary of a run

def _write_run(folder, rows):
    """rows: one dict a sample of figures (missing keys are left out of its post.log)."""
    for seed, figs in enumerate(rows, start=1):
        d = folder / f"tt_sample_{seed}"
        d.mkdir(parents=True)
        if figs is None:
            continue
        lines = [f"{k} = {v}" for k, v in figs.items()] + ["post_cpu_s = 0.5"]
        (d / "post.log").write_text("\n".join(lines) + "\n")


def _figs(worst, fall, node, errors):
    f = {"spacing_error_ps": worst, "spacing_fall_ps": fall, "spacing_node_ps": node}
    f.update({f"spacing_{k}{(k + 1) % 8}_ps": e for k, e in enumerate(errors)})
    return f


def test_summary_known_answer(tmp_path):
    e1 = [3.0, -1.0, 0, 0, 0, 0, 0, -2.0]
    e2 = [1.0, -1.0, 0, 0, 0, 0, 0, 0.0]
    _write_run(tmp_path, [_figs(3.0, 4.5, 1.0, e1), _figs(8.5, 2.0, 1.5, e2)])
    out = dict(spread.summary(spread.read_run(tmp_path)))
    assert out["samples"] == "2"
    assert float(out["rise_mean_ps"]) == pytest.approx(5.75)
    assert out["rise_largest_ps"] == "8.5" and out["rise_largest_sample"] == "2"
    assert out["fall_largest_ps"] == "4.5" and out["fall_largest_sample"] == "1"
    assert out["rise_above_8_ps"] == "1" and out["rise_above_9_ps"] == "0"
    # pooled over 8 spacings: (1 + 1 + 1 + 1) / (8 x 1) -> sigma sqrt(0.5)
    assert float(out["rise_spacing_sigma_ps"]) == pytest.approx(math.sqrt(0.5), abs=0.005)
    assert out["rise_systematic_ps"].split()[0] == "+2.0"


def test_summary_fails_on_a_sample_without_figures(tmp_path):
    e = [0.0] * 8
    _write_run(tmp_path, [_figs(3.0, 3.0, 1.0, e), None, _figs(4.0, 3.0, 1.0, e)])
    with pytest.raises(ValueError, match="missing"):
        spread.read_run(tmp_path)


def test_summary_fails_on_a_missing_or_garbled_figure(tmp_path):
    e = [0.0] * 8
    f = _figs(3.0, 3.0, 1.0, e)
    del f["spacing_fall_ps"]
    _write_run(tmp_path / "a", [_figs(3.0, 3.0, 1.0, e), f])
    with pytest.raises(ValueError, match="spacing_fall_ps"):
        spread.read_run(tmp_path / "a")
    g = _figs(3.0, 3.0, 1.0, e)
    g["spacing_34_ps"] = "1.2x"
    _write_run(tmp_path / "b", [_figs(3.0, 3.0, 1.0, e), g])
    with pytest.raises(ValueError, match="not a number"):
        spread.read_run(tmp_path / "b")


def test_summary_fails_on_a_gap_in_the_seeds_or_too_few(tmp_path):
    e = [0.0] * 8
    _write_run(tmp_path / "a", [_figs(3.0, 3.0, 1.0, e)])
    with pytest.raises(ValueError, match="at least 2"):
        spread.read_run(tmp_path / "a")
    _write_run(tmp_path / "b", [_figs(3.0, 3.0, 1.0, e)] * 3)
    (tmp_path / "b" / "tt_sample_2").rename(tmp_path / "b" / "tt_sample_7")
    with pytest.raises(ValueError, match="gap"):
        spread.read_run(tmp_path / "b")
    with pytest.raises(ValueError, match="not a folder"):
        spread.read_run(tmp_path / "none")


# ---------------------------------------------------------------- the shares' decks

from benches import spacing_shares  # noqa: E402

DECK = """* a deck
.subckt ring a b vss
X0 a b cap_cmim l=2.4u w=2.4u
X1 a b vss vss sg13_lv_nmos w=3u l=0.15u pre_layout=0
c1 a vss 1f
.ends ring
.subckt phase_buf inp out vss
XM1 out inp vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=1
XRF out inp vss rppd w=0.5u l=3.65u m=1 b=0
.ends phase_buf
X9 n1 n2 0 0 sg13_lv_pmos w=1u l=1u
"""


def test_silence_keeps_the_stream_with_dummies_of_each_kind():
    out = spacing_shares.silence(DECK, "ring", keep_stream=True).splitlines()
    assert "X0 a b cap_cmim l=2.4u w=2.4u mm_ok=0" in out
    assert "X1 a b vss vss sg13_lv_nmos w=3u l=0.15u pre_layout=0 mm_ok=0" in out
    # each silenced device followed by a disconnected one of its kind (its draws)
    i0 = out.index("X0 a b cap_cmim l=2.4u w=2.4u mm_ok=0")
    assert out[i0 + 1].split()[1:4] == ["vss", "vss", "cap_cmim"]
    i1 = out.index("X1 a b vss vss sg13_lv_nmos w=3u l=0.15u pre_layout=0 mm_ok=0")
    assert out[i1 + 1].split()[1:6] == ["vss", "vss", "vss", "vss", "sg13_lv_nmos"]
    # nothing outside the subcircuit changes, and no capacitor line is touched
    assert "c1 a vss 1f" in out
    assert "XM1 out inp vss vss sg13_lv_nmos w=1u l=0.2u ng=1 m=1" in out
    assert "X9 n1 n2 0 0 sg13_lv_pmos w=1u l=1u" in out
    assert sum("mm_ok=0" in line for line in out) == 2


def test_silence_without_the_stream_and_its_refusals():
    out = spacing_shares.silence(DECK, "phase_buf", keep_stream=False)
    assert out.count("mm_ok=0") == 2 and "Xshare" not in out
    with pytest.raises(ValueError, match="unknown count"):
        spacing_shares.silence(DECK, "phase_buf", keep_stream=True)      # rppd's draws
    with pytest.raises(ValueError, match="no subcircuit"):
        spacing_shares.silence(DECK, "nosuch", keep_stream=False)
    with pytest.raises(ValueError, match="no device"):
        spacing_shares.silence(".subckt ring a vss\nc1 a vss 1f\n.ends\n", "ring", False)


def test_sample_vdd_reads_the_decks_supply_and_refuses_disagreement():
    assert spacing_shares.sample_vdd(".param vdd=1.14\nx\n.param vdd=1.14\n") == 1.14
    with pytest.raises(ValueError, match="several"):
        spacing_shares.sample_vdd(".param vdd=1.2\n.param vdd=1.26\n")
    with pytest.raises(ValueError, match="no .param vdd"):
        spacing_shares.sample_vdd(".param vddx=1.2\n")
    with pytest.raises(ValueError, match="not a number"):
        spacing_shares.sample_vdd(".param vdd={supply}\n")


def test_shares_refuse_more_samples_than_the_run_holds(tmp_path):
    e = [0.0] * 8
    _write_run(tmp_path / "run", [_figs(3.0, 3.0, 1.0, e)] * 2)
    with pytest.raises(ValueError, match="the run holds 2"):
        spacing_shares.main(["x", str(tmp_path / "run"), str(tmp_path / "out"), "20"])
