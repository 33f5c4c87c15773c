#!/usr/bin/env python3
"""Urtide's datasheet: docs/datasheet.md (and the README's results block) from a sign-off run.

    python3 docs/datasheet.py [--run build/signoff] [--out docs/datasheet.md]
                              [--readme README.md] [--allow-dirty]

`make datasheet [RUN=DIR] [ALLOW_DIRTY=1]` runs it. It only renders: the stamp of each run
(which tree it ran, written by `make signoff` through urtide.stamp around each `signoff run
CONFIG`) is checked here by urtide.stamp.read_stamp, and written there.

What it reads. For each configuration signoff/NAME.toml (the limits file that it includes
gives its corners and rows): the run folder RUN/NAME that `signoff run` left, i.e.
spec/values.csv (row,where,value,unit,netlist), spec/table.md (signoff's own table: its
status words), report.json (verdict, each row's status, the faults check), the lines
`figure = value` that each bench printed in spec/BENCH/WHERE/*.log (the digits that the
bench prints, which values.csv writes as floats), and the stamp RUN/NAME/run.txt
(urtide.stamp). From the
tree where it runs: spice/pll.spice (the top cell's ports and their comment lines),
rtl/pll_ctrl.sv (module ports, register addresses, read-back words, reset values, checked
against the register table of docs/sheet/tree.py), signoff/pending (open items, quoted word
for word) and docs/*.png (each must be in the plot table of docs/sheet/tree.py).

Its parts, in docs/sheet/ (a package that this script imports from its own folder, which
Python puts first on sys.path when it runs a script): common.py (the root, the refusal
error, file and git access, the configurations), run.py (reading the run: values, tables, report, printed figures, rows, kinds,
corners), tree.py (reading the tree: the top cell's ports, the RTL's ports and register
map, the plots, the faults' patches) and render.py (the datasheet and the README's
results block). This script assembles them: build() reads, render() writes, main() is
the command line.

Refusals. Everything that can't be read is an error (exit 1, a message on stderr): a missing
file, a csv line that is not five fields or whose value is not a number, a row or corner
that the limits do not define, a unit unlike the limit's, a printed figure that is missing
or differs from values.csv, a row of the limits with no value unless signoff's report fails
it and signoff/pending lists it, a status word that is not met / missed / not measured, a
worst value or status that disagrees with signoff's table, a port or register that the
tables of docs/sheet/tree.py no longer match. The standard library and urtide.stamp only
(run it with the Python that has the project installed: make datasheet does).
"""

import argparse
import sys
from pathlib import Path

from sheet.common import ROOT, DatasheetError, config_paths, fail, git, load_config, rel
from sheet.render import readme_block, render, rewrite_readme
from sheet.run import (bench_figures, check_run_cells, collect_rows, conditions, read_pending,
                       read_report, read_table, read_values)
from urtide.stamp import STAMP, StampError, read_stamp
from sheet.tree import BENCH_FIGURES, TREE_INPUTS, ctrl_ports, pll_ports, plots, register_map


def build(run_dir, root=ROOT, allow_dirty=False, run_arg=None, configs=None, pending=None,
          outputs=()):
    """Everything the datasheet shows. configs: the configuration files (default
    signoff/*.toml but the limits); pending: the open list (default signoff/pending);
    outputs: the files that this run writes, left out of the tree's own changes."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        fail(f"run folder {run_dir} is missing")
    cfgs = [load_config(Path(p), root) for p in (configs or config_paths(root))]
    pending = read_pending(Path(pending) if pending else root / "signoff" / "pending")
    # the main configuration (the project's, urtide) first, then the other models ones
    cfgs.sort(key=lambda c: (c["_name"] != "urtide", c["kind"] != "models", c["_name"]))
    runs = []
    for cfg in cfgs:
        folder = run_dir / cfg["_name"]
        if not folder.is_dir():
            fail(f"{rel(folder)} is missing: no run of {cfg['_path']}")
        try:
            stamp = read_stamp(folder, allow_dirty)
        except StampError as e:
            fail(str(e))
        if stamp["config"] != cfg["_path"]:
            fail(f"{rel(folder / STAMP)}: stamp of {stamp['config']}, not of {cfg['_path']}")
        check_run_cells(cfg, folder)
        report = read_report(folder / "report.json")
        if report["name"] != cfg["_name"]:
            fail(f"{rel(folder / 'report.json')}: report of {report['name']}, not {cfg['_name']}")
        values = read_values(folder / "spec" / "values.csv", cfg)
        table = read_table(folder / "spec" / "table.md", cfg)
        rows = collect_rows(cfg, folder, values, table, report, pending)
        runs.append({"name": cfg["_name"], "cfg": cfg, "stamp": stamp, "report": report,
                     "rows": rows})
    here = {c: [f for f in git(root, "diff", "--name-only", c, "--", *TREE_INPUTS).split()
                if f not in {rel(Path(o).resolve()) for o in outputs}]
            for c in sorted({r["stamp"]["commit"] for r in runs})}
    shown = f"`{rel(run_dir)}`"
    if Path(rel(run_dir)).is_absolute():   # outside the tree: no absolute path in the datasheet
        shown = "a folder outside the tree, `.../" + "/".join(run_dir.resolve().parts[-2:]) + "`"
    conds = conditions(cfgs)
    figures, left_out = bench_figures([(r["cfg"], run_dir / r["name"]) for r in runs],
                                      BENCH_FIGURES, [c["name"] for c in conds["corners"]],
                                      subset=configs is not None)
    ctx = {"root": root, "runs": runs, "bench_figures": figures,
           "bench_figures_left_out": left_out, "pending": pending, "run_arg": shown,
           "here": here, "pll_ports": pll_ports(root),
           "ctrl_ports": ctrl_ports(root), "registers": register_map(root),
           "conditions": conds, "plots": plots(root)}
    return ctx


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        ap = argparse.ArgumentParser(prog="datasheet.py", description=__doc__.split("\n")[0])
        ap.add_argument("--run", default="build/signoff", help="the sign-off run folder")
        ap.add_argument("--out", default="docs/datasheet.md")
        ap.add_argument("--readme", default="README.md",
                        help="the README whose results block is rewritten ('' for none)")
        ap.add_argument("--allow-dirty", action="store_true",
                        help="accept a run of a dirty tree (the datasheet says so)")
        ap.add_argument("--config", action="append",
                        help="a configuration (repeatable; default: signoff/*.toml but the limits)")
        ap.add_argument("--pending", help="the open list (default signoff/pending)")
        a = ap.parse_args(argv)
        run = Path(a.run) if Path(a.run).is_absolute() else Path.cwd() / a.run
        ctx = build(run, ROOT, a.allow_dirty, a.run, a.config, a.pending,
                    outputs=[a.out] + ([a.readme] if a.readme else []))
        text = render(ctx)
        readme = None
        if a.readme:
            readme = rewrite_readme(Path(a.readme), readme_block(ctx))
        out = Path(a.out)
        out.write_text(text, encoding="utf-8")
        print(f"datasheet: wrote {a.out}")
        if readme is not None:
            Path(a.readme).write_text(readme, encoding="utf-8")
            print(f"datasheet: rewrote the results block of {a.readme}")
        return 0
    except DatasheetError as e:
        print(f"datasheet: ERROR: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
