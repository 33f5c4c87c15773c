#!/usr/bin/env python3
"""ring_phases (post script): the eight phases' spacing from one run of benches/ring_phases.sp.

signoff runs this after each run (one mismatch sample) of the deck, in the project's root,
with SIGNOFF_DIR (the run's folder) and SIGNOFF_VDD set. It reads the spacing run's
waveforms that the deck wrote there (phases.txt: clk0..clk7 at the lane loads and the ring
nodes ph0..ph7, MEAS_PERIODS periods after MEAS_SETTLE) and prints:
  spacing_error_ps   the largest magnitude of an adjacent spacing's error from T/8 at the
                     lane loads: 50 % (vdd/2) rising crossings of clk0..clk7, spacing k =
                     clk(k+1) after clkk (spacing 7: clk0 of the next period after clk7),
                     T the run's own period (urtide.measure.phase_spacing)
  f_mhz              the run's frequency, 1/T
  spacing_KL_ps      each spacing's error at the lane loads (K to L = K+1), signed
  spacing_node_ps    the same largest error at the ring's nodes (rising zero crossings
                     of phk - ph(k+4)): the ring's share, without the phase buffers'
It exits non-zero, printing no figure, when the file is missing or garbled, when the
phases are out of order or not settled (each spacing within SPREAD_TOL over the periods),
or when the run is not within FREQ_TOL of 600 MHz.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from urtide.measure import phase_spacing  # noqa: E402
from urtide.spice import SpiceError, read_wrdata  # noqa: E402

F_TARGET = 600e6
FREQ_TOL = 0.01          # the spacing run must be within 1 % of 600 MHz
SPREAD_TOL = 0.25e-12    # a spacing may move by this much over the periods measured (s)
CLKS = [f"v(clk{k})" for k in range(8)]
NODES = [f"v(ph{k})" for k in range(8)]


def figures(path, vdd):
    """The figures (name, text) of one run from its phases.txt."""
    d = read_wrdata(path, CLKS + NODES)
    t = d["time"]
    lane = phase_spacing(t, [d[n] for n in CLKS], vdd / 2, SPREAD_TOL)
    node = phase_spacing(t, [d[NODES[k]] - d[NODES[(k + 4) % 8]] for k in range(8)], 0.0,
                         SPREAD_TOL)
    f = 1.0 / lane["period_s"]
    if abs(f - F_TARGET) > FREQ_TOL * F_TARGET:
        raise ValueError(f"the spacing run is at {f / 1e6:.2f} MHz, not within "
                         f"{FREQ_TOL:.0%} of {F_TARGET / 1e6:.0f} MHz")
    out = [("spacing_error_ps", f"{lane['worst_s'] * 1e12:.2f}"),
           ("f_mhz", f"{f / 1e6:.2f}"),
           ("spacing_node_ps", f"{node['worst_s'] * 1e12:.2f}")]
    out += [(f"spacing_{k}{(k + 1) % 8}_ps", f"{e * 1e12:.2f}")
            for k, e in enumerate(lane["errors_s"])]
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SpiceError("not started by signoff: SIGNOFF_DIR or SIGNOFF_VDD is missing")
    for name, value in figures(Path(folder) / "phases.txt", float(vdd)):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as exc:
        print(f"ring_phases failed: {exc}", file=sys.stderr)
        sys.exit(1)
