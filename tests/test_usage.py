"""Tests of urtide.usage: each bench run's record of its CPU and wall time, and CI's table of
them. Known answers from made-up /proc lines and logs; the table on the mini run tree of
tests/cases/usage/ (its README gives each figure); the ngspice record through a copy of
/bin/sh named ngspice, whose child the recorder must find."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urtide import usage
from urtide.usage import UsageError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "usage"
# /proc/PID/stat of a process named "ng (spice) x": utime 100, stime 50, cutime 30,
# cstime 20 ticks, started at tick 1000 after boot
STAT = ("4242 (ng (spice) x) S 1 4242 4242 0 -1 4194304 100 0 0 0 100 50 30 20 20 0 1 0 "
        "1000 1000000 100 18446744073709551615 0 0 0 0 0 0 0 0 0 0 0 0 17 3 0 0 0 0 0")


def test_proc_usage_known_answer():
    cpu, wall = usage.proc_usage(STAT, "25.00 180.00\n", 100)
    assert cpu == pytest.approx(2.0)          # (100 + 50 + 30 + 20) / 100
    assert wall == pytest.approx(15.0)        # 25 s - 1000 / 100


def test_proc_usage_counts_children_and_ticks():
    # utime and stime alone would give 1.5 s; at 50 ticks a second 4.0 s
    cpu, wall = usage.proc_usage(STAT, "25.00 180.00\n", 50)
    assert cpu == pytest.approx(4.0)
    assert wall == pytest.approx(5.0)


@pytest.mark.parametrize("stat, up", [("4242 ng S 1 2 3", "25.0"), (STAT[:60], "25.0"),
                                      (STAT, ""), (STAT, "abc"), (STAT, "5.0")])
def test_proc_usage_garbled_fails(stat, up):
    with pytest.raises(UsageError):
        usage.proc_usage(stat, up, 100)


def test_own_usage_is_this_process():
    cpu, wall = usage.usage_of("self")
    times = os.times()
    assert 0 < cpu <= times.user + times.system + times.children_user + \
        times.children_system + 0.05
    assert wall > 0


def test_parse_usage():
    got = usage.parse_usage("a = 1\ncpu_s = 12.5\n wall_s = 13.0 \npost_cpu_s = 0.2\n")
    assert got == {"cpu_s": 12.5, "wall_s": 13.0, "post_cpu_s": 0.2}


@pytest.mark.parametrize("text", ["cpu_s = 1\ncpu_s = 2\n", "cpu_s = abc\n",
                                  "cpu_s = -1\n", "wall_s = nan\n"])
def test_parse_usage_garbled_fails(text):
    with pytest.raises(UsageError):
        usage.parse_usage(text)


def test_run_usage_sums_deck_and_post(tmp_path):
    (tmp_path / "run.log").write_text("cpu_s = 20.0\nwall_s = 21.0\n")
    (tmp_path / "post.log").write_text("post_cpu_s = 0.5\npost_wall_s = 0.6\n")
    assert usage.run_usage(tmp_path) == pytest.approx((20.5, 21.6))


def test_run_usage_missing_and_half(tmp_path):
    (tmp_path / "command.log").write_text("no record\n")
    assert usage.run_usage(tmp_path) is None
    (tmp_path / "command.log").write_text("cpu_s = 3.0\n")
    with pytest.raises(UsageError):
        usage.run_usage(tmp_path)


def test_corner_of():
    corners = ["tt", "ss", "ss_cold"]
    assert usage.corner_of("tt_ndiv_12.0", corners) == "tt"
    assert usage.corner_of("ss_cold_s3", corners) == "ss_cold"
    assert usage.corner_of("ss_s3", corners) == "ss"
    assert usage.corner_of("ssx", corners) == "ssx"


def test_time_file(tmp_path):
    f = tmp_path / "a.time"
    f.write_text("Command exited with non-zero status 1\n1.5 0.5 3.0\n")
    assert usage.time_file(f) == pytest.approx((2.0, 3.0))
    assert usage.time_file(tmp_path / "missing.time") is None
    f.write_text("1.5 0.5\n")
    with pytest.raises(UsageError):
        usage.time_file(f)


@pytest.mark.parametrize("walls", [(21.0, 42.0), (42.0, 21.0)])
def test_collect_takes_the_longest_run_in_either_order(tmp_path, walls):
    for k, w in enumerate(walls):
        run = tmp_path / "b" / f"tt_s{k + 1}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"cpu_s = {10 * (k + 1)}.0\nwall_s = {w}\n")
    rows = usage.collect(tmp_path, {"b": 2.0}, ["tt"], "spec")
    assert len(rows) == 1
    r = rows[0]
    assert (r.bench, r.corner, r.runs, r.missing) == ("b", "tt", 2, 0)
    assert r.cpu_s == pytest.approx(30.0)
    assert r.longest_s == pytest.approx(42.0)
    assert r.minutes == 2.0


def test_table_of_the_mini_tree():
    text, complete = usage.table(CASES / "tree", CASES / "signoff")
    lines = text.splitlines()
    row = {tuple(ln.split()[:4]): ln.split() for ln in lines if ln.startswith("mini")}
    # cmd at ss: 30 s of CPU, 70 s of wall against 3 minutes: 39 %, over a third
    ss = row[("mini", "spec", "cmd", "ss")]
    assert ss[4:9] == ["1", "0.5", "1.2", "3", "39%"]
    assert "over a third" in " ".join(ss)
    tt = row[("mini", "spec", "cmd", "tt")]
    assert tt[4:9] == ["1", "1.0", "0.8", "3", "28%"]
    # deckb: two samples, 20 + 0.5 + 40 + 1.5 s, the longest 43.4 s, signoff's 30 minutes
    deck = row[("mini", "spec", "deckb", "tt")]
    assert deck[4:9] == ["2", "1.0", "0.7", "30", "2%"]
    fault = row[("mini", "fault_x", "cmd", "tt")]
    assert "not recorded" in " ".join(fault)
    assert complete                      # a fault run without a record does not fail it
    assert any("signoff run mini: 10.0 CPU-min, 6.7 wall-min in all; benches 2.5, its own "
               "checks and the faults' builds 7.5 CPU-min" in ln for ln in lines)
    assert any(ln.startswith("pytest: 1.0 CPU-min, 1.3 wall-min") for ln in lines)
    # the benches by CPU, the larger first: cmd 90 s (its fault run recorded none), deckb 62 s
    assert "CPU by bench, every corner and fault run in: mini/cmd 1.5, mini/deckb 1.0 " \
        "CPU-min" in lines
    # the bars: the signoff run's 10.0 and pytest's 1.0 CPU-min, 6.7 + 1.3 min
    assert "CI's bars, the timed parts (signoff runs and pytest): 11.0 CPU-min, within 180 " \
        "(within the aim 120); 8.0 min (the longest signoff run and pytest), within 30" in lines


def test_bars_line_known_answers_both_ways():
    # two signoff runs side by side (the longer's wall counts) and pytest
    runs = [(100 * 60.0, 20 * 60.0), (60 * 60.0, 12 * 60.0)]         # (CPU s, wall s)
    line = usage.bars_line(runs, (60.0, 60.0))
    assert "161.0 CPU-min, within 180 (over the aim 120); 21.0 min" in line
    assert line.endswith("within 30")
    line = usage.bars_line(runs[::-1] + [(30 * 60.0, 31 * 60.0)], (60.0, 60.0))
    assert "191.0 CPU-min, over 180 (over the aim 120); 32.0 min" in line
    assert line.endswith("over 30")
    assert "not judged" in usage.bars_line(runs + [None], (60.0, 60.0))
    assert "not judged" in usage.bars_line(runs, None)
    assert "not judged" in usage.bars_line([], (60.0, 60.0))


def test_table_fails_on_a_spec_run_without_record(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(CASES / "tree", tree)
    (tree / "signoff" / "mini" / "spec" / "cmd" / "tt_ndiv_12.0" / "command.log").write_text(
        "crashed\n")
    text, complete = usage.table(tree, CASES / "signoff")
    assert not complete
    assert "INCOMPLETE" in text


def test_table_without_a_configuration_fails(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(CASES / "tree", tree)
    (tree / "signoff" / "mini").rename(tree / "signoff" / "nokit")
    with pytest.raises(UsageError):
        usage.table(tree, CASES / "signoff")


def test_run_main_records_usage_whatever_the_outcome(capsys):
    def fails():
        print("figure = 1")
        raise ValueError("the deck broke")

    assert usage.run_main(fails, "bench x", (ValueError,)) == 1
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[0] == "figure = 1"
    assert lines[1].startswith("cpu_s = ") and lines[2].startswith("wall_s = ")
    assert "bench x failed: the deck broke" in err
    assert usage.run_main(lambda: None, "b", (ValueError,), post=True) == 0
    out, _ = capsys.readouterr()
    assert out.splitlines()[0].startswith("post_cpu_s = ")


def test_ngspice_record_finds_its_ngspice_parent(tmp_path):
    fake = tmp_path / "ngspice"
    shutil.copy("/bin/sh", fake)
    script = ROOT / "urtide" / "usage.py"
    # '; true' keeps the shell from replacing itself with python
    out = subprocess.run([str(fake), "-c", f"{sys.executable} {script} ngspice; true"],
                         capture_output=True, text=True, check=True).stdout
    got = usage.parse_usage(out)
    assert set(got) == {"cpu_s", "wall_s"}


def test_ngspice_record_without_ngspice_fails():
    proc = subprocess.run([sys.executable, str(ROOT / "urtide" / "usage.py"), "ngspice"],
                          capture_output=True, text=True)
    assert proc.returncode == 1
    assert "no process named ngspice" in proc.stderr


@pytest.mark.parametrize("script, label", [
    ("benches/ring_bands.py", "ring_bands"), ("benches/loop.py", "loop bench"),
    ("benches/model.py", "model bench"), ("benches/budget.py", "budget bench"),
    ("benches/ring_core.py", "ring_core"), ("benches/ring_core_buffers.py", "ring_core_buffers"),
    ("benches/v2i_window.py", "v2i_window"), ("benches/ring_spacing.py", "ring_spacing"),
    ("benches/ring_phases.py", "ring_phases"),
    ("benches/standby.py", "standby bench"), ("benches/ring_start.py", "ring_start")])
def test_command_bench_without_signoff_fails_and_records(script, label):
    """Each command bench (and the spacing post script), started without signoff's
    environment, imports, fails with its label, and still records its usage."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(ROOT / script)], capture_output=True,
                          text=True, env=env, cwd=ROOT, timeout=120)
    assert proc.returncode == 1, proc.stderr
    assert f"{label} failed:" in proc.stderr
    got = usage.parse_usage(proc.stdout)
    pre = "post_" if script.endswith("ring_phases.py") else ""
    assert set(got) == {pre + "cpu_s", pre + "wall_s"}



def test_ci_bars_each_bar_both_ways():
    assert usage.ci_bars(29.0, 119.0, 8) == (
        "CPU within 180 CPU-min (within the aim 120); wall within 30 min on 8 cores "
        "(this machine: 8 cores)")
    # the CPU between the aim and the bar, the wall over: wall and CPU not swapped
    assert usage.ci_bars(31.0, 150.0, 2) == (
        "CPU within 180 CPU-min (over the aim 120); wall over 30 min on 8 cores "
        "(this machine: 2 cores)")
    assert usage.ci_bars(20.0, 181.0, 8).startswith("CPU over 180 CPU-min (over the aim 120); "
                                                    "wall within 30")


def test_ci_command_refuses_a_garbled_figure():
    script = Path(usage.__file__)
    ok = subprocess.run([sys.executable, str(script), "ci", "44.8", "271.4"],
                        capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout.startswith("CPU over 180 CPU-min")
    for args in (["ci", "x", "1"], ["ci", "nan", "1"], ["ci", "-1", "1"], ["ci", "1"]):
        bad = subprocess.run([sys.executable, str(script), *args], capture_output=True,
                             text=True)
        assert bad.returncode != 0 and bad.stdout == ""
