#!/usr/bin/env python3
"""ring_bands: the ring's band table at one corner (command bench, run by signoff).

Measures, on the transistor schematic of bias + v2i + ring (ring_stage, band_bank):
  - every band's frequency range over the control window: fmin at vctrl = 0.35 V,
    fmax at vctrl = 0.80 V, for band codes 0 to 31. The window is the one over which
    the charge pump keeps its sources saturated and UP matched to DN (cells/cp.sch,
    benches/cp_match.sp: within 0.4 % from 0.35 to 0.80 V at tt, ss and ff, 0.18 and
    0.33 % at ss_cold and ff_hot, `signoff sim signoff/pvt.toml cp_match --corner C`);
  - targets_in_two_bands and band_margin_pct for 400, 450, 500, 550, 600 MHz
    (urtide.measure.band_figures: a target counts when an adjacent pair k, k+1
    both contain it);
  - the band that the logic's search chooses for 600 MHz at the corner (band600, by
    urtide.preset.search_band on the corner's committed model parameters, the rule every
    bench uses), and by urtide.ring.vctrl_for its vctrl for 600 MHz (vctrl600_v), the
    oscillator gain there (kvco600_mhz_per_v, the slope of a parabola through runs at
    the estimate and +-20 mV) and the power of ring + V2I from vdd (ring_power600_mw).
    When that band's range in this table does not hold 600 MHz, those four are not
    printed (stderr says so), and the range figures count a target in no band out like
    any target held by fewer than two bands: a missed target is a figure, not a failure
    of the bench (table_figures, point_band).

The deck and the frequency measurement are urtide.ring's (its header): bias + V2I +
ring + the loads that the ring's nodes see in the loop. The table is urtide.ring.band_table,
the one every bench measures it with (bench model's ring parameters, the loop's fresh ones):
a transient a control level and group of eight codes, the band stepping through the codes
in rising order, each code's settle after its step and two measured periods
(urtide.ring.BAND_TABLE), each point's frequency guessed from the corner's committed model
parameters (a guess too high only costs a rerun of that code). Two chains run at a time.

Accuracy (NUMERICS). Table: 30 time steps a period of each chain's fastest guess at most,
chgtol 1e-13 (no rejected time points); the 600 MHz point: eight periods after three (at
least 5 ns), 50 steps a period (33 ps, the loop bench's step). The convergence run
(URTIDE_RING_CONVERGENCE=1: twice the steps, the settles and the count of the table, twice
the point's steps, every tolerance halved) moves the figures by less than the digits printed
(the [[bench]] comment of signoff/urtide.toml names the runs).

Environment: signoff's SIGNOFF_* variables (urtide.bench.corner_env);
URTIDE_RING_POINTS = number of vctrl points per band (default 2: the window
ends); more points are written to $SIGNOFF_DIR/tuning.csv for the tuning plot
(tuning.csv always holds the points measured).

Prints 'name = value' lines only for the figures; exits non-zero when any
simulation or measurement fails.
"""

import csv
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from urtide import bench, model, preset, ring
from urtide.measure import range_lines
from urtide.ring import CODES, VMAX, VMIN
from urtide.spec import F_OUT, TARGETS_HZ
from urtide.spice import SpiceError

TARGETS_MHZ = [f / 1e6 for f in TARGETS_HZ]
POINT_MHZ = F_OUT / 1e6          # the point of the gain and power figures
DV_KVCO = 0.02                   # vctrl step either side of the 600 MHz point (V)


@dataclass(frozen=True)
class Numerics:
    """The table's chains (table: urtide.ring.BAND_TABLE) and the 600 MHz point's runs
    (point: the loop bench's time step), with the loop deck's tolerances (tol:
    urtide.ring.NUMERICS, whose time step these runs do not use). The convergence run
    (URTIDE_RING_CONVERGENCE=1) doubles the table's steps, settles and count and the
    point's steps, and halves every tolerance."""
    table: ring.Chain = ring.BAND_TABLE
    point: ring.Accuracy = ring.Accuracy(nper=8, settle=3, steps=50, min_settle_s=5e-9)
    tol: ring.Numerics = ring.NUMERICS

    def options(self):
        return self.tol.options()

    def halved(self):
        return replace(self, table=self.table.doubled(),
                       point=replace(self.point, steps=2 * self.point.steps),
                       tol=self.tol.halved())


NUMERICS = Numerics()


def numerics_from_env():
    """NUMERICS, or its convergence-run form when URTIDE_RING_CONVERGENCE is 1."""
    return NUMERICS.halved() if bench.flag("URTIDE_RING_CONVERGENCE") == "1" else NUMERICS


def sweep(env, vpoints, folder, num=NUMERICS):
    """Every band at every vctrl point: urtide.ring.band_table, two chains at a time, each
    point guessed from the corner's committed model parameters. Returns {(code, j):
    result}."""
    committed = model.read_params(preset.committed_path(env))
    res = ring.band_table(env, [(c, v) for v in vpoints for c in CODES], folder, "sweep",
                          lambda c, v: model.ring_frequency(committed, c, v),
                          runner=bench.two_at_a_time, acc=num.table, options=num.options())
    return {(c, j): res[(c, v)] for c in CODES for j, v in enumerate(vpoints)}


def table_figures(bands):
    """The range rows' figures and the band table (urtide.measure.range_lines) from bands:
    [(code, fmin_mhz, fmax_mhz)] over the control window; a target in no band is a count,
    not an error. Digits: what the convergence run supports (band edges moved by up to 4.1
    MHz, 0.37 %, so to 10 MHz; the margin by 0.2 points, so to 1 %: tt, the [[bench]]
    comment's runs)."""
    return range_lines(bands, TARGETS_MHZ, 0, lambda f: f"{round(f, -1):.0f}")


def point_band(bands, band, target_mhz=POINT_MHZ):
    """band when its range in bands (table_figures's, indexed by code) holds target_mhz
    (fmin <= target <= fmax), else None."""
    _, fmin, fmax = bands[band]
    return band if fmin <= target_mhz <= fmax else None


def describe_top(bands):
    """The fastest band's range, for the message when the point lies in no band."""
    c, fmin, fmax = max(bands, key=lambda b: b[2])
    return f"the fastest, band {c}, spans {fmin:.1f} .. {fmax:.1f} MHz"


def point_figures(env, bands, band600, folder, num=NUMERICS):
    """vctrl for 600 MHz in band600 (urtide.ring.vctrl_for), the gain there and the power
    of ring + V2I, as (name, text) pairs; writes folder/ring600.txt.
    Digits: vctrl600 moved by 0.8 mV in the convergence run, the gain by 0.6 MHz/V, the
    power by 0.002 mW (tt)."""
    _, fmin6, fmax6 = bands[band600]
    pt = ring.vctrl_for(env, band600, (1e6 * fmin6, 1e6 * fmax6), POINT_MHZ * 1e6, folder,
                        ring.TABLE, num.point, num.options(), dv=DV_KVCO)
    v600, kvco, power_mw = pt.vctrl, pt.kvco / 1e6, env["vdd"] * pt.i * 1e3
    near = min(range(3), key=lambda k: abs(pt.vlist[k] - v600))
    r2 = pt.results
    runs = ", ".join(f"{v:.4f} V {r['f'] / 1e6:.2f} MHz" for v, r in zip(pt.vlist, r2))
    with open(Path(folder) / "ring600.txt", "w") as fh:
        fh.write(f"band {band600} vctrl {v600:.4f} V for 600 MHz (parabola through {runs})\n"
                 f"nearest run ({pt.vlist[near]:.4f} V): vring mean {r2[near]['vring']:.4f} V, "
                 f"ph1 swing {r2[near]['vmin']:.4f} .. {r2[near]['vmax']:.4f} V\n"
                 f"ring + v2i current {pt.i * 1e3:.4f} mA\n")
    return [("kvco600_mhz_per_v", f"{kvco:.0f}"), ("band600", f"{band600}"),
            ("vctrl600_v", f"{v600:.3f}"), ("ring_power600_mw", f"{power_mw:.2f}")]


def main():
    env = bench.corner_env()
    num = numerics_from_env()
    folder = env["dir"]
    npts = int(os.environ.get("URTIDE_RING_POINTS", "2"))
    if npts < 2:
        raise SpiceError("URTIDE_RING_POINTS must be at least 2")
    vpoints = [VMIN + (VMAX - VMIN) * j / (npts - 1) for j in range(npts)]

    res = sweep(env, vpoints, folder, num)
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

    out = table_figures(bands)
    # The band that the search chooses for 600 MHz, by the rule every bench uses
    # (urtide.preset), and the point there; none when that band does not hold 600 MHz here
    # (row range then reads the count).
    chosen = preset.search_band(env, POINT_MHZ * 1e6, folder)
    band600 = point_band(bands, chosen)
    if band600 is None:
        print(f"ring_bands: the search's band {chosen} ({bands[chosen][1]:.1f} .. "
              f"{bands[chosen][2]:.1f} MHz) does not hold 600 MHz ({describe_top(bands)}): no "
              "600 MHz point, so band600, vctrl600_v, kvco600_mhz_per_v and ring_power600_mw "
              "are not printed", file=sys.stderr)
    else:
        out += point_figures(env, bands, band600, folder, num)
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "ring_bands"))
