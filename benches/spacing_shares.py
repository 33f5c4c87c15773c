#!/usr/bin/env python3
"""spacing-shares: the phase buffers' and the ring's shares of bench ring_phases' spread.

usage: spacing_shares.py RUN_FOLDER OUT_FOLDER [SAMPLES [JOBS]]

RUN_FOLDER is a folder of bench ring_phases' sample runs that signoff left
(build/signoff/spacing-mc/spec/ring_phases of make spacing-mc): each tt_sample_K holds the
run's deck run.sp and its cells cells.spice, at seed K. For each of the first SAMPLES
samples (default all) this reruns that deck twice in OUT_FOLDER, on the same seed:
- buffers: mismatch on the phase buffers only. Every MOS and cap_cmim of subcircuit ring
  (the drawn ring's extraction) gets mm_ok=0 and is followed by a disconnected device of the
  same kind, whose draws (four a MOS: w, l, delvto, factuo; one a cap_cmim) take the place of
  the silenced device's, so that every device after the ring keeps the draw it has in the
  sample (the kit's mm_ok=0 draws nothing: a device silenced alone would hand its draws on).
- ring: mismatch on the ring, and on the bias, regulator and V2I before it (which set only the
  ring's common current), not on the buffers: every device of subcircuit phase_buf and of
  subcircuit osc_lanes (its lane capacitors) gets mm_ok=0. They come last in the netlist, so
  the ring's draws are the sample's own.
Each rerun is ngspice on the edited deck, then the bench's post script
(benches/ring_phases.py). Prints the summary of benches/spacing_mc.py (urtide.spread.summary) for each, its names
prefixed buffers_ and ring_. A rerun that fails fails the whole run: no figure is printed.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from urtide import bench
from urtide.spread import read_run, summary

ROOT = Path(__file__).resolve().parent.parent
# draws of each device kind under the kit's mismatch sections (its ngspice model files)
DRAWS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 1}
_DEVICE = re.compile(r"^x\S*\s.*?\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)\b", re.I)


def silence(text, subckt, keep_stream, ground="vss"):
    """text with every device of subcircuit subckt at mm_ok=0.

    keep_stream: follow each with a disconnected device of its kind on ground (the
    subcircuit's own net) that draws as many numbers; a kind whose count is not in DRAWS
    (rppd) is refused then. A deck without that subcircuit, or one without a device in it,
    is refused.
    """
    out, inside, seen, found, n = [], False, False, 0, 0
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == subckt.lower()
            seen = seen or inside
        elif low.startswith(".ends"):
            inside = False
        m = _DEVICE.match(line.strip()) if inside else None
        if not m:
            out.append(line)
            continue
        found += 1
        kind = m.group(1).lower()
        out.append(line.rstrip() + " mm_ok=0")
        if keep_stream:
            if kind not in DRAWS:
                raise ValueError(f"{subckt}: {kind} draws an unknown count of numbers")
            n += 1
            if kind == "cap_cmim":
                out.append(f"Xshare_c{n} {ground} {ground} cap_cmim w=2u l=2u")
            else:
                out.append(f"Xshare_m{n} {ground} {ground} {ground} {ground} {kind} w=1u l=1u")
    if not seen:
        raise ValueError(f"the deck has no subcircuit {subckt}")
    if not found:
        raise ValueError(f"subcircuit {subckt} holds no device to silence")
    return "\n".join(out) + "\n"


_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)


def sample_vdd(run_text):
    """The supply (V) that a sample's deck ran at: its '.param vdd=' lines (signoff writes
    the corner's value twice), which must exist, be numbers and agree."""
    found = _VDD.findall(run_text)
    if not found:
        raise ValueError("the sample's deck sets no .param vdd")
    try:
        values = {float(v) for v in found}
    except ValueError as exc:
        raise ValueError(f"a .param vdd of the sample's deck is not a number: {found}") from exc
    if len(values) != 1:
        raise ValueError(f"the sample's deck sets vdd to several values: {sorted(values)}")
    return values.pop()


def variant(sample, out, share):
    """Write sample's deck into out with mismatch on one share ('buffers' or 'ring')."""
    cells = (sample / "cells.spice").read_text()
    run = (sample / "run.sp").read_text()
    if share == "buffers":
        cells = silence(cells, "ring", keep_stream=True)
    elif share == "ring":
        cells = silence(cells, "phase_buf", keep_stream=False)
        run = silence(run, "osc_lanes", keep_stream=False)
    else:
        raise ValueError(f"unknown share {share!r}")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(run)
    init = sample.parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise ValueError(f"{init} is missing: the run folder is not signoff's")
    shutil.copy(init, out / ".spiceinit")


def rerun(sample, out, share):
    """Run the edited deck as signoff ran the sample: under signoff's own .spiceinit (which
    urtide.spice.run would replace with the project's), then the bench's post script,
    whose checks (the record written, settled, at 600 MHz, the band) judge the run."""
    vdd = sample_vdd((sample / "run.sp").read_text())
    variant(sample, out, share)
    env = dict(os.environ, ROOT=str(ROOT), SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(vdd))
    with open(out / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        raise ValueError(f"ngspice failed in {out} (exit {r.returncode}; see run.log)")
    with open(out / "post.log", "w") as log:
        p = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_phases.py")],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
    if p.returncode != 0:
        raise ValueError(f"the post script failed in {out} (see post.log)")


def main(argv):
    if not 3 <= len(argv) <= 5:
        raise ValueError("usage: spacing_shares.py RUN_FOLDER OUT_FOLDER [SAMPLES [JOBS]]")
    run_folder, out_folder = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    seeds = sorted(read_run(run_folder))
    if len(argv) > 3:
        want = int(argv[3])
        if not 2 <= want <= len(seeds):
            raise ValueError(f"{want} samples asked, the run holds {len(seeds)} (at least 2 needed)")
        seeds = seeds[:want]
    jobs = int(argv[4]) if len(argv) > 4 else 4
    tasks = [(run_folder / f"tt_sample_{s}", out_folder / share / f"tt_sample_{s}", share)
             for share in ("buffers", "ring") for s in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for f in [pool.submit(rerun, a, b, c) for a, b, c in tasks]:
            f.result()
    for share in ("buffers", "ring"):
        for name, text in summary(read_run(out_folder / share)):
            print(f"{share}_{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv), "spacing_shares"))
