"""Tests of urtide.spice, the ngspice runner, on tiny decks that need no kit models (a
pulse source, a resistor and a capacitor): a clean run with a known answer, and each way a
run must fail (an error line in the log, no end marker, a non-zero exit code, an
unexpected or a missing 'stop when'), and read_wrdata's checks on real ngspice output
(header, ragged and short files).

Each run is one ngspice process on one thread (the runner's .spiceinit), well under a
second. The runner's .spiceinit loads the kit's OSDI models, so PDK_ROOT must be set; a
machine without ngspice or the kit fails these tests, it does not skip them.
"""

import math
import os

import numpy as np
import pytest

from urtide import spice
from urtide.spice import SpiceError, meas_values, read_wrdata, run, stop_lines

TAU = 1e-9                      # 1 kOhm * 1 pF
T_STEP = 1e-9                   # the pulse rises at 1 ns (1 ps edge)
T_HALF = T_STEP + math.log(2) * TAU      # v(out) crosses 0.5 V at 1.693 ns


def rc_deck(control, tstop="30n"):
    """1 V pulse through 1 kOhm into 1 pF; control: lines after the 'tran'."""
    return "\n".join([
        "* rc: a 1 V pulse through 1 kOhm into 1 pF (tau = 1 ns)",
        "v1 in 0 pulse(0 1 1n 1p 1p 5n 10n)",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".control",
        f"tran 10p {tstop} 0 10p",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


WRITE = ["set wr_singlescale", "set wr_vecnames", "wrdata w.txt v(in) v(out)"]


# ---------------------------------------------------------------- clean runs

def test_run_clean_deck_known_answer(tmp_path):
    log = run(rc_deck(["meas tran t_half when v(out)=0.5 rise=1", "echo urtide_done"]),
              tmp_path, "clean")
    got = meas_values(log, ["t_half"])["t_half"]
    assert got == pytest.approx(T_HALF, abs=15e-12)
    assert (tmp_path / "clean.sp").exists() and (tmp_path / "clean.log").exists()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_read_wrdata_known_answer(tmp_path):
    run(rc_deck(WRITE + ["echo urtide_done"]), tmp_path)
    w = read_wrdata(tmp_path / "w.txt", ["v(in)", "v(out)"])
    t = w["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(30e-9)
    assert np.all(np.diff(t) > 0)
    # the columns are in the order asked: v(in) is the pulse, v(out) the RC response
    assert np.interp(3e-9, t, w["v(in)"]) == pytest.approx(1.0, abs=1e-6)
    want = 1 - math.exp(-(3e-9 - T_STEP) / TAU)
    assert np.interp(3e-9, t, w["v(out)"]) == pytest.approx(want, abs=2e-3)
    # names are matched case-insensitively
    w2 = read_wrdata(tmp_path / "w.txt", ["V(IN)", "V(OUT)"])
    np.testing.assert_array_equal(w2["V(OUT)"], w["v(out)"])


# ---------------------------------------------------------------- the log scan

# Each of these decks exits 0 and echoes the end marker: only the log scan can catch it.
@pytest.mark.parametrize("line", [
    "meas tran t_bad when v(out)=5",            # a measure that fails
    "sett xtrtol=7",                            # a mistyped control line, skipped by ngspice
    "wrdata w2.txt v(in) v(nonode)",            # a vector that does not exist
    "print v(nonode)",                          # the same, through checkvalid
])
def test_run_error_line_in_log_raises(tmp_path, line):
    with pytest.raises(SpiceError, match="error lines"):
        run(rc_deck([line, "echo urtide_done"]), tmp_path)


# ---------------------------------------------------------------- the end marker

def test_run_without_end_marker_raises(tmp_path):
    with pytest.raises(SpiceError, match="urtide_done"):
        run(rc_deck(["echo the deck forgot its marker"]), tmp_path)


def test_run_end_marker_must_stand_alone(tmp_path):
    with pytest.raises(SpiceError, match="urtide_done"):
        run(rc_deck(["echo not yet urtide_done"]), tmp_path)


# ---------------------------------------------------------------- the exit code

def test_run_nonzero_exit_raises(tmp_path):
    # the log is clean and holds the marker: only the exit code tells
    with pytest.raises(SpiceError, match="exit code 3"):
        run(rc_deck(["echo urtide_done", "quit 3"]), tmp_path)


def test_run_missing_include_raises(tmp_path):
    deck = rc_deck(["echo urtide_done"]).replace("r1 in", ".include nofile.sp\nr1 in", 1)
    with pytest.raises(SpiceError, match="exit code 1"):
        run(deck, tmp_path)


def test_run_time_out_raises(tmp_path):
    # 10 million time steps: far longer than the 0.3 s allowed
    deck = rc_deck(["echo urtide_done"], tstop="10u").replace("tran 10p 10u 0 10p",
                                                              "tran 1p 10u 0 1p")
    with pytest.raises(SpiceError, match="did not end"):
        run(deck, tmp_path, timeout_s=0.3)


# ---------------------------------------------------------------- stop when


def stop_deck(level="0.5", extra=()):
    """The RC deck ended by 'stop when v(out) > level' (the stop set before the tran)."""
    return "\n".join([
        "* rc, stopped at an event",
        "v1 in 0 pulse(0 1 1n 1p 1p 5n 10n)",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".control",
        f"stop when v(out) > {level}",
        "tran 10p 30n 0 10p",
        *WRITE,
        *extra,
        "echo urtide_done",
        ".endc",
        ".end",
    ]) + "\n"


def test_run_stop_is_an_error_unless_expected(tmp_path):
    with pytest.raises(SpiceError, match="error lines"):
        run(stop_deck(), tmp_path)


def test_run_expected_stop_passes_and_ends_at_the_event(tmp_path):
    log = run(stop_deck(), tmp_path, expect_stop=True)
    assert "simulation interrupted" in log
    w = read_wrdata(tmp_path / "w.txt", ["v(in)", "v(out)"])
    # the run ended at the first time point past 0.5 V (10 ps steps), not at 30 ns
    assert w["time"][-1] == pytest.approx(T_HALF, abs=25e-12)
    assert w["v(out)"][-1] > 0.5 and w["v(out)"][-2] <= 0.5


def test_run_expected_stop_that_never_comes_raises(tmp_path):
    with pytest.raises(SpiceError, match="ran to its end"):
        run(stop_deck(level="5"), tmp_path, expect_stop=True)


def test_run_expected_stop_still_fails_on_other_errors(tmp_path):
    with pytest.raises(SpiceError, match="error lines"):
        run(stop_deck(extra=["meas tran t_bad when v(out)=5"]), tmp_path, expect_stop=True)
    with pytest.raises(SpiceError, match="exit code 3"):
        run(stop_deck(extra=["echo urtide_done", "quit 3"]), tmp_path, expect_stop=True)


def test_run_optional_stop_passes_whether_or_not_the_event_comes(tmp_path):
    log = run(stop_deck(), tmp_path / "met", expect_stop=True, stop_optional=True)
    assert "simulation interrupted" in log
    w = read_wrdata(tmp_path / "met" / "w.txt", ["v(in)", "v(out)"])
    assert w["time"][-1] == pytest.approx(T_HALF, abs=25e-12)
    run(stop_deck(level="5"), tmp_path / "never", expect_stop=True, stop_optional=True)
    w = read_wrdata(tmp_path / "never" / "w.txt", ["v(in)", "v(out)"])
    assert w["time"][-1] == pytest.approx(30e-9, abs=1e-12)


def test_run_optional_stop_still_fails_on_other_errors(tmp_path):
    with pytest.raises(SpiceError, match="error lines"):
        run(stop_deck(extra=["meas tran t_bad when v(out)=5"]), tmp_path, expect_stop=True,
            stop_optional=True)


# ---------------------------------------------------------------- read_wrdata

@pytest.fixture
def wave(tmp_path):
    """A real wrdata file: time, v(in), v(out) of the RC deck."""
    run(rc_deck(WRITE + ["echo urtide_done"]), tmp_path)
    return tmp_path / "w.txt"


@pytest.mark.parametrize("names", [
    ["v(out)", "v(in)"],           # the vectors in the other order
    ["v(in)", "v(ref)"],           # another vector
    ["v(in)"],                     # one too few
    ["v(in)", "v(out)", "v(fb)"],  # one too many
])
def test_read_wrdata_header_must_name_the_vectors(wave, names):
    with pytest.raises(SpiceError, match="header"):
        read_wrdata(wave, names)


def test_read_wrdata_without_vecnames_raises(tmp_path):
    # without 'set wr_vecnames' the first line is a row of numbers
    run(rc_deck(["set wr_singlescale", "wrdata w.txt v(in) v(out)", "echo urtide_done"]),
        tmp_path)
    with pytest.raises(SpiceError, match="header"):
        read_wrdata(tmp_path / "w.txt", ["v(in)", "v(out)"])


def test_read_wrdata_without_singlescale_raises(tmp_path):
    # without 'set wr_singlescale' each vector comes with its own time column
    run(rc_deck(["set wr_vecnames", "wrdata w.txt v(in) v(out)", "echo urtide_done"]),
        tmp_path)
    with pytest.raises(SpiceError, match="header"):
        read_wrdata(tmp_path / "w.txt", ["v(in)", "v(out)"])


@pytest.mark.parametrize("cut", [
    lambda ln: ln[:-1] + [" ".join(ln[-1].split()[:2])],     # last row lost its last column
    lambda ln: ln[:-1] + [ln[-1][:len(ln[-1]) // 2]],         # cut in the middle of a number
    lambda ln: ln[:40] + [ln[40] + " 1.0e-3"] + ln[41:],      # one row with a column too many
])
def test_read_wrdata_ragged_row_raises(wave, cut):
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(cut(lines)) + "\n")
    with pytest.raises(SpiceError, match="unreadable row"):
        read_wrdata(wave, ["v(in)", "v(out)"])


def test_read_wrdata_every_row_a_column_too_many_raises(wave):
    # the header is right but every row holds an extra column
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join([lines[0]] + [ln + " 0.0" for ln in lines[1:]]) + "\n")
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(wave, ["v(in)", "v(out)"])


@pytest.mark.parametrize("keep", [1, 2])
def test_read_wrdata_too_few_rows_raises(wave, keep):
    # header and one row (keep=2), or the header alone (keep=1)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:keep]) + "\n")
    with pytest.raises(SpiceError, match="rows"):
        read_wrdata(wave, ["v(in)", "v(out)"])


def test_read_wrdata_missing_or_empty_file_raises(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "none.txt", ["v(in)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SpiceError, match="header"):
        read_wrdata(tmp_path / "empty.txt", ["v(in)"])


# ---------------------------------------------------------------- meas_values

def test_meas_values_missing_or_repeated_raises():
    log = "t_half              =  1.693000e-09\nt_rise = 2.2e-09\nt_rise = 2.3e-09\n"
    assert meas_values(log, ["t_half"]) == {"t_half": pytest.approx(1.693e-9)}
    with pytest.raises(SpiceError, match="0 times"):
        meas_values(log, ["t_fall"])
    with pytest.raises(SpiceError, match="2 times"):
        meas_values(log, ["t_rise"])
    # a name is matched whole: t_half is not found in t_half2
    with pytest.raises(SpiceError, match="0 times"):
        meas_values("t_half2 = 1e-9\n", ["t_half"])


# ---------------------------------------------------------------- the environment

def test_spiceinit_without_kit_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.spiceinit_text()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))          # a kit folder with no models
    with pytest.raises(SpiceError, match="missing"):
        spice.spiceinit_text()


def test_kit_is_here():
    # the runner's set-up needs the kit: say so plainly when it is not there
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the runner's tests need the kit"
    assert "osdi" in spice.spiceinit_text()


# ---------------------------------------------------------------- deck_param

def write_run(folder, header_vdd="1.14", deck_extra=(), header_extra=()):
    """A run folder as signoff leaves a command bench's: a header with the corner's
    .param vdd, and a deck that includes it by absolute path and a netlist by a quoted
    relative one."""
    (folder / "sub").mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join([
        "* ss corner", ".lib /nokit/models/cornerMOSlv.lib mos_ss", ".temp 105",
        f".param vdd={header_vdd}", *header_extra]) + "\n")
    (folder / "sub" / "cells.spice").write_text(".subckt r2 a b\nr1 a b 1k\n.ends\n"
                                                 ".param rload = 2k\n")
    deck = folder / "loop.sp"
    deck.write_text("\n".join([
        "* loop deck", f".include {folder / 'header.spice'}", '.include "sub/cells.spice"',
        "vdd vdd 0 {vdd}", *deck_extra, ".end"]) + "\n")
    return deck


def test_deck_param_from_an_included_header(tmp_path):
    deck = write_run(tmp_path)
    assert spice.deck_param(deck, "vdd") == 1.14
    assert spice.deck_param(deck, "VDD") == 1.14
    # a parameter of the deck itself, with spaces around '='
    deck2 = write_run(tmp_path / "b", deck_extra=[".param  fref = 50e6  ndiv=12"])
    assert spice.deck_param(deck2, "fref") == 50e6
    assert spice.deck_param(deck2, "ndiv") == 12.0


@pytest.mark.parametrize("kw, match", [
    (dict(header_extra=[".param vdd=1.26"]), "2 times"),          # defined twice
    (dict(deck_extra=[".PARAM vdd = 1.2"]), "2 times"),
    (dict(header_vdd="{1.2*0.95}"), "plain number"),               # an expression
])
def test_deck_param_ambiguous_or_garbled_raises(tmp_path, kw, match):
    with pytest.raises(SpiceError, match=match):
        spice.deck_param(write_run(tmp_path, **kw), "vdd")


def test_deck_param_missing_raises(tmp_path):
    deck = write_run(tmp_path)
    with pytest.raises(SpiceError, match="0 times"):
        spice.deck_param(deck, "vss")
    (tmp_path / "header.spice").unlink()                 # the include is gone
    with pytest.raises(SpiceError, match="missing"):
        spice.deck_param(deck, "vdd")
    with pytest.raises(SpiceError, match="missing"):
        spice.deck_param(tmp_path / "none.sp", "vdd")


# ---------------------------------------------------------------- stop_lines

def test_stop_lines_accepts_the_two_lines_after_the_condition():
    # as the loop deck (d_cosim, bridges) prints a met stop: another doAnalyses message
    lines = ["Reference value :  4.00000e-09",
             "1 : condition met: stop  when v(fb) > 0.6000",
             "doAnalyses: Too many iterations without convergence",
             "",
             "tran simulation interrupted",
             "urtide_done"]
    accepted, found = stop_lines(lines)
    assert found and accepted == {2, 4}


def test_stop_lines_refuses_the_lines_without_a_met_condition():
    lines = ["doAnalyses: Too many iterations without convergence",
             "tran simulation interrupted"]
    assert stop_lines(lines) == (set(), False)


def test_stop_lines_refuses_other_lines_after_the_condition():
    # the condition, then an error before the interruption: nothing is accepted
    lines = ["1 : condition met: stop when v(fb) > 0.6",
             "Error: timestep too small",
             "doAnalyses: Too many iterations without convergence",
             "tran simulation interrupted"]
    assert stop_lines(lines) == (set(), False)


def test_write_spiceinit_is_atomic_and_idempotent(tmp_path):
    from urtide import spice

    path = spice.write_spiceinit(tmp_path)
    text = path.read_text()
    assert text == spice.spiceinit_text() and "set num_threads=1" in text
    ino = path.stat().st_ino
    spice.write_spiceinit(tmp_path)                 # same text: the file is left alone
    assert path.stat().st_ino == ino
    path.write_text("garbled\n")                     # a stale or cut file is replaced whole
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == text
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]   # no temporary file left
