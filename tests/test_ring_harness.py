"""Tests of spice/ring_harness.spice, the oscillator path as the ring benches hold it: its
subcircuits place the blocks of spice/pll.spice's oscillator with the same loads, every ring
node carries one buffer input of each kind, and the ring decks of urtide.ring place both.
The files are read as text; no simulation is run."""

from pathlib import Path

import pytest

from urtide import ring

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "spice" / "ring_harness.spice"
PLL = ROOT / "spice" / "pll.spice"


def subckts(text):
    """{name: (ports, [element lines as word lists])} of a SPICE text, continuation lines
    joined; a .subckt without its .ends fails."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            assert cur is None, f"nested .subckt {w[1]}"
            cur = (w[1], w[2:], [])
        elif w[0].lower() == ".ends":
            assert cur is not None, "an .ends without its .subckt"
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(w)
    assert cur is None, f".subckt {cur[0]} has no .ends"
    return out


def _elements(name):
    return subckts(HARNESS.read_text())[name][1]


def _pll():
    return subckts(PLL.read_text())["pll"][1]


def _block(elements, cell):
    """The element lines that place cell (its last word), as {instance: nets}."""
    return {w[0]: w[1:-1] for w in elements if w[-1] == cell}


def _caps(elements):
    """{net: sorted values} of the two-terminal capacitors to vss (C lines and cap_cmim)."""
    out = {}
    for w in elements:
        if w[0][0] in "cC" and w[2] == "vss":
            out.setdefault(w[1], []).append(w[3])
        elif len(w) > 3 and w[3] == "cap_cmim":
            out.setdefault(w[1], []).append(" ".join(q for q in w[3:] if q != "m=1"))
    return {k: sorted(v) for k, v in out.items()}


def test_the_harness_has_its_three_subcircuits_with_their_ports():
    sub = subckts(HARNESS.read_text())
    assert sorted(sub) == ["osc_core", "osc_lane0", "osc_lanes"]
    phases = [f"ph{k}" for k in range(8)]
    lanes = [f"clk{k}" for k in range(8)]
    assert sub["osc_core"][0] == ["vctrl", "en", "ren", "ereg", "b4", "b3", "b2", "b1", "b0",
                                  *phases,
                                  "vbp", "vring", "vdd_ro", "vdd", "vss"]
    assert sub["osc_lanes"][0] == [*phases, *lanes, "vbp", "en", "vdd", "vss"]
    assert sub["osc_lane0"][0] == [*phases, "clk0", "vbp", "en", "vdd", "vss"]


def test_the_core_places_the_oscillator_of_the_loop():
    core, pll = _elements("osc_core"), _pll()
    # the harness's V2I and ring draw from vdd_ro (a bench's ammeter), the loop's from vdd;
    # the V2I's enable is the loop's en_ring, the ring's the kicker's ren
    rename = {"vdd_ro": "vdd", "en": "en_ring", "ereg": "en_reg"}
    for cell in ("bias", "ldo", "v2i", "ring"):
        mine = {k: [rename.get(n, n) for n in v] for k, v in _block(core, cell).items()}
        theirs = _block(pll, cell)
        if cell in ("bias", "ldo"):
            # the loop's bias enable, and the regulator's bias_on, is en_bias (low only in the
            # power-down, ring off); the harness holds the bias on
            theirs = {k: [{"en_bias": "vdd"}.get(n, n) for n in v] for k, v in theirs.items()}
        if cell == "ring":
            theirs = {k: [{"band4": "b4", "band3": "b3", "band2": "b2", "band1": "b1",
                           "band0": "b0"}.get(n, n) for n in v] for k, v in theirs.items()}
        assert mine == theirs, cell
    assert [w[1:6] for w in core if w[0] == "xmcpd"] == \
        [["ib_cp", "ib_cp", "vss", "vss", "sg13_lv_nmos"]]
    # the oscillator's wire loads are the loop's, net by net
    pll_caps = _caps(pll)
    for net, vals in _caps(core).items():
        assert pll_caps[net] == vals, net


def test_the_lanes_load_every_ring_node_as_the_loop_does():
    lanes, pll = _elements("osc_lanes"), _pll()
    count = {f"ph{k}": [0, 0] for k in range(8)}
    for nets in _block(lanes, "phase_buf").values():
        inp, inn = nets[0], nets[1]
        count[inp][0] += 1
        count[inn][1] += 1
        assert int(inp[2:]) % 4 == int(inn[2:]) % 4 and inp != inn
    assert count == {f"ph{k}": [1, 1] for k in range(8)}
    assert ring.BUFFER_INPUTS_PER_NODE == 1 + 1
    bufs = {k: [{"en": "en_ring"}.get(n, n) for n in v]
            for k, v in _block(lanes, "phase_buf").items()}
    assert bufs == _block(pll, "phase_buf")
    caps = _caps(lanes)
    pll_caps = _caps(pll)
    for k in range(8):
        # ph0 and ph4, the drawn ring's last stage's outputs, carry 1.1 fF less wire (the trim
        # of spice/pll.spice)
        wire = "{8.9f*cap_cpara}" if k in (0, 4) else "{10f*cap_cpara}"
        assert caps[f"ph{k}"] == pll_caps[f"ph{k}"] == [wire]
    # each lane: its 100 fF load and its dclk wire, lane 0 the divider's input, every other
    # lane the kit capacitor that stands in for it (in the loop the divider itself on clk0)
    for k in range(8):
        extra = ["10f"] if k == 0 else ["cap_cmim w=2.53u l=2.53u"]
        assert caps[f"clk{k}"] == sorted(["100f", "{8f*cap_cpara}", *extra])
        assert sorted(v for v in pll_caps[f"clk{k}"]) == \
            sorted(["{8f*cap_cpara}"] + ([] if k == 0 else extra))
    assert [w[1] for w in pll if w[-1] == "divider"] == ["clk0"]


def test_lane0_loads_every_ring_node_with_two_buffer_inputs_as_the_lanes_do():
    lane0, lanes = _elements("osc_lane0"), _elements("osc_lanes")
    # lane 0 as osc_lanes has it: its buffer, its dclk wire, and the lane load, here the
    # deck's .param lane_load (urtide.spec.LANE_LOAD) in place of the literal 100 fF
    assert _block(lane0, "phase_buf") == {"xbuf0": _block(lanes, "phase_buf")["xbuf0"]}
    assert [w for w in lane0 if w[0] == "cw_dclk0"] == [w for w in lanes if w[0] == "cw_dclk0"]
    assert [w for w in lane0 if w[0] == "cl0"] == [["cl0", "clk0", "vss", "{lane_load}"]]
    assert [w for w in lanes if w[0] == "cl0"] == [["cl0", "clk0", "vss", "100f"]]
    # each phase's wire, as osc_lanes
    assert [w for w in lane0 if w[0].startswith("cw_ph")] == \
        [w for w in lanes if w[0].startswith("cw_ph")]
    # every node: one buffer input of lane 0's buffer or a stand-in for each of the two
    stand = {w[1]: w for w in lane0 if w[0].startswith("xcin")}
    assert sorted(stand) == [f"ph{k}" for k in range(8)]
    for k in range(8):
        w = stand[f"ph{k}"]
        assert " ".join(w[3:-1]) == ring.DUMMY_LOAD and w[2] == "vss"
        m = int(w[-1].removeprefix("m="))
        assert m + (1 if k in (0, 4) else 0) == ring.BUFFER_INPUTS_PER_NODE


def test_the_ring_deck_places_both_subcircuits_once():
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N", "vdd": 1.2}
    head = ring.deck_head(env, "t")
    assert head.count(f".include {ring.HARNESS}") == 1
    assert head.count(ring.OSC_CORE) == 1 and head.count(ring.OSC_LANES) == 1
    ports = subckts(HARNESS.read_text())
    for line, name in ((ring.OSC_CORE, "osc_core"), (ring.OSC_LANES, "osc_lanes")):
        w = line.split()
        assert w[-1] == name and len(w) - 2 == len(ports[name][0])


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(AssertionError, match="no .ends"):
        subckts(".subckt a x y\nr1 x y 1k\n")


def test_ldo_loops_stand_in_lanes_carry_the_loops_phase_wires():
    # bench ldo_loop writes the phase wires itself (stand_in_lanes): they must be the
    # harness's osc_lanes wires, the trim of spice/pll.spice included
    from benches import ldo_loop
    theirs = {w[1]: w[3] for w in _elements("osc_lanes") if w[0].startswith("cw_ph")}
    mine = {w.split()[1]: w.split()[3] for w in ldo_loop.stand_in_lanes()
            if w.startswith("cw_ph")}
    assert len(mine) == 8 and mine == theirs
