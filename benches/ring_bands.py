#!/usr/bin/env python3
"""ring_bands: the ring's band table at one corner (command bench, run by signoff).

Measures, on the transistor schematic of bias + v2i + ring (ring_stage, band_bank):
  - every band's frequency range over the control window: fmin at vctrl = 0.35 V,
    fmax at vctrl = 0.80 V, for band codes 0 to 31. The window is the one over which
    the charge pump keeps its sources saturated and UP matched to DN (cells/cp.sch,
    benches/cp_match.sp: within 0.4 % from 0.35 to 0.80 V at tt, ss and ff);
  - targets_in_two_bands and band_margin_pct for 400, 450, 500, 550, 600 MHz
    (urtide.measure.band_figures: a target counts when an adjacent pair k, k+1
    both contain it);
  - the band that serves 600 MHz (band600, by urtide.ring.serving_band, the rule every
    bench uses), its vctrl for 600 MHz (vctrl600_v), the oscillator gain there
    (kvco600_mhz_per_v, from vctrl600 -/+ 20 mV) and the power of ring + V2I from vdd at
    that point (ring_power600_mw).

The deck and the frequency measurement are urtide.ring's (its header): bias + V2I +
ring + the loads that the ring's nodes see in the loop. One deck holds the whole band
sweep; each run's time step and window follow the frequency expected from the runs
before it (ngspice control variables).

Environment: signoff's SIGNOFF_* variables (urtide.spice.corner_env);
URTIDE_RING_POINTS = number of vctrl points per band (default 2: the window
ends); more points are written to $SIGNOFF_DIR/tuning.csv for the tuning plot
(tuning.csv always holds the points measured).

Prints 'name = value' lines only for the figures; exits non-zero when any
simulation or measurement fails.
"""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urtide import ring  # noqa: E402
from urtide.ring import CODES, VMAX, VMIN  # noqa: E402
from urtide.spice import SpiceError, corner_env, run  # noqa: E402

TARGETS_MHZ = [400.0, 450.0, 500.0, 550.0, 600.0]
DV_KVCO = 0.02                   # vctrl step either side of the 600 MHz point (V)


def sweep(env, vpoints, folder):
    """Every band at every vctrl point, in one deck. Returns {(code, j): result}."""
    vdd = env["vdd"]
    ctl = ring.control_head()
    tags = []
    for code in CODES:
        ctl += ring.set_code(code, vdd)
        for j, v in enumerate(vpoints):
            tag = f"c{code}v{j}"
            ctl.append(f"alter vvc dc = {v:.4f}")
            if code >= 2:
                est, margin = f"($f_c{code - 1}v{j}*$f_c{code - 1}v{j}/$f_c{code - 2}v{j})", 1.1
            elif code == 1:
                est, margin = f"(0.93*$f_c0v{j})", 1.4
            elif j == 0:
                est, margin = "1.2e9", 2.2
            else:
                est, margin = f"($f_c0v{j - 1}*{1 + 1.5 * (v - vpoints[j - 1]):.4f})", 1.6
            ctl += ring.run_block(tag, est, margin)
            tags.append(tag)
    ctl += ring.control_tail()
    log = run("\n".join(ring.deck_head(env, "band sweep") + ctl) + "\n", folder, name="sweep")
    res = ring.parse(log, tags)
    return {(c, j): res[f"c{c}v{j}"] for c in CODES for j in range(len(vpoints))}


def main():
    from urtide.measure import band_figures

    env = corner_env()
    folder = env["dir"]
    npts = int(os.environ.get("URTIDE_RING_POINTS", "2"))
    if npts < 2:
        raise SpiceError("URTIDE_RING_POINTS must be at least 2")
    vpoints = [VMIN + (VMAX - VMIN) * j / (npts - 1) for j in range(npts)]

    res = sweep(env, vpoints, folder)
    bands = []
    for c in CODES:
        fs = [res[(c, j)]["f"] / 1e6 for j in range(npts)]
        if any(b <= a for a, b in zip(fs, fs[1:])):
            raise SpiceError(f"band {c}: frequency does not rise with vctrl: {fs}")
        bands.append((c, fs[0], fs[-1]))
    with open(folder / "tuning.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl_v", "f_mhz", "vring_v", "i_ring_v2i_ma"])
        for c in CODES:
            for j, v in enumerate(vpoints):
                r = res[(c, j)]
                w.writerow([c, f"{v:.4f}", f"{r['f'] / 1e6:.3f}", f"{r['vring']:.4f}",
                            f"{r['i'] * 1e3:.4f}"])

    figs = band_figures(bands, TARGETS_MHZ)

    # The band that serves 600 MHz, by the rule every bench uses (urtide.ring).
    band600 = ring.serving_band(lambda c: bands[c][1:], 600.0)
    # vctrl for 600 MHz: five points over the window, then three around the
    # crossing, then the gain and power run at the interpolated point.
    vs = [VMIN + (VMAX - VMIN) * j / 4 for j in range(5)]
    _, fmin6, fmax6 = bands[band600]
    guess = [1e6 * (fmin6 + (fmax6 - fmin6) * (v - VMIN) / (VMAX - VMIN)) for v in vs]
    r0 = ring.points_run(env, band600, vs, guess, folder, "search")
    v_est = ring.interp_v(vs, [r["f"] for r in r0], 600e6)
    vlist = [max(VMIN, v_est - 0.015), v_est, min(VMAX, v_est + 0.015)]
    r1 = ring.points_run(env, band600, vlist, 600e6, folder, "refine", margin=1.15)
    v600 = ring.interp_v(vlist, [r["f"] for r in r1], 600e6)
    r2 = ring.points_run(env, band600, [v600 - DV_KVCO, v600, v600 + DV_KVCO], 600e6,
                         folder, "kvco", margin=1.15)
    f_mid = r2[1]["f"]
    if abs(f_mid - 600e6) > 0.005 * 600e6:
        raise SpiceError(f"vctrl {v600:.4f} V gives {f_mid / 1e6:.2f} MHz, not 600 MHz")
    kvco = (r2[2]["f"] - r2[0]["f"]) / (2 * DV_KVCO) / 1e6
    power_mw = env["vdd"] * r2[1]["i"] * 1e3
    if not (kvco > 0 and power_mw > 0):
        raise SpiceError(f"kvco {kvco} MHz/V or power {power_mw} mW is not positive")

    with open(folder / "ring600.txt", "w") as fh:
        fh.write(f"band {band600} vctrl {v600:.4f} V f {f_mid / 1e6:.2f} MHz\n"
                 f"vring mean {r2[1]['vring']:.4f} V, ph1 swing {r2[1]['vmin']:.4f} .. "
                 f"{r2[1]['vmax']:.4f} V\n"
                 f"ring + v2i current {r2[1]['i'] * 1e3:.4f} mA\n")

    out = [("targets_in_two_bands", f"{figs['targets_in_two_bands']}"),
           ("band_margin_pct", f"{figs['band_margin_pct']:.2f}")]
    out += [(f"fmin_b{c:02d}_mhz", f"{fmin:.1f}") for c, fmin, _ in bands]
    out += [(f"fmax_b{c:02d}_mhz", f"{fmax:.1f}") for c, _, fmax in bands]
    out += [("kvco600_mhz_per_v", f"{kvco:.1f}"), ("band600", f"{band600}"),
            ("vctrl600_v", f"{v600:.4f}"), ("ring_power600_mw", f"{power_mw:.3f}")]
    for name, value in out:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as exc:
        print(f"ring_bands failed: {exc}", file=sys.stderr)
        sys.exit(1)
