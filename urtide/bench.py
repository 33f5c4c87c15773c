"""The shell of Urtide's command benches: what every bench script under benches/ starts
and ends with.

signoff starts a command bench (see signoff/urtide.toml) from the project's root with the
corner in its environment: SIGNOFF_HEADER (models, temperature, the .param vdd line),
SIGNOFF_NETLIST (the subcircuits of the bench's leaf cells), SIGNOFF_DIR (the bench's own
run folder), SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP (corner_env). A bench runs at
most two ngspice at a time (two_at_a_time), prints its figures as 'name = value' lines
(print_figures) and ends through run: its main's exit status, or 1 with 'LABEL failed:
...' on stderr when main raises one of ERRORS, and its usage lines last whatever the
outcome (urtide.usage.run_main). signoff takes no figure from a command that exits
non-zero.
"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from urtide import usage
from urtide.spice import SpiceError

# What a bench's main raises when it has no figures to give: every error of urtide is one
# of these (SpiceError and LogicError are RuntimeErrors; ParamError, NoiseError and
# NoRelock are ValueErrors), and so is a missing or unreadable file (OSError) or a name
# that a table lacks (KeyError). Anything else is a bug of the bench, left to its traceback.
ERRORS = (ValueError, RuntimeError, OSError, KeyError)

_CORNER_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                "SIGNOFF_VDD", "SIGNOFF_TEMP")


def corner_env():
    """The corner signoff gives a command bench, as a dict: the SIGNOFF_* values, and vdd
    and temp as numbers and dir as a Path; missing keys fail."""
    missing = [k for k in _CORNER_KEYS if not os.environ.get(k)]
    if missing:
        raise SpiceError("not started by signoff: missing " + ", ".join(missing))
    env = {k: os.environ[k] for k in _CORNER_KEYS}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["temp"] = float(env["SIGNOFF_TEMP"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    return env


def flag(name, allowed=("0", "1")):
    """The value of the environment variable name ('0' when unset), one of allowed; any
    other value fails (a bench's convergence switches: URTIDE_LOOP_CONVERGENCE ...)."""
    value = os.environ.get(name, "0")
    if value not in allowed:
        raise SpiceError(f"{name} must be one of {', '.join(allowed)}, got {value!r}")
    return value


def child_cpu_s():
    """User + system CPU time (s) of the child processes that this one has waited for."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def two_at_a_time(jobs):
    """Run independent jobs, two at a time (each runs one ngspice); results in order."""
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]


def print_figures(pairs):
    """Print each (name, text) pair as the 'name = text' line that signoff reads."""
    for name, value in pairs:
        print(f"{name} = {value}")


def stage(label, text):
    """One progress line, 'LABEL: TEXT', as a stage of a bench starts: on stderr (the
    command's log, which signoff shows only at the end) and, when URTIDE_PROGRESS names a
    file, appended to it at once, so that a make target can show it live (make loop)."""
    line = f"{label}: {text}"
    print(line, file=sys.stderr, flush=True)
    path = os.environ.get("URTIDE_PROGRESS")
    if path:
        with open(path, "a", encoding="utf-8") as f:
            f.write(line + "\n")


def run(main, label, post=False):
    """A bench's exit status: main() run by urtide.usage.run_main with ERRORS (post: a
    deck's post script, whose usage lines are post_cpu_s and post_wall_s)."""
    return usage.run_main(main, label, ERRORS, post=post)
