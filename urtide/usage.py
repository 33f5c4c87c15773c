"""The CPU and wall time of Urtide's bench runs: each run records its own, and CI prints
them in one table (`python3 -m urtide.usage table`, the end of .ci/run).

Recording. Every bench run ends by printing two lines into its own log:
    cpu_s = C     user + system time (s) of the bench's process and of every child process
                  that it waited for: utime + stime + cutime + cstime of /proc/PID/stat
    wall_s = W    time (s) from the process's start to that line: /proc/uptime less the
                  process's starttime
A command bench prints them for its own Python process (run_main, whatever the bench's
outcome); a deck prints them for its ngspice process through its last control line,
`shell python3 $ROOT/urtide/usage.py ngspice` (the nearest process above this one whose
name is ngspice); a deck's post script prints post_cpu_s and post_wall_s for its own
process (run_main with post=True).

The table. Every configuration's sign-off run under BUILD/signoff/NAME/ (report.json beside
it): its spec runs, spec/BENCH/RUN/, and the spec runs of each fault, faults/FAULT/run/spec/
BENCH/RUN/ (RUN a corner, a corner with its parameters, or a mismatch sample). A run's
usage is the sum of what its logs recorded (command.log, or run.log and post.log). Rows:
one a bench and corner (the samples of a corner in one row): the runs, their CPU, the
longest run's wall time against the bench's time-out (its `minutes` in signoff/NAME.toml,
signoff's 30 where it sets none). Then each configuration's whole signoff run and the
project's tests, as `make test` timed them (GNU time into BUILD/usage/NAME.time: user,
system and elapsed seconds), and, for each signoff run, the part that is no bench's
(its own checks: DRC, LVS, extraction, the faults' builds), which is the whole less the
benches' sum. A spec run whose logs hold no usage, or a garbled usage line, fails the
table (exit 1); a fault run without one is printed as not recorded (a fault may crash its
bench), and so is a configuration or test run that make did not time.
"""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_MINUTES = 30.0           # signoff's time-out of a run that sets no minutes
# CI's bars on this machine kind (8 cores): the whole CI within CPU_BAR_MIN CPU-minutes, so
# that a 2-core machine finishes inside CI's 120 minutes, and WALL_BAR_MIN minutes; the aim
# CPU_AIM_MIN CPU-minutes
CPU_BAR_MIN = 180.0
CPU_AIM_MIN = 120.0
WALL_BAR_MIN = 30.0
LOGS = ("command.log", "run.log", "post.log")
_USAGE = re.compile(r"^\s*(post_)?(cpu_s|wall_s)\s*=\s*(\S+)\s*$", re.MULTILINE)


class UsageError(RuntimeError):
    """A usage record is missing or garbled."""


# ---------------------------------------------------------------- recording

def proc_usage(stat_text, uptime_text, clk_tck):
    """(cpu_s, wall_s) of a process from the text of its /proc/PID/stat and of
    /proc/uptime: cpu = utime + stime + cutime + cstime, wall = uptime - starttime, the
    stat fields in clock ticks (clk_tck a second). The command name, field 2, is in
    parentheses and may hold spaces; the fields are counted after its closing one."""
    end = stat_text.rfind(")")
    if end < 0:
        raise UsageError(f"not a /proc/PID/stat line: {stat_text[:60]!r}")
    rest = stat_text[end + 1:].split()
    # rest[0] is field 3 (state): field n is rest[n - 3]
    try:
        ticks = [int(rest[n - 3]) for n in (14, 15, 16, 17, 22)]
        uptime = float(uptime_text.split()[0])
    except (IndexError, ValueError) as exc:
        raise UsageError(f"garbled /proc/PID/stat or /proc/uptime: {exc}") from exc
    if clk_tck <= 0:
        raise UsageError(f"clock ticks a second {clk_tck!r}")
    utime, stime, cutime, cstime, start = ticks
    cpu = (utime + stime + cutime + cstime) / clk_tck
    wall = uptime - start / clk_tck
    if wall < 0:
        raise UsageError(f"the process started {-wall:.2f} s after the uptime read")
    return cpu, wall


def usage_of(pid):
    """(cpu_s, wall_s) of a running process, from /proc."""
    stat = Path(f"/proc/{pid}/stat").read_text()
    uptime = Path("/proc/uptime").read_text()
    return proc_usage(stat, uptime, os.sysconf("SC_CLK_TCK"))


def usage_lines(cpu, wall, post=False):
    """The two lines a run records."""
    pre = "post_" if post else ""
    return [f"{pre}cpu_s = {cpu:.1f}", f"{pre}wall_s = {wall:.1f}"]


def _ppid(pid):
    return int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])


def parent_named(name):
    """The pid of the nearest process above this one whose name (/proc/PID/comm) is
    name; fails when the chain reaches pid 1 without one."""
    p = os.getppid()
    while p > 1:
        if Path(f"/proc/{p}/comm").read_text().strip() == name:
            return p
        p = _ppid(p)
    raise UsageError(f"no process named {name} above this one")


def run_main(main, label, errors, post=False):
    """Run a command bench's (or post script's) main and return its exit status: main's
    own (0 for None), or 1 when it raises one of errors, whose message goes to stderr as
    'LABEL failed: ...'. The usage lines go to stdout last, whatever the outcome."""
    try:
        rc = main()
    except errors as exc:
        print(f"{label} failed: {exc}", file=sys.stderr)
        rc = 1
    finally:
        sys.stdout.flush()
        print("\n".join(usage_lines(*usage_of("self"), post=post)), flush=True)
    return rc or 0


# ---------------------------------------------------------------- reading

def parse_usage(text):
    """{'cpu_s', 'wall_s', 'post_cpu_s', 'post_wall_s'} -> seconds, of the usage lines in
    a log's text (those present). A name recorded twice, or a value that is not a number
    of seconds (negative, nan), fails."""
    out = {}
    for m in _USAGE.finditer(text):
        key = (m.group(1) or "") + m.group(2)
        if key in out:
            raise UsageError(f"{key} recorded twice")
        try:
            v = float(m.group(3))
        except ValueError as exc:
            raise UsageError(f"{key} = {m.group(3)!r} is not a number") from exc
        if not v >= 0:
            raise UsageError(f"{key} = {m.group(3)} is not a time")
        out[key] = v
    return out


def run_usage(folder):
    """(cpu_s, wall_s) of one run folder: the sum over its logs' records (a deck's and its
    post script's), or None when no log records any. A log that records its cpu_s
    without its wall_s (or the other way round) fails."""
    cpu = wall = 0.0
    found = False
    for name in LOGS:
        path = Path(folder) / name
        if not path.is_file():
            continue
        got = parse_usage(path.read_text(errors="replace"))
        for pre in ("", "post_"):
            have = [k in got for k in (pre + "cpu_s", pre + "wall_s")]
            if any(have) and not all(have):
                raise UsageError(f"{path}: {pre}cpu_s and {pre}wall_s are not both there")
            if all(have):
                cpu += got[pre + "cpu_s"]
                wall += got[pre + "wall_s"]
                found = True
    return (cpu, wall) if found else None


def bench_minutes(config_path):
    """{bench: its time-out in minutes} of a configuration (signoff's default where it
    sets none)."""
    with open(config_path, "rb") as fh:
        cfg = tomllib.load(fh)
    return {b["name"]: float(b.get("minutes", DEFAULT_MINUTES)) for b in cfg.get("bench", [])}


def corner_of(run_name, corners):
    """The corner of a run folder's name: the longest corner name that the name is, or
    starts with followed by '_' (tt, tt_ndiv_12.0, tt_s3 ...); else the name itself."""
    best = None
    for c in corners:
        if (run_name == c or run_name.startswith(c + "_")) and (best is None or len(c) > len(best)):
            best = c
    return best or run_name


def time_file(path):
    """(cpu_s, wall_s) from a GNU time file written with -f '%U %S %e' (its last line), or
    None when the file is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    try:
        u, s, e = (float(x) for x in lines[-1].split())
    except (IndexError, ValueError) as exc:
        raise UsageError(f"{path}: not '%U %S %e' on its last line") from exc
    return u + s, e


@dataclass
class Row:
    config: str
    source: str              # "spec" or the fault's name
    bench: str
    corner: str
    runs: int
    cpu_s: float
    longest_s: float
    minutes: float
    missing: int             # runs without a record


def collect(run_root, minutes, corners, source):
    """Rows of one spec folder (run_root = .../spec)."""
    rows = []
    for bench in sorted(p for p in Path(run_root).iterdir() if p.is_dir()):
        groups = {}
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            if not any((run / n).is_file() for n in LOGS):
                continue
            groups.setdefault(corner_of(run.name, corners), []).append(run)
        for corner, runs in groups.items():
            cpu = longest = 0.0
            missing = 0
            for run in runs:
                u = run_usage(run)
                if u is None:
                    missing += 1
                    continue
                cpu += u[0]
                longest = max(longest, u[1])
            rows.append(Row("", source, bench.name, corner, len(runs), cpu, longest,
                            minutes.get(bench.name, DEFAULT_MINUTES), missing))
    return rows


def config_rows(build, config_dir):
    """Rows of every configuration's sign-off run under build/signoff."""
    rows = []
    for out in sorted(p for p in (Path(build) / "signoff").iterdir()
                      if p.is_dir() and (p / "report.json").is_file()):
        cfg = Path(config_dir) / f"{out.name}.toml"
        if not cfg.is_file():
            raise UsageError(f"{out} has no configuration {cfg}")
        minutes = bench_minutes(cfg)
        corners = corner_names(cfg)
        parts = [("spec", out / "spec")]
        if (out / "faults").is_dir():
            parts += [(f.name, f / "run" / "spec") for f in sorted((out / "faults").iterdir())]
        for source, spec in parts:
            if spec.is_dir():
                for r in collect(spec, minutes, corners, source):
                    r.config = out.name
                    rows.append(r)
    return rows


def corner_names(config_path):
    """The corner names of a configuration and the files it includes."""
    names = []
    seen = set()

    def scan(p):
        p = Path(p)
        if p in seen:
            return
        seen.add(p)
        with open(p, "rb") as fh:
            cfg = tomllib.load(fh)
        names.extend(c["name"] for c in cfg.get("corner", []))
        inc = cfg.get("include")
        for i in ([inc] if isinstance(inc, str) else inc or []):
            scan(ROOT / i if not Path(i).is_absolute() else i)

    scan(config_path)
    return names


def table(build, config_dir):
    """The table's text and whether it holds every spec run's record."""
    build = Path(build)
    rows = config_rows(build, config_dir)
    out = ["CI usage: CPU = user + system time of each bench run, as the run recorded it; "
           "wall = the longest run of the row; time-out = the bench's minutes", ""]
    head = f"{'configuration':<14}{'run of':<26}{'bench':<16}{'corner':<9}{'runs':>5}" \
           f"{'CPU-min':>9}{'wall-min':>10}{'time-out':>10}{'share':>7}"
    out.append(head)
    complete = True
    over = []
    per_config = {}
    for r in rows:
        share = r.longest_s / 60 / r.minutes
        note = ""
        if r.missing:
            note = f"  {r.missing} run(s) not recorded"
            if r.source == "spec":
                complete = False
        if share >= 1 / 3:
            note += "  over a third of the time-out"
            over.append(r)
        out.append(f"{r.config:<14}{r.source:<26}{r.bench:<16}{r.corner:<9}{r.runs:>5}"
                   f"{r.cpu_s / 60:>9.1f}{r.longest_s / 60:>10.1f}{r.minutes:>10.0f}"
                   f"{100 * share:>6.0f}%{note}")
        per_config[r.config] = per_config.get(r.config, 0.0) + r.cpu_s
    out.append("")
    by_bench = {}
    for r in rows:
        key = (r.config, r.bench)
        by_bench[key] = by_bench.get(key, 0.0) + r.cpu_s
    out.append("CPU by bench, every corner and fault run in: " + ", ".join(
        f"{c}/{b} {v / 60:.1f}" for (c, b), v in sorted(by_bench.items(), key=lambda kv: -kv[1]))
        + " CPU-min")
    usage_dir = build / "usage"
    for name in sorted(per_config):
        whole = time_file(usage_dir / f"{name}.time")
        benches = per_config[name] / 60
        if whole is None:
            out.append(f"signoff run {name}: benches {benches:.1f} CPU-min; the whole run was "
                       f"not timed ({usage_dir / (name + '.time')} is missing)")
        else:
            out.append(f"signoff run {name}: {whole[0] / 60:.1f} CPU-min, {whole[1] / 60:.1f} "
                       f"wall-min in all; benches {benches:.1f}, its own checks and the "
                       f"faults' builds {whole[0] / 60 - benches:.1f} CPU-min")
    tests = time_file(usage_dir / "pytest.time")
    out.append("pytest: not timed (no " + str(usage_dir / "pytest.time") + ")" if tests is None
               else f"pytest: {tests[0] / 60:.1f} CPU-min, {tests[1] / 60:.1f} wall-min")
    out.append(bars_line([time_file(usage_dir / f"{n}.time") for n in sorted(per_config)],
                         tests))
    if over:
        out.append(f"{len(over)} row(s) over a third of their time-out (a bench's minutes "
                   "are to be at least three times its wall time in a whole CI)")
    if not complete:
        out.append("usage table INCOMPLETE: a spec run recorded no usage")
    return "\n".join(out), complete


def bars_line(signoff_times, tests_time):
    """The timed parts of CI against its bars: the signoff runs' CPU and pytest's, against
    CPU_BAR_MIN (and CPU_AIM_MIN), and the longest signoff run's wall time (make signoff
    runs them side by side) and pytest's, against WALL_BAR_MIN; each part (CPU s, wall s),
    as time_file reads it, or None when it was not timed, which the line says."""
    parts = list(signoff_times) + [tests_time]
    if not signoff_times or any(p is None for p in parts):
        return ("CI's bars: not judged here, a signoff run or pytest was not timed (.ci/run's "
                "last line gives the whole CI's time)")
    cpu = sum(p[0] for p in parts) / 60
    wall = (max(p[1] for p in signoff_times) + tests_time[1]) / 60
    verdict = lambda x, bar: "within" if x <= bar else "over"  # noqa: E731
    return (f"CI's bars, the timed parts (signoff runs and pytest): {cpu:.1f} CPU-min, "
            f"{verdict(cpu, CPU_BAR_MIN)} {CPU_BAR_MIN:.0f} ({verdict(cpu, CPU_AIM_MIN)} the aim "
            f"{CPU_AIM_MIN:.0f}); {wall:.1f} min (the longest signoff run and pytest), "
            f"{verdict(wall, WALL_BAR_MIN)} {WALL_BAR_MIN:.0f}")


def ci_bars(wall_min, cpu_min, cores):
    """.ci/run's clause on the whole CI (its wall minutes and the CPU-minutes of all its
    children, as it timed them) against the bars, on a machine of `cores` cores."""
    verdict = lambda x, bar: "within" if x <= bar else "over"  # noqa: E731
    return (f"CPU {verdict(cpu_min, CPU_BAR_MIN)} {CPU_BAR_MIN:.0f} CPU-min "
            f"({verdict(cpu_min, CPU_AIM_MIN)} the aim {CPU_AIM_MIN:.0f}); wall "
            f"{verdict(wall_min, WALL_BAR_MIN)} {WALL_BAR_MIN:.0f} min on 8 cores (this "
            f"machine: {cores} cores)")


def _minutes(name, text):
    try:
        x = float(text)
    except ValueError as exc:
        raise UsageError(f"{name} {text!r} is not a number of minutes") from exc
    if not x >= 0:
        raise UsageError(f"{name} {text!r} is not a number of minutes")
    return x


def main(argv):
    if argv[:1] == ["ngspice"]:
        print("\n".join(usage_lines(*usage_of(parent_named("ngspice")))), flush=True)
        return 0
    if argv[:1] == ["table"]:
        build = Path(argv[1]) if len(argv) > 1 else ROOT / "build"
        text, complete = table(build, ROOT / "signoff")
        print(text)
        return 0 if complete else 1
    if argv[:1] == ["ci"] and len(argv) == 3:
        print(ci_bars(_minutes("wall", argv[1]), _minutes("CPU", argv[2]),
                      len(os.sched_getaffinity(0))))
        return 0
    print("usage: python3 urtide/usage.py ngspice | table [BUILD] | ci WALL_MIN CPU_MIN",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (UsageError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"usage: {exc}", file=sys.stderr)
        sys.exit(1)
