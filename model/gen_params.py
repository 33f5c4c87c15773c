#!/usr/bin/env python3
"""gen_params: install a fresh parameter set of the loop model as a corner's committed one.

The set is measured by bench `model` (benches/model.py, through urtide.params
measure_corner, which has what the set holds and from which circuit) and written into that
bench's run folder as params_CORNER.txt. The target `make model-params` runs the bench at a
corner, then
    python3 model/gen_params.py --install RUN_FOLDER/params_CORNER.txt --corner CORNER
which checks that the file reads back, that its header names CORNER and says it is
generated, and that it is a corner's set (not a step comparison's, whose bands are partly
copied), and copies it to model/params/CORNER.txt with one more header line naming the
file it came from.
"""

import argparse
from pathlib import Path

from urtide import model, params
from urtide.spec import CORNERS


def install(src, corner):
    """Copy a fresh set to model/params/CORNER.txt after checking it."""
    src = Path(src)
    text = src.read_text()
    model.parse_params(text, str(src))
    first = text.splitlines()[0] if text else ""
    if f"corner {corner} " not in first or "GENERATED" not in text.splitlines()[1]:
        raise SystemExit(f"{src}: its header is not a generated set of corner {corner}")
    if params.COPIED_MARK in text:
        raise SystemExit(f"{src}: a step comparison's set (bands copied from the committed "
                         "set) is not a corner's set")
    lines = text.splitlines()
    lines.insert(4, f"# Installed from {src} by model/gen_params.py --install.")
    dst = model.PARAMS_DIR / f"{corner}.txt"
    dst.write_text("\n".join(lines) + "\n")
    model.read_params(dst)
    print(f"installed {dst}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--install", required=True, help="a fresh set written by bench model")
    ap.add_argument("--corner", required=True, choices=list(CORNERS))
    a = ap.parse_args()
    install(a.install, a.corner)


if __name__ == "__main__":
    main()
