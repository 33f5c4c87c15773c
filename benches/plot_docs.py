#!/usr/bin/env python3
"""Make the PNG plots of docs/ from bench runs at the typical corner.

  docs/tuning_tt.png   every band's frequency over the control window (bench ring_bands,
                       5 vctrl points a band: URTIDE_RING_POINTS=5)
  docs/lock_tt.png     the loop's phase error and vctrl from its preset start (bench loop's
                       step run, N = 12)

Each plot runs its bench through `signoff sim` first (the bench's own run folder) unless
--no-run is given, then reads that folder. The loop's supply is the run's own: the
`.param vdd` of its deck (step.sp) or of the corner header that the deck includes; the
reference period is measured from the run's reference edges (urtide.measure.edge_period).
Plots are 640 x 480 pixels or smaller, and a PNG over MAX_PNG_BYTES fails. Needs matplotlib.
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from urtide import measure
from urtide.spec import NDIV, TARGETS_HZ, TYPICAL
from urtide.spice import ROOT, SpiceError, deck_param, read_wrdata

# The loop's saved waves in its wrdata files' column order: benches/loop.py's own list
# (Python puts this script's folder, benches/, first on sys.path when it runs the script)
from loop import WAVE_NAMES as LOOP_NAMES

SIM = ROOT / "build" / "signoff"
CORNER = TYPICAL
RING_CSV = SIM / "urtide.sim.ring_bands" / "spec" / "ring_bands" / CORNER / "tuning.csv"
LOOP_RUN = SIM / "urtide.sim.loop" / "spec" / "loop" / f"{CORNER}_ndiv_{float(NDIV)}"   # signoff names a run folder by its --at value as a number
DPI = 100
MAX_PNG_BYTES = 150_000


def sim(bench, extra_env=None, at=None):
    env = dict(os.environ, **(extra_env or {}))
    cmd = ["signoff", "sim", "signoff/urtide.toml", bench, "--corner", CORNER]
    if at:
        cmd += ["--at", at]
    subprocess.run(cmd, cwd=ROOT, env=env, check=True)


def save(fig, path):
    """Save a figure as a PNG and fail when it is not small."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise SystemExit(f"{path} is {size} bytes, over {MAX_PNG_BYTES}: make the plot smaller")
    print(f"{path}: {size} bytes")


def tuning_plot(plt, csv_path, out):
    rows = list(csv.DictReader(open(csv_path)))
    if not rows:
        raise SystemExit(f"{csv_path} holds no points")
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    codes = sorted({int(r["band"]) for r in rows})
    for c in codes:
        pts = sorted((float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == c)
        v, f = zip(*pts)
        ax.plot(v, f, lw=0.9, color=plt.cm.viridis(c / max(codes)))
    for target in TARGETS_HZ:
        ax.axhline(target / 1e6, color="0.6", lw=0.6, ls="--")
    sm = plt.cm.ScalarMappable(cmap=plt.cm.viridis,
                               norm=plt.Normalize(vmin=min(codes), vmax=max(codes)))
    fig.colorbar(sm, ax=ax, label="band code (0 = no capacitor)")
    ax.set_xlabel("vctrl (V), the pump's control window")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title(f"Urtide ring, {len(codes)} bands, {CORNER}, ring extracted (bench ring_bands)",
                 fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out)


def lock_plot(plt, folder, out):
    folder = Path(folder)
    vdd = deck_param(folder / "step.sp", "vdd")
    w = read_wrdata(folder / "step.txt", LOOP_NAMES)
    t = w["time"]
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    period = measure.edge_period(t_ref)
    ref, err = measure.phase_errors(t_ref, t_fb, period)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    a1.plot((ref - t_ref[0]) * 1e6, err * 1e12, ".-", ms=3)
    a1.axhspan(-80, 80, color="g", alpha=0.1)
    up = np.nonzero(w["v(locked)"] > vdd / 2)[0]
    if len(up):
        t_lock = (t[up[0]] - t_ref[0]) * 1e6
        for a in (a1, a2):
            a.axvline(t_lock, color="0.4", lw=0.8, ls=":")
        a1.text(t_lock, a1.get_ylim()[1] * 0.85, " locked rises", fontsize=8)
    a1.set_ylabel("phase error fb - ref (ps)")
    a1.set_title(f"Urtide loop, {CORNER}, {vdd:g} V, N = {NDIV}, reference "
                 f"{1e-6 / period:.3g} MHz, ring extracted (bench loop)", fontsize=10)
    a1.grid(alpha=0.3)
    a2.plot((t - t_ref[0]) * 1e6, w["v(xpll.vctrl)"], lw=0.8)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first reference edge (us)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-run", action="store_true", help="plot the last runs only")
    ap.add_argument("--loop-run", default=str(LOOP_RUN),
                    help="the loop's run folder (step.sp, step.txt: its step run)")
    ap.add_argument("--ring-csv", default=str(RING_CSV), help="ring_bands' tuning.csv")
    ap.add_argument("--out", default=str(ROOT / "docs"), help="folder for the PNGs")
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not args.no_run:
        sim("ring_bands", {"URTIDE_RING_POINTS": "5"})
        sim("loop", at=f"ndiv={NDIV}")
    out = Path(args.out)
    tuning_plot(plt, args.ring_csv, out / f"tuning_{CORNER}.png")
    lock_plot(plt, args.loop_run, out / f"lock_{CORNER}.png")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as exc:
        print(f"plot_docs failed: {exc}", file=sys.stderr)
        sys.exit(1)
