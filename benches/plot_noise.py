#!/usr/bin/env python3
"""plot_noise: the phase noise at 600 MHz by source, at tt and at the worst corner
(docs/phase_noise_tt.png, docs/phase_noise_CORNER.png).

From the phase-noise tables of bench budget (urtide.noise.write_table), which `make budget
CORNER=C` keeps as build/noise/phase_noise_C.txt: the tables of tt, ss and ff must all be
there (the worst corner is the one of the largest rj_ps, urtide.noise.worst_corner). Each
plot: L(f) at the output of the total and of each source (the loop's shaping included),
and the free-running ring's, 10 kHz to 100 MHz; the band the row integrates (10 kHz to
25 MHz) shaded. Every curve is an estimate from simulated sensitivities and device noise,
as the title says. A PNG of another corner left from an earlier run is removed, so docs/
holds the two of the tables plotted. Run: make noise-plot.
"""

import sys
from pathlib import Path

from urtide import noise
from urtide.spec import CORNERS as ALL_CORNERS, CROSSINGS, TYPICAL
from urtide.spice import ROOT

# A subset of urtide.spec.CORNERS: those of signoff/urtide.toml (the crossings left out),
# whose budget tables the plots compare
CORNERS = tuple(c for c in ALL_CORNERS if c not in CROSSINGS)
LABELS = {"ring_stages": "ring stages", "ring_v2i": "V2I into vring",
          "ring_bias": "bias via the V2I", "pump": "pump (reset overlap)",
          "pump_bias": "bias via the pump", "r1": "R1 (4kTR)",
          "reference": "reference (assumed spec.)", "divider": "divider (estimate)"}


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    head, cols, a = noise.read_table(path)
    f = a[:, 0]
    fig, ax = plt.subplots(figsize=(7, 4.4))
    ax.axvspan(noise.F_LO, noise.F_HI, color="0.93", lw=0)
    ax.semilogx(f, a[:, 1 + cols.index("total")], "k-", lw=2, label="total at the output")
    for s in noise.SOURCES:
        ax.semilogx(f, a[:, 1 + cols.index(s)], lw=1, label=LABELS[s])
    ax.semilogx(f, a[:, 1 + cols.index("ring_free")], "k:", lw=1, label="ring free-running")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_ylim(-170, -40)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="upper right")
    ax.set_title(f"Phase noise at {float(head['f0_hz']) / 1e6:.0f} MHz by source, corner "
                 f"{head['corner']}: rj {float(head['rj_ps']):.1f} ps (10 kHz-25 MHz)\n"
                 f"estimate from ISF and .noise (bench budget, {head.get('netlist', 'netlist not stated')}; "
                 f"{head.get('tree', 'tree not stated')})", fontsize=8.5)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"wrote {out}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: plot_noise.py FOLDER (the budget tables, build/noise)")
    folder = Path(argv[0])
    rj = {}
    for c in CORNERS:
        head, _, _ = noise.read_table(folder / f"phase_noise_{c}.txt")
        if head["corner"] != c:
            raise noise.NoiseError(f"{folder / f'phase_noise_{c}.txt'} is of corner "
                                   f"{head['corner']}")
        rj[c] = float(head["rj_ps"])
    worst = noise.worst_corner(rj)
    docs = ROOT / "docs"
    keep = {f"phase_noise_{c}.png" for c in (TYPICAL, worst)}
    for old in docs.glob("phase_noise_*.png"):
        if old.name not in keep:
            old.unlink()
            print(f"removed {old}")
    for c in sorted({TYPICAL, worst}):
        plot(folder / f"phase_noise_{c}.txt", docs / f"phase_noise_{c}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
