#!/usr/bin/env python3
"""ring_core_buffers: bench ring_core with the phase buffers themselves as the loads.

Command bench of signoff/ring.toml, cell ring, the check of ring_core's load (no row reads
it): python3 benches/ring_core_buffers.py

The deck of ring_core (urtide/ring_cell.py's header) with, in place of the kit capacitors
on the phase nodes, the eight phase buffers of spice/pll.spice with their lane loads and
dummies (spice/ring_harness.spice's osc_lanes), biased by a bench PMOS diode at 20 uA.
Prints the figures of ring_core (benches/ring_core.py's header) and exits non-zero when a
simulation or a measurement fails.
"""

import sys

from urtide import ring_cell

if __name__ == "__main__":
    sys.exit(ring_cell.bench_main("buffers", "ring_core_buffers", sys.argv[1:]))
