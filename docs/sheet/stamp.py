"""Stamping a signoff run: what `datasheet.py stamp-begin` and `stamp` write, and the
check of a stamp when a datasheet is made.

`stamp-begin` writes RUN/NAME.begin (commit, `git status --porcelain`, time)
before the run, outside the run folder, which signoff empties first; `stamp` writes
RUN/NAME/run.txt after it: the commit, whether the tree was clean at both ends of the run,
the dates (UTC), the command, its exit status, and the SHA-256 of report.json, values.csv and
table.md. A datasheet is refused for a folder without a stamp, for one whose report.json,
values.csv or table.md differs from the stamp's hash (rewritten by a later run that wrote no
stamp: a copied folder keeps its hashes where it would not keep its file times), and for a
run on a dirty tree unless --allow-dirty, which the datasheet then states with the changed
files.
"""

import datetime
import re
from pathlib import Path

from .common import ROOT, fail, git, load_config, read_text, rel, sha256

STAMP = "run.txt"
STAMPED_FILES = ("report.json", "spec/values.csv", "spec/table.md")


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def tree_state(root):
    commit = git(root, "rev-parse", "HEAD").strip()
    dirty = [line for line in git(root, "status", "--porcelain").splitlines() if line.strip()]
    return commit, dirty


def config_name(config):
    return load_config(Path(config) if Path(config).is_absolute() else ROOT / config)["_name"]


def stamp_begin(config, run):
    name = config_name(config)
    commit, dirty = tree_state(ROOT)
    run.mkdir(parents=True, exist_ok=True)
    lines = [f"commit: {commit}", f"started: {utc_now()}"] + [f"dirty: {d}" for d in dirty]
    (run / f"{name}.begin").write_text("\n".join(lines) + "\n", encoding="utf-8")
    return run / f"{name}.begin"


def stamp_end(config, run, exit_status, jobs=None):
    name = config_name(config)
    folder = run / name
    begin_path = run / f"{name}.begin"
    begin = {"dirty": []}
    for line in read_text(begin_path, "the record of stamp-begin").splitlines():
        key, _, val = line.partition(": ")
        if key == "dirty":
            begin["dirty"].append(val)
        else:
            begin[key] = val
    if "commit" not in begin or "started" not in begin:
        fail(f"{rel(begin_path)}: no commit or started line")
    commit, dirty = tree_state(ROOT)
    notes = []
    if commit != begin["commit"]:
        notes.append(f"HEAD moved during the run, from {begin['commit']} to {commit}")
    changed = sorted(set(begin["dirty"]) | set(dirty))
    clean = not changed and not notes
    lines = [
        "# Stamp of a signoff run: written by make signoff (docs/datasheet.py stamp) after the run",
        f"config: {rel(ROOT / config) if not Path(config).is_absolute() else config}",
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
            fail(f"signoff run {config} left no {rel(p)}: nothing to stamp")
        lines.append(f"sha256 {f}: {sha256(p)}")
    (folder / STAMP).write_text("\n".join(lines) + "\n", encoding="utf-8")
    begin_path.unlink()
    return folder / STAMP


def read_stamp(folder, allow_dirty):
    path = folder / STAMP
    if not path.is_file():
        fail(f"{rel(path)} is missing: the run folder has no stamp (make signoff writes one "
             f"after each signoff run), so the tree that was run is not known")
    st = {"dirty": [], "note": [], "sha256": {}}
    for n, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, sep, val = line.partition(": ")
        if not sep:
            fail(f"{rel(path)} line {n}: not 'key: value': {line!r}")
        if key.startswith("sha256 "):
            st["sha256"][key[7:]] = val.strip()
        elif key in ("dirty", "note"):
            st[key].append(val)
        elif key in ("config", "command", "exit", "commit", "tree", "started", "date"):
            st[key] = val.strip()
        else:
            fail(f"{rel(path)} line {n}: unknown key {key!r}")
    for key in ("config", "command", "exit", "commit", "tree", "date"):
        if key not in st:
            fail(f"{rel(path)}: no {key} line")
    if not re.fullmatch(r"[0-9a-f]{40}", st["commit"]):
        fail(f"{rel(path)}: commit {st['commit']!r} is not a full git hash")
    if st["tree"] not in ("clean", "dirty"):
        fail(f"{rel(path)}: tree is {st['tree']!r}, not clean or dirty")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d(T\d\d:\d\d(:\d\d)?Z)?", st["date"]):
        fail(f"{rel(path)}: date {st['date']!r} is not an ISO date in UTC")
    for f in STAMPED_FILES:
        want = st["sha256"].get(f)
        if want is None:
            fail(f"{rel(path)}: no sha256 of {f}")
        p = folder / f
        if not p.is_file():
            fail(f"{rel(p)} is missing")
        if sha256(p) != want:
            fail(f"{rel(p)} is not the file that the stamp {rel(path)} was written for (its "
                 f"SHA-256 differs): the folder was rewritten after the stamp, by a run "
                 f"that wrote none")
    if st["tree"] == "dirty" and not allow_dirty:
        fail(f"{rel(path)}: the run's tree was dirty ({'; '.join(st['dirty']) or 'no list'}); "
             f"a datasheet of it needs --allow-dirty (make datasheet ALLOW_DIRTY=1)")
    return st
