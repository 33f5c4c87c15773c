"""Running ngspice for Urtide's benches.

A bench (urtide.bench has its shell: the corner that signoff gives, the two-at-a-time
runner, the exit) writes a deck into its run folder; the functions here run ngspice on one
thread there and fail loudly: a deck that ngspice rejects, a simulation that stops early,
or a measurement that ngspice could not make is an error, never a zero. They also read
what ngspice wrote (wrdata files, meas results, a deck's .param values).
"""

import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that mean the run can't be trusted. 'no such command' is a
# mistyped control line (ngspice skips it and goes on); 'warning from checkvalid' is a
# print or plot of a vector that does not exist; a 'stop when' ends the analysis with
# 'doAnalyses: pause requested' and '<analysis> simulation interrupted' (see run()).
_FATAL = re.compile(
    r"(^\s*error|fatal|aborted|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|measure .* failed|"
    r"doAnalyses|simulation\(s\) aborted|simulation interrupted|is not a valid|"
    r"no such command|warning from checkvalid)",
    re.IGNORECASE,
)

# A 'stop when ...' that was met: ngspice prints 'N : condition met: stop ...' (after its
# progress output, on the same line at times), then 'doAnalyses: MESSAGE' and '<analysis>
# simulation interrupted'. MESSAGE is 'pause requested' in a plain deck; in a deck with
# XSPICE devices (the loop deck's d_cosim and bridges) it reads 'Too many iterations
# without convergence' although no time point was rejected, and the waveform up to the
# stop is that of the same deck run on without the stop (loop deck, start run at tt: fb's
# first edge at 4.0513 ns in both). After a 'resume' a met stop prints 'simulation
# interrupted' without the analysis's name (bench ring_start's decision times). The two
# lines right after the condition are the only lines of _FATAL that run(expect_stop=True)
# accepts.
_STOP_MET = re.compile(r"\d+\s*:\s*condition met: stop\b", re.IGNORECASE)
_STOP_TAIL = (re.compile(r"^\s*doAnalyses: ", re.IGNORECASE),
              re.compile(r"^\s*(\w+ )?simulation interrupted\s*$", re.IGNORECASE))

# The marker that the deck echoes as its last control line, alone on its line.
_DONE = re.compile(r"^urtide_done\s*$", re.MULTILINE)


# The kit's standard cells that a deck places itself (spice/pll.spice's fb driver and hold
# inverter, the block decks' edge buffers and flops): signoff's $SIGNOFF_NETLIST brings the
# kit cells of the schematics it holds, and a drawn cell's extraction brings none, so every
# deck that places kit cells includes the kit's netlist of them (found on the sourcepath that
# spiceinit_text sets; a cell defined in both is taken once, with ngspice's warning).
KIT_CELLS = ".include sg13g2_stdcell.spice"


class SpiceError(RuntimeError):
    """ngspice failed, or its output could not be read."""


def corner_includes(env):
    """A deck's lines that include the corner signoff gives a bench (urtide.bench
    corner_env): its header (models, temperature, .param vdd) and its netlist."""
    return [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


def spiceinit_text():
    """The kit's ngspice set-up (OSDI models, sourcepath), on one thread."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set: the kit can't be found")
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / name
        if not path.exists():
            raise SpiceError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    lines.append("setcs sourcepath = ( $sourcepath "
                 f"{pdk}/libs.tech/ngspice/models {pdk}/libs.ref/sg13g2_stdcell/spice )")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """Put the kit's .spiceinit in folder, atomically (a file of another name, then
    os.replace), and only when it is missing or differs: two ngspice runs that share a
    folder (two at a time, as the benches run them) otherwise raced, one reading the file
    while the other had truncated it, and ngspice then ran without the kit's OSDI models
    ('Unknown model type psp103va')."""
    path = Path(folder) / ".spiceinit"
    text = spiceinit_text()
    if path.exists() and path.read_text() == text:
        return path
    tmp = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def run(deck_text, folder, name="run", timeout_s=None, expect_stop=False, stop_optional=False):
    """Write deck_text to folder/name.sp and run ngspice in batch there.

    Returns the log text. Raises SpiceError when ngspice exits non-zero, prints
    an error (a line of _FATAL), does not reach the end of its control block (the
    deck must echo 'urtide_done' as its last control line; the log must hold it
    alone on a line), or runs longer than timeout_s seconds (when given).

    A deck that ends its analysis at an event with 'stop when ...' makes ngspice
    print the condition, then 'doAnalyses: ...' and 'tran simulation interrupted'.
    That is an error unless the caller says the deck stops on purpose
    (expect_stop=True); then those two lines, right after the condition, are
    accepted, every other error line still fails, and a run whose condition was not
    met (the event never came) fails too, unless stop_optional=True: then a deck that
    may stop at its event (a bench that ends a run once it has seen what it needs, and
    judges the record whether it stopped or not) passes either way.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as fh:
        try:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired as exc:
            raise SpiceError(f"ngspice run {deck} did not end within {timeout_s} s") from exc
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    accepted, stopped = stop_lines(lines) if expect_stop else (set(), False)
    bad = [ln for k, ln in enumerate(lines) if _FATAL.search(ln) and k not in accepted]
    problems = []
    if proc.returncode != 0:
        problems.append(f"exit code {proc.returncode}")
    if bad:
        problems.append("error lines in the log")
    if not _DONE.search(text):
        problems.append("no 'urtide_done' line: the control block did not reach its end")
    if expect_stop and not stopped and not stop_optional:
        problems.append("the deck was to stop at an event ('stop when'), but ran to its end")
    if problems:
        tail = "\n".join(bad[:10] or lines[-15:])
        raise SpiceError(f"ngspice run {deck} failed ({'; '.join(problems)}):\n{tail}")
    return text


def stop_lines(lines):
    """The indices of the two lines that report a met 'stop when' (the non-blank lines
    right after each 'condition met: stop' line, when they are 'doAnalyses: ...' and
    '... simulation interrupted'), and whether such a stop was found."""
    accepted = set()
    found = False
    for k, ln in enumerate(lines):
        if not _STOP_MET.search(ln):
            continue
        tail = [j for j in range(k + 1, len(lines)) if lines[j].strip()][:2]
        if len(tail) == 2 and all(p.match(lines[j]) for p, j in zip(_STOP_TAIL, tail)):
            accepted.update(tail)
            found = True
    return accepted, found


def read_wrdata(path, names):
    """Read an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays: 'time' (or the scale) and each of names, in
    the order given to wrdata. Rows that repeat the previous row's time are merged
    (the last kept). A missing file, a header that does not name the expected
    vectors in that order, fewer than two rows, a ragged or unreadable row, or rows
    with more or fewer columns than the header fail.
    """
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SpiceError(f"waveform file {path} is missing")
    with open(path) as fh:
        header = fh.readline().split()
        if len(header) != len(names) + 1 or \
                [h.lower() for h in header[1:]] != [n.lower() for n in names]:
            raise SpiceError(f"{path}: header {header} does not name {names}")
        rows = [ln for ln in fh if ln.strip()]
    if len(rows) < 2:
        raise SpiceError(f"{path}: {len(rows)} rows under the header, at least 2 needed")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"{path}: unreadable row: {exc}") from exc
    if data.shape[1] != len(names) + 1:
        raise SpiceError(f"{path}: rows of {data.shape[1]} columns under a header of "
                         f"{len(names) + 1}")
    # ngspice can write one time point several times (seen at time steps under the
    # printed precision, in decks with XSPICE bridges): of rows with equal times, the
    # last is kept. A time that goes back (a restarted analysis) is left for the
    # measurement code to refuse.
    t = data[:, 0]
    keep = np.ones(len(t), dtype=bool)
    keep[:-1] = t[1:] != t[:-1]
    data = data[keep]
    out = {"time": data[:, 0]}
    for k, n in enumerate(names):
        out[n] = data[:, k + 1]
    return out


def meas_values(log_text, names):
    """Values of ngspice 'meas' results named in names, from a log.

    A missing one fails; a name printed more than once (a bench that measures in a loop
    must use distinct names) fails too.
    """
    vals = {}
    for n in names:
        found = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if len(found) != 1:
            raise SpiceError(f"measurement {n} appears {len(found)} times in the ngspice log")
        vals[n] = float(found[0])
    return vals


_PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
_INCLUDE_LINE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)


def deck_param(deck_path, name):
    """The value of '.param NAME=VALUE' in a deck or in a file it includes, as a float.

    The deck and the files of its '.include' lines (nested, relative to the including
    file's folder; quoted or not) are read; '.lib' sections (the kit's models) are not.
    Exactly one definition of name must be found (case-insensitive), and its value
    must be a plain number: a missing file, no definition, two definitions, or a value
    that is an expression fails.
    """
    found = []
    seen = set()

    def scan(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.exists():
            raise SpiceError(f"{path} (looking for .param {name}) is missing")
        for ln in path.read_text(errors="replace").splitlines():
            m = _INCLUDE_LINE.match(ln)
            if m:
                inc = m.group(1).strip("\"'")
                scan(inc if Path(inc).is_absolute() else path.parent / inc)
                continue
            m = _PARAM_LINE.match(ln)
            if not m:
                continue
            body = re.sub(r"\s*=\s*", "=", m.group(1))
            for item in body.split():
                key, eq, value = item.partition("=")
                if eq and key.lower() == name.lower():
                    found.append((path, value))

    scan(deck_path)
    if len(found) != 1:
        where = ", ".join(f"{p.name}={v}" for p, v in found)
        raise SpiceError(f".param {name} is defined {len(found)} times in {deck_path} and "
                         f"its includes (one needed){': ' + where if found else ''}")
    value = found[0][1].strip("{}'\"")
    try:
        return float(value)
    except ValueError as exc:
        raise SpiceError(f".param {name}={found[0][1]} in {found[0][0]} is not a plain "
                         f"number") from exc
