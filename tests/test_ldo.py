"""Tests of urtide.ldo (bench ldo_loop's helpers): Tian's loop gain on networks with a known
return ratio, the margins of loop gains with known answers (a factor 2 in frequency or a
sign error must show), the probe's insertion into the regulator's netlist
(tests/cases/ldo_netlist.spice), the ring's load, and garbled inputs that must raise."""

import math
from pathlib import Path

import numpy as np
import pytest

from urtide import ldo

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------ Tian's loop gain

def tian_runs(y, f_src=None):
    """The two probe runs on a linear network of nodes x (the load side of the cut), y (the
    driver's side) and further nodes: y(V) gives the currents that leave each node into the
    network (a matrix, nodes x, y, ... in order). The probe: vtian from x (+) to y, itian
    into x. Returns (v1, i1, v2, i2) as ngspice reads them: v(x), and i(vtian), the
    current from x through the source to y."""
    n = y.shape[0]
    out = []
    for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
        a = np.zeros((n + 1, n + 1), complex)
        b = np.zeros(n + 1, complex)
        a[:n, :n] = y
        a[0, n] = 1.0           # i(vtian) leaves x
        a[1, n] = -1.0          # and enters y
        b[0] = ii               # itian injects into x
        a[n, 0], a[n, 1], b[n] = 1.0, -1.0, vi
        s = np.linalg.solve(a, b)
        out += [s[0], s[n]]
    return out


def test_tian_equals_the_return_ratio_of_a_driver_into_a_load():
    # a transconductor gm from v(x) into y (gm > 0 sinks current as v(x) rises: negative
    # feedback), output admittance go, the load ya at x: T = gm / (go + ya)
    gm, go, ya = 40e-3, 1e-4 + 2e-4j, 3e-4 + 5e-4j
    y = np.array([[ya, 0], [gm, go]])
    t = ldo.tian_loop_gain(*[np.array([v] * 3) for v in tian_runs(y)])
    assert np.allclose(t, gm / (go + ya), rtol=1e-12)
    assert t[0].real > 0


def test_tian_with_a_node_between_the_cut_and_the_control():
    # x - ya - a - yb - ground, the driver's gm from v(a) into y: the return ratio of gm is
    # gm * (ya / (ya + yb)) / (go + ya yb / (ya + yb)) (the cut's wire carries it all)
    gm, go, ya, yb = 25e-3, 2e-4 + 1e-4j, 1e-3 + 4e-4j, 5e-4 - 1e-4j
    y = np.array([[ya, 0, -ya], [0, go, gm], [-ya, 0, ya + yb]])
    expect = gm * (ya / (ya + yb)) / (go + ya * yb / (ya + yb))
    t = ldo.tian_loop_gain(*[np.array([v] * 3) for v in tian_runs(y)])
    assert np.allclose(t, expect, rtol=1e-12)


def test_tian_refuses_garbled_runs():
    good = [np.ones(4) * (1 + 1j)] * 4
    with pytest.raises(ValueError, match="missing"):
        ldo.tian_loop_gain(None, *good[1:])
    with pytest.raises(ValueError, match="NaN"):
        ldo.tian_loop_gain(np.array([1, np.nan, 1, 1]), *good[1:])
    with pytest.raises(ValueError, match="values"):
        ldo.tian_loop_gain(good[0], good[1][:3], *good[2:])
    with pytest.raises(ValueError, match="numeric"):
        ldo.tian_loop_gain(["a", "b", "c"], *good[1:])


# ------------------------------------------------------------ margins

F = np.logspace(3, 10, 7 * 20 + 1)


def poles(a0, ps, f=F):
    s = 1j * f
    t = np.full(f.shape, a0, complex)
    for p in ps:
        t = t / (1 + s / p)
    return t


def test_two_pole_loop_known_unity_gain_and_phase_margin():
    a0, p1, p2 = 300.0, 50e3, 30e6
    # |T|^2 = 1: x^2 / (p1 p2)^2 + x (1 / p1^2 + 1 / p2^2) + 1 - a0^2 = 0, x = fu^2
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    m = ldo.margins(F, poles(a0, (p1, p2)))
    assert m.fu_hz == pytest.approx(fu, rel=5e-3)        # 14.05 MHz
    assert m.pm_deg == pytest.approx(pm, abs=0.3)        # 65.0 deg
    assert m.t0_db == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert m.crossings == 1
    # two poles never reach -180 deg: the gain margin is a bound, at the sweep's end
    assert m.gm_bound and m.f180_hz == F[-1]
    assert m.gm_db == pytest.approx(-20 * math.log10(abs(poles(a0, (p1, p2))[-1])), abs=1e-9)


def test_a_sign_error_or_a_shifted_pole_shows():
    a0, p1, p2 = 300.0, 50e3, 30e6
    m = ldo.margins(F, poles(a0, (p1, p2)))
    # positive feedback: the same magnitude, the phase margin 180 deg less
    flipped = ldo.margins(F, -poles(a0, (p1, p2)))
    assert flipped.fu_hz == pytest.approx(m.fu_hz, rel=1e-9)
    assert flipped.pm_deg == pytest.approx(m.pm_deg - 180, abs=1e-6)
    # the second pole at half the frequency: fu and the margin move well past the tolerance
    half = ldo.margins(F, poles(a0, (p1, p2 / 2)))
    assert half.pm_deg < m.pm_deg - 10 and half.fu_hz < 0.9 * m.fu_hz


def test_three_equal_poles_known_gain_margin():
    # T = a0 / (1 + s / p)^3: -180 deg at f = p tan(60 deg) = p sqrt(3), |T| = a0 / 8 there
    a0, p = 2.0, 1e6
    m = ldo.margins(F, poles(a0, (p, p, p)))
    assert not m.gm_bound
    assert m.f180_hz == pytest.approx(p * math.sqrt(3), rel=5e-3)
    assert m.gm_db == pytest.approx(20 * math.log10(8 / a0), abs=0.05)     # 12.04 dB
    fu = p * math.sqrt(a0 ** (2 / 3) - 1)
    assert m.fu_hz == pytest.approx(fu, rel=5e-3)
    assert m.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(fu / p)), abs=0.3)
    # twice the gain: 6 dB less gain margin
    assert ldo.margins(F, poles(2 * a0, (p, p, p))).gm_db == pytest.approx(m.gm_db - 6.02,
                                                                            abs=0.05)


def test_an_unstable_loop_reads_negative_margins():
    m = ldo.margins(F, poles(30.0, (1e6, 1e6, 1e6)))
    assert m.pm_deg < 0 and m.gm_db < 0


def test_wrap_and_phase():
    assert ldo.wrap_deg(180) == 180 and ldo.wrap_deg(-180) == 180
    assert ldo.wrap_deg(-190) == pytest.approx(170) and ldo.wrap_deg(370) == pytest.approx(10)
    ph = ldo.phase_deg(-poles(10.0, (1e6,)))
    assert ph[0] == pytest.approx(180, abs=0.1) and ph[-1] == pytest.approx(90, abs=0.1)


def test_margins_refuse_garbled_sweeps():
    t = poles(300.0, (50e3, 30e6))
    with pytest.raises(ValueError, match="increase"):
        ldo.margins(F[::-1], t)
    with pytest.raises(ValueError, match="missing"):
        ldo.margins(None, t)
    with pytest.raises(ValueError, match="values"):
        ldo.margins(F, t[:-1])
    with pytest.raises(ValueError, match="NaN"):
        ldo.margins(F, np.where(F > 1e6, np.nan, t))
    with pytest.raises(ValueError, match="coarse"):
        ldo.margins(F[::20], poles(300.0, (1e5, 1e5, 1e5, 1e5), F[::20]))
    with pytest.raises(ValueError, match="no loop gain"):
        ldo.margins(F, poles(0.5, (1e6,)))
    with pytest.raises(ValueError, match="ends before"):
        ldo.margins(F[F < 1e6], t[F < 1e6])


# ------------------------------------------------------------ the probe

NETLIST = (CASES / "ldo_netlist.spice").read_text()


def test_probe_at_the_pass_gate_and_nothing_else_changed():
    before = ldo.subckt_lines(NETLIST, "ldo")
    text = ldo.probe_subckt(NETLIST)
    after = ldo.subckt_lines(text, "ldo_tian")
    assert ldo.probe_gate(NETLIST) == "ng"
    assert after[0] == before[0].replace(".subckt ldo ", ".subckt ldo_tian ")
    assert after[-1] == before[-1]
    added = after[len(before) - 1:-1]
    assert [ln.split()[:1] for ln in added] == [["*"], ["vtian"], ["itian"]]
    assert added[1].split() == ["vtian", "ng_tian", "ng", "dc", "0", "ac", "0"]
    assert added[2].split() == ["itian", "0", "ng_tian", "dc", "0", "ac", "0"]
    changed = [(a, b) for a, b in zip(before[1:-1], after[1:len(before) - 1]) if a != b]
    assert len(changed) == 1
    old, new = (ln.split() for ln in changed[0])
    assert old[0] == new[0] == "XMP" and old[2] == "ng" and new[2] == "ng_tian"
    assert old[:2] + old[3:] == new[:2] + new[3:]
    # the replica XM6 still takes ng, the other subcircuit's XMP is not touched
    assert any(ln.split()[:3] == ["XM6", "d6", "ng"] for ln in after)
    assert "other" not in text and text.count("ng_tian") == 3


def test_probe_refuses_a_netlist_without_its_device_or_subcircuit():
    no_xmp = "\n".join(ln for ln in NETLIST.splitlines()
                       if not ln.startswith("XMP vreg"))
    with pytest.raises(ValueError, match="XMP is found 0 times"):
        ldo.probe_subckt(no_xmp)
    two = NETLIST.replace("XM6 d6 ng", "XMP d6 ng")
    with pytest.raises(ValueError, match="2 times"):
        ldo.probe_subckt(two)
    with pytest.raises(ValueError, match="0 times in the netlist"):
        ldo.probe_subckt(NETLIST.replace(".subckt ldo ", ".subckt ldo2 "))
    with pytest.raises(ValueError, match="2 times in the netlist"):
        ldo.probe_subckt(NETLIST + NETLIST)
    with pytest.raises(ValueError, match="no .ends"):
        ldo.probe_subckt(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(ValueError, match="empty"):
        ldo.probe_subckt("")
    with pytest.raises(ValueError, match="already holds"):
        ldo.probe_subckt(ldo.probe_subckt(NETLIST).replace("ldo_tian", "ldo"))
    with pytest.raises(ValueError, match="too few nodes"):
        ldo.probe_subckt(NETLIST.replace("XMP vreg ng vdd vdd sg13_lv_pmos w=10u l=0.13u "
                                         "ng=1 m=120", "XMP vreg ng"))


def test_probe_reads_continuation_lines():
    text = NETLIST.replace("XMP vreg ng vdd vdd sg13_lv_pmos",
                           "XMP vreg ng vdd vdd\n+ sg13_lv_pmos")
    out = ldo.probe_subckt(text)
    assert "XMP vreg ng_tian vdd vdd sg13_lv_pmos w=10u" in out


# ------------------------------------------------------------ the ring's load

def test_ring_load_known_answer():
    # 300 ohm: 10 mV more for 33.3 uA more; v0 = 0.77 - 0.566e-3 * 300
    r, v0 = ldo.ring_load(0.77, 0.566e-3, 0.78, 0.566e-3 + 0.01 / 300)
    assert r == pytest.approx(300, rel=1e-9) and v0 == pytest.approx(0.77 - 0.1698, abs=1e-12)
    # the second point below the first gives the same slope
    assert ldo.ring_load(0.78, 0.566e-3 + 0.01 / 300, 0.77, 0.566e-3)[0] == pytest.approx(300)
    assert ldo.ring_capacitance(1e-3, 500e6, 0.8) == pytest.approx(1.25e-12)


@pytest.mark.parametrize("args", [(0.77, 0.5e-3, 0.77, 0.6e-3), (0.77, 0.6e-3, 0.78, 0.5e-3),
                                  (0.77, -1e-3, 0.78, 1e-3), (0.77, float("nan"), 0.78, 1e-3),
                                  (0.77, "1e-3", 0.78, 1e-3)])
def test_ring_load_refuses_garbled_points(args):
    with pytest.raises(ValueError):
        ldo.ring_load(*args)


def test_ring_capacitance_refuses_garbage():
    for bad in ((0, 5e8, 0.8), (1e-3, -5e8, 0.8), (1e-3, 5e8, float("inf"))):
        with pytest.raises(ValueError):
            ldo.ring_capacitance(*bad)


def ring_record(f=500e6, t_stop=60e-9, drift=0.0):
    t = np.linspace(0, t_stop, 6001)
    vd = np.sin(2 * np.pi * f * t + 0.3)
    v = 0.77 + 0.01 * np.sin(4 * np.pi * f * t) + drift * t / t_stop
    i = 0.5e-3 * (1 + 0.3 * np.sin(2 * np.pi * f * t) ** 2)
    return t, vd, {"vring": v, "ir": i}


def test_run_averages_over_whole_periods():
    t, vd, sig = ring_record()
    a = ldo.run_averages(t, vd, sig, 25e-9, 8, {"vring": (1e-3, 0), "ir": (0, 0.01)})
    assert a.f == pytest.approx(500e6, rel=1e-4)
    # whole periods: the ripple averages out; sin^2 averages to 1/2
    assert a.mean["vring"] == pytest.approx(0.77, abs=2e-5)
    assert a.mean["ir"] == pytest.approx(0.5e-3 * 1.15, rel=1e-4)


def test_run_averages_refuse_a_run_not_settled_or_too_short():
    t, vd, sig = ring_record(drift=0.1)
    with pytest.raises(ValueError, match="vring is not settled"):
        ldo.run_averages(t, vd, sig, 25e-9, 8, {"vring": (1e-3, 0)})
    t, vd, sig = ring_record(t_stop=40e-9)
    with pytest.raises(ValueError, match="crossings"):
        ldo.run_averages(t, vd, sig, 25e-9, 8, {})
    with pytest.raises(ValueError, match="even"):
        ldo.run_averages(t, vd, sig, 25e-9, 7, {})


def test_echo_values():
    log = "x\nldoop vring 0.77 vreg 9.2e-01 ng .79 vdd 1.2\ny\n"
    assert ldo.echo_values(log, "ldoop", ["vring", "vreg", "ng", "vdd"]) == \
        {"vring": 0.77, "vreg": 0.92, "ng": 0.79, "vdd": 1.2}
    with pytest.raises(ValueError, match="0 lines"):
        ldo.echo_values("nothing", "ldoop", ["vring"])
    with pytest.raises(ValueError, match="2 lines"):
        ldo.echo_values(log + log, "ldoop", ["vring", "vreg", "ng", "vdd"])
    with pytest.raises(ValueError, match="not a number"):
        ldo.echo_values("ldoop vring nan", "ldoop", ["vring"])
    with pytest.raises(ValueError, match="does not hold"):
        ldo.echo_values("ldoop vreg 1", "ldoop", ["vring"])


# ------------------------------------------------------------ the bench's decks

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N", "vdd": 1.2}


def test_ac_core_swaps_the_ring_for_its_load_and_nothing_else():
    from benches import ldo_loop
    from urtide import ring
    core = ldo_loop.ac_core((300.0, 0.6, 0.7e-12))
    orig = ldo.subckt_lines(ring.HARNESS.read_text(), "osc_core")[1:-1]
    new = core.splitlines()[1:-1]
    assert core.startswith(".subckt osc_core_ac vctrl en ereg vbp vring vdd_ro vdd vss\n")
    assert "rring vring vring_0 300" in new and "vring0 vring_0 vss 0.600000" in new
    assert "cring vring vss 7e-13" in new
    assert "xldo ereg vdd ib_v2i vring vreg vdd_ro vss ldo_tian" in new
    gone = {ldo_loop.RING_LINE.strip(), ldo_loop.LDO_LINE.strip()}
    assert [ln for ln in orig if ln not in gone] == \
        [ln for ln in new
         if not ln.startswith(("rring", "vring0", "cring", "xldo", "* the ring as"))]


def test_tran_deck_meters_the_ring_and_stands_in_for_the_buffers(tmp_path):
    from benches import ldo_loop
    from urtide import ring
    harness = ldo_loop.metered_harness(tmp_path)
    text = harness.read_text()
    assert "vimr vring vring_pin 0" in text and " ren vring_pin vreg vss ring" in text
    assert text.replace(" ren vring_pin vreg ", " ren vring vreg ").replace(
        "vimr vring vring_pin 0\n", "") == ring.HARNESS.read_text()
    deck, wave = ldo_loop.tran_deck(ENV, 31, 0.35, harness, 200e6, ldo_loop.Numerics(), "t")
    assert f".include {harness}" in deck and ring.OSC_LANES not in deck
    assert "vereg ereg_src 0 {vdd}" in deck and "vvc vc_src 0 0.350000" in deck
    assert deck.count("cap_cmim w=2.17u l=2.17u m=2") == 8
    assert "tran 2.5000e-10" in deck and wave == "t.txt"


def test_convergence_numerics(monkeypatch):
    from benches import ldo_loop
    monkeypatch.delenv("URTIDE_LDO_CONVERGENCE", raising=False)
    assert ldo_loop.numerics() == ldo_loop.Numerics()
    monkeypatch.setenv("URTIDE_LDO_CONVERGENCE", "1")
    n = ldo_loop.numerics()
    assert (n.steps, n.nper, n.per_decade) == (40, 16, 80) and n.settle_s == 50e-9
    assert n.c_scales == (0.5, 2.0)
    monkeypatch.setenv("URTIDE_LDO_CONVERGENCE", "yes")
    with pytest.raises(Exception, match="URTIDE_LDO_CONVERGENCE"):
        ldo_loop.numerics()


def test_second_vctrl_stays_in_the_window():
    from benches import ldo_loop
    assert ldo_loop.second_vctrl(0.35) == pytest.approx(0.39)
    assert ldo_loop.second_vctrl(0.80) == pytest.approx(0.76)


# ------------------------------------------------------------ the probe in ngspice

TINY = """* a linear loop in the shape of the regulator's: XMP's gate ng is its load (a resistor and
* a capacitor to ground inside the cell, and a unity buffer from the gate to its drain),
* the driver a transconductance from the drain into ng with its output resistance
.subckt gatecell d g s b params: m=1
rg g s 2k
cg g s 1p
eb d s g s 1
.ends
.subckt ldo out vss
XMP out ng vss vss gatecell m=1
gdrv ng vss out vss 40m
rgo ng vss 10k
rout out vss 1k
.ends
"""


def test_probe_in_ngspice_gives_the_known_loop_gain(tmp_path):
    # T = gm / (go + 1 / rg + j w cg): the probe's orientation, ngspice's i(vtian) and
    # tian_loop_gain together (a sign or a factor 2 anywhere shows)
    from urtide.spice import read_wrdata, run
    x, vt, it = "v(x1.ng_tian)", "v.x1.vtian", "i.x1.itian"
    ctl = [".control", "set wr_singlescale", "set wr_vecnames",
           f"alter @{vt}[acmag] = 1", "ac dec 10 1e6 1e10",
           f"let v1r = real({x})", f"let v1i = imag({x})",
           f"let i1r = real(i({vt}))", f"let i1i = imag(i({vt}))",
           "wrdata t1.txt v1r v1i i1r i1i",
           f"alter @{vt}[acmag] = 0", f"alter @{it}[acmag] = 1", "ac dec 10 1e6 1e10",
           f"let v2r = real({x})", f"let v2i = imag({x})",
           f"let i2r = real(i({vt}))", f"let i2i = imag(i({vt}))",
           "wrdata t2.txt v2r v2i i2r i2i", "echo urtide_done", ".endc", ".end"]
    deck = "* probe check\n" + TINY + ldo.probe_subckt(TINY) + \
        "x1 out 0 ldo_tian\n" + "\n".join(ctl) + "\n"
    run(deck, tmp_path, name="tiny")
    a = read_wrdata(tmp_path / "t1.txt", ["v1r", "v1i", "i1r", "i1i"])
    b = read_wrdata(tmp_path / "t2.txt", ["v2r", "v2i", "i2r", "i2i"])
    t = ldo.tian_loop_gain(a["v1r"] + 1j * a["v1i"], a["i1r"] + 1j * a["i1i"],
                           b["v2r"] + 1j * b["v2i"], b["i2r"] + 1j * b["i2i"])
    f = a["time"]
    expect = 40e-3 / (1e-4 + 1 / 2e3 + 2j * math.pi * f * 1e-12)
    assert np.allclose(t, expect, rtol=1e-5)
    m = ldo.margins(f, t)
    # one pole at 1 / (2 pi 1.67 kohm 1 pF) = 95.5 MHz, T0 = 66.7: fu = 95.5 MHz * sqrt(T0^2 - 1)
    assert m.fu_hz == pytest.approx(95.49e6 * math.sqrt(66.67 ** 2 - 1), rel=0.01)
