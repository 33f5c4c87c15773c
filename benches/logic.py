"""The logic bench (signoff bench `logic`, no corners): rtl/pll_ctrl.sv closed around the
loop model, and its reset test.

1. benches/logic/logic_tb.sv (benches/logic/logic_corner.sv: pll_ctrl closed around the
   model; benches/logic/reg_bus.svh, its register-port tasks, on the include path) with
   rtl/pll_ctrl.sv and the model model/pll_model.sv, compiled once into a Verilator binary
   (--binary --timing, 2 build jobs, the C++ compiled at -O0: at -O1 the compile took 2.4
   times as long and saved less than it cost) and run from the project's root once a corner,
   two at a time, with +corner=NAME +model_params=model/params/NAME.txt for NAME = tt, ss,
   ff, ss_cold, ff_hot (urtide.spec.CORNERS: the committed model parameters of
   signoff/urtide.toml's corners and of the crossings of signoff/pvt.toml); the counts of
   the runs are added up.
2. benches/logic/reset_tb.sv with rtl/pll_ctrl.sv and rtl/pll_ctrl_cosim.sv under Icarus
   (iverilog -g2012, vvp).

Prints each simulator's log, then the figures
    failures = N         failed checks of both benches (a hang counts as one)
    cases = N            the cases of the row logic_cases
    unknown_outputs = N  outputs found x or z after reset in the Icarus reset test
and the CPU time of the compile and the runs (of this script's child processes). Exits 1,
with no figure, when a file or tool is missing, a build fails, a simulator crashes (exits
non-zero: the benches end with $finish whatever their checks gave), times out, or leaves
a figure out of its log. Once it has
printed its figures it exits 0 even when checks failed: a failed check shows as failures
above 0, which fails the row logic_bench. (signoff takes no figure from a command that
exits non-zero; `signoff run --only faults` showed that such an exit turns the planted
fault's failed checks into a run without a value, which is not a catch.)

For development, `--model FILE` compiles another model file in place of
model/pll_model.sv.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from urtide import bench
from urtide.model import ROOT
from urtide.spec import CORNERS   # every corner with committed parameters

BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "pll_model.sv"
PARAMS = [ROOT / "model" / "params" / f"{c}.txt" for c in CORNERS]

VL_FIGURES = ("vl_failures", "vl_cases", "vl_others")
RESET_FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class BenchError(RuntimeError):
    """The bench could not run: it has no figures to give."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(cmd, cwd, log, timeout):
    """Run cmd; its output goes to log. Returns (returncode, text)."""
    try:
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{Path(cmd[0]).name} timed out after {timeout} s") from exc
    text = proc.stdout + proc.stderr
    Path(log).write_text(text)
    return proc.returncode, text


def figures(text, names):
    """The integer figures `names` from a log: each a whole line `name = N`, exactly once."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.fullmatch(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise BenchError(f"figure {m.group(1)} printed twice")
            try:
                found[m.group(1)] = int(m.group(2))
            except ValueError as exc:
                raise BenchError(f"figure {m.group(1)} is not a count: {m.group(2)}") from exc
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"figures missing from the log: {', '.join(missing)}")
    return found


def echo(text, skip):
    """Print a simulator's log, without the lines that carry its own figures."""
    for line in text.splitlines():
        m = FIGURE_LINE.fullmatch(line)
        if m and m.group(1) in skip:
            continue
        print(line)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", type=Path, help="another model file (development)")
    args = ap.parse_args(argv)

    model = args.model.resolve() if args.model else MODEL
    needed = [BENCH / "logic_tb.sv", BENCH / "logic_corner.sv", BENCH / "reg_bus.svh",
              BENCH / "reset_tb.sv", RTL / "pll_ctrl.sv", RTL / "pll_ctrl_cosim.sv", model] + PARAMS
    missing = [str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
               for p in needed if not p.is_file()]
    if missing:
        raise BenchError("missing: " + ", ".join(missing))

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = bench.child_cpu_s()

    # 1. the Verilator bench around the model
    vl_dir = out / "vl"
    if vl_dir.exists():
        shutil.rmtree(vl_dir)
    rc, text = run([tool("verilator"), "--binary", "--timing", "-j", "2", "-Wno-fatal",
                    "-CFLAGS", "-O0", "--top-module", "logic_tb", "-Mdir", vl_dir, f"-I{BENCH}",
                    BENCH / "logic_tb.sv", BENCH / "logic_corner.sv", RTL / "pll_ctrl.sv",
                    model], ROOT, out / "verilator_build.log", timeout=1200)
    binary = vl_dir / "Vlogic_tb"
    if rc != 0 or not binary.is_file():
        print(text[-4000:])
        raise BenchError(f"the Verilator build failed (exit {rc})")
    t_build = bench.child_cpu_s() - t0

    def one_corner(corner):
        return run([binary, f"+corner={corner}", f"+model_params=model/params/{corner}.txt"],
                   ROOT, out / f"logic_tb_{corner}.log", timeout=1200)

    results = bench.two_at_a_time([lambda c=c: one_corner(c) for c in CORNERS])
    vl = {n: 0 for n in VL_FIGURES}
    for corner, (rc, text) in zip(CORNERS, results):
        print(f"== logic_tb, corner {corner}")
        echo(text, VL_FIGURES)
        got = figures(text, VL_FIGURES)
        if rc != 0:
            raise BenchError(f"the Verilator bench at {corner} exited {rc}")
        for n in VL_FIGURES:
            vl[n] += got[n]
    t_vl = bench.child_cpu_s() - t0 - t_build
    shutil.rmtree(vl_dir)  # 160 MB of objects; the logs stay

    # 2. the Icarus reset test
    vvp_file = out / "reset_tb.vvp"
    rc, text = run([tool("iverilog"), "-g2012", "-o", vvp_file, BENCH / "reset_tb.sv",
                    RTL / "pll_ctrl.sv", RTL / "pll_ctrl_cosim.sv"], ROOT,
                   out / "iverilog.log", timeout=600)
    if rc != 0 or not vvp_file.is_file():
        print(text)
        raise BenchError(f"iverilog failed (exit {rc})")
    rc, text = run([tool("vvp"), "-n", vvp_file], ROOT, out / "reset_tb.log", timeout=1200)
    echo(text, RESET_FIGURES)
    rs = figures(text, RESET_FIGURES)
    if rc != 0:
        raise BenchError(f"the reset test exited {rc}")
    t_all = bench.child_cpu_s() - t0

    failures = vl["vl_failures"] + rs["failures"]
    print(f"info: CPU time of the child processes: Verilator build {t_build:.1f} s, "
          f"bench runs ({len(CORNERS)} corners) {t_vl:.1f} s, reset test {t_all - t_build - t_vl:.1f} s, "
          f"total {t_all:.1f} s")
    print(f"info: other cases (bad inputs) run: {vl['vl_others']}")
    print("== figures")
    bench.print_figures([("failures", failures), ("cases", vl["vl_cases"]),
                         ("unknown_outputs", rs["unknown_outputs"])])
    if failures:
        print(f"logic: {failures} failed checks (listed above as FAIL lines)")
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "logic"))
