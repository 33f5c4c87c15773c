"""Tests of the ring_phases bench's own code: urtide.measure.phase_spacing, the post script
benches/ring_phases.py (its file reading and figures), and the deck benches/ring_phases.sp
against urtide.ring (its circuit and its run settings must be urtide.ring's). Inputs are
written here, with known answers; no simulation is run."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import ring_phases as post
from urtide import measure as m
from urtide import ring
from urtide.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_phases.sp"
PS = 1e-12
T = 1.0 / 600e6
VDD = 1.2


def uneven_time(t_stop, dt, seed=3):
    """A time grid from 0 to t_stop with steps between 0.5 and 1.5 dt, like ngspice's."""
    rng = np.random.default_rng(seed)
    steps = dt * (0.5 + rng.random(int(1.2 * t_stop / dt) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def clock(t, delay, period=T, edge=100e-12, high=VDD, fall_shift=0.0):
    """A 0..high clock with linear edges of `edge`, 50 % duty (its falling edge fall_shift
    s later than that), whose rising edge starts at delay + k * period: it crosses high/2
    rising at delay + edge/2 + k * period and falling at delay + period/2 + fall_shift +
    edge/2 + k * period (exactly, on any grid finer than edge/2, since the crossing's
    neighbours lie on the edge)."""
    x = np.mod(t - delay, period)
    rise = np.clip(x / edge, 0.0, 1.0)
    fall = np.clip((x - period / 2 - fall_shift) / edge, 0.0, 1.0)
    return high * (rise - fall)


def eight(t, moved=None, order=range(8), period=T, fall_moved=None):
    """Eight clocks, phase k delayed by k*period/8 (+ moved[k] s; its falling edge alone a
    further fall_moved[k] s), in the order given."""
    moved = moved or {}
    fall_moved = fall_moved or {}
    waves = [clock(t, 0.2e-9 + k * period / 8 + moved.get(k, 0.0), period,
                   fall_shift=fall_moved.get(k, 0.0)) for k in range(8)]
    return [waves[k] for k in order]


# ---------------------------------------------------------------- phase_spacing

def test_ideal_phases_have_no_error():
    t = uneven_time(8 * T, 5e-12)
    r = m.phase_spacing(t, eight(t), VDD / 2, 0.05 * PS)
    assert r["period_s"] == pytest.approx(T, rel=1e-9)
    assert np.max(np.abs(r["errors_s"])) < 1e-3 * PS
    assert r["chains"] >= 6


def test_one_phase_moved_known_answer():
    # phase 3 4 ps late: spacing 2->3 is 4 ps long, 3->4 4 ps short, the others exact
    t = uneven_time(8 * T, 5e-12)
    r = m.phase_spacing(t, eight(t, {3: 4 * PS}), VDD / 2, 0.05 * PS)
    want = np.zeros(8)
    want[2], want[3] = 4 * PS, -4 * PS
    assert np.allclose(r["errors_s"], want, atol=1e-3 * PS)
    assert r["worst_s"] == pytest.approx(4 * PS, abs=1e-3 * PS)
    assert r["worst_index"] in (2, 3)          # +4 and -4 ps: equal up to rounding
    assert r["period_s"] == pytest.approx(T, rel=1e-9)


def test_last_spacing_wraps_to_the_next_period():
    # phase 7 3 ps early: spacing 6->7 short, 7->0 (clk0 of the next period) long
    t = uneven_time(8 * T, 5e-12)
    r = m.phase_spacing(t, eight(t, {7: -3 * PS}), VDD / 2, 0.05 * PS)
    assert r["errors_s"][6] == pytest.approx(-3 * PS, abs=1e-3 * PS)
    assert r["errors_s"][7] == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert r["worst_index"] in (6, 7)


@pytest.mark.parametrize("moved,errors,index", [
    # two adjacent phases late by 5 and 1 ps: spacings +5, -4, -1 ps, the worst first
    ({2: 5, 3: 1}, {1: 5, 2: -4, 3: -1}, 1),
    # the mirror: spacings -1, -4, +5 ps, the worst last
    ({5: -1, 6: -5}, {4: -1, 5: -4, 6: 5}, 6),
    # the worst one negative: -5, +4, +1 ps
    ({3: -5, 4: -1}, {2: -5, 3: 4, 4: 1}, 2),
])
def test_worst_of_unequal_errors_in_both_orders(moved, errors, index):
    t = uneven_time(8 * T, 5e-12)
    r = m.phase_spacing(t, eight(t, {k: d * PS for k, d in moved.items()}), VDD / 2,
                        0.05 * PS)
    want = np.zeros(8)
    for k, e in errors.items():
        want[k] = e * PS
    assert np.allclose(r["errors_s"], want, atol=1e-3 * PS)
    assert r["worst_s"] == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert r["worst_index"] == index


def test_falling_edges_known_answer_and_not_the_rising_ones():
    # phase 5's falling edge alone 3 ps late: on falling edges spacing 4->5 is 3 ps long and
    # 5->6 3 ps short; on rising edges nothing moved (a swapped edge would show it)
    t = uneven_time(8 * T, 5e-12)
    waves = eight(t, fall_moved={5: 3 * PS})
    fall = m.phase_spacing(t, waves, VDD / 2, 0.05 * PS, edge="fall")
    want = np.zeros(8)
    want[4], want[5] = 3 * PS, -3 * PS
    assert np.allclose(fall["errors_s"], want, atol=1e-3 * PS)
    assert fall["worst_s"] == pytest.approx(3 * PS, abs=1e-3 * PS)
    rise = m.phase_spacing(t, waves, VDD / 2, 0.05 * PS)
    assert rise["worst_s"] < 1e-3 * PS
    # and the other way round: a rising edge alone moved leaves the falling edges exact
    waves = eight(t, {2: 2 * PS}, fall_moved={2: -2 * PS})
    assert m.phase_spacing(t, waves, VDD / 2, 0.05 * PS, edge="fall")["worst_s"] < 1e-3 * PS
    assert m.phase_spacing(t, waves, VDD / 2, 0.05 * PS)["worst_s"] == pytest.approx(
        2 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("fall_moved,index", [({1: 5, 2: 1}, 0), ({5: -1, 6: -5}, 6)])
def test_falling_worst_of_unequal_errors_in_both_orders(fall_moved, index):
    t = uneven_time(8 * T, 5e-12)
    r = m.phase_spacing(t, eight(t, fall_moved={k: d * PS for k, d in fall_moved.items()}),
                        VDD / 2, 0.05 * PS, edge="fall")
    assert r["worst_s"] == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert r["worst_index"] == index


def test_phase_spacing_refuses_an_unknown_edge():
    t = uneven_time(8 * T, 5e-12)
    with pytest.raises(ValueError, match="edge"):
        m.phase_spacing(t, eight(t), VDD / 2, 0.05 * PS, edge="both")


def test_error_is_against_the_records_own_period():
    # a ring at 590 MHz with ideal phases: no error (T/8 of 590 MHz, not of 600 MHz)
    per = 1.0 / 590e6
    t = uneven_time(8 * per, 5e-12)
    r = m.phase_spacing(t, eight(t, period=per), VDD / 2, 0.05 * PS)
    assert r["period_s"] == pytest.approx(per, rel=1e-9)
    assert r["worst_s"] < 1e-3 * PS


@pytest.mark.parametrize("order", [[0, 2, 1, 3, 4, 5, 6, 7], [1, 0, 2, 3, 4, 5, 6, 7],
                                   [0, 1, 2, 3, 4, 5, 7, 6], [7, 6, 5, 4, 3, 2, 1, 0]])
def test_swapped_phases_fail(order):
    t = uneven_time(8 * T, 5e-12)
    with pytest.raises(ValueError, match="out of order"):
        m.phase_spacing(t, eight(t, order=order), VDD / 2, 1 * PS)


def test_inverted_phase_fails():
    t = uneven_time(8 * T, 5e-12)
    waves = eight(t)
    waves[2] = VDD - waves[2]
    with pytest.raises(ValueError, match="out of order"):
        m.phase_spacing(t, waves, VDD / 2, 1 * PS)


def test_missing_edge_fails():
    t = uneven_time(8 * T, 5e-12)
    waves = eight(t)
    hold = (t > 3.0 * T) & (t < 4.2 * T)
    waves[5] = np.where(hold, 0.0, waves[5])
    with pytest.raises(ValueError, match="out of order"):
        m.phase_spacing(t, waves, VDD / 2, 1 * PS)


def test_unsettled_record_fails():
    # phase 3 drifts later by 0.5 ps a period: its spacings move by over 2 ps
    t = uneven_time(8 * T, 5e-12)
    waves = eight(t)
    ramp = 0.5 * PS * t / T
    waves[3] = clock(t - ramp, 0.2e-9 + 3 * T / 8)
    with pytest.raises(ValueError, match="not settled"):
        m.phase_spacing(t, waves, VDD / 2, 1 * PS)
    r = m.phase_spacing(t, waves, VDD / 2, 10 * PS)
    assert r["spread_s"] > 2 * PS


def test_period_out_of_tolerance_fails():
    t = uneven_time(8 * T, 5e-12)
    stretch = np.where(t > 4 * T, (t - 4 * T) * 0.05, 0.0)    # 5 % slower from 4 T on
    waves = [clock(t - stretch, 0.2e-9 + k * T / 8) for k in range(8)]
    with pytest.raises(ValueError, match="period"):
        m.phase_spacing(t, waves, VDD / 2, 100 * PS)


def test_short_record_fails():
    t = uneven_time(1.5 * T, 5e-12)
    with pytest.raises(ValueError, match="at least 2"):
        m.phase_spacing(t, eight(t), VDD / 2, 1 * PS)


def test_garbled_input_fails():
    t = uneven_time(8 * T, 5e-12)
    waves = eight(t)
    with pytest.raises(ValueError):
        m.phase_spacing(t, waves[:7], VDD / 2, 1 * PS)
    with pytest.raises(ValueError):
        m.phase_spacing(t, None, VDD / 2, 1 * PS)
    with pytest.raises(ValueError):
        m.phase_spacing(t[:-1], waves, VDD / 2, 1 * PS)
    bad = [w.copy() for w in waves]
    bad[4][100] = np.nan
    with pytest.raises(ValueError):
        m.phase_spacing(t, bad, VDD / 2, 1 * PS)
    with pytest.raises(ValueError):
        m.phase_spacing(t, waves, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        m.phase_spacing(t[::-1], waves, VDD / 2, 1 * PS)


# ---------------------------------------------------------------- the post script

def _write_phases(path, t, clks, nodes):
    names = post.CLKS + post.NODES
    cols = [t] + list(clks) + list(nodes)
    with open(path, "w") as fh:
        fh.write(" time " + " ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def _node_waves(t, moved=None):
    """Ring nodes 0..0.8 V whose differences phk - ph(k+4) rise through 0 at the clocks'
    times (phk as a 0.8 V clock of the same delays)."""
    return [w * (0.8 / VDD) for w in eight(t, moved)]


def test_post_figures_known_answer(tmp_path):
    t = uneven_time(6 * T, 5e-12)
    f = tmp_path / "phases.txt"
    _write_phases(f, t, eight(t, {3: 4 * PS}), _node_waves(t, {6: -2.0 * PS}))
    out = dict(post.figures(f, VDD))
    assert float(out["spacing_error_ps"]) == pytest.approx(4.0, abs=0.051)
    assert float(out["spacing_23_ps"]) == pytest.approx(4.0, abs=0.051)
    assert float(out["spacing_34_ps"]) == pytest.approx(-4.0, abs=0.051)
    assert float(out["spacing_01_ps"]) == pytest.approx(0.0, abs=0.051)
    # ph6 2 ps early moves the zero crossings of ph6 - ph2 and of ph2 - ph6 by half that
    assert float(out["spacing_node_ps"]) == pytest.approx(1.0, abs=0.051)
    assert float(out["f_mhz"]) == pytest.approx(600.0, abs=0.051)
    # the whole pulse of phase 3 moved: its falling edge too
    assert float(out["spacing_fall_ps"]) == pytest.approx(4.0, abs=0.051)


def test_post_falling_edge_figure_known_answer(tmp_path):
    # clk1's falling edge alone 2.5 ps early: the falling figure sees it, the rising does not
    t = uneven_time(6 * T, 5e-12)
    f = tmp_path / "phases.txt"
    _write_phases(f, t, eight(t, fall_moved={1: -2.5 * PS}), _node_waves(t))
    out = dict(post.figures(f, VDD))
    assert float(out["spacing_fall_ps"]) == pytest.approx(2.5, abs=0.051)
    assert float(out["spacing_error_ps"]) == pytest.approx(0.0, abs=0.051)


def test_post_refuses_a_run_off_600_mhz(tmp_path):
    per = 1.0 / 590e6
    t = uneven_time(6 * per, 5e-12)
    f = tmp_path / "phases.txt"
    _write_phases(f, t, eight(t, period=per), [w * 0.8 / VDD for w in eight(t, period=per)])
    with pytest.raises(ValueError, match="600 MHz"):
        post.figures(f, VDD)


def test_post_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        post.figures(tmp_path / "phases.txt", VDD)


def test_post_garbled_file_fails(tmp_path):
    t = uneven_time(6 * T, 5e-12)
    f = tmp_path / "phases.txt"
    _write_phases(f, t, eight(t), _node_waves(t))
    lines = f.read_text().splitlines()
    # a header that lacks a vector
    (tmp_path / "a.txt").write_text(lines[0].replace(" v(clk5)", "") + "\n"
                                    + "\n".join(lines[1:]) + "\n")
    with pytest.raises(SpiceError, match="header"):
        post.figures(tmp_path / "a.txt", VDD)
    # a row cut short
    cut = lines[:50] + [" ".join(lines[50].split()[:9])] + lines[51:]
    (tmp_path / "b.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(SpiceError):
        post.figures(tmp_path / "b.txt", VDD)
    # text in place of numbers
    bad = lines[:50] + [lines[50].replace("e", "x", 3)] + lines[51:]
    (tmp_path / "c.txt").write_text("\n".join(bad) + "\n")
    with pytest.raises(SpiceError):
        post.figures(tmp_path / "c.txt", VDD)
    # the header alone
    (tmp_path / "d.txt").write_text(lines[0] + "\n")
    with pytest.raises(SpiceError):
        post.figures(tmp_path / "d.txt", VDD)


def test_post_main_needs_signoffs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SpiceError, match="SIGNOFF_DIR"):
        post.main()


# ---------------------------------------------------------------- the deck

def _deck_circuit():
    lines = DECK.read_text().splitlines()
    a = lines.index("* ---- begin: the circuit of urtide.ring.deck_head (keep the two alike)")
    b = lines.index("* ---- end: the circuit of urtide.ring.deck_head")
    return lines[a - 1], lines[a + 1:b]


def test_deck_circuit_is_the_ring_decks():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "HEADER", "SIGNOFF_NETLIST": "NETLIST",
           "vdd": 1.2}
    head = ring.deck_head(env, "ring_phases")
    assert head[2:5] == [".include HEADER", ".include NETLIST", f".include {ring.HARNESS}"]
    assert head[5] == ring.OPTIONS
    options, circuit = _deck_circuit()
    assert options == ring.OPTIONS
    # the deck includes the harness from the project's root and kicks the ring as deck_head
    # does, with vdd as signoff's parameter
    assert circuit[0] == ".include $ROOT/spice/ring_harness.spice"
    assert head[-1] == f".ic v(ph0)=0 v(ph4)={0.7 * 1.2:.3f}"
    assert circuit[-1] == ".ic v(ph0)=0 v(ph4)={0.7*vdd}"
    assert circuit[1:-1] == head[6:-1] == [*ring.source_lines(), ring.OSC_CORE, ring.OSC_LANES]


def _deck_setting(name):
    found = re.findall(rf"^let {name} = (\S+)$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"the deck sets {name} {len(found)} times"
    return float(found[0])


def test_deck_settings_are_the_ring_decks():
    assert _deck_setting("vlo") == ring.VMIN
    assert _deck_setting("vhi") == ring.VMAX
    assert _deck_setting("ftgt") == 600e6
    for acc, prefix in ((ring.SEARCH, "search"), (ring.TABLE, "table")):
        assert _deck_setting(f"{prefix}_steps") == acc.steps
    for name, value in (("nper", ring.SEARCH.nper), ("settle_per", ring.SEARCH.settle),
                        ("min_settle", ring.SEARCH.min_settle_s),
                        ("settle_tol", ring.SEARCH.settle_tol)):
        assert _deck_setting(name) == value
    # TABLE differs from SEARCH in its steps only
    assert (ring.TABLE.nper, ring.TABLE.settle, ring.TABLE.min_settle_s,
            ring.TABLE.settle_tol) == (ring.SEARCH.nper, ring.SEARCH.settle,
                                       ring.SEARCH.min_settle_s, ring.SEARCH.settle_tol)


# ---------------------------------------------------------------- the deck's band

# window ends (Hz) as the deck echoes them: middles 493.5, 606.0 and 580.0 MHz, so bands 10
# and 11 bracket 600 MHz; 600 MHz lies 6/282 of band 10's window from its middle and 20/270
# of band 11's, so the rule takes band 10
BANDS = {15: (379.0e6, 608.0e6), 10: (465.0e6, 747.0e6), 11: (445.0e6, 715.0e6)}


def _log(bands, band, extra=""):
    lines = ["Circuit: ring_phases", "ringrun 15 0.35 3.79E+08"]
    lines += [f"bandends {c} {fa:.6g} {fb:.6g}" for c, (fa, fb) in bands.items()]
    if band is not None:
        lines.append(f"const.band = {float(band):.10e}")
    return "\n".join(lines) + "\n" + extra


def test_check_band_known_answer():
    assert post.check_band(_log(BANDS, 10)) == 10


def test_check_band_follows_the_rule_in_both_orders():
    # band 11 moved up so that 600 MHz lies nearer its middle than band 10's: the rule
    # takes 11, and a deck that took 10 fails
    bands = dict(BANDS)
    bands[11] = (462.0e6, 728.0e6)             # middle 595 MHz, 5/266 from it
    bands[10] = (470.0e6, 760.0e6)             # middle 615 MHz, 15/290 from it
    assert post.check_band(_log(bands, 11)) == 11
    with pytest.raises(ValueError, match="serving_band picks 11"):
        post.check_band(_log(bands, 10))
    with pytest.raises(ValueError, match="serving_band picks 10"):
        post.check_band(_log(BANDS, 11))


def test_check_band_needs_a_bracketing_neighbour():
    with pytest.raises(ValueError, match="bracket"):
        post.check_band(_log({15: BANDS[15], 10: BANDS[10]}, 10))
    with pytest.raises(ValueError, match="bracket"):
        post.check_band(_log(BANDS, 15))


def test_check_band_end_bands():
    # band 0 whose middle is under the target serves alone; one over it needs band 1
    assert post.check_band(_log({0: (450.0e6, 700.0e6)}, 0)) == 0
    with pytest.raises(ValueError, match="bracket"):
        post.check_band(_log({0: (500.0e6, 800.0e6)}, 0))
    assert post.check_band(_log({31: (500.0e6, 760.0e6)}, 31)) == 31
    with pytest.raises(ValueError, match="hold"):
        post.check_band(_log({0: (300.0e6, 560.0e6)}, 0))


def test_check_band_garbled_log_fails():
    with pytest.raises(ValueError, match="not one"):
        post.check_band(_log(BANDS, None))
    with pytest.raises(ValueError, match="not one"):
        post.check_band(_log(BANDS, 10, extra="band = 1.1e+01\n"))
    with pytest.raises(ValueError, match="not among"):
        post.check_band(_log(BANDS, 12))
    with pytest.raises(ValueError, match="garbled"):
        post.check_band(_log(BANDS, 10, extra="bandends 12 4.5E+08\n"))
    with pytest.raises(ValueError, match="repeated"):
        post.check_band(_log(BANDS, 10, extra="bandends 10 4.65E+08 7.47E+08\n"))
