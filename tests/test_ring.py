"""Tests of urtide.ring: interp_v, the parse of the 'ringres' lines, and the band rule
serving_band, the preset, and the band table's schedule, windows and deck. Inputs are written
here, with known answers."""

import numpy as np
import pytest

from urtide import ring
from urtide.spice import SpiceError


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
    assert res["p0"]["vring"] == pytest.approx(0.8)


def test_parse_counts_the_periods_it_is_given():
    # four periods of 2 ns between ta and tc: 500 MHz with nper = 4 (not 6 / 8 ns)
    res = ring.parse(_line("p0", 10e-9, 14e-9, 18e-9), ["p0"], nper=4)
    assert res["p0"]["f"] == pytest.approx(500e6)


def test_parse_odd_period_count_raises():
    with pytest.raises(ValueError, match="even"):
        ring.parse(_line("p0", 10e-9, 14e-9, 18e-9), ["p0"], nper=5)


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


# ---------------------------------------------------------------- serving_band

def _table(n=32, f0=1100.0, ratio=0.955, span=0.5):
    """Band k: middle f0 * ratio**k MHz, range +-span/2 of its middle (falling with k)."""
    out = {}
    for k in range(n):
        m = f0 * ratio ** k
        out[k] = (m * (1 - span / 2), m * (1 + span / 2))
    return out


def test_serving_band_picks_the_band_with_the_target_nearest_the_window_middle():
    t = _table()
    # band 13's middle is 1100 * 0.955**13 = 604.6 MHz, band 14's 577.4 MHz: 600 MHz is
    # nearer band 13's middle (off by 0.015 of its span, against 0.078 for band 14)
    assert ring.serving_band(lambda c: t[c], 600.0) == 13
    # 580 MHz: band 14 (0.009) before band 13 (0.081)
    assert ring.serving_band(lambda c: t[c], 580.0) == 14


def test_serving_band_searches_few_bands():
    t = _table()
    asked = []

    def range_of(c):
        asked.append(c)
        return t[c]

    assert ring.serving_band(range_of, 600.0) == 13
    # a binary search of 32 codes (five middles) and the other band of the final pair;
    # the end bands are not needed
    assert 0 not in asked and 31 not in asked
    assert len(set(asked)) <= 6


def test_serving_band_same_band_from_a_full_table():
    # the table from the ring_bands sweep and the search of the loop bench give one band
    t = _table()
    full = {c: t[c] for c in range(32)}
    for target in (400.0, 450.0, 500.0, 550.0, 600.0):
        assert ring.serving_band(full.__getitem__, target) == \
            ring.serving_band(lambda c: t[c], target)


def test_serving_band_uses_the_span_not_only_the_middle():
    # band 0 (95..105, middle 100, span 10), band 1 (78..118, middle 98, span 40): 99.4 MHz
    # is nearer band 0's middle (0.6 against 1.4 MHz) but nearer the window's middle in
    # band 1 (0.035 of its span against 0.06): band 1
    t = {0: (95.0, 105.0), 1: (78.0, 118.0)}
    assert ring.serving_band(t.__getitem__, 99.4, codes=[0, 1]) == 1
    # the spans the other way round: band 0 (80..120), band 1 (94..104, middle 99):
    # 99.4 MHz is nearer band 1's middle, but 0.015 of band 0's span against 0.04: band 0
    t = {0: (80.0, 120.0), 1: (94.0, 104.0)}
    assert ring.serving_band(t.__getitem__, 99.4, codes=[0, 1]) == 0


def test_serving_band_target_beyond_the_fastest_middle_takes_band_0():
    t = _table()
    assert ring.serving_band(lambda c: t[c], 1200.0) == 0
    # and below the slowest band's middle, band 31 (middle 1100 * 0.955**31 = 263.3 MHz)
    assert ring.serving_band(lambda c: t[c], 250.0) == 31


def test_serving_band_target_in_no_band_raises():
    t = _table()
    with pytest.raises(ValueError, match="does not hold"):
        ring.serving_band(lambda c: t[c], 3000.0)


def test_serving_band_rising_middles_raise():
    t = _table()
    with pytest.raises(ValueError, match="do not fall"):
        ring.serving_band(lambda c: t[31 - c], 600.0)


def test_serving_band_garbled_range_raises():
    t = _table()
    t[15] = (700.0, 600.0)          # fmax below fmin, in a band the search reads
    with pytest.raises(ValueError, match="not rising"):
        ring.serving_band(lambda c: t[c], 600.0)
    with pytest.raises(ValueError, match="positive"):
        ring.serving_band(lambda c: _table()[c], float("nan"))


def test_parabola_v_known_answer():
    # f = 400 + 800 (v - 0.35) + 400 (v - 0.35)^2 MHz: 600 MHz where (v - 0.35) = 0.2247
    f = lambda v: 1e6 * (400 + 800 * (v - 0.35) + 400 * (v - 0.35) ** 2)  # noqa: E731
    vs = [0.35, 0.575, 0.80]
    v = ring.parabola_v(vs, [f(x) for x in vs], 600e6)
    assert v == pytest.approx(0.35 + (-800 + (800 ** 2 + 4 * 400 * 200) ** 0.5) / 800, abs=1e-9)
    with pytest.raises(SpiceError, match="no single vctrl"):
        ring.parabola_v(vs, [f(x) for x in vs], 900e6)
    # the points in the other order of vctrl are refused, not read as a falling curve
    with pytest.raises(ValueError, match="rising vctrl"):
        ring.parabola_v(vs[::-1], [f(x) for x in vs[::-1]], 600e6)


def test_parabola_v_straight_line():
    vs = [0.4, 0.5, 0.6]
    assert ring.parabola_v(vs, [500e6, 600e6, 700e6], 650e6) == pytest.approx(0.55, abs=1e-9)


def _bracket_rule(table, target):
    """The rule of urtide.ring.serving_band written out over a whole table."""
    mids = {c: 0.5 * (a + b) for c, (a, b) in table.items()}
    codes = sorted(table)
    if target >= mids[codes[0]]:
        pick = [codes[0]]
    elif target <= mids[codes[-1]]:
        pick = [codes[-1]]
    else:
        k = max(c for c in codes if mids[c] >= target)
        pick = [k, k + 1]
    return min(pick, key=lambda c: (abs(target - mids[c]) / (table[c][1] - table[c][0]), c))


@pytest.mark.parametrize("ratio,span", [(0.955, 0.5), (0.97, 0.3), (0.93, 0.8)])
def test_serving_band_search_agrees_with_the_rule_over_a_whole_table(ratio, span):
    t = _table(ratio=ratio, span=span)
    lo_f, hi_f = t[31][0], t[0][1]
    for k in range(200):
        target = lo_f + (hi_f - lo_f) * (k + 0.5) / 200
        want = _bracket_rule(t, target)
        fmin, fmax = t[want]
        if not fmin <= target <= fmax:
            continue
        assert ring.serving_band(lambda c: t[c], target) == want, target


def test_serving_band_bends_in_the_period_do_not_break_the_search():
    # periods not linear in the code (a kink at band 8): the search still finds the
    # bracket of the whole table
    t = {}
    for c in range(32):
        m = 1000.0 / (1 + 0.02 * c + (0.05 * (c - 8) if c > 8 else 0.0))
        t[c] = (0.75 * m, 1.25 * m)
    for target in (950.0, 870.0, 700.0, 520.0, 430.0):
        assert ring.serving_band(lambda c: t[c], target) == _bracket_rule(t, target)


def test_parse_settle_tolerance_is_the_runs():
    # halves of 500 and 505 MHz (1 % apart): refused at 0.5 %, taken at 1.5 %
    log = _line("p0", 10e-9, 16e-9, 21.94e-9)
    with pytest.raises(SpiceError, match="not settled"):
        ring.parse(log, ["p0"], settle_tol=0.005)
    res = ring.parse(log, ["p0"], settle_tol=0.015)
    assert res["p0"]["f"] == pytest.approx(6 / 11.94e-9)


# ---------------------------------------------------------------- the loop's preset

def _fake_ngspice(f_of, decks):
    """A stand-in for urtide.spice.run in the ring deck: each run's 'ringres' line from the
    deck's band code and vctrl, on the curve f_of(code, vctrl), over the periods it counts."""
    import re

    def run(text, folder, name="run", **kw):
        decks.append(name)
        regulated = "vereg ereg_src 0 {vdd}" in text.splitlines()
        code, v, nper, lines = 0, None, None, []
        for ln in text.splitlines():
            if m := re.match(r"alter vb(\d) dc = (\S+)", ln):
                bit = 1 << int(m.group(1))
                code = code | bit if float(m.group(2)) > 0 else code & ~bit
            elif m := re.match(r"alter vvc dc = (\S+)", ln):
                v = float(m.group(1))
            elif m := re.match(r"meas tran tc_ when vd_=0 rise=(\d+)", ln):
                nper = int(m.group(1)) - 1
            elif m := re.match(r"echo ringres (\S+)", ln):
                f = f_of(code, v, regulated) if regulated else f_of(code, v)
                lines.append(_line(m.group(1), 1e-8, 1e-8 + (nper // 2) / f, 1e-8 + nper / f))
        return "\n".join(lines + ["urtide_done"]) + "\n"

    return run


def test_preset_finds_the_vctrl_in_the_given_band(monkeypatch, tmp_path):
    # bands 4.5 % apart, each rising 50 % over the window, straight in vctrl: in the band
    # given, the vctrl and the gain are the curve's own (to the six digits of the crossing
    # times in the log), whichever of the two bands that hold 600 MHz is given
    def f_of(code, v):
        return 1.0e9 / 1.045 ** code * (0.75 + (v - ring.VMIN) / (ring.VMAX - ring.VMIN) * 0.5)

    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    for band in (11, 12):
        decks = []
        monkeypatch.setattr(ring, "run", _fake_ngspice(f_of, decks))
        ends = (f_of(band, ring.VMIN), f_of(band, ring.VMAX))
        pre = ring.preset(env, band, ends, 600e6, tmp_path)
        assert pre.band == band
        assert f_of(band, pre.vctrl) == pytest.approx(600e6, rel=2e-5)
        assert pre.kvco == pytest.approx(f_of(band, 1.0) - f_of(band, 0.0), rel=1e-3)
        # the middle run and the three accurate runs, nothing else
        assert decks == ["middle", "point"]


def test_preset_in_the_regulated_mode_measures_its_own_ends(monkeypatch, tmp_path):
    # the regulated ring 7 % slower at every vctrl; the ends given are the direct mode's:
    # the regulated preset measures the window's ends and middle itself, and finds the
    # regulated curve's vctrl for 600 MHz, above the direct curve's (and the direct mode's
    # preset stays the direct curve's)
    def f_of(code, v, regulated=False):
        f = 1.0e9 / 1.045 ** code * (0.75 + (v - ring.VMIN) / (ring.VMAX - ring.VMIN) * 0.5)
        return 0.93 * f if regulated else f

    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    band = 11
    ends = (f_of(band, ring.VMIN), f_of(band, ring.VMAX))
    decks = []
    monkeypatch.setattr(ring, "run", _fake_ngspice(f_of, decks))
    reg = ring.preset(env, band, ends, 600e6, tmp_path, mode="regulated")
    assert f_of(band, reg.vctrl, True) == pytest.approx(600e6, rel=2e-5)
    assert decks == ["ends", "point"]
    decks.clear()
    direct = ring.preset(env, band, ends, 600e6, tmp_path)
    assert f_of(band, direct.vctrl) == pytest.approx(600e6, rel=2e-5)
    assert reg.vctrl > direct.vctrl + 0.05
    with pytest.raises(SpiceError, match="mode"):
        ring.preset(env, band, ends, 600e6, tmp_path, mode="bypass")


# ---------------------------------------------------------------- the band table

def test_released_units_and_settle_periods():
    # bit k of the bank is 2^k units: the units switched off by a step, and the settle
    assert ring.released_units(3, 4) == 3            # bits 0 and 1 off, bit 2 on
    assert ring.released_units(2, 3) == 0            # bit 0 on only
    assert ring.released_units(15, 16) == 15
    assert ring.released_units(4, 3) == 4            # the other way: bit 2 off
    acc = ring.BAND_TABLE
    assert ring.settle_periods(None, 0, acc) == acc.start_settle
    assert ring.settle_periods(2, 3, acc) == 2
    assert ring.settle_periods(0, 1, acc) == 2
    assert ring.settle_periods(1, 2, acc) == 2 + 1        # 1 unit: ceil(log2 2) = 1
    assert ring.settle_periods(3, 4, acc) == 2 + 2        # 3 units: ceil(log2 4) = 2
    assert ring.settle_periods(7, 8, acc) == 2 + 3
    assert ring.settle_periods(15, 16, acc) == 2 + 4
    assert ring.settle_periods(4, 5, acc) == 2            # bit 0 on only
    assert ring.settle_periods(2, 4, acc) == 2 + 2        # 2 units: ceil(log2 3) = 2
    with pytest.raises(ValueError):
        ring.released_units(3, 32)
    with pytest.raises(ValueError):
        ring.released_units(-1, 3)


def test_table_windows_known_answer_and_failures():
    acc = ring.BAND_TABLE
    fs = {3: 600e6, 4: 500e6, 5: 450e6}
    segs = ring.table_schedule([3, 4, 5], 0.5, fs.get, acc, start_s=1e-9)
    assert [s.settle for s in segs] == [acc.start_settle, 4, 2]
    # crossings: 600 MHz, then 500, then 450 MHz, each from its segment's start
    tc = []
    for s in segs:
        f = fs[s.code]
        t = s.t_step + 0.3 / f
        while t < s.t_end:
            tc.append(t)
            t += 1 / f
    got = ring.table_windows(np.array(tc), segs, acc)
    assert [g[2] for g in got] == pytest.approx([600e6, 500e6, 450e6], rel=1e-9)
    # each measured stretch: acc.meas periods, starting settle periods after the first crossing
    for s, (ta, tb, f) in zip(segs, got):
        assert (tb - ta) * f == pytest.approx(acc.meas)
        assert ta == pytest.approx(s.t_step + 0.3 / fs[s.code] + s.settle / fs[s.code])
    # a band slower than its guess leaves too few crossings: None
    short = [t for t in tc if not (segs[1].t_step < t < segs[1].t_end)]
    assert ring.table_windows(np.array(short), segs, acc)[1] is None
    # the measured period 20 % off the one before it (a ring that changed mode): fails
    bad = np.array(tc)
    k = np.nonzero(bad > segs[2].t_step)[0][2]
    bad[k:] += 0.2 / 450e6
    with pytest.raises(SpiceError):
        ring.table_windows(bad, segs, acc)
    with pytest.raises(ValueError):
        ring.table_windows(np.array(tc)[::-1], segs, acc)


def test_table_schedule_refuses_falling_codes_and_bad_guesses():
    with pytest.raises(ValueError, match="rising"):
        ring.table_schedule([4, 3], 0.5, lambda c: 5e8)
    with pytest.raises(ValueError, match="guess"):
        ring.table_schedule([3, 4], 0.5, lambda c: 0.0)


def test_pwl_steps_in_time():
    text = ring._pwl([(0.0, 0.0), (1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)])
    assert text == "pwl(0 0 1.000000e-09 0 1.050000e-09 1.2 3.000000e-09 1.2 3.050000e-09 0)"


def test_table_deck_steps_the_band_lines_at_one_vctrl():
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    segs = ring.table_schedule([3, 4], 0.5, lambda c: 5e8)
    text = ring.table_deck(env, segs, 60e-12, "w.txt")
    assert "vvc vc_src 0 0.500000" in text
    # bit 0 on in band 3, off in band 4; bit 2 the other way
    assert f"vb0 b0_src 0 pwl(0 1.2 {segs[1].t_step:.6e} 1.2" in text
    assert f"vb2 b2_src 0 pwl(0 0 {segs[1].t_step:.6e} 0" in text
    assert "vb4 b4_src 0 pwl(0 0)" in text
    with pytest.raises(ValueError, match="one vctrl"):
        ring.table_deck(env, segs + ring.table_schedule([5], 0.6, lambda c: 5e8), 60e-12, "w")
