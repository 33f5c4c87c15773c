"""Tests of the SPICE files that benches include in place of circuit text of their own: the
pump's bench stimulus (spice/pump_code.spice, spice/pump_commands.spice), the fb driver
(spice/fb_driver.spice), the whole loop's bench lines (spice/loop_bench.spice, also
tests/test_benches.py) and the figure-printing control block (spice/print_figures.spice):
each file holds what its header says, and the decks and Python that include it place it where
its lines belong and name the sources it leaves them. The files are read as text; no
simulation is run."""

import re

import pytest

from benches import ring_start
from urtide import blocks, noise
from urtide.spice import ROOT

SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"


def _elements(text):
    """The element lines of a SPICE text as word lists (comments, blank lines and dot cards
    left out, continuation lines joined)."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += ln[1:].split()
        elif ln.strip() and ln.lstrip()[0] not in "*.":
            out.append(ln.split())
    return out


def _deck(name):
    return (BENCHES / name).read_text()


def _root_includes(text):
    """The project files that a deck includes as .include $ROOT/FILE, in order."""
    return re.findall(r"^\.include \$ROOT/(\S+)$", text, re.MULTILINE)


def test_every_root_include_of_a_deck_is_a_file_under_spice():
    seen = set()
    for deck in sorted(BENCHES.glob("*.sp")):
        for rel in _root_includes(deck.read_text()):
            assert rel.startswith("spice/") and (ROOT / rel).is_file(), (deck.name, rel)
            seen.add(rel)
    assert {"spice/pump_code.spice", "spice/pump_commands.spice", "spice/fb_driver.spice",
            "spice/print_figures.spice", "spice/divider.spice",
            "spice/ring_harness.spice"} <= seen


# ------------------------------------------------------------ the pump's stimulus

def test_pump_code_is_code_1100_with_en_high_through_1k():
    el = _elements((SPICE / "pump_code.spice").read_text())
    src = {w[0].lower(): w[1:] for w in el if w[0][0] in "vV"}
    res = {w[0].lower(): w[1:] for w in el if w[0][0] in "rR"}
    assert src == {"v3": ["c3", "0", "{vdd}"], "v2": ["c2", "0", "{vdd}"], "v1": ["c1", "0", "0"],
                   "v0": ["c0", "0", "0"], "ven": ["cen", "0", "{vdd}"]}
    assert res == {"r3": ["c3", "icp3", "1k"], "r2": ["c2", "icp2", "1k"],
                   "r1": ["c1", "icp1", "1k"], "r0": ["c0", "icp0", "1k"],
                   "ren": ["cen", "en", "1k"]}
    assert len(el) == 10 and not any(w[0].lower().startswith(".subckt") for w in el)


@pytest.mark.parametrize("deck", ["cp_match.sp", "pfd_reset.sp", "pfd_cp_offset.sp"])
def test_the_pump_decks_include_the_code_lines_before_their_pump(deck):
    text = _deck(deck)
    lines = text.splitlines()
    inc = lines.index(".include $ROOT/spice/pump_code.spice")
    # the 20 uA reference of the bench's own, before the code lines; the pump after them
    assert "Iref vdd ibias 20u" in lines[:inc]
    pump = [i for i, ln in enumerate(lines) if ln.split()[-1:] == ["cp"]][0]
    assert pump > inc
    # no code source of the deck's own beside the file's
    assert not any(w[0].lower() in ("v3", "v2", "v1", "v0", "ven", "ren") for w in _elements(text))
    # what the control block alters of them exists in the file
    names = {w[0].lower() for w in _elements((SPICE / "pump_code.spice").read_text())}
    for src in re.findall(r"^alter (\S+) dc", text, re.MULTILINE):
        if src.lower() in ("v3", "v2", "v1", "v0", "ven"):
            assert src.lower() in names


def test_pump_commands_are_the_resistors_and_inverters_after_vsu_and_vsd():
    el = _elements((SPICE / "pump_commands.spice").read_text())
    assert [w[0].lower() for w in el] == ["rsu", "rsd", "xu1", "xu2", "xu3", "xu4",
                                         "xd1", "xd2", "xd3", "xd4"]
    assert el[0][1:] == ["su", "sui", "1k"] and el[1][1:] == ["sd", "sdi", "1k"]
    inv = {w[0].lower(): w[1:3] for w in el if w[-1] == "sg13g2_inv_1"}
    # inverters take the output first: up two stages after su, upb three; dn and dnb alike
    assert inv == {"xu1": ["sun", "sui"], "xu2": ["up", "sun"], "xu3": ["sup", "sun"],
                   "xu4": ["upb", "sup"], "xd1": ["sdn", "sdi"], "xd2": ["dn", "sdn"],
                   "xd3": ["sdp", "sdn"], "xd4": ["dnb", "sdp"]}
    # its sources are the including deck's
    assert not any(w[0][0] in "vV" for w in el)


def test_cp_match_and_the_pump_legs_place_the_commands_after_their_sources():
    lines = _deck("cp_match.sp").splitlines()
    inc = lines.index(".include $ROOT/spice/pump_commands.spice")
    assert lines[inc - 2:inc] == ["Vsu su 0 dc 0", "Vsd sd 0 dc 0"]
    stim = blocks._pump_stimulus(False)
    inc = stim.index(f".include {SPICE / 'pump_commands.spice'}")
    assert stim[inc - 2:inc] == ["vsu su 0 0", "vsd sd 0 0"]
    assert stim.index("xdut up upb dn dnb icp3 icp2 icp1 icp0 en ib_cp out vdd 0 cp") < inc
    # with the PFD driving the pump, no commands
    assert not any("pump_commands" in ln or ln.startswith("vsu") for ln in
                   blocks._pump_stimulus(True))


# ------------------------------------------------------------ the fb driver

def _subckt(text, name):
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", name]]
    assert len(start) == 1
    end = lines.index(f".ends {name}", start[0])
    return lines[start[0]].split()[2:], _elements("\n".join(lines[start[0] + 1:end]))


def test_the_fb_driver_is_two_kit_buffers_in_parallel():
    ports, el = _subckt((SPICE / "fb_driver.spice").read_text(), "fb_driver")
    assert ports == ["out", "in", "vdd", "vss"]
    assert [w[1:] for w in el] == [["out", "in", "vdd", "vss", "sg13g2_buf_1"]] * 2


def test_the_pll_and_the_benches_place_the_one_fb_driver():
    pll = _elements((SPICE / "pll.spice").read_text())
    assert [w for w in pll if w[-1] == "fb_driver"] == [
        ["xfbdrv", "fb", "fb_div", "vdd", "vss", "fb_driver"]]
    assert not any(w[-1] == "sg13g2_buf_1" for w in pll)
    # bench pfd_cp_offset: fb from its divider output stage's fbd
    text = _deck("pfd_cp_offset.sp")
    assert "spice/fb_driver.spice" in _root_includes(text)
    el = _elements(text)
    assert [w for w in el if w[-1] == "fb_driver"] == [["XFBD", "fb", "fbd", "vdd", "0",
                                                        "fb_driver"]]
    assert [w for w in el if w[1:2] == ["fb"] and w[-1].startswith("sg13g2_buf")] == []
    # bench ring_start: the divider's fb_div, as in the loop
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    deck, _ = ring_start.deck(env, ring_start.CASES[0])
    lines = deck.splitlines()
    assert f".include {SPICE / 'fb_driver.spice'}" in lines
    assert "xfbdrv fb fb_div vdd 0 fb_driver" in lines
    assert not any(ln.split()[-1:] == ["sg13g2_buf_1"] for ln in lines)
    assert noise.FB_DRIVER == SPICE / "fb_driver.spice"


def test_the_offset_deck_includes_the_project_files_from_root():
    env = {"vdd": 1.2, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "H", "SIGNOFF_NETLIST": "N"}
    text = blocks.offset_deck(env, 0.56)
    assert "$ROOT" not in text
    inc = [ln.split()[1] for ln in text.splitlines() if ln.startswith(".include ")]
    assert inc[:2] == ["H", "N"]
    for rel in _root_includes(_deck("pfd_cp_offset.sp")):
        assert str(ROOT / rel) in inc
    assert all(not p.startswith(str(ROOT)) or (ROOT / p).is_file() for p in inc)


# ------------------------------------------------------------ the loop's bench lines

def test_loop_bench_places_the_pll_its_reference_resistor_and_eight_lane_loads():
    el = _elements((SPICE / "loop_bench.spice").read_text())
    assert el[0] == ["rref", "refs", "ref", "50"]
    assert el[1][0] == "xpll" and el[1][-1] == "pll"
    assert el[2:] == [[f"cl{k}", f"clk{k}", "0", "{lane_load}"] for k in range(8)]


# ------------------------------------------------------------ the printing block

def test_print_figures_is_one_control_block_over_the_decks_figures():
    lines = (SPICE / "print_figures.spice").read_text().splitlines()
    cards = [ln for ln in lines if ln.startswith(".")]
    assert cards == [".control", ".endc"]
    assert "foreach fmt_fig $fmt_figs" in lines
    assert any(ln.strip().startswith('echo "$fmt_fig = ') for ln in lines)


@pytest.mark.parametrize("deck", ["bias_op.sp", "pfd_pulse.sp"])
def test_the_decks_hand_their_figures_to_the_printing_block(deck):
    lines = _deck(deck).splitlines()
    inc = lines.index(".include $ROOT/spice/print_figures.spice")
    # between the deck's control block and a last one that holds the usage line alone
    assert lines[inc - 1] == ".endc" and lines[inc + 1] == ".control"
    rest = [ln for ln in lines[inc + 2:] if not ln.startswith("*")]
    assert rest == ["shell python3 $ROOT/urtide/usage.py ngspice", ".endc", ".end"]
    # one digit count a figure, each figure computed by the deck
    nd = [ln for ln in lines[:inc] if ln.startswith("compose fmt_nd values ")]
    figs = [ln for ln in lines[:inc] if ln.startswith("set fmt_figs = ( ")]
    assert len(nd) == 1 and len(figs) == 1
    names = figs[0][len("set fmt_figs = ( "):].rstrip(" )").split()
    assert len(nd[0].split()[3:]) == len(names) and len(set(names)) == len(names)
    body = "\n".join(lines[:inc])
    for name in names:
        assert re.search(rf"^let {name} = |foreach fmt_fig [^\n]*\b{name}\b", body,
                         re.MULTILINE), name
    # and no copy of the block's own lines in the deck
    assert not any(ln.strip().startswith(("let fmt_k = ", "echo \"$fmt_fig = ")) for ln in lines)
