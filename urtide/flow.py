"""Reading the stock OpenROAD flow's reports for bench flow (flow/run.py).

Every reader here is strict: a missing file, a line it can't read, or two records that
disagree raise FlowReportError, never a zero.

  worst slack   flow/sta.tcl prints 'urtide_worst_slack CORNER setup|hold VALUE' (ns),
                one session a corner; worst_slack() takes the least of each over the
                corners, which must be exactly the ones asked for.
  router DRC    the detailed router's report (-output_drc, ORFS's 5_route_drc.rpt): one
                entry a violation, each opened by 'violation type: KIND' and closed by
                its 'bbox = ( x, y ) - ( x, y ) on Layer L' line. Its count must equal
                the router's own last 'Number of violations = N' in the route log.
  antennas      check_antennas -report_file (ORFS's drt_antennas.log, the route step's
                last check): one 'Net - NAME' block a violating net, empty when none.
                Its count must equal the route log's last 'Found N net violations'.
"""

import math
import re
from pathlib import Path


class FlowReportError(RuntimeError):
    """A flow report is missing, garbled, or disagrees with the flow's log."""


def _read(path):
    p = Path(path)
    if not p.is_file():
        raise FlowReportError(f"missing report: {p}")
    return p.read_text(errors="replace")


_SLACK = re.compile(r"^urtide_worst_slack\s+(\S+)\s+(setup|hold)\s+(\S+)\s*$")


def parse_slack(text, corner):
    """(setup_ns, hold_ns) from one flow/sta.tcl log of CORNER.

    Exactly one setup and one hold line of that corner; a value that is not a finite
    number (OpenSTA prints INF where no path is timed) fails.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("urtide_worst_slack"):
            continue
        m = _SLACK.match(line)
        if not m:
            raise FlowReportError(f"unreadable slack line: {line!r}")
        c, kind, value = m.groups()
        if c != corner:
            raise FlowReportError(f"slack of corner {c!r} in the log of {corner!r}")
        if kind in found:
            raise FlowReportError(f"two {kind} slack lines at {corner}")
        try:
            v = float(value)
        except ValueError:
            raise FlowReportError(f"{kind} slack at {corner} is not a number: {value!r}")
        if not math.isfinite(v) or abs(v) > 1e6:
            raise FlowReportError(f"{kind} slack at {corner} is not finite: {value!r}")
        found[kind] = v
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowReportError(f"no {kind} slack line at {corner}")
    return found["setup"], found["hold"]


def worst_slack(by_corner, corners):
    """(setup_ns, hold_ns): the least of each over CORNERS, from {corner: (setup, hold)}."""
    if sorted(by_corner) != sorted(corners):
        raise FlowReportError(f"slack of corners {sorted(by_corner)}, expected {sorted(corners)}")
    setup = min(by_corner[c][0] for c in corners)
    hold = min(by_corner[c][1] for c in corners)
    return setup, hold


_LAST_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_DRC_OPEN = re.compile(r"^violation type:\s*\S")
_DRC_BBOX = re.compile(r"^\s*bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\)"
                       r" on Layer \S+\s*$")


def count_drc(report_text):
    """Violations in a detailed-router DRC report (0 for an empty report)."""
    count = 0
    open_entry = False
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if _DRC_OPEN.match(line):
            if open_entry:
                raise FlowReportError("DRC entry without its bbox line")
            open_entry = True
            count += 1
        elif _DRC_BBOX.match(line):
            if not open_entry:
                raise FlowReportError(f"bbox line outside an entry: {line!r}")
            open_entry = False
        elif line.startswith((" ", "\t")) and open_entry:
            continue  # srcs, congestion and comment lines of the entry
        else:
            raise FlowReportError(f"unreadable DRC report line: {line!r}")
    if open_entry:
        raise FlowReportError("DRC report ends inside an entry")
    return count


def last_int(text, pattern, what):
    """The integer of PATTERN's last match in TEXT (the flow's own count)."""
    hits = re.findall(pattern, text, re.MULTILINE)
    if not hits:
        raise FlowReportError(f"the route log has no {what}")
    return int(hits[-1])


def route_drc(report_path, log_path):
    """Router DRC violations: the report's count, checked against the route log."""
    n = count_drc(_read(report_path))
    logged = last_int(_read(log_path), _LAST_DRC.pattern, "'Number of violations' line")
    if n != logged:
        raise FlowReportError(f"DRC report lists {n} violations, the route log {logged}")
    return n


_ANT_NET = re.compile(r"^Net - \S+\s*$")
_ANT_LOG = r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$"


def count_antenna_nets(report_text):
    """Violating nets in a check_antennas report (0 for an empty report)."""
    lines = [l for l in report_text.splitlines() if l.strip()]
    nets = sum(1 for l in lines if _ANT_NET.match(l))
    if lines and not nets:
        raise FlowReportError("antenna report has lines but no 'Net - NAME' entry")
    if lines and not _ANT_NET.match(lines[0]) and not lines[0].startswith("Warning"):
        raise FlowReportError(f"antenna report starts with {lines[0]!r}")
    return nets


def route_antennas(report_path, log_path):
    """Antenna violations (nets): the report's count, checked against the route log."""
    n = count_antenna_nets(_read(report_path))
    logged = last_int(_read(log_path), _ANT_LOG, "'Found N net violations' line")
    if n != logged:
        raise FlowReportError(f"antenna report lists {n} nets, the route log {logged}")
    return n
