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
  spacing_fall_ps    the same largest error at the lane loads on the falling 50 % crossings
                     of clk0..clk7 (for a lane that uses both edges; no row reads it)
It checks the deck's band too (check_band: the deck's search, in ngspice's control
language, against urtide.ring.serving_band on the bands' window ends that the deck echoed
into run.log). It exits non-zero, printing no figure, when a file is missing or garbled,
when the phases are out of order or not settled (each spacing within SPREAD_TOL over the
periods), when the run is not within FREQ_TOL of 600 MHz, or when the deck's band is not
the one that urtide.ring.serving_band picks.
"""

import os
import re
import sys
from pathlib import Path

from urtide import bench, ring
from urtide.measure import phase_spacing
from urtide.spec import F_OUT as F_TARGET
from urtide.spice import SpiceError, read_wrdata

FREQ_TOL = 0.01          # the spacing run must be within 1 % of 600 MHz
SPREAD_TOL = 1e-12       # a spacing may move by this much over the periods measured (s)
CLKS = [f"v(clk{k})" for k in range(8)]
NODES = [f"v(ph{k})" for k in range(8)]


def figures(path, vdd):
    """The figures (name, text) of one run from its phases.txt."""
    d = read_wrdata(path, CLKS + NODES)
    t = d["time"]
    lane = phase_spacing(t, [d[n] for n in CLKS], vdd / 2, SPREAD_TOL)
    node = phase_spacing(t, [d[NODES[k]] - d[NODES[(k + 4) % 8]] for k in range(8)], 0.0,
                         SPREAD_TOL)
    fall = phase_spacing(t, [d[n] for n in CLKS], vdd / 2, SPREAD_TOL, edge="fall")
    f = 1.0 / lane["period_s"]
    if abs(f - F_TARGET) > FREQ_TOL * F_TARGET:
        raise ValueError(f"the spacing run is at {f / 1e6:.2f} MHz, not within "
                         f"{FREQ_TOL:.0%} of {F_TARGET / 1e6:.0f} MHz")
    # digits: the figures moved by 0.1 ps and 0.1 MHz at most in runs four times longer
    # (the bench's entry in signoff/urtide.toml)
    out = [("spacing_error_ps", f"{lane['worst_s'] * 1e12:.1f}"),
           ("f_mhz", f"{f / 1e6:.1f}"),
           ("spacing_node_ps", f"{node['worst_s'] * 1e12:.1f}"),
           ("spacing_fall_ps", f"{fall['worst_s'] * 1e12:.1f}")]
    out += [(f"spacing_{k}{(k + 1) % 8}_ps", f"{e * 1e12:.1f}")
            for k, e in enumerate(lane["errors_s"])]
    return out


_BANDENDS = re.compile(r"^bandends\s+(.*)$", re.MULTILINE)
_BAND = re.compile(r"^\s*(?:\w+\.)?band\s*=\s*(\S+)\s*$", re.MULTILINE)


def check_band(log_text, target=F_TARGET):
    """The deck's band, checked against urtide.ring.serving_band; returns it.

    log_text: the deck's run.log, with a line 'bandends CODE FMIN FMAX' (Hz, at the
    window's ends) for each band it measured and one 'band = CODE' line. The deck's band
    and a neighbour it measured must bracket the target by their middles, and then the
    band must be serving_band's pick of that pair; a band 0 whose middle is under the
    target, or a band 31 whose middle is over it, stands alone. A missing, repeated or
    garbled line, or a band that fails these, raises ValueError.
    """
    ends = {}
    for body in _BANDENDS.findall(log_text):
        p = body.split()
        try:
            code, fmin, fmax = int(p[0]), float(p[1]), float(p[2])
        except (ValueError, IndexError) as exc:
            raise ValueError(f"garbled line 'bandends {body}'") from exc
        if len(p) != 3 or code in ends or not 0 <= code <= 31:
            raise ValueError(f"line 'bandends {body}': a wrong or repeated band")
        ends[code] = (fmin, fmax)
    picks = _BAND.findall(log_text)
    if len(picks) != 1:
        raise ValueError(f"the deck's log has {len(picks)} 'band =' lines, not one")
    band = float(picks[0])
    if band != int(band) or int(band) not in ends:
        raise ValueError(f"the deck's band {picks[0]} is not among the bands it measured "
                         f"{sorted(ends)}")
    band = int(band)

    def mid(c):
        return 0.5 * sum(ends[c])

    pair = None
    if band - 1 in ends and mid(band - 1) >= target > mid(band):
        pair = [band - 1, band]
    elif band + 1 in ends and mid(band) >= target > mid(band + 1):
        pair = [band, band + 1]
    elif not ((band == 0 and mid(0) < target) or (band == 31 and mid(31) >= target)):
        raise ValueError(f"band {band} and the bands measured beside it do not bracket "
                         f"{target / 1e6:.0f} MHz by their middles")
    if pair is not None:
        want = ring.serving_band(lambda c: ends[c], target, codes=pair)
        if want != band:
            raise ValueError(f"the deck took band {band}; serving_band picks {want} of "
                             f"{pair}")
    elif not ends[band][0] <= target <= ends[band][1]:
        raise ValueError(f"band {band} does not hold {target / 1e6:.0f} MHz")
    return band


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SpiceError("not started by signoff: SIGNOFF_DIR or SIGNOFF_VDD is missing")
    out = figures(Path(folder) / "phases.txt", float(vdd))
    check_band((Path(folder) / "run.log").read_text(errors="replace"))
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(main, "ring_phases", post=True))
