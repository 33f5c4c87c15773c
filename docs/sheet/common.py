"""What every part of the datasheet generator shares: the tree's root, the error that every
refusal raises, file and git access, and the configurations (signoff/NAME.toml with the
limits file that it includes)."""

import hashlib
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "docs/datasheet.py"


class DatasheetError(Exception):
    """Something the datasheet needs is missing, garbled or inconsistent."""


def fail(msg):
    raise DatasheetError(msg)


def rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    p = Path(path)
    if not p.is_file():
        fail(f"{what}: {rel(p)} is missing")
    return p.read_text(encoding="utf-8")


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def git(root, *args):
    try:
        r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                           timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        fail(f"git {' '.join(args)} could not run: {e}")
    if r.returncode != 0:
        fail(f"git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout


# ---------------------------------------------------------------- configurations

def config_paths(root):
    paths = sorted(p for p in (root / "signoff").glob("*.toml")
                   if not p.name.endswith(".limits.toml"))
    if not paths:
        fail(f"no configuration in {rel(root / 'signoff')}")
    return paths


def load_config(path, root=ROOT):
    """The configuration with its include merged: lists of tables add up, as in signoff."""
    try:
        top = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as e:
        fail(f"{rel(path)}: not TOML: {e}")
    merged = {}
    parts = []
    inc = top.get("include")
    for name in ([inc] if isinstance(inc, str) else (inc or [])):
        try:
            parts.append(tomllib.loads(read_text(root / name, f"include of {rel(path)}")))
        except tomllib.TOMLDecodeError as e:
            fail(f"{name}: not TOML: {e}")
    parts.append(top)
    for part in parts:
        for key, val in part.items():
            if key == "include":
                continue
            if key == "spec" and isinstance(val, list):
                # a row written in the configuration itself is the project's own; a row of
                # an included limits file is the specification's
                val = [dict(x, _own=part is top) if isinstance(x, dict) else x for x in val]
            if isinstance(val, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + val
            else:
                merged[key] = val
    merged["_path"] = rel(path)
    merged["_name"] = top.get("name", Path(path).stem)
    for key in ("kind", "corner", "spec"):
        if key not in merged:
            fail(f"{rel(path)}: no {key} (with its include)")
    return merged


def bench_of(figure):
    if "." not in figure:
        fail(f"figure {figure!r} names no bench (bench.name)")
    return figure.split(".", 1)


def join_and(words):
    """'a', 'a and b', 'a, b and c'."""
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def drawn_cells(cfg):
    """The cells that the configuration simulates from their extracted layouts, in its
    [[cell]] order: a [[cell]] with a layout, and in a configuration of kind models also
    with parasitics (without them, signoff simulates its schematic)."""
    return [c["name"] for c in cfg.get("cell", [])
            if c.get("layout") and (cfg["kind"] == "analog" or c.get("parasitics"))]
