"""Tests of urtide.bench, the shell of every command bench: the corner's environment, the
convergence switches, the two-at-a-time runner, the printed figures and the one exit."""

import threading
import time

import pytest

from urtide import bench
from urtide.spice import SpiceError


def test_corner_env_outside_signoff_raises(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
              "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.setenv(k, "1.14" if k == "SIGNOFF_VDD" else "x")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    env = bench.corner_env()
    assert env["vdd"] == 1.14 and env["temp"] == 105.0 and str(env["dir"]) == "x"
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SpiceError, match="SIGNOFF_VDD"):
        bench.corner_env()


def test_flag_takes_only_its_values(monkeypatch):
    monkeypatch.delenv("URTIDE_X", raising=False)
    assert bench.flag("URTIDE_X") == "0"
    monkeypatch.setenv("URTIDE_X", "1")
    assert bench.flag("URTIDE_X") == "1"
    assert bench.flag("URTIDE_X", ("0", "1", "kicks")) == "1"
    for bad in ("yes", "1 ", ""):
        monkeypatch.setenv("URTIDE_X", bad)
        with pytest.raises(SpiceError, match="URTIDE_X must be one of 0, 1"):
            bench.flag("URTIDE_X")


def test_two_at_a_time_keeps_the_order_and_runs_two_at_once():
    running, most = [0], [0]
    lock = threading.Lock()

    def job(k):
        def run():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1
            return k * k
        return run

    assert bench.two_at_a_time([job(k) for k in range(5)]) == [0, 1, 4, 9, 16]
    assert most[0] == 2


def test_print_figures_and_the_exit(capsys):
    bench.print_figures([("band", 5), ("power_mw", "4.01")])
    assert capsys.readouterr().out == "band = 5\npower_mw = 4.01\n"

    def fails():
        bench.print_figures([("figure", 1)])
        raise SpiceError("the deck broke")

    assert bench.run(fails, "bench x") == 1
    out, err = capsys.readouterr()
    assert out.splitlines()[0] == "figure = 1"
    assert out.splitlines()[1].startswith("cpu_s = ")
    assert "bench x failed: the deck broke" in err
    # every error of urtide is one of ERRORS; a bug of the bench is not caught
    for exc in (ValueError("v"), KeyError("k"), OSError("o"), RuntimeError("r")):
        def raises(exc=exc):
            raise exc
        assert bench.run(raises, "b") == 1
    with pytest.raises(TypeError):
        bench.run(lambda: None + 1, "b")
    assert bench.run(lambda: None, "b", post=True) == 0
    assert capsys.readouterr().out.splitlines()[-2].startswith("post_cpu_s = ")


def test_child_cpu_counts_waited_children():
    import subprocess
    import sys
    before = bench.child_cpu_s()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert bench.child_cpu_s() > before


def test_stage_writes_stderr_and_appends_to_the_progress_file(monkeypatch, tmp_path, capsys):
    progress = tmp_path / "p.log"
    monkeypatch.setenv("URTIDE_PROGRESS", str(progress))
    bench.stage("loop", "preset")
    bench.stage("loop", "start run")
    assert progress.read_text().splitlines() == ["loop: preset", "loop: start run"]
    assert capsys.readouterr().err.splitlines() == ["loop: preset", "loop: start run"]
    monkeypatch.delenv("URTIDE_PROGRESS")
    bench.stage("loop", "settled run")
    assert progress.read_text().count("\n") == 2
    assert capsys.readouterr().err == "loop: settled run\n"


def test_stage_into_a_missing_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("URTIDE_PROGRESS", str(tmp_path / "nowhere" / "p.log"))
    with pytest.raises(OSError):
        bench.stage("loop", "preset")
