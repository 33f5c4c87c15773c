"""Urtide's frequency plan and corners: the one home of each.

The frequency plan: a reference of FREF, a divider N of 8 to 12 (NDIVS), so the output
targets TARGETS_HZ, 400 to 600 MHz in steps of FREF, one for each N. NDIV is the N that a
bench runs at when it runs one operating point, F_OUT its output (600 MHz). LANE_LOAD is the
load on each phase lane (clk0 .. clk7) in the decks that place the lanes' loads themselves,
as spice/ring_harness.spice's osc_lanes loads them.

The corners: CORNERS, the five whose loop-model parameters are committed
(model/params/CORNER.txt); CROSSINGS, those of them that are crossings of process, supply
and temperature; TYPICAL, the corner of the typical process. config_of gives the sign-off
configuration that runs a corner: signoff/pvt.toml for the crossings, signoff/urtide.toml
for the others.

This module imports nothing of the project, so every module of it may import this one.
"""

FREF = 50e6                                          # the reference (Hz)
NDIVS = (8, 9, 10, 11, 12)                           # the divider's N, one for each target
NDIV = 12                                            # the default divider N
F_OUT = NDIV * FREF                                  # the output at NDIV (Hz): 600 MHz
TARGETS_HZ = (400e6, 450e6, 500e6, 550e6, 600e6)     # the output targets, N = 8 .. 12 (Hz)
LANE_LOAD = "100f"                                   # each phase lane's load (a SPICE value)

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
CROSSINGS = ("ss_cold", "ff_hot")
TYPICAL = "tt"


def config_of(corner):
    """The configuration whose corner this is: signoff/pvt.toml for the crossings,
    signoff/urtide.toml for the others (a corner not in CORNERS fails with ValueError)."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} has no committed parameters ({', '.join(CORNERS)})")
    return "signoff/pvt.toml" if corner in CROSSINGS else "signoff/urtide.toml"
