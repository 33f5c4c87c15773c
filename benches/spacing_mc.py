#!/usr/bin/env python3
"""spacing-mc: the spread of bench ring_phases over many fixed-seed mismatch samples.

usage: spacing_mc.py RUN_FOLDER

RUN_FOLDER is the folder of bench ring_phases' runs that `signoff sim signoff/urtide.toml
ring_phases --corner tt --samples N --out DIR` leaves (DIR/spec/ring_phases): one
subfolder tt_sample_K a sample (seed K), whose post.log holds the post script's figures
(benches/ring_phases.py). Not in CI: `make spacing-mc` runs it (100 samples), and
docs/design.md records its figures.

Prints, as 'name = value' lines: samples; for the rising edges at the lane loads (the row
phase_spacing's figure) the mean, 95th percentile and largest of the samples' largest
errors, the sample that holds the largest, how many samples lie above 7, 8, 9 and 10 ps, and
the pooled sigma of one spacing with its systematic part (urtide.spread); the same for the
falling edges (spacing_fall_ps) and the largest error at the ring's nodes. A sample folder
without its figures (a failed run), or a garbled figure, fails the whole summary: no figure
is printed then.
"""

import sys

from urtide import bench
from urtide.spread import read_run, summary


def main(argv):
    if len(argv) != 2:
        raise ValueError("usage: spacing_mc.py RUN_FOLDER")
    for name, text in summary(read_run(argv[1])):
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv), "spacing_mc"))
