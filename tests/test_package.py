"""Tests of the package urtide as the benches see it: installed editable in the Python that
runs them (pyproject.toml, urtide/_build.py, .ci/run), and imports that run one way (the
scripts under benches/, model/, flow/ and docs/ import urtide; urtide imports none of them,
and no script edits sys.path)."""

import ast
import os
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

from urtide import _build

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = sorted([*ROOT.glob("benches/*.py"), *ROOT.glob("model/*.py"), *ROOT.glob("flow/*.py"),
                  *ROOT.glob("tests/*.py")])


def _outside_env():
    return {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}


def test_urtide_is_installed_from_this_checkout(tmp_path):
    """The Python that runs the tests (and the benches, which signoff starts with the same
    python3) imports urtide from this checkout from any folder: `python3 -m pip install
    --no-index --no-deps -e .` installs it (.ci/run does, into its virtual environment)."""
    proc = subprocess.run([sys.executable, "-c", "import urtide; print(urtide.__file__)"],
                          cwd=tmp_path, env=_outside_env(), capture_output=True, text=True)
    assert proc.returncode == 0, ("urtide is not installed in " + sys.executable + ": run "
                                  "python3 -m pip install --no-index --no-deps -e . in the "
                                  "project's root\n" + proc.stderr)
    assert Path(proc.stdout.strip()) == ROOT / "urtide" / "__init__.py"


def test_editable_wheel_finds_the_package_and_nothing_else(tmp_path):
    name = _build.build_editable(str(tmp_path))
    wheel = tmp_path / name
    assert name == "urtide-0.1.0-py3-none-any.whl"
    site = tmp_path / "site"
    with zipfile.ZipFile(wheel) as zf:
        names = set(zf.namelist())
        zf.extractall(site)
    info = "urtide-0.1.0.dist-info"
    assert names == {f"{_build.FINDER}.py", "__editable__.urtide.pth", f"{info}/METADATA",
                     f"{info}/WHEEL", f"{info}/RECORD"}
    record = (site / info / "RECORD").read_text().splitlines()
    assert len(record) == len(names) and f"{info}/RECORD,," in record
    # the .pth line, as site.py runs it, in a Python without its own site-packages
    pth = (site / "__editable__.urtide.pth").read_text().strip()
    code = (f"{pth}\nimport urtide, urtide.spice\nprint(urtide.spice.ROOT)\n"
            "for name in ('benches', 'model', 'docs', 'tests'):\n"
            "    try:\n        __import__(name)\n    except ImportError:\n        continue\n"
            "    raise SystemExit(name + ' is importable')\n")
    env = dict(_outside_env(), PYTHONPATH=str(site))
    proc = subprocess.run([sys.executable, "-S", "-c", code], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert Path(proc.stdout.strip()) == ROOT


def test_a_copy_of_the_package_is_refused(tmp_path):
    """urtide reads the project's files through its checkout: only an editable install."""
    for hook in (_build.build_wheel, _build.build_sdist):
        with pytest.raises(RuntimeError, match="editable"):
            hook(str(tmp_path))


def _imports(path):
    tree = ast.parse(path.read_text(), str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.module


def _uses(path, *names):
    """The attribute chains of names (sys.path, importlib.util.spec_from_file_location)
    that the file's code reads."""
    tree = ast.parse(path.read_text(), str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute):
            chain, n = [node.attr], node.value
            while isinstance(n, ast.Attribute):
                chain.append(n.attr)
                n = n.value
            if isinstance(n, ast.Name):
                dotted = ".".join([n.id, *reversed(chain)])
                found.update(x for x in names if dotted == x or dotted.endswith("." + x))
        elif isinstance(node, ast.Name) and node.id in names:
            found.add(node.id)
    return found


@pytest.mark.parametrize("path", sorted(ROOT.glob("urtide/*.py")), ids=lambda p: p.name)
def test_urtide_imports_no_script(path):
    scripts = {"benches", "model", "docs", "flow", "tests", "gen_params", "datasheet"}
    bad = [m for m in _imports(path) if m.split(".")[0] in scripts]
    assert not bad, f"{path.name} imports {bad}"
    assert not _uses(path, "sys.path", "spec_from_file_location", "run_path"), \
        f"{path.name} edits sys.path or loads a file by path"


@pytest.mark.parametrize("path", SCRIPTS, ids=lambda p: str(p.relative_to(ROOT)))
def test_no_script_edits_sys_path(path):
    assert "sys.path" not in _uses(path, "sys.path"), f"{path} edits sys.path"


@pytest.mark.parametrize("path", [p for p in SCRIPTS if p.parent.name != "tests"],
                         ids=lambda p: str(p.relative_to(ROOT)))
def test_no_script_loads_a_file_by_path(path):
    assert not _uses(path, "spec_from_file_location", "run_path"), f"{path} loads a file by path"
