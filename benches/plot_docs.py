#!/usr/bin/env python3
"""Make the PNG plots of docs/ from bench runs at the typical corner.

  docs/tuning_tt.png   every band's frequency over the control window (bench ring_bands,
                       5 vctrl points a band: URTIDE_RING_POINTS=5)
  docs/lock_tt.png     the loop's phase error and vctrl from its preset start (bench loop)

Each plot runs its bench through `signoff sim` first (the bench's own run folder) unless
--no-run is given, then reads that folder. Needs matplotlib.
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from urtide import measure  # noqa: E402
from urtide.spice import ROOT, read_wrdata  # noqa: E402

SIM = ROOT / "build" / "signoff"


def sim(bench, extra_env=None, at=None):
    env = dict(os.environ, **(extra_env or {}))
    cmd = ["signoff", "sim", "signoff/urtide.toml", bench, "--corner", "tt"]
    if at:
        cmd += ["--at", at]
    subprocess.run(cmd, cwd=ROOT, env=env, check=True)


def tuning_plot(plt):
    path = SIM / "urtide.sim.ring_bands" / "spec" / "ring_bands" / "tt" / "tuning.csv"
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise SystemExit(f"{path} holds no points")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    codes = sorted({int(r["band"]) for r in rows})
    for c in codes:
        pts = sorted((float(r["vctrl_v"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == c)
        v, f = zip(*pts)
        ax.plot(v, f, lw=0.9, color=plt.cm.viridis(c / max(codes)))
    for target in (400, 450, 500, 550, 600):
        ax.axhline(target, color="0.6", lw=0.6, ls="--")
    sm = plt.cm.ScalarMappable(cmap=plt.cm.viridis,
                               norm=plt.Normalize(vmin=min(codes), vmax=max(codes)))
    fig.colorbar(sm, ax=ax, label="band code (0 = no capacitor)")
    ax.set_xlabel("vctrl (V), the pump's control window")
    ax.set_ylabel("ring frequency (MHz)")
    ax.set_title("Urtide ring, 32 bands, tt, schematic (bench ring_bands)", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "tuning_tt.png")


def lock_plot(plt):
    folder = SIM / "urtide.sim.loop" / "spec" / "loop" / "tt_ndiv_12"
    names = ["v(ref)", "v(fb)", "v(locked)", "v(clk0)", "i(vdd)", "v(xpll.vctrl)"]
    w = read_wrdata(folder / "loop.txt", names)
    t = w["time"]
    vdd = 1.2
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    ref, err = measure.phase_errors(t_ref, t_fb, 20e-9)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    a1.plot((ref - t_ref[0]) * 1e6, err * 1e12, ".-", ms=3)
    a1.axhspan(-80, 80, color="g", alpha=0.1)
    up = np.nonzero(w["v(locked)"] > vdd / 2)[0]
    if len(up):
        t_lock = (t[up[0]] - t_ref[0]) * 1e6
        for a in (a1, a2):
            a.axvline(t_lock, color="0.4", lw=0.8, ls=":")
        a1.text(t_lock, a1.get_ylim()[1] * 0.85, " locked rises", fontsize=8)
    a1.set_ylabel("phase error fb - ref (ps)")
    a1.set_title("Urtide loop, tt, N = 12, schematic transistors (bench loop)", fontsize=10)
    a1.grid(alpha=0.3)
    a2.plot((t - t_ref[0]) * 1e6, w["v(xpll.vctrl)"], lw=0.8)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first reference edge (us)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "lock_tt.png")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-run", action="store_true", help="plot the last runs only")
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not args.no_run:
        sim("ring_bands", {"URTIDE_RING_POINTS": "5"})
        sim("loop", at="ndiv=12")
    tuning_plot(plt)
    lock_plot(plt)


if __name__ == "__main__":
    main()
