"""Tests of the control logic in rtl/.

- The Icarus bench tests/cases/pll_ctrl_tb.sv passes on rtl/pll_ctrl.sv, and fails
  when an output is unknown after reset (a deliberate bug patched into a copy).
- benches/cosim_smoke.sp co-simulates rtl/pll_ctrl_cosim.sv in ngspice through
  d_cosim (Icarus, and Verilator through vlnggen) and prints the preset codes and
  the time locked rises.
A missing tool fails a test; nothing here is skipped.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "cosim_smoke.sp"
COSIM_SOURCES = [RTL / "pll_ctrl_cosim.sv", RTL / "pll_ctrl.sv"]

# Time locked rises in the smoke deck: pll_ctrl asserts locked at the 50th clk_ref
# rising edge after its reset is released (at 1 ps); the deck's ref crosses vdd/2
# first at 2.05 ns and then every 20 ns.
LOCK_AT_US = (2.05 + 49 * 20.0) * 1e-3

# The model line of the smoke deck, and the one that loads a vlnggen library.
ICARUS_MODEL = 'simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"]'
VERILATOR_MODEL = 'simulation="./pll_ctrl_cosim.so"'
# The deck checks that its simulation file is there before it runs.
ICARUS_CHECK = "fopen sim_fh pll_ctrl_cosim.vvp"
VERILATOR_CHECK = "fopen sim_fh pll_ctrl_cosim.so"

# d_cosim output nodes of the smoke deck, most significant bit first.
DOUT_NODES = (
    ["band4_d", "band3_d", "band2_d", "band1_d", "band0_d"]
    + ["icp3_d", "icp2_d", "icp1_d", "icp0_d", "s2_d", "s1_d", "s0_d"]
    + ["hold_d", "en_cp_d", "en_ring_d", "en_div_d", "locked_d", "search_fail_d"]
)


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


# ------------------------------------------------------------ Icarus bench

BENCH_FIGURES = ["failures", "cases", "unknown_outputs"]


def run_bench(tmp_path, ctrl_source):
    vvp_file = tmp_path / "pll_ctrl_tb.vvp"
    build = run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", vvp_file, CASES / "pll_ctrl_tb.sv",
         ctrl_source],
        tmp_path,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    return run([tool("vvp"), "-n", vvp_file], tmp_path)


def test_bench_passes(tmp_path):
    result = run_bench(tmp_path, RTL / "pll_ctrl.sv")
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figs = figures(log, BENCH_FIGURES)
    assert figs == {"failures": 0, "cases": 17, "unknown_outputs": 0}, log
    assert "FAIL" not in log
    # lock timing, as stated in rtl/pll_ctrl.sv's header
    assert "info: locked rose 50 clk_ref edges after rst_n rose" in log


def test_unknown_output_after_reset_fails_the_bench(tmp_path):
    patch = CASES / "pll_ctrl_band_no_reset.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    broken = tmp_path / "pll_ctrl.sv"
    applied = run(
        [tool("patch"), "-s", "--fuzz=0", "-o", broken, RTL / "pll_ctrl.sv", patch],
        tmp_path,
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert broken.read_text() != (RTL / "pll_ctrl.sv").read_text()
    result = run_bench(tmp_path, broken)
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    figs = figures(log, BENCH_FIGURES)
    assert figs["unknown_outputs"] >= 1 and figs["failures"] >= 1, log
    assert "output band is unknown" in log


def test_missing_figure_fails():
    good = "failures = 0\ncases = 17\nunknown_outputs = 0\n"
    assert figures(good, BENCH_FIGURES)["cases"] == 17
    with pytest.raises(AssertionError):
        figures("failures = 0\ncases = 17\n", BENCH_FIGURES)
    with pytest.raises(AssertionError):
        figures(good + "failures = 0\n", BENCH_FIGURES)
    with pytest.raises(ValueError):
        figures("failures = none\ncases = 17\nunknown_outputs = 0\n", BENCH_FIGURES)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(pytest.fail.Exception):
        tool("iverilog")


# ---------------------------------------------------- ngspice co-simulation

SMOKE_FIGURES = [
    "band_code", "icp_code", "s_code", "en_code", "hold_code", "search_fail_code",
    "codes_valid_ns", "codes_steady", "locked_at_us",
]


def build_vvp(folder, band, ndiv, *defines):
    out = folder / "pll_ctrl_cosim.vvp"
    build = run(
        [tool("iverilog"), "-g2012", "-Wall", f"-DBAND={band}", f"-DNDIV={ndiv}",
         *[f"-D{d}" for d in defines], "-o", out, *COSIM_SOURCES],
        folder,
    )
    assert build.returncode == 0, build.stdout + build.stderr


def run_deck(folder, deck_text=None):
    """Run the smoke deck (or a variant of its text) from `folder`."""
    deck = DECK
    if deck_text is not None:
        deck = folder / "cosim_smoke_variant.sp"
        deck.write_text(deck_text)
    return run([tool("ngspice"), "-b", deck], folder)


def check_smoke(result, band, ndiv):
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    figs = figures(log, SMOKE_FIGURES)
    assert figs["band_code"] == band, log
    assert figs["icp_code"] == ndiv, log
    assert figs["s_code"] == ndiv - 8, log
    assert figs["en_code"] == 7, log
    assert figs["hold_code"] == 0 and figs["search_fail_code"] == 0, log
    assert figs["codes_steady"] == 1, log
    assert 0 <= figs["codes_valid_ns"] < 0.2, log
    assert abs(figs["locked_at_us"] - LOCK_AT_US) < 0.005, log
    return figs


@pytest.mark.parametrize("band, ndiv", [(13, 12), (6, 8)])
def test_cosim_smoke_icarus(tmp_path, band, ndiv):
    build_vvp(tmp_path, band, ndiv)
    figs = check_smoke(run_deck(tmp_path), band, ndiv)
    assert figs["codes_valid_ns"] > 0  # d_cosim gives 0 at the operating point


def test_cosim_op_preset(tmp_path):
    """With -DOP_PRESET and `~` on the preset-1 bits, the operating point has the codes."""
    band, ndiv = 13, 12
    preset = (
        [(band >> (4 - i)) & 1 for i in range(5)]
        + [(ndiv >> (3 - i)) & 1 for i in range(4)]
        + [((ndiv - 8) >> (2 - i)) & 1 for i in range(3)]
        + [0, 1, 1, 1, 0, 0]
    )
    text = DECK.read_text()
    lines = text.splitlines(keepends=True)
    start = next(i for i, l in enumerate(lines) if l.startswith("actrl "))
    end = next(i for i in range(start, len(lines)) if "] pll_ctrl_cosim" in lines[i])
    block = "".join(lines[start:end + 1])
    for node, bit in zip(DOUT_NODES, preset):
        if bit:
            block, count = re.subn(rf"(?<![\w~]){node}\b", "~" + node, block)
            assert count == 1, node
    build_vvp(tmp_path, band, ndiv, "OP_PRESET")
    result = run_deck(tmp_path, "".join(lines[:start]) + block + "".join(lines[end + 1:]))
    figs = check_smoke(result, band, ndiv)
    assert figs["codes_valid_ns"] == 0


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
         "--top-module", "pll_ctrl_cosim", "pll_ctrl_cosim.v", RTL / "pll_ctrl.sv"],
        tmp_path,
    )
    assert (tmp_path / "pll_ctrl_cosim.so").exists(), build.stdout + build.stderr
    text = DECK.read_text()
    assert text.count(ICARUS_MODEL) == 1 and text.count(ICARUS_CHECK) == 1
    text = text.replace(ICARUS_MODEL, VERILATOR_MODEL).replace(ICARUS_CHECK, VERILATOR_CHECK)
    check_smoke(run_deck(tmp_path, text), band, ndiv)
