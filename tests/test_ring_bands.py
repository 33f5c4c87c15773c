"""Tests of bench ring_bands's figures from its band table (benches/ring_bands.py:
table_figures, point_band): a target that lies in no band is counted out, never an error,
and the 600 MHz point is taken only in a band that holds it.
The tables are written here, each with its known answer; the counting itself is
urtide.measure.band_figures (tests/test_measure.py)."""

import pytest

from benches import ring_bands as rb


def table(top_mhz, bottom_mhz, step=0.055):
    """32 bands, band k spanning bottom / (1 + step k) .. top / (1 + step k) MHz."""
    return [(k, bottom_mhz / (1 + step * k), top_mhz / (1 + step * k)) for k in range(32)]


def test_600_mhz_in_no_band_is_a_count_not_a_crash():
    # the planted case: band 0, the fastest, tops out at 583 MHz (as the ring at ss_cold
    # before the crossings' design step). 600 MHz lies in no band; 550 MHz lies in band 0
    # (301 .. 583) and band 1 (285.3 .. 552.6), 0.47 % from band 1's top; 400 to 500 MHz
    # in two bands each. So 4 targets, and the least margin is 600's in its best pair (0, 1):
    # band 1's top lies 47.4 MHz below it, -7.9 %, printed to 1 %.
    bands = table(583.0, 301.0)
    out = dict(rb.table_figures(bands))
    assert out["targets_in_two_bands"] == "4"
    assert out["band_margin_pct"] == "-8"
    assert out["fmax_b00_mhz"] == "580" and out["fmin_b00_mhz"] == "300"
    assert rb.point_band(bands, 0) is None
    assert "band 0" in rb.describe_top(bands) and "583.0" in rb.describe_top(bands)


def test_600_mhz_held_in_the_searchs_band_gives_its_point():
    # band 0 641 MHz at its top; band 1 spans 313.8 .. 607.6, so all five targets lie in
    # two bands, the least margin 600's in band 1: 7.6 / 600 = 1.27 %. The point is taken
    # in the band the search chose when that band holds 600 MHz (band 0 or 1 here), and in
    # none when it does not (band 2 tops out at 578.8 MHz)
    bands = table(641.0, 331.0)
    out = dict(rb.table_figures(bands))
    assert out["targets_in_two_bands"] == "5"
    assert out["band_margin_pct"] == "1"
    assert rb.point_band(bands, 0) == 0
    assert rb.point_band(bands, 1) == 1
    assert rb.point_band(bands, 2) is None


def test_garbled_table_fails():
    bands = table(583.0, 301.0)
    bands[3] = (3, 500.0, 400.0)          # fmin above fmax
    with pytest.raises(ValueError):
        rb.table_figures(bands)
    with pytest.raises(ValueError):
        rb.table_figures(bands[:1])       # one band: no pair
