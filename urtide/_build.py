"""The build backend of the urtide package (PEP 517 and PEP 660, the standard library only),
so that `pip install -e .` installs it from the checkout with nothing fetched from a
package registry: pyproject.toml names it, with backend-path ".", and needs no other
package to build.

Only an editable install is built. urtide reads the project's own files through its
checkout (urtide.spice.ROOT and the other ROOTs are the folder above the package: spice/,
rtl/, model/params/, build/), so a copy of the package in site-packages would read files
that are not there; build_wheel and build_sdist refuse. The editable wheel holds the
package's metadata and a .pth file whose one line appends a finder to sys.meta_path that
finds the top-level package urtide, and nothing else, in the checkout; the benches, model/
and docs/ are scripts, not packages, and stay off the import path. Appended, not
prepended: a PYTHONPATH entry holding another urtide (signoff's patched copy of the
project, when it plants a fault) comes first.
"""

import base64
import hashlib
import tomllib
import zipfile
from pathlib import Path

CHECKOUT = Path(__file__).resolve().parent.parent
PACKAGE = "urtide"
FINDER = f"__editable___{PACKAGE}_finder"   # named as setuptools names its own

_FINDER_SOURCE = '''"""Finds the package {package} in the checkout {root} (an editable install of it)."""
import sys
from importlib.machinery import PathFinder

CHECKOUT = {root!r}


class Finder:
    @classmethod
    def find_spec(cls, fullname, path=None, target=None):
        if fullname != {package!r}:
            return None
        return PathFinder.find_spec(fullname, [CHECKOUT])


def install():
    if Finder not in sys.meta_path:
        sys.meta_path.append(Finder)
'''


def _project():
    with open(CHECKOUT / "pyproject.toml", "rb") as fh:
        project = tomllib.load(fh)["project"]
    return (project["name"], project["version"], project.get("description", ""),
            project.get("requires-python", ">=3"))


def _dist_info(name, version):
    return f"{name}-{version}.dist-info"


def _metadata(name, version, summary, python):
    return (f"Metadata-Version: 2.1\nName: {name}\nVersion: {version}\n"
            f"Summary: {summary}\nRequires-Python: {python}\n")


def _record_line(path, data):
    digest = base64.urlsafe_b64encode(hashlib.sha256(data).digest()).rstrip(b"=").decode()
    return f"{path},sha256={digest},{len(data)}"


def _write_wheel(wheel_directory, files, name, version):
    """A wheel of files {path in the wheel: bytes}, with its WHEEL and RECORD; returns its
    file name."""
    info = _dist_info(name, version)
    files = dict(files)
    files[f"{info}/WHEEL"] = (b"Wheel-Version: 1.0\nGenerator: urtide._build\n"
                              b"Root-Is-Purelib: true\nTag: py3-none-any\n")
    record = [_record_line(p, d) for p, d in files.items()] + [f"{info}/RECORD,,"]
    files[f"{info}/RECORD"] = ("\n".join(record) + "\n").encode()
    wheel = f"{name}-{version}-py3-none-any.whl"
    with zipfile.ZipFile(Path(wheel_directory) / wheel, "w", zipfile.ZIP_DEFLATED) as zf:
        for path, data in files.items():
            zf.writestr(path, data)
    return wheel


def get_requires_for_build_editable(config_settings=None):
    return []


def prepare_metadata_for_build_editable(metadata_directory, config_settings=None):
    name, version, *about = _project()
    info = Path(metadata_directory) / _dist_info(name, version)
    info.mkdir(parents=True, exist_ok=True)
    (info / "METADATA").write_text(_metadata(name, version, *about))
    return info.name


def build_editable(wheel_directory, config_settings=None, metadata_directory=None):
    if not (CHECKOUT / PACKAGE / "__init__.py").is_file():
        raise RuntimeError(f"no package {PACKAGE} in {CHECKOUT}")
    name, version, *about = _project()
    finder = _FINDER_SOURCE.format(package=PACKAGE, root=str(CHECKOUT))
    files = {
        f"{FINDER}.py": finder.encode(),
        f"__editable__.{name}.pth": f"import {FINDER}; {FINDER}.install()\n".encode(),
        f"{_dist_info(name, version)}/METADATA": _metadata(name, version, *about).encode(),
    }
    return _write_wheel(wheel_directory, files, name, version)


def _refuse(*_, **__):
    raise RuntimeError(f"{PACKAGE} reads the project's files through its checkout: install it "
                       "editable (pip install -e .), not as a copy")


build_wheel = build_sdist = _refuse
get_requires_for_build_wheel = get_requires_for_build_sdist = _refuse
