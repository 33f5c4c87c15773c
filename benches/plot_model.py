#!/usr/bin/env python3
"""plot_model: the loop's closed-loop response over N = 8..12 at tt (docs/closed_loop_tt.png).

From the committed parameter set model/params/tt.txt and the register block's pump code
table (pll_ctrl_cosim +print_preset): for each N, the two bands next to its target (the
pair whose vhold frequencies bracket 50 MHz N, as bench model takes them), |H(j 2 pi f)|
of urtide.model.closed_loop at the lock vctrl, with the -3 dB bandwidth marked. The
title names the file's generating run (its header's first line). Run: make model-plot.
"""

import numpy as np

from urtide import blocks, logic, model
from urtide.model import ROOT
from urtide.spec import FREF, NDIVS, TYPICAL

CORNER = TYPICAL
OUT = ROOT / "docs" / f"closed_loop_{CORNER}.png"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = model.PARAMS_DIR / f"{CORNER}.txt"
    p = model.read_params(path)
    table = logic.pump_code_table(ROOT / "build" / "plot_model")
    f_vhold = model.vhold_frequencies(p)
    f = np.logspace(5, 8, 600)
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for n in NDIVS:
        for (band, _), style in zip(blocks.adjacent_pair(f_vhold, n * FREF), ("-", "--")):
            i_cp, k_vco, v = model.loop_values(p, band, n, table[n])
            loop = (i_cp, k_vco, n, p["r1_ohm"], p["c1_f"], p["c2_f"])
            h = np.abs(model.closed_loop(2j * np.pi * f, *loop))
            bw = model.bandwidth_3db(*loop)
            line, = ax.semilogx(f / 1e6, 20 * np.log10(h), style,
                                label=f"N={n} band {band}: {bw / 1e6:.2f} MHz, "
                                      f"{model.peaking_db(*loop):.2f} dB")
            ax.plot([bw / 1e6], [-3.0], "o", color=line.get_color(), ms=3)
    ax.axhline(-3.0, color="0.6", lw=0.8)
    ax.set_xlabel("offset frequency (MHz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_ylim(-20, 4)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, ncol=2)
    ax.set_title(f"Closed-loop response at {CORNER} (model; " + path.name + ")", fontsize=9)
    fig.tight_layout()
    OUT.parent.mkdir(exist_ok=True)
    fig.savefig(OUT, dpi=110)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
