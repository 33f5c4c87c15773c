"""Tests of the control logic's own code in rtl/ and of the logic bench's script.

- rtl/pll_ctrl.sv is lint clean under Verilator -Wall and synthesises with no latch
  (Yosys); the latch check fails on a module that has one.
- rtl/pll_ctrl_cosim.sv: +print_preset prints dout's value out of reset for the
  defines given; benches/cosim_smoke.sp co-simulates it (built with -DSTART_TRACKING)
  in ngspice through d_cosim with Icarus and with Verilator (vlnggen), and with
  -DOP_PRESET and the `~` that +print_preset gives, the operating point has the codes.
- the ring's restarts (tests/cases/restart_tb.sv, Icarus, a synthetic ring that can come
  up latched): RESTART, RING's retry, the stopped-ring rule in TRACK and FAIL after the
  last start, cycle for cycle, and the lock-from-reset and wake timings unchanged by them.
- the power-down (tests/cases/powerdown_tb.sv, Icarus, the same synthetic ring): control
  bit powerdown, PWRDN's outputs and read-back, its exit through BIAS and RING, cycle for
  cycle.
- benches/logic.py: its figure parser, and its refusal to run without its files.
The logic bench itself (its cases and figures) is signoff's bench `logic`, not a test.
A missing tool fails a test; nothing here is skipped.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic as logic_bench
from urtide import logic

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
DECK = ROOT / "benches" / "cosim_smoke.sp"
COSIM_SOURCES = [RTL / "pll_ctrl_cosim.sv", RTL / "pll_ctrl.sv"]

# Time locked rises in the smoke deck: with START_TRACKING pll_ctrl raises locked at the
# 27th clk_ref rising edge after its reset is released (at 1 ps), as its header states;
# the deck's ref crosses vdd/2 first at 2.05 ns and then every 20 ns.
LOCK_AT_US = (2.05 + 26 * 20.0) * 1e-3
# Time ref_ok rises in the smoke deck: the reference's Gray pair (ref_div counted from 0 at
# every rising edge, the registered Gray code of its bits 2:1) first moves at the 3rd rising
# edge after the release, 42.05 ns; the fb side (fb crosses vdd/2 at 5.05 ns and every 20 ns)
# samples it at 45.05 ns, re-times it at 65.05 ns and sees the move at its 3rd fb edge after
# it, 85.05 ns (rtl/pll_ctrl.sv, port ref_ok).
REF_OK_AT_NS = 5.05 + 4 * 20.0

# The model line of the smoke deck, and the one that loads a vlnggen library.
ICARUS_MODEL = 'simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"]'
VERILATOR_MODEL = 'simulation="./pll_ctrl_cosim.so"'
# The deck checks that its simulation file is there before it runs.
ICARUS_CHECK = "fopen sim_fh pll_ctrl_cosim.vvp"
VERILATOR_CHECK = "fopen sim_fh pll_ctrl_cosim.so"

# d_cosim output nodes of the smoke deck, most significant bit first (the loop deck's too).
DOUT_NODES = [n + "_d" for n in logic.OUT_NODES]

LATCH_CHECK = "select -assert-none t:$dlatch* t:$_DLATCH*"


def tool(name):
    """Path of a tool on PATH; the test fails (does not skip) without it."""
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(cmd, cwd, timeout=600):
    return subprocess.run(
        [str(c) for c in cmd], cwd=cwd, capture_output=True, text=True, timeout=timeout
    )


def figures(text, names):
    """The `name = value` figures `names` from a log; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise AssertionError(f"figure {m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise AssertionError(f"figures missing from the log: {missing}")
    return found


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        tool("iverilog")


def test_smoke_figure_reader():
    good = "band_code = 13\nicp_code = 12\n"
    assert figures(good, ["band_code", "icp_code"]) == {"band_code": 13, "icp_code": 12}
    with pytest.raises(AssertionError):
        figures("band_code = 13\n", ["band_code", "icp_code"])
    with pytest.raises(AssertionError):
        figures(good + "band_code = 13\n", ["band_code", "icp_code"])
    with pytest.raises(ValueError):
        figures("band_code = x\nicp_code = 12\n", ["band_code", "icp_code"])


# ------------------------------------------------------------ lint and latches

def test_lint_clean(tmp_path):
    result = run([tool("verilator"), "--lint-only", "-Wall", RTL / "pll_ctrl.sv"], tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "%Warning" not in log and "%Error" not in log, log


def yosys_latch_check(tmp_path, source, top):
    return run([tool("yosys"), "-q", "-p",
                f"read_slang {source}; synth -top {top}; {LATCH_CHECK}"], tmp_path)


def test_no_latch(tmp_path):
    result = yosys_latch_check(tmp_path, RTL / "pll_ctrl.sv", "pll_ctrl")
    assert result.returncode == 0, result.stdout + result.stderr


def test_latch_check_catches_a_latch(tmp_path):
    src = tmp_path / "has_latch.sv"
    src.write_text(
        "module has_latch (input logic en, input logic d, output logic q);\n"
        "  always_latch if (en) q = d;\n"
        "endmodule\n"
    )
    result = yosys_latch_check(tmp_path, src, "has_latch")
    assert result.returncode != 0, result.stdout + result.stderr


# ------------------------------------------------------------ the cosim wrapper

PUMP_CODE = 12   # the register block's table at reset: code 1100 at every N (rtl/pll_ctrl.sv)


def preset_bits(band, ndiv, tracking):
    """The preset of dout, most significant first, with the reset pump code table
    (PUMP_CODE at every N): tracking hold 0, en_cp and en_ring 1, en_div 0 (released at
    1 ps, so that the divider starts from its reset state); the cold start hold 1 and all
    off; ref_ok 0 and en_bias (the last bit) 1 out of reset either way."""
    bits = [(band >> (4 - i)) & 1 for i in range(5)]
    bits += [(PUMP_CODE >> (3 - i)) & 1 for i in range(4)]
    bits += [((ndiv - 8) >> (2 - i)) & 1 for i in range(3)]
    bits += [0, 1, 1, 0, 0, 0, 0] if tracking else [1, 0, 0, 0, 0, 0, 0]
    bits += [0]   # ref_ok
    bits += [1]   # en_bias
    return "".join(str(b) for b in bits)


def build_vvp(folder, band, ndiv, *defines):
    out = folder / "pll_ctrl_cosim.vvp"
    build = run(
        [tool("iverilog"), "-g2012", f"-DBAND={band}", f"-DNDIV={ndiv}",
         *[f"-D{d}" for d in defines], "-o", out, *COSIM_SOURCES],
        folder,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    return out


def print_preset(folder, vvp_file):
    result = run([tool("vvp"), "-n", vvp_file, "+print_preset"], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [l for l in result.stdout.splitlines() if l.strip()]
    assert len(lines) == 1, result.stdout
    m = re.fullmatch(r"preset_dout = ([01]{21})", lines[0])
    assert m, lines[0]
    return m.group(1)


@pytest.mark.parametrize("band, ndiv, tracking", [(13, 12, True), (6, 8, True),
                                                  (13, 12, False), (27, 10, False)])
def test_print_preset(tmp_path, band, ndiv, tracking):
    defines = ["START_TRACKING"] if tracking else []
    vvp_file = build_vvp(tmp_path, band, ndiv, *defines)
    assert print_preset(tmp_path, vvp_file) == preset_bits(band, ndiv, tracking)


def test_preset_through_urtide_logic(tmp_path):
    """urtide.logic builds and reads the preset as the loop deck's logic and as the register
    block's pump code table (what benches loop, model and budget take from it)."""
    bits = logic.build_logic(tmp_path / "loop", 13, 12)
    assert "".join(str(b) for b in bits) == preset_bits(13, 12, True)
    assert (tmp_path / "loop" / "pll_ctrl_cosim.vvp").is_file()   # the loop deck's d_cosim file
    assert logic.pump_code(bits) == PUMP_CODE
    assert logic.pump_code_table(tmp_path / "table") == {n: PUMP_CODE for n in range(8, 13)}
    with pytest.raises(logic.LogicError, match="failed"):       # N = 13: the RTL refuses it
        logic.preset_bits(tmp_path / "n13", 13)


def test_preset_regulated_through_urtide_logic(tmp_path):
    """build_logic(regulated=True): the same preset with en_reg set (-DREGULATE), the
    regulated mode's loop deck; the direct mode's leaves it clear."""
    direct = logic.build_logic(tmp_path / "direct", 13, 12)
    reg = logic.build_logic(tmp_path / "reg", 13, 12, regulated=True)
    k = logic.OUT_NODES.index("en_reg")
    assert direct[k] == 0 and reg[k] == 1
    assert [b for i, b in enumerate(reg) if i != k] == [b for i, b in enumerate(direct) if i != k]


def test_preset_out_of_range_is_refused(tmp_path):
    vvp_file = build_vvp(tmp_path, 13, 13, "START_TRACKING")
    result = run([tool("vvp"), "-n", vvp_file, "+print_preset"], tmp_path)
    assert result.returncode != 0
    assert "NDIV=13 is outside 8..12" in result.stdout + result.stderr


@pytest.mark.parametrize("band, ndiv", [(13, 12), (2, 9)])
def test_standby_preset(tmp_path, band, ndiv):
    """-DSTANDBY_PRESET: dout out of reset is the standby's (hold 1, the pump, ring and
    divider off, the band and s given), the cold start's outputs; build_wake_logic builds
    it for a deck and checks them."""
    vvp_file = build_vvp(tmp_path, band, ndiv, "STANDBY_PRESET", "WAKE_EDGE=4")
    assert print_preset(tmp_path, vvp_file) == preset_bits(band, ndiv, False)
    bits = logic.build_wake_logic(tmp_path / "deck", band, ndiv, 4)
    assert "".join(str(b) for b in bits) == preset_bits(band, ndiv, False)
    assert (tmp_path / "deck" / "pll_ctrl_cosim.vvp").is_file()


@pytest.mark.parametrize("defines, words", [
    (["STANDBY_PRESET", "START_TRACKING"], "STANDBY_PRESET and START_TRACKING together"),
    (["WAKE_EDGE=4"], "WAKE_EDGE=4 without STANDBY_PRESET"),
    (["STANDBY_PRESET", "WAKE_EDGE=2"], "WAKE_EDGE=2 is outside 3..1023"),
])
def test_standby_preset_misuse_is_refused(tmp_path, defines, words):
    vvp_file = build_vvp(tmp_path, 13, 12, *defines)
    result = run([tool("vvp"), "-n", vvp_file, "+print_preset"], tmp_path)
    assert result.returncode != 0
    assert words in result.stdout + result.stderr


def test_standby_preset_without_a_wake_stays_in_standby(tmp_path):
    """Without -DWAKE_EDGE the wrapper writes nothing: the logic's outputs never leave the
    standby's over 30 reference cycles (model/pll_wake_tb.sv around the loop model)."""
    vvp_file = logic.compile_sv(logic.WAKE_SOURCES, tmp_path, "stay",
                                ["-DBAND=13", "-DNDIV=12", "-DSTANDBY_PRESET"])
    result = run([tool("vvp"), "-n", vvp_file, f"+model_params={ROOT / 'model/params/tt.txt'}",
                  "+tb_cycles=30", "+model_print_edges"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    w = logic.wake_log(result.stdout)
    assert w["band"] == 13 and w["t_ref"].size == 30 and w["t_fb"].size == 0
    assert [bits for _, bits in w["outs"]] == [dict(hold=1, en_cp=0, en_ring=0, en_div=0,
                                                    locked=0)]


# ---------------------------------------------------- ngspice co-simulation

SMOKE_FIGURES = [
    "band_code", "icp_code", "s_code", "en_code", "hold_code", "search_fail_code",
    "codes_valid_ns", "codes_steady", "locked_at_us", "ref_ok_at_ns",
]


def run_deck(folder, deck_text=None):
    """Run the smoke deck (or a variant of its text) from `folder`."""
    deck = DECK
    if deck_text is not None:
        deck = folder / "cosim_smoke_variant.sp"
        deck.write_text(deck_text)
    return run([tool("ngspice"), "-b", deck], folder)


def check_smoke(result, band, ndiv, lock_at_us=LOCK_AT_US, en_code=23):
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figs = figures(log, SMOKE_FIGURES)
    assert figs["band_code"] == band, log
    assert figs["icp_code"] == PUMP_CODE, log
    assert figs["s_code"] == ndiv - 8, log
    assert figs["en_code"] == en_code, log
    assert figs["hold_code"] == 0 and figs["search_fail_code"] == 0, log
    assert figs["codes_steady"] == 1, log
    assert 0 <= figs["codes_valid_ns"] < 0.2, log
    assert abs(figs["locked_at_us"] - lock_at_us) < 0.005, log
    assert abs(figs["ref_ok_at_ns"] - REF_OK_AT_NS) < 0.2, log
    return figs


@pytest.mark.parametrize("band, ndiv", [(13, 12), (6, 8)])
def test_cosim_smoke_icarus(tmp_path, band, ndiv):
    build_vvp(tmp_path, band, ndiv, "START_TRACKING")
    figs = check_smoke(run_deck(tmp_path), band, ndiv)
    assert figs["codes_valid_ns"] > 0  # d_cosim gives 0 at the operating point


def test_cosim_regulated_mode(tmp_path):
    """With -DREGULATE the control bit regulate is set out of reset: en_reg follows
    en_ring, high while the loop tracks (en_code 31 = en_bias, en_reg, en_div, en_ring,
    en_cp; 23 without en_reg)."""
    build_vvp(tmp_path, 13, 12, "START_TRACKING", "REGULATE")
    check_smoke(run_deck(tmp_path), 13, 12, en_code=31)


def test_cosim_lock_start(tmp_path):
    """With -DLOCK_START=12 the detector holds 12 windows as counted: locked rises at the
    15th clk_ref rising edge after the reset is released, 12 edges before the 27th."""
    build_vvp(tmp_path, 13, 12, "START_TRACKING", "LOCK_START=12")
    check_smoke(run_deck(tmp_path), 13, 12, lock_at_us=(2.05 + 14 * 20.0) * 1e-3)


def test_lock_start_out_of_range_is_refused(tmp_path):
    vvp_file = build_vvp(tmp_path, 13, 12, "START_TRACKING", "LOCK_START=24")
    result = run([tool("vvp"), "-n", vvp_file, "+print_preset"], tmp_path)
    assert result.returncode != 0
    assert "LOCK_START=24 is outside 0..23" in result.stdout + result.stderr


def with_tildes(text, preset):
    """The deck's text with `~` before the d_cosim output nodes whose preset bit is 1."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, l in enumerate(lines) if l.startswith("actrl "))
    end = next(i for i in range(start, len(lines)) if "] pll_ctrl_cosim" in lines[i])
    block = "".join(lines[start:end + 1])
    for node, bit in zip(DOUT_NODES, preset):
        if bit == "1":
            block, count = re.subn(rf"(?<![\w~]){node}\b", "~" + node, block)
            assert count == 1, node
    return "".join(lines[:start]) + block + "".join(lines[end + 1:])


def test_cosim_op_preset(tmp_path):
    """With -DOP_PRESET and `~` on the bits that +print_preset gives as 1, the operating
    point has the codes and nothing moves at the start."""
    band, ndiv = 13, 12
    vvp_file = build_vvp(tmp_path, band, ndiv, "START_TRACKING", "OP_PRESET")
    preset = print_preset(tmp_path, vvp_file)
    assert preset == preset_bits(band, ndiv, True)
    figs = check_smoke(run_deck(tmp_path, with_tildes(DECK.read_text(), preset)), band, ndiv)
    assert figs["codes_valid_ns"] == 0


def test_cosim_op_preset_wrong_tilde_shows(tmp_path):
    """A `~` missing on one preset-1 bit (band3) gives that bit inverted."""
    band, ndiv = 13, 12
    vvp_file = build_vvp(tmp_path, band, ndiv, "START_TRACKING", "OP_PRESET")
    preset = print_preset(tmp_path, vvp_file)
    assert preset[1] == "1"
    wrong = preset[:1] + "0" + preset[2:]
    result = run_deck(tmp_path, with_tildes(DECK.read_text(), wrong))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert figures(log, ["band_code"])["band_code"] == band - 8, log


def test_cosim_smoke_without_vvp_fails(tmp_path):
    result = run_deck(tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert "simulation file is not in the folder" in log, log
    assert not re.search(r"^band_code = ", log, re.M), log


def test_cosim_smoke_verilator(tmp_path):
    tool("verilator")
    band, ndiv = 13, 12
    shutil.copy(RTL / "pll_ctrl_cosim.sv", tmp_path / "pll_ctrl_cosim.v")
    build = run(
        [tool("ngspice"), "vlnggen", "--", "--timing", f"-DBAND={band}", f"-DNDIV={ndiv}",
         "-DSTART_TRACKING", "--top-module", "pll_ctrl_cosim", "pll_ctrl_cosim.v",
         RTL / "pll_ctrl.sv"],
        tmp_path,
    )
    assert (tmp_path / "pll_ctrl_cosim.so").exists(), build.stdout + build.stderr
    text = DECK.read_text()
    assert text.count(ICARUS_MODEL) == 1 and text.count(ICARUS_CHECK) == 1
    text = text.replace(ICARUS_MODEL, VERILATOR_MODEL).replace(ICARUS_CHECK, VERILATOR_CHECK)
    check_smoke(run_deck(tmp_path, text), band, ndiv)


# ------------------------------------------------------------ the ring's restarts

RESTART_TB = ROOT / "tests" / "cases" / "restart_tb.sv"

# pll_ctrl's counts (its header), in rising edges of clk_ref: the release synchroniser 2,
# BIAS 64, RING 128, a search of six counts of 68 cycles (five steps and NEAR or VERIFY),
# DIV_OFF 1; locked at the 26th edge counted from TRACK's first; WAKE 2; RESTART 4; the
# lock time-out 512; TRACK_QUIET 16 windows without fb.
RING_ON = 2 + 64                      # en_ring's first rise after the release of rst_n
RING_TO_RELEASE = 128 + 6 * 68 + 1    # RING's entry to RELEASE's (hold falls)
RESTART_SPAN = 4 + 128                # one restart: RESTART, then RING again
RESTART_FIGURES = {
    # no latched start: the timings of the sequence without RESTART
    "ring_on_cycles": RING_ON,
    "release_cycles": RING_ON + RING_TO_RELEASE,
    "lock_cycles": RING_ON + RING_TO_RELEASE + 26,
    # wake: STANDBY sees the write one edge later, WAKE 2, RELEASE 1, then TRACK (pump on)
    "wake_cp_cycles": 1 + 2 + 1,
    "wake_lock_cycles": 1 + 2 + 1 + 25,
    # a start write in TRACK: en_ring low for RESTART's 4 cycles, then a whole RING
    "start_restart_cycles": 4,
    "start_release_cycles": RING_TO_RELEASE,
    # one and two latched starts: one RESTART_SPAN more each
    "latched1_release_cycles": RING_ON + RESTART_SPAN + RING_TO_RELEASE,
    "latched1_lock_cycles": RING_ON + RESTART_SPAN + RING_TO_RELEASE + 26,
    "latched2_lock_cycles": RING_ON + 2 * RESTART_SPAN + RING_TO_RELEASE + 26,
    # never starts: three starts, the search, the end-band trial at code 0, its time-out
    "never_fail_cycles": RING_ON + 2 * RESTART_SPAN + RING_TO_RELEASE + 1 + 512,
    # mended, a start write in FAIL: RING at once, then the search and lock
    "mended_lock_cycles": RING_TO_RELEASE + 26,
    # the ring latched in TRACK half a period after a reference edge: the first window
    # without fb decides at the 3rd rising edge; lol_restart 0 waits for 16 such windows
    "track_latched_lolr1_cycles": 3,
    "track_latched_lolr1_restart_cycles": 4,
    "track_latched_lolr0_cycles": 16 + 2,
    "track_latched_lolr0_restart_cycles": 4,
}


def test_ring_restarts(tmp_path):
    vvp_file = tmp_path / "restart_tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-I", logic.SV_INCLUDE, "-o", vvp_file, RESTART_TB,
                 RTL / "pll_ctrl.sv"], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", vvp_file], tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figs = figures(log, list(RESTART_FIGURES) + ["failures"])
    assert figs["failures"] == 0, log
    got = {k: figs[k] for k in RESTART_FIGURES}
    assert got == RESTART_FIGURES, log


# ------------------------------------------------------------ the power-down

POWERDOWN_TB = ROOT / "tests" / "cases" / "powerdown_tb.sv"
RELEASE_AFTER_RING = 128 + 1          # RING, DIV_OFF: no search (the code kept valid)
POWERDOWN_FIGURES = {
    # the power-down from lock: {en_bias, hold, en_cp, en_ring, en_div, en_reg, locked} =
    # 0100000, band 0 kept (the synthetic ring's search), the control word 8'h28 (powerdown,
    # lol_restart), the status 8'h80 (code_valid; busy 0, standby 0, locked 0)
    "pd_outs": 0b0100000, "pd_band": 0, "pd_ctrl": 0x28, "pd_status": 0x80,
    # the clear, counted from the edge that takes it: en_bias up at it (seen at the next
    # edge), BIAS 64 cycles, RING and DIV_OFF, the release, locked 26 edges after it
    "clear_bias_cycles": 1, "clear_ring_cycles": 64,
    "clear_release_cycles": 64 + RELEASE_AFTER_RING,
    "clear_lock_cycles": 64 + RELEASE_AFTER_RING + 26, "clear_steps": 0, "clear_ctrl": 0x08,
    # in a search: code_valid 0; the clear: BIAS, then a whole search (five steps of 68)
    "pd_search_status": 0x00, "search_ring_cycles": 64,
    "search_release_cycles": 64 + 128 + 6 * 68 + 1, "search_steps": 5 * 68,
    # every bit written: start reads 0, bits 7:6 read 0
    "ff_ctrl": 0x3E,
    # a start written with the clear: the whole search
    "start_release_cycles": 64 + 128 + 6 * 68 + 1, "start_steps": 5 * 68,
    # standby set at the clear: BIAS, then STANDBY (status standby and code_valid), the
    # ring off; the wake without a search
    "standby_bias_cycles": 1, "standby_status": 0xC0, "standby_en_ring": 0,
    "standby_wake_steps": 0,
}


def test_powerdown_state_and_its_exit(tmp_path):
    """Control bit powerdown: PWRDN's outputs and read-back, its exit through BIAS and RING
    with no search when the code is valid, a whole search after one in a search or with a
    start written, standby at the clear, cycle for cycle (tests/cases/powerdown_tb.sv)."""
    vvp_file = tmp_path / "powerdown_tb.vvp"
    build = run([tool("iverilog"), "-g2012", "-I", logic.SV_INCLUDE, "-o", vvp_file,
                 POWERDOWN_TB, RTL / "pll_ctrl.sv"], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", vvp_file], tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figs = figures(log, list(POWERDOWN_FIGURES) + ["failures"])
    assert figs["failures"] == 0, log
    assert {k: int(figs[k]) for k in POWERDOWN_FIGURES} == POWERDOWN_FIGURES, log


def test_powerdown_bit_in_the_rtl():
    """The control word's field 5 and the state: written from reg_wdata[5], read back as
    pd_q, PWRDN's outputs those of the held, stopped states, en_bias its own flop."""
    text = (RTL / "pll_ctrl.sv").read_text()
    assert "assign {w_pd, w_reg, w_lolr, w_manual, w_standby, w_start} = reg_wdata[5:0];" in text
    assert "A_CTRL:   reg_rdata = {2'b00, pd_q, reg_q, lolr_q, manual_q, standby_q, 1'b0};" in text
    assert re.search(r"ST_PWRDN:\s+outs_of = 4'b1000;", text)
    assert "en_bias_q <= 1'b1;" in text and "en_bias_q <= (state_d != ST_PWRDN);" in text
    assert logic.OUT_NODES[-1] == "en_bias" and logic.CONTROL[-1] == "en_bias"


# ---------------------------------------------------- the logic bench's script


def test_logic_figures_parser():
    names = ("vl_failures", "vl_cases")
    text = "case tt: x passed\nvl_failures = 3\nvl_cases = 24\n"
    assert logic_bench.figures(text, names) == {"vl_failures": 3, "vl_cases": 24}
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.figures("vl_failures = 3\n", names)
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.figures(text + "vl_cases = 24\n", names)
    with pytest.raises(logic_bench.BenchError, match="not a count"):
        logic_bench.figures("vl_failures = 3\nvl_cases = 2.5\n", names)
    # a figure only counts as a whole line
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.figures("vl_failures = 3\ninfo: vl_cases = 24 here\n", names)


def test_logic_bench_refuses_a_missing_model(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.main(["--model", str(tmp_path / "no_model.sv")])
