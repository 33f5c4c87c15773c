#!/usr/bin/env python3
"""ring_core: the ring with its band switches alone, fed by a bench current source.

Command bench of signoff/ring.toml (kind analog) and signoff/pvt.toml (the crossings
ss_cold, ff_hot), cell ring, row ring_range: python3 benches/ring_core.py

The deck and its run (urtide/ring_cell.py's header: the cell, the V2I's current window
WINDOW_A that it is fed over, the loads, the accuracy): every band at both ends of the
window at the corner, each phase node loaded by two phase-buffer inputs as kit capacitors.
Prints 'name = value' lines only for its figures:
  targets_in_two_bands, band_margin_pct  urtide.measure.band_figures over the window,
                                         for 400, 450, 500, 550 and 600 MHz
  fmin_bNN_mhz, fmax_bNN_mhz             each band at the window's low and high end
  iring_min_ma, iring_max_ma             the window fed
  vring_lo_*_v, vring_hi_*_v             the mean vring over the bands at each end
and exits non-zero when a simulation or a measurement fails. Bench ring_core_buffers
(benches/ring_core_buffers.py) is the same run with the phase buffers as the loads.
"""

import sys

from urtide import ring_cell

if __name__ == "__main__":
    sys.exit(ring_cell.bench_main("cap", "ring_core", sys.argv[1:]))
