"""The stamp of a signoff run: which tree a run folder's figures come from.

    python3 -m urtide.stamp begin CONFIG [--run build/signoff]
    python3 -m urtide.stamp end CONFIG --exit RC [--run build/signoff] [--jobs J]

`make signoff` runs `begin` before each `signoff run CONFIG` and `end` after it. `begin`
writes RUN/NAME.begin (the commit, `git status --porcelain`, the time) outside the run
folder, which signoff empties first; `end` writes RUN/NAME/run.txt: the commit, whether the
tree was clean at both ends of the run, the dates (UTC), the command, its exit status and
the SHA-256 of report.json, spec/values.csv and spec/table.md, then removes the .begin
record. read_stamp is the check of a stamp that the datasheet (docs/datasheet.py) makes
before it reads a run: a folder without a stamp, a stamped file whose hash differs (the
folder was rewritten by a later run that wrote no stamp) or a run of a dirty tree (unless
allowed) is refused. This module holds the stamp's format alone; it renders nothing.
Stdlib only.
"""

import argparse
import datetime
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAMP = "run.txt"
STAMPED_FILES = ("report.json", "spec/values.csv", "spec/table.md")
_KEYS = ("config", "command", "exit", "commit", "tree", "started", "date")
_REQUIRED = ("config", "command", "exit", "commit", "tree", "date")


class StampError(Exception):
    """A stamp that can't be written or read: a missing record, a garbled line, a hash that
    differs, git that fails."""


def _rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _git(*args):
    try:
        r = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True,
                           timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise StampError(f"git {' '.join(args)} could not run: {e}") from None
    if r.returncode != 0:
        raise StampError(f"git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def tree_state():
    """(HEAD's commit, the lines of `git status --porcelain`) of the tree."""
    commit = _git("rev-parse", "HEAD").strip()
    dirty = [line for line in _git("status", "--porcelain").splitlines() if line.strip()]
    return commit, dirty


def config_name(config):
    """A configuration's name: its top-level name key, else its file's stem (as signoff)."""
    path = Path(config) if Path(config).is_absolute() else ROOT / config
    if not path.is_file():
        raise StampError(f"configuration {_rel(path)} is missing")
    try:
        top = tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as e:
        raise StampError(f"{_rel(path)}: not TOML: {e}") from None
    return top.get("name", path.stem)


def stamp_begin(config, run):
    """Write RUN/NAME.begin before the run; returns its path."""
    name = config_name(config)
    commit, dirty = tree_state()
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    lines = [f"commit: {commit}", f"started: {utc_now()}"] + [f"dirty: {d}" for d in dirty]
    (run / f"{name}.begin").write_text("\n".join(lines) + "\n", encoding="utf-8")
    return run / f"{name}.begin"


def stamp_end(config, run, exit_status, jobs=None):
    """Write RUN/NAME/run.txt after the run from RUN/NAME.begin; returns its path."""
    name = config_name(config)
    run = Path(run)
    folder = run / name
    begin_path = run / f"{name}.begin"
    if not begin_path.is_file():
        raise StampError(f"the record of stamp begin, {_rel(begin_path)}, is missing")
    begin = {"dirty": []}
    for line in begin_path.read_text(encoding="utf-8").splitlines():
        key, _, val = line.partition(": ")
        if key == "dirty":
            begin["dirty"].append(val)
        else:
            begin[key] = val
    if "commit" not in begin or "started" not in begin:
        raise StampError(f"{_rel(begin_path)}: no commit or started line")
    commit, dirty = tree_state()
    notes = []
    if commit != begin["commit"]:
        notes.append(f"HEAD moved during the run, from {begin['commit']} to {commit}")
    changed = sorted(set(begin["dirty"]) | set(dirty))
    clean = not changed and not notes
    lines = [
        "# Stamp of a signoff run: written by make signoff (python3 -m urtide.stamp end) after the run",
        f"config: {_rel(ROOT / config) if not Path(config).is_absolute() else config}",
        f"command: signoff run {'-j ' + str(jobs) + ' ' if jobs else ''}{config}",
        f"exit: {exit_status}",
        f"commit: {begin['commit']}",
        f"tree: {'clean' if clean else 'dirty'}",
    ]
    lines += [f"dirty: {d}" for d in changed] + [f"dirty: {n}" for n in notes]
    lines += [f"started: {begin['started']}", f"date: {utc_now()}"]
    for f in STAMPED_FILES:
        p = folder / f
        if not p.is_file():
            raise StampError(f"signoff run {config} left no {_rel(p)}: nothing to stamp")
        lines.append(f"sha256 {f}: {_sha256(p)}")
    (folder / STAMP).write_text("\n".join(lines) + "\n", encoding="utf-8")
    begin_path.unlink()
    return folder / STAMP


def read_stamp(folder, allow_dirty):
    """The stamp of the run folder as a dict (config, command, exit, commit, tree, started,
    date; dirty, note as lists; sha256 by file), each stamped file checked by its hash."""
    folder = Path(folder)
    path = folder / STAMP
    if not path.is_file():
        raise StampError(f"{_rel(path)} is missing: the run folder has no stamp (make signoff "
                         f"writes one after each signoff run), so the tree that was run is "
                         f"not known")
    st = {"dirty": [], "note": [], "sha256": {}}
    for n, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, sep, val = line.partition(": ")
        if not sep:
            raise StampError(f"{_rel(path)} line {n}: not 'key: value': {line!r}")
        if key.startswith("sha256 "):
            st["sha256"][key[7:]] = val.strip()
        elif key in ("dirty", "note"):
            st[key].append(val)
        elif key in _KEYS:
            st[key] = val.strip()
        else:
            raise StampError(f"{_rel(path)} line {n}: unknown key {key!r}")
    for key in _REQUIRED:
        if key not in st:
            raise StampError(f"{_rel(path)}: no {key} line")
    if not re.fullmatch(r"[0-9a-f]{40}", st["commit"]):
        raise StampError(f"{_rel(path)}: commit {st['commit']!r} is not a full git hash")
    if st["tree"] not in ("clean", "dirty"):
        raise StampError(f"{_rel(path)}: tree is {st['tree']!r}, not clean or dirty")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d(T\d\d:\d\d(:\d\d)?Z)?", st["date"]):
        raise StampError(f"{_rel(path)}: date {st['date']!r} is not an ISO date in UTC")
    for f in STAMPED_FILES:
        want = st["sha256"].get(f)
        if want is None:
            raise StampError(f"{_rel(path)}: no sha256 of {f}")
        p = folder / f
        if not p.is_file():
            raise StampError(f"{_rel(p)} is missing")
        if _sha256(p) != want:
            raise StampError(f"{_rel(p)} is not the file that the stamp {_rel(path)} was "
                             f"written for (its SHA-256 differs): the folder was rewritten "
                             f"after the stamp, by a run that wrote none")
    if st["tree"] == "dirty" and not allow_dirty:
        raise StampError(f"{_rel(path)}: the run's tree was dirty "
                         f"({'; '.join(st['dirty']) or 'no list'}); a datasheet of it needs "
                         f"--allow-dirty (make datasheet ALLOW_DIRTY=1)")
    return st


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m urtide.stamp",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("step", choices=("begin", "end"))
    ap.add_argument("config")
    ap.add_argument("--run", default="build/signoff")
    ap.add_argument("--exit", type=int, help="the run's exit status (end only)")
    ap.add_argument("--jobs", type=int, help="the run's -j, for its command line (end only)")
    a = ap.parse_args(argv)
    run = Path(a.run) if Path(a.run).is_absolute() else ROOT / a.run
    try:
        if a.step == "begin":
            p = stamp_begin(a.config, run)
        else:
            if a.exit is None:
                raise StampError("end needs --exit RC")
            p = stamp_end(a.config, run, a.exit, a.jobs)
    except StampError as e:
        print(f"stamp: ERROR: {e}", file=sys.stderr)
        return 1
    print(f"stamp: wrote {_rel(p)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
