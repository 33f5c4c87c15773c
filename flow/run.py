#!/usr/bin/env python3
"""flow: pll_ctrl through the stock OpenROAD flow, synthesis to the routed, finished design.

Run from the project's root by `make flow` and by bench flow (signoff/urtide.toml):
    python3 flow/run.py

1. The stock OpenROAD-flow-scripts ($FLOW_HOME/Makefile, platform ihp-sg13g2), target
   finish (6_final), with flow/config.mk as DESIGN_CONFIG. Every file it writes lies
   under build/flow/ (WORK_HOME = build/flow, FLOW_VARIANT = base: results/, logs/,
   reports/, objects/ below it; make runs in build/flow/, its output in build/flow/flow.log).
   The folder is emptied first, so each run is the whole flow. Synthesis reads
   rtl/pll_ctrl.sv with read_slang through ORFS's own hook, SYNTH_HDL_FRONTEND = slang
   (the stock scripts/synth_preamble.tcl). A run that writes into $FLOW_HOME fails.
2. Timing: openroad on 6_final.odb, one session a corner (slow, fast), each with that
   corner's one Liberty, parasitics extracted afresh and the SDC read with the tree built
   and a 5 % derate (flow/sta.tcl; logs build/flow/sta_slow.log, sta_fast.log).
3. Routing: the detailed router's DRC report (reports/.../5_route_drc.rpt) and the route
   step's last antenna check (reports/.../drt_antennas.log), each checked against the
   route log's own count (urtide/flow.py).

Prints, only when every step ran and every report was read:
    setup_slack_ns   the worst setup slack over slow and fast (ns)
    hold_slack_ns    the worst hold slack over slow and fast (ns)
    route_violations router DRC violations + nets with antenna violations
and exits 1, printing no figure, when the flow fails or a report is missing or garbled.
"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from urtide.flow import FlowReportError, parse_slack, route_antennas, route_drc, worst_slack
from urtide.usage import run_main

ROOT = Path(__file__).resolve().parent.parent

WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
# The corners of the timing, each with its Liberty (the kit's sg13g2_stdcell) and the
# wiring's factor on resistance and capacitance: the platform's extraction rules are one
# nominal set, widened by 11 % each way for the wiring's spread (the slow corner's wiring
# slow, the fast corner's fast), as far from nominal as the RC corners of this machine's
# sign-off timing (`signoff help timing`: about 11 % for IHP).
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(RuntimeError):
    """The flow or a timing session failed."""


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(cmd, cwd, log, env, timeout):
    """Run CMD with its output in LOG; a non-zero exit or a time-out is an error."""
    with open(log, "w") as out:
        try:
            rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"{cmd[0]} timed out after {timeout} s (log {log})")
    if rc != 0:
        raise FlowError(f"{' '.join(cmd[:3])} ... exited {rc} (log {log})")


def written_into(folder, since):
    """Files under FOLDER modified after the time SINCE."""
    found = []
    for dirpath, _, files in os.walk(folder):
        for name in files:
            p = os.path.join(dirpath, name)
            try:
                if os.lstat(p).st_mtime > since:
                    found.append(p)
            except FileNotFoundError:
                found.append(p)
    return found


def main():
    flow_home = Path(need_env("FLOW_HOME"))
    pdk_root = Path(need_env("PDK_ROOT"))
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no {makefile}")

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = dict(os.environ, PDK=PLATFORM)
    variables = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"URTIDE_ROOT={ROOT}",
                 f"WORK_HOME={WORK}", "FLOW_VARIANT=base"]
    start = time.time() - 1.0
    run(["make", "-f", str(makefile), *variables, "finish"], WORK, WORK / "flow.log", env,
        FLOW_TIMEOUT_S)
    stray = written_into(flow_home, start)
    if stray:
        raise FlowError(f"the flow wrote into $FLOW_HOME: {', '.join(stray[:5])}")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    for f in (odb, results / "6_final.gds"):
        if not f.is_file():
            raise FlowError(f"the flow left no {f}")

    lib_dir = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    slack = {}
    for corner, (lib, scale) in CORNERS.items():
        log = WORK / f"sta_{corner}.log"
        sta_env = dict(env, URTIDE_ODB=str(odb), URTIDE_LIB=str(lib_dir / lib),
                       URTIDE_CORNER=corner, URTIDE_RC_SCALE=str(scale),
                       URTIDE_RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                       URTIDE_SPEF=str(WORK / f"6_final_{corner}.spef"),
                       URTIDE_SDC=str(ROOT / "flow" / "pll_ctrl.sdc"))
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], ROOT, log,
            sta_env, STA_TIMEOUT_S)
        slack[corner] = parse_slack(log.read_text(errors="replace"), corner)
    setup, hold = worst_slack(slack, list(CORNERS))

    route_log = logs / "5_2_route.log"
    drc = route_drc(reports / "5_route_drc.rpt", route_log)
    antennas = route_antennas(reports / "drt_antennas.log", route_log)

    out = os.environ.get("SIGNOFF_DIR")
    if out:
        for f in [WORK / f"sta_{c}.log" for c in CORNERS] + [reports / "5_route_drc.rpt",
                                                             reports / "drt_antennas.log"]:
            shutil.copy(f, Path(out) / f.name)

    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow: CPU of the child processes {use.ru_utime:.0f} s user, "
          f"{use.ru_stime:.0f} s system; slack by corner (setup, hold ns): "
          + ", ".join(f"{c} {s:.3f} {h:.3f}" for c, (s, h) in slack.items())
          + f"; DRC {drc}, antenna nets {antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + antennas}")


if __name__ == "__main__":
    sys.exit(run_main(main, "flow", (FlowError, FlowReportError, OSError)))
