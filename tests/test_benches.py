"""Tests of the helpers inside the benches loop, standby and model (benches/loop.py,
standby.py, model.py): the reference source, the environment, the decks' logic lines, the
printed digits. Inputs are written here, with known answers; the loop's figures themselves
are urtide.measure.loop_figures (tests/test_measure.py), the logic's preset
urtide.logic's (tests/test_model.py)."""

import pytest

from benches import loop
from benches import model as model_bench
from benches import standby
from urtide import logic, ring
from urtide.spec import LANE_LOAD
from urtide.spice import ROOT, SpiceError


def _expanded(text):
    """A deck's lines with each .include of a project file under spice/ replaced by that
    file's lines (its comments and blank lines left out), as ngspice reads them."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] == [".include"] and w[1].startswith(f"{ROOT / 'spice'}/"):
            out += [x for x in open(w[1]).read().splitlines() if x and not x.startswith("*")]
        else:
            out.append(ln)
    return out


def _devices(lines):
    """The element lines of lines: neither comments, continuations nor dot cards."""
    return [ln for ln in lines if ln and ln[0] not in "*+."]


# ------------------------------------------------------------ loop bench figures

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


def test_mode_from_env(monkeypatch):
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    assert loop.mode_from_env() == "direct"
    monkeypatch.setenv("SIGNOFF_MODE", "0")
    assert loop.mode_from_env() == "direct"
    for raw in ("1", "1.0"):
        monkeypatch.setenv("SIGNOFF_MODE", raw)
        assert loop.mode_from_env() == "regulated"
    for raw in ("2", "regulated", "-1"):
        monkeypatch.setenv("SIGNOFF_MODE", raw)
        with pytest.raises(SpiceError, match="SIGNOFF_MODE"):
            loop.mode_from_env()


def test_convergence_numerics_halve_step_and_tolerances(monkeypatch):
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "1")
    n = loop.numerics_from_env()
    assert n.step == pytest.approx(ring.NUMERICS.step / 2)
    assert n.reltol == pytest.approx(ring.NUMERICS.reltol / 2)
    assert n.chgtol == pytest.approx(ring.NUMERICS.chgtol / 2)
    assert n.trtol == pytest.approx(ring.NUMERICS.trtol / 2)
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "0")
    assert loop.numerics_from_env() == ring.NUMERICS
    monkeypatch.setenv("URTIDE_LOOP_CONVERGENCE", "yes")
    with pytest.raises(SpiceError):
        loop.numerics_from_env()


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


def _figs():
    """The step run's figures (loop_figures'), as the bench reads them."""
    return {"initial_phase_error_s": 301.4e-12, "settle_s": 0.1234e-6, "locked": 1,
            "window_s": (0.0, 1.0), "notes": []}


def _sfigs(spe_ps=47.0, spur=-64.0, power=6.0e-3, drift_ps=0.04, settled=1):
    """The settled run's figures (settled_figures')."""
    return {"static_phase_error_s": None if spe_ps is None else spe_ps * 1e-12,
            "static_phase_drift_s": None if drift_ps is None else drift_ps * 1e-12,
            "static_phase_settled": settled, "ref_spur_dbc": spur, "power_w": power,
            "window_s": (0.0, 1.0), "notes": []}


def test_printed_to_the_digits_the_convergence_run_supports():
    out = dict(loop.printed(_figs(), _sfigs(), 7.4, 0.5576, 0.5604, -8.6e-12))
    assert out["static_phase_error_ps"] == "50"        # 47 ps, to 10 ps
    assert out["static_phase_drift_ps_per_cycle"] == "0.0"
    assert out["static_phase_settled"] == "1"
    assert out["ref_spur_dbc"] == "-60"                # -64 dBc, to 10 dB
    assert out["power_mw"] == "6.00"
    assert out["pump_offset_ps"] == "-10"              # -8.6 ps, to 10 ps
    assert out["initial_phase_error_ps"] == "300"      # 301 ps, to 10 ps
    assert out["settle_us"] == "0.12"
    assert out["vctrl_preset_v"] == "0.56"
    assert out["vctrl_settled_v"] == "0.56"
    assert out["vctrl_shift_mv"] == "3"                # settled minus preset: 2.8 mV
    assert out["step_error_pct"] == "5"                # 7.4 %, to 5 %
    assert out["locked"] == "1"
    # the shift's sign: a settled vctrl below the preset is negative
    assert dict(loop.printed(_figs(), _sfigs(), 7.4, 0.5604, 0.5576, 0.0))[
        "vctrl_shift_mv"] == "-3"
    assert dict(loop.printed(_figs(), _sfigs(), 8.0, 0.56, 0.56, 0.0))["step_error_pct"] == "10"
    # a settled window that moved: its drift and the flag say so
    out = dict(loop.printed(_figs(), _sfigs(drift_ps=-0.26, settled=0), 8.0, 0.56, 0.56, 0.0))
    assert out["static_phase_drift_ps_per_cycle"] == "-0.3"
    assert out["static_phase_settled"] == "0"


def test_printed_leaves_out_what_was_not_measured():
    out = dict(loop.printed(_figs(), _sfigs(spe_ps=None, drift_ps=None, settled=None), None,
                            0.56, 0.56, 0.0))
    assert "static_phase_error_ps" not in out and "step_error_pct" not in out
    assert "static_phase_settled" not in out and "static_phase_drift_ps_per_cycle" not in out
    figs = _figs()
    figs["settle_s"] = None
    assert "settle_us" not in dict(loop.printed(figs, _sfigs(), 3.0, 0.56, 0.56, 0.0))


def test_loop_deck_takes_the_logic_outputs_in_dout_order():
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    bits = [0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1]
    text = loop.deck(env, bits, 12, 0.55, 3.8e-9, 100e-9, True, "w.txt")
    lines = text.splitlines()
    actrl = next(ln for ln in lines if ln.startswith("actrl "))
    # a preset bit of 1 inverts its output's digital node: the operating point sees the preset
    assert actrl.split("[")[2].split("]")[0].split() == [
        ("~" if b else "") + n + "_d" for n, b in zip(logic.OUT_NODES, bits)]
    # the pll, its reference's 50 ohm and the lane loads come from spice/loop_bench.spice,
    # right after the reference source, each lane loaded with the specification's load
    assert f".include {ROOT / 'spice' / 'loop_bench.spice'}" in lines
    assert f".param lane_load={LANE_LOAD}" in lines
    lines = _expanded(text)
    k = lines.index(logic.pll_instance()[0])
    assert lines[k + 1] == logic.pll_instance()[1]
    assert lines[k - 1] == "rref refs ref 50" and _devices(lines[:k - 1])[-1].startswith(
        "vref refs 0 pwl(")
    assert lines[k + 2:k + 10] == [f"cl{j} clk{j} 0 {{lane_load}}" for j in range(8)]
    # ref_ok has its own node too, driven by the logic and by nothing else; en_bias, the last
    # output (preset 1: written with ~), drives the pll's pin en_bias
    aout = next(ln for ln in lines if ln.startswith("aout "))
    assert "ref_ok_d" in actrl and " ref_ok " in aout and " en_bias]" in aout
    assert actrl.split("[")[2].split("]")[0].split()[-1] == "~en_bias_d"
    assert "en_bias" in lines[k + 1].split()
    with pytest.raises(SpiceError, match="20 preset bits"):
        loop.deck(env, bits[:20], 12, 0.55, 3.8e-9, 100e-9, True, "w.txt")


def test_loop_deck_for_a_wake_leaves_the_ring_off_and_saves_the_enables():
    """ring_kick=False (bench wake's standby): the .ic holds both filter capacitors at the
    given vctrl, the kicker's timer and the PFD as always, and no kick for the ring; waves
    sets what is saved and written. The default deck keeps its kick and its waves."""
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    bits = [0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1]
    waves = loop.WAVE_NAMES + ["v(hold)", "v(en_cp)"]
    wake = loop.deck(env, bits, 12, 0.5437, 1e-9, 1.3e-6, True, "w.txt", ring_kick=False,
                     waves=waves).splitlines()
    ic = next(ln for ln in wake if ln.startswith(".ic "))
    assert ic.split()[1:] == ["v(xpll.vctrl)=0.54370", "v(xpll.xlpf.nrc)=0.54370",
                              "v(xpll.xkick.x)=0", "v(xpll.xpfd.qu)=1.200",
                              "v(xpll.xpfd.qd)=1.200"]
    assert "save " + " ".join(waves) in wake
    assert next(ln for ln in wake if ln.startswith("wrdata ")) == "wrdata w.txt " + " ".join(waves)
    plain = loop.deck(env, bits, 12, 0.55, 3.8e-9, 100e-9, True, "w.txt").splitlines()
    ic = next(ln for ln in plain if ln.startswith(".ic "))
    assert "v(xpll.ph0)=0 v(xpll.ph4)=0.720" in ic
    assert "save " + " ".join(loop.WAVE_NAMES) in plain


# ------------------------------------------------------------ standby bench figures


def test_standby_figures_known_answer():
    import numpy as np
    tstop = standby.RUN_CYCLES / standby.FREF
    t = np.linspace(0.0, tstop, 2001)
    # 0.2 mA drawn (ngspice reads it negative) over the window, 5 mA before it: 0.24 mW at
    # 1.2 V; lanes at 10 mV, one of them at 30 mV and another at -5 mV in the window
    t0 = tstop - standby.WINDOW_CYCLES / standby.FREF
    i = np.where(t >= t0, -0.2e-3, -5e-3)
    lanes = [np.full_like(t, 0.01) for _ in range(8)]
    lanes[3] = np.where(t >= t0, 0.03, 1.0)
    lanes[6] = np.where(t >= t0, -0.005, 0.01)
    p, high, low = standby.figures(t, i, lanes, 1.2, tstop)
    assert p == pytest.approx(0.24e-3, rel=1e-3)
    assert high == pytest.approx(0.03)
    assert low == pytest.approx(-0.005)


def test_standby_figures_sign_and_empty_window_fail():
    import numpy as np
    tstop = standby.RUN_CYCLES / standby.FREF
    t = np.linspace(0.0, tstop, 201)
    lanes = [np.zeros_like(t)] * 8
    with pytest.raises(ValueError):          # a supply that sinks: the probe's sign is wrong
        standby.figures(t, np.full_like(t, 1e-3), lanes, 1.2, tstop)
    with pytest.raises(ValueError):          # no sample inside the window
        standby.figures(np.array([0.0, 1e-9]), np.array([-1e-3, -1e-3]),
                        [np.zeros(2)] * 8, 1.2, tstop)


def test_standby_deck_drives_the_logic_outputs():
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    outs = dict(hold=1, en_cp=0, en_ring=0, en_div=0, icp=12)
    text, _ = standby.deck(env, outs, 5, 12)
    src = {ln.split()[0]: float(ln.split()[3]) for ln in text.splitlines()
           if ln.startswith("v_")}
    assert src["v_hold"] == 1.2 and src["v_en_cp"] == 0 and src["v_en_ring"] == 0
    assert [src[f"v_icp{b}"] for b in range(4)] == [0, 0, 1.2, 1.2]      # 1100
    assert [src[f"v_band{b}"] for b in range(5)] == [1.2, 0, 1.2, 0, 0]  # 5
    assert [src[f"v_s{b}"] for b in range(3)] == [0, 0, 1.2]             # N - 8 = 4
    # every control input of the pll, and nothing else, is driven
    assert sorted(name[2:] for name in src) == sorted(logic.CONTROL)
    lines = _expanded(text)
    k = lines.index(logic.pll_instance()[0])
    assert lines[k + 1] == logic.pll_instance()[1]
    assert lines[k - 1] == "rref refs ref 50" and _devices(lines[:k - 1])[-1].startswith(
        "vref refs 0 pulse(")
    assert f".param lane_load={LANE_LOAD}" in lines


def test_standby_deck_in_the_powerdown_drives_en_bias_and_en_reg():
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    pd = logic.powerdown_outs(["1", "0", "0", "0", "0", "0", "12", "5"])
    text, _ = standby.deck(env, pd, pd["band"], 12, "powerdown")
    src = {ln.split()[0]: float(ln.split()[3]) for ln in text.splitlines()
           if ln.startswith("v_")}
    assert src["v_en_bias"] == 0 and src["v_en_reg"] == 0 and src["v_hold"] == 1.2
    assert src["v_en_ring"] == 0 and src["v_en_cp"] == 0 and src["v_en_div"] == 0
    assert [src[f"v_band{b}"] for b in range(5)] == [1.2, 0, 1.2, 0, 0]  # the kept band 5
    assert sorted(name[2:] for name in src) == sorted(logic.CONTROL)
    assert "wrdata powerdown.txt" in text
    # the standby deck: the bias on, the regulator off
    sb, _ = standby.deck(env, dict(hold=1, en_cp=0, en_ring=0, en_div=0, icp=12), 5, 12)
    assert "v_en_bias en_bias_s 0 1.2" in sb and "v_en_reg en_reg_s 0 0.0" in sb
    assert "wrdata standby.txt" in sb
    with pytest.raises(ValueError):
        standby.deck(env, pd, 5, 12, "sleep")
    with pytest.raises(KeyError):            # power-down outputs without en_bias
        standby.deck(env, dict(hold=1, en_cp=0, en_ring=0, en_div=0, icp=12), 5, 12,
                     "powerdown")


def test_powerdown_power_printed_digits():
    t = standby.power_uw_text
    assert t(1.2345e-6) == "1.23"            # three significant digits, in uW
    assert t(0.012345e-6) == "0.0123"        # a leakage keeps its digits
    assert t(4.996e-6) == "5.00"
    assert t(123.4e-6) == "123.4"            # at least one decimal
    assert t(0.0) == "0.000"
    assert "e" not in t(3.2e-12)             # fixed notation, never an exponent
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            t(bad)


# ------------------------------------------------------------ model bench figures


def test_model_bench_prints_to_the_digits_of_its_convergence_run():
    p = model_bench.printed
    # a relock time is a count of 20 ns reference edges (plus the bench's 1 ps before the edge)
    assert p("relock_us", 88 * 0.02 + 1e-6) == "1.76"
    assert p("relock_long_us", 127 * 0.02 + 1e-6) == "2.54"
    assert p("bw_min_mhz", 2.5692) == "2.6"                # to 0.1 MHz
    assert p("bw_max_mhz", 3.3384) == "3.3"
    assert p("peaking_db", 1.1245) == "1.12"               # to 0.01 dB
    assert p("parameter_drift_pct", 0.357) == "0.4"        # to 0.1 %
    assert p("parameter_drift_pct", 14.582) == "14.6"
    assert p("standby_vctrl_v", 0.57276) == "0.573"
    assert p("relock_powerdown_us", 219 * 0.02 + 1e-6) == "4.38"
    # a figure that rounds to zero from below is printed without its sign
    assert p("standby_vctrl_v", -0.0004) == "0.000"
    with pytest.raises(KeyError):
        p("no_such_figure", 1.0)


# ------------------------------------------------------------ ring_start's early end

def test_ring_start_decision_times_and_judged_stretch():
    from benches import ring_start as rs
    t = rs.checks(200e-9, 200e-9 + 20e-9)
    assert t == pytest.approx([205e-9, 210e-9, 215e-9, 220e-9])
    with pytest.raises(SpiceError):
        rs.checks(200e-9, 203e-9)
    # a case that ended at its decision is judged over its stretch after t_up when shorter
    # than WINDOW, one that ran to its end over its last WINDOW
    assert rs.judged_window(230e-9, 200e-9, True) == pytest.approx(30e-9)
    assert rs.judged_window(900e-9, 200e-9, True) == pytest.approx(rs.WINDOW)
    assert rs.judged_window(1.8e-6, 200e-9, False) == pytest.approx(rs.WINDOW)


def test_ring_start_early_end_line():
    from benches import ring_start as rs
    assert rs.early_end("x\nearly_end 1\nurtide_done\n") is True
    assert rs.early_end("early_end 0\n") is False
    for bad in ("no line\n", "early_end 1\nearly_end 0\n", "early_end yes\n"):
        with pytest.raises(SpiceError):
            rs.early_end(bad)


def test_ring_start_deck_places_the_core_and_stops_at_decisions():
    from benches import ring_start as rs
    from urtide import ring
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    text, t_up = rs.deck(env, rs.CASES[0])
    lines = text.splitlines()
    core = [ln for ln in lines if ln.split()[-1:] == ["osc_core"]]
    assert len(core) == 1 and core[0].split()[3] == "ren"      # the ring's en: the kicker's
    assert f".include {ring.HARNESS}" in lines
    assert not any(ln.split()[-1:] == ["osc_lanes"] for ln in lines)
    # the lanes as the start needs them: the harness's osc_lane0 (lane 0's buffer), once, with
    # the specification's lane load as the deck's .param
    assert [ln.split()[-1] for ln in lines if ln.split()[-1:] in (["osc_lane0"], ["phase_buf"])] \
        == ["osc_lane0"]
    assert f".param lane_load={LANE_LOAD}" in lines
    assert f"stop when time > {t_up + rs.CHECK_STEP:.6e}" in lines
    assert "echo early_end $&decided" in lines


def test_ring_start_reruns_a_case_with_half_the_step_on_timestep_too_small(monkeypatch, tmp_path):
    from benches import ring_start as rs
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N",
           "dir": tmp_path}
    decks = []

    def fake_run(text, folder, name, **kw):
        decks.append(text)
        if len(decks) == 1:
            raise SpiceError("ngspice run x failed: doAnalyses: TRAN:  Timestep too small")
        raise SpiceError("stop here")             # the rerun's own outcome is not tested

    monkeypatch.setattr(rs, "run", fake_run)
    with pytest.raises(SpiceError, match="stop here"):
        rs.run_case(env, rs.CASES[0])
    assert f"tran {rs.TSTEP} " in decks[0] and f"tran {rs.RETRY_TSTEP} " in decks[1]
    # any other failure is not rerun
    decks.clear()
    monkeypatch.setattr(rs, "run", lambda *a, **k: (decks.append(a[0]),
                                                    (_ for _ in ()).throw(SpiceError("singular"))))
    with pytest.raises(SpiceError, match="singular"):
        rs.run_case(env, rs.CASES[0])
    assert len(decks) == 1
