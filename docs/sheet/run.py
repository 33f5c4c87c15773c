"""Reading a signoff run: its values.csv, table.md and report.json, the figures that each
bench printed, the open list, and from them each row's values, worst, margin, kind and
status; and the corners of the configurations.

Kinds: signoff's values.csv labels the models configuration's transistor rows "schematic"
(not every cell on their benches is drawn); the kind here comes from the configuration: a
row on bench model or on bench budget (the noise budget, an estimate) is "model", on bench
logic "model (RTL around the loop model)" except the reset test, "RTL (Icarus)", on bench
flow "routed logic", on any other bench "extracted
CELL, other blocks schematic" when the bench holds extracted cells (a [[cell]] with a
layout and parasitics, or any drawn cell in a configuration of kind analog; named in the
configuration's order, "extracted ring and pfd, ..." for two), "extracted" when every cell
it holds is, else "schematic"; the loop bench's step comparison (loop.step_error_pct, the
transistor loop against the model) adds ", against the model". Since the kinds come from
the configuration, the run must have simulated the same cells from their layouts: its
folder's netlists/ holds CELL.spice for a cell that it extracted and CELL.schematic.spice
for one that it took from its schematic, and a run that extracted other cells than the
configuration draws (a run older than the configuration's drawn cells) is refused.
"""

import csv
import io
import json
import re
from decimal import Decimal, InvalidOperation

from .common import bench_of, drawn_cells, fail, join_and, read_text, rel

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# Units in which a margin as a share of the limit means something (linear quantities);
# counts, flags and logarithmic units (dB, dBc) get the margin in the unit only.
LINEAR_UNITS = {"ps", "ns", "us", "mW", "MHz", "%"}


# ---------------------------------------------------------------- kinds

def check_run_cells(cfg, folder):
    """The run in folder extracted the cells that the configuration draws, and no other of
    its cells: netlists/CELL.spice is signoff's extraction of a cell, CELL.schematic.spice
    its schematic; a cell that no bench of the run held has neither."""
    nl = folder / "netlists"
    if not nl.is_dir():
        fail(f"{rel(nl)} is missing: which cells the run extracted is unknown")
    lib = cfg.get("library", {}).get("cells", [])
    names = list(dict.fromkeys(list(lib) + [c["name"] for c in cfg.get("cell", [])]))
    drawn = set(drawn_cells(cfg))
    wrong = []
    for c in names:
        ext, sch = (nl / f"{c}.spice").is_file(), (nl / f"{c}.schematic.spice").is_file()
        if ext and sch:
            fail(f"{rel(nl)} holds both {c}.spice and {c}.schematic.spice")
        if (ext and c not in drawn) or (sch and c in drawn):
            wrong.append(f"{c} {'extracted' if ext else 'from its schematic'}")
    if wrong:
        fail(f"{rel(folder)}: the run simulated {', '.join(wrong)}, while {cfg['_path']} draws "
             f"{join_and(sorted(drawn)) or 'no cell'}: the kinds come from the configuration, "
             f"so this run is not of it (rerun it)")


def kind_of(cfg, spec):
    """The row's kind, from the configuration (see the module's docstring)."""
    bench, name = bench_of(spec["figure"])
    if bench in ("model", "budget"):
        return "model"
    if bench == "logic":
        return "RTL (Icarus)" if name == "unknown_outputs" else "model (RTL around the loop model)"
    if bench == "flow":
        return "routed logic"
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    if bench not in benches:
        fail(f"{cfg['_path']}: row {spec['name']}: no [[bench]] named {bench}")
    cells = benches[bench].get("cell")
    cells = [cells] if isinstance(cells, str) else list(cells or [])
    if not cells:
        fail(f"{cfg['_path']}: bench {bench} lists no cell, so the kind of row {spec['name']} is unknown")
    extracted = [c for c in drawn_cells(cfg) if c in cells]
    if extracted and len(extracted) == len(cells):
        kind = "extracted"
    elif extracted:
        kind = "extracted " + join_and(extracted) + ", other blocks schematic"
    else:
        kind = "schematic"
    # the loop bench's step comparison is the transistor loop against the loop model
    return kind + ", against the model" if spec["figure"] == "loop.step_error_pct" else kind


# ---------------------------------------------------------------- run files

def read_values(path, cfg):
    """values.csv as {row: [(where, value_text, unit, netlist)]}, strictly."""
    text = read_text(path, "signoff's values")
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != VALUES_HEADER:
        fail(f"{rel(path)}: header is not {','.join(VALUES_HEADER)}")
    specs = {s["name"]: s for s in cfg["spec"]}
    corners = [c["name"] for c in cfg["corner"]]
    out = {}
    for n, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            fail(f"{rel(path)} line {n}: {len(fields)} fields, not 5: {fields}")
        row, where, value, unit, netlist = fields
        if row not in specs:
            fail(f"{rel(path)} line {n}: row {row!r} is not a row of {cfg['_path']}")
        try:
            float(value)
        except ValueError:
            fail(f"{rel(path)} line {n}: value {value!r} is not a number")
        if not where.split() or where.split()[0] not in corners:
            fail(f"{rel(path)} line {n}: where {where!r} names no corner of {cfg['_path']}")
        if unit != specs[row].get("unit", ""):
            fail(f"{rel(path)} line {n}: unit {unit!r} is not row {row}'s {specs[row].get('unit')!r}")
        out.setdefault(row, []).append((where, value, unit, netlist))
    return out


def read_table(path, cfg):
    """signoff's table.md: its rows in the limits' order, each matched by its words."""
    text = read_text(path, "signoff's table")
    lines = [ln for ln in text.splitlines() if ln.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            fail(f"{rel(path)}: not a table line: {line!r}")
        return [c.strip() for c in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        fail(f"{rel(path)}: header is not {' | '.join(TABLE_HEADER)}")
    body = [cells(ln) for ln in lines[2:]]
    if len(body) != len(cfg["spec"]):
        fail(f"{rel(path)}: {len(body)} rows, the limits have {len(cfg['spec'])}")
    out = {}
    for spec, row in zip(cfg["spec"], body):
        if len(row) != len(TABLE_HEADER):
            fail(f"{rel(path)}: row {row} has {len(row)} cells")
        if row[0] != spec.get("about", spec["name"]):
            fail(f"{rel(path)}: row {row[0]!r} is not row {spec['name']} ({spec.get('about')!r})")
        out[spec["name"]] = dict(zip(TABLE_HEADER, row))
    return out


def read_report(path):
    try:
        rep = json.loads(read_text(path, "signoff's report"))
    except json.JSONDecodeError as e:
        fail(f"{rel(path)}: not JSON: {e}")
    for key in ("verdict", "checks", "name"):
        if key not in rep:
            fail(f"{rel(path)}: no {key}")
    if "spec" not in rep["checks"] or "faults" not in rep["checks"]:
        fail(f"{rel(path)}: no spec or faults check")
    return rep


def read_pending(path):
    out = []
    for n, line in enumerate(read_text(path, "the open list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            fail(f"{rel(path)} line {n}: a key with no reason: {line!r}")
        out.append((parts[0], parts[1].strip()))
    return out


def where_folder(where):
    return re.sub(r"[ =]+", "_", where.strip())


def printed_text(run, name):
    """The text that the bench printed last for `name` in the run folder `run` (its
    command.log, else post.log, else run.log); a missing line fails."""
    pat = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    for log in ("command.log", "post.log", "run.log"):
        p = run / log
        if p.is_file():
            hits = pat.findall(p.read_text(encoding="utf-8", errors="replace"))
            if hits:
                return hits[-1]
    fail(f"{rel(run)}: no printed line '{name} = ...' in command.log, post.log or run.log")


def printed(folder, bench, where, name, value):
    """The text that the bench printed for `name` at `where`, checked against values.csv."""
    run = folder / "spec" / bench / where_folder(where)
    if not run.is_dir():
        fail(f"{rel(run)} is missing: bench {bench}'s run at {where!r}")
    found = printed_text(run, name)
    try:
        same = abs(float(found) - float(value)) <= 1e-9 * max(1.0, abs(float(value)))
    except ValueError:
        fail(f"{rel(run)}: {name} = {found!r} is not a number")
    if not same:
        fail(f"{rel(run)}: {name} printed {found}, values.csv has {value}")
    return shown(found)


def corner_of_folder(name, corners):
    """The corner of a bench's run folder name (a where made a folder name: 'tt',
    'tt_ndiv_12', 'ss_cold'): the longest corner name that it is or starts with and '_';
    None for a mismatch sample's folder ('tt_sample_3') or a name of no corner."""
    best = None
    for c in corners:
        if name == c or name.startswith(c + "_"):
            if best is None or len(c) > len(best):
                best = c
    if best is None or "sample" in name[len(best):].split("_"):
        return None
    return best


def bench_figures(runs, table, corners, subset=False):
    """The figures of `table` ((bench, figure, unit, meaning) entries) at each corner, as
    ([(bench, figure, unit, meaning, {corner: shown text})], [left-out bench.figure]), read
    from each configuration's run folder (runs: [(cfg, folder)]) where the run holds the
    bench. A figure that is a row of any configuration fails, as does a bench that no
    configuration declares (unless subset: the configurations given are a choice, and the
    entry is left out and listed), a declared bench with no run, two run folders at one
    corner, or a run of the bench that did not print the figure or printed no number."""
    rows = {spec.get("figure") for cfg, _ in runs for spec in cfg.get("spec", [])}
    declared = {b.get("name") for cfg, _ in runs for b in cfg.get("bench", [])}
    out, left_out = [], []
    for bench, name, unit, meaning in table:
        if f"{bench}.{name}" in rows:
            fail(f"bench figure {bench}.{name} is a row: the rows' tables show it")
        if bench not in declared:
            if not subset:
                fail(f"bench figure {bench}.{name}: no configuration declares bench {bench}")
            left_out.append(f"{bench}.{name}")
            continue
        at = {}
        for cfg, folder in runs:
            bdir = folder / "spec" / bench
            if not bdir.is_dir():
                continue
            for run in sorted(p for p in bdir.iterdir() if p.is_dir()):
                c = corner_of_folder(run.name, corners)
                if c is None:
                    continue
                if c in at:
                    fail(f"{rel(run)}: a second run of bench {bench} at corner {c}")
                text = printed_text(run, name)
                try:
                    float(text)
                except ValueError:
                    fail(f"{rel(run)}: {name} = {text!r} is not a number")
                at[c] = shown(text)
        if not at:
            fail(f"bench figure {bench}.{name}: no run of bench {bench} in the run folders")
        out.append((bench, name, unit, meaning, at))
    return out, left_out


SHOWN_DIGITS = 5   # significant digits kept of a figure printed in full (ngspice's print)


def shown(text):
    """A printed figure as the datasheet shows it: as printed, unless the bench printed it
    in exponent form or with more than SHOWN_DIGITS + 1 significant digits (ngspice's print
    of a vector, e.g. 2.21056e+01), which is shown to SHOWN_DIGITS significant digits as
    signoff's table shows it (22.106)."""
    mant = text.lstrip("+-").split("e")[0].split("E")[0].replace(".", "").lstrip("0")
    if "e" not in text.lower() and len(mant) <= SHOWN_DIGITS + 1:
        return text
    return f"{float(text):.{SHOWN_DIGITS}g}"


# ---------------------------------------------------------------- figures

def sample_of(where):
    m = re.search(r"\bsample (\d+)\b", where)
    return int(m.group(1)) if m else 0


def worst(entries, sense, corners, limit=None):
    """The worst of (where, text) entries: the largest for a max row, the least for a min
    row, the one nearest a bound (the least margin) for a band row (limit = (min, max));
    among equal values the first corner in the limits' order, then the lowest sample,
    whatever the order of the entries."""
    if sense not in ("max", "min", "band"):
        fail(f"sense {sense!r} is neither max, min nor band")
    if not entries:
        fail("no value to take the worst of")
    ordered = sorted(entries, key=lambda e: (corners.index(e[0].split()[0]), sample_of(e[0])))
    best = ordered[0]
    for e in ordered[1:]:
        if sense == "band":
            worse = margin(sense, limit, e[1]) < margin(sense, limit, best[1])
        elif sense == "max":
            worse = Decimal(e[1]) > Decimal(best[1])
        else:
            worse = Decimal(e[1]) < Decimal(best[1])
        if worse:
            best = e
    return best


def margin(sense, limit, text):
    """Distance to the limit in the row's unit, positive when met: limit - value for a max
    row, value - limit for a min row, the lesser of the two for a band row (limit = (min,
    max)) (Decimal, so the digits are those printed)."""
    if sense == "band":
        lo, hi = limit
        return min(margin("min", lo, text), margin("max", hi, text))
    try:
        lim = Decimal(str(limit))
        val = Decimal(text)
    except InvalidOperation:
        fail(f"margin of {text!r} to {limit!r}: not numbers")
    return lim - val if sense == "max" else val - lim


def nearer_bound(sense, limit, text):
    """The bound that a value's margin is taken to: the limit itself, or a band's nearer end."""
    if sense != "band":
        return limit
    lo, hi = limit
    return lo if margin("min", lo, text) <= margin("max", hi, text) else hi


def share(m, limit, unit):
    if unit not in LINEAR_UNITS or Decimal(str(limit)) == 0:
        return None
    return m / abs(Decimal(str(limit))) * 100


def sense_of(spec):
    """("max", max), ("min", min), or ("band", (min, max)) for a row with both."""
    has = [k for k in ("max", "min") if k in spec]
    if not has:
        fail(f"row {spec['name']}: has neither max nor min")
    if len(has) == 2:
        if not spec["min"] < spec["max"]:
            fail(f"row {spec['name']}: min {spec['min']} is not below max {spec['max']}")
        return "band", (spec["min"], spec["max"])
    return has[0], spec[has[0]]


def status_word(table_status):
    s = table_status.lower()
    for word in ("not measured", "missed", "met"):
        if s.startswith(word):
            return word
    fail(f"signoff's status {table_status!r} is not met, missed or not measured")


def row_corners(cfg, spec):
    """The corners a row is judged at: its own list, else the typical corner for a row of
    mismatch samples (signoff runs them there), else every corner of the limits."""
    if "corners" in spec:
        return list(spec["corners"])
    if spec.get("samples"):
        typ = [c["name"] for c in cfg["corner"] if c.get("process") == "tt"]
        if len(typ) != 1:
            fail(f"{cfg['_path']}: row {spec['name']} has samples and no single typical corner")
        return typ
    return [c["name"] for c in cfg["corner"]]


def collect_rows(cfg, folder, values, table, report, pending):
    """Every row of the limits with its values, worst, margin, kind and status."""
    corners = [c["name"] for c in cfg["corner"]]
    items = {i["name"]: i for i in report["checks"]["spec"].get("items", [])}
    open_rows = {k.split(":", 2)[2]: r for k, r in pending
                 if k.startswith(f"{cfg['_name']}:spec:")}
    unknown = sorted(set(open_rows) - {s["name"] for s in cfg["spec"]})
    if unknown:
        fail(f"signoff/pending names rows that {cfg['_path']} does not have: {unknown}")
    rows = []
    for spec in cfg["spec"]:
        name = spec["name"]
        sense, lim = sense_of(spec)
        bench, fig = bench_of(spec["figure"])
        tab = table[name]
        word = status_word(tab["Status"])
        item = items.get(name)
        r = {"spec": spec, "name": name, "sense": sense, "limit": lim, "bench": bench,
             "kind": kind_of(cfg, spec), "stretch": bool(spec.get("stretch")),
             "status": word, "table_status": tab["Status"], "item": item,
             "pending": open_rows.get(name), "corners": row_corners(cfg, spec),
             "by_corner": {}, "worst": None, "margin": None, "share": None,
             "samples": {}}
        if not r["stretch"] and item is None:
            fail(f"{rel(folder / 'report.json')}: no spec item for row {name}")
        if name not in values:
            if word != "not measured" or (item or {}).get("status") != "fail" or r["pending"] is None:
                fail(f"row {name} of {cfg['_path']} has no value in "
                     f"{rel(folder / 'spec/values.csv')} and is not an open item (signoff's "
                     f"status {tab['Status']!r}, report {(item or {}).get('status')!r}, "
                     f"{'in' if r['pending'] else 'not in'} signoff/pending)")
            rows.append(r)
            continue
        if word == "not measured":
            fail(f"row {name}: signoff's table says not measured, values.csv has values")
        entries = [(where, printed(folder, bench, where, fig, text))
                   for where, text, _unit, _net in values[name]]
        for where, text in entries:
            c = where.split()[0]
            if c not in r["corners"]:
                fail(f"row {name}: a value at {where!r}, outside its corners {r['corners']}")
        for c in corners:
            at_c = [e for e in entries if e[0].split()[0] == c]
            if at_c:
                r["by_corner"][c] = worst(at_c, sense, corners, lim)
                r["samples"][c] = sum(1 for e in at_c if sample_of(e[0]))
        r["worst"] = worst(entries, sense, corners, lim)
        r["margin"] = margin(sense, lim, r["worst"][1])
        r["share"] = share(r["margin"], nearer_bound(sense, lim, r["worst"][1]), spec.get("unit", ""))
        try:
            table_worst = Decimal(tab["Worst"])
        except InvalidOperation:
            fail(f"signoff's table: row {name}'s worst {tab['Worst']!r} is not a number")
        # signoff's table rounds a figure to its own digits: the worst must agree to within
        # half a unit of the table's last digit
        half_ulp = Decimal(5).scaleb(table_worst.as_tuple().exponent - 1)
        if abs(table_worst - Decimal(r["worst"][1])) > half_ulp:
            fail(f"row {name}: the worst here, {r['worst'][1]} at {r['worst'][0]}, is not "
                 f"signoff's table's {tab['Worst']} at {tab['Where']}")
        if (r["margin"] >= 0) != (word == "met"):
            fail(f"row {name}: margin {r['margin']} against signoff's status {tab['Status']!r}")
        if item is not None and (item["status"] == "pass") != (word == "met"):
            fail(f"row {name}: report.json says {item['status']}, table.md {tab['Status']!r}")
        rows.append(r)
    return rows


# ---------------------------------------------------------------- corners

def conditions(cfgs):
    """The corners of every configuration, each once, in the order met (the main
    configuration's first), with the configurations that hold it; a corner name that two
    configurations define differently fails. The supply's nominal value is the tt corner's,
    its tolerance and the temperature range those of all the corners."""
    corners, where = [], {}
    for cfg in cfgs:
        for c in cfg["corner"]:
            name = c["name"]
            if name in where:
                first = next(x for x in corners if x["name"] == name)
                if first != c:
                    fail(f"{cfg['_path']}: corner {name} differs from the one of "
                         f"{where[name][0]}")
                where[name].append(cfg["_path"])
            else:
                corners.append(c)
                where[name] = [cfg["_path"]]
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    nom = next((c["vdd"] for c in corners if c.get("process") == "tt"), None)
    if nom is None:
        fail(f"{cfgs[0]['_path']}: no corner of process tt for the nominal supply")
    lo, hi = (nom - min(vdds)) / nom * 100, (max(vdds) - nom) / nom * 100
    tol = f"+-{lo:.0f} %" if round(lo) == round(hi) else f"-{lo:.0f} / +{hi:.0f} %"
    return {"corners": corners, "where": where, "vnom": nom, "vtol": tol,
            "tmin": min(temps), "tmax": max(temps)}
