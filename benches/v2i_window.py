#!/usr/bin/env python3
"""v2i_window: the V2I's current window that bench ring_core feeds.

Command bench of signoff/urtide.toml and signoff/pvt.toml, cells bias, ldo, v2i, ring (no
row reads it): python3 benches/v2i_window.py

(1) DC operating points of the bias block and the V2I with its output held by a voltage
source at vring = 0.60 .. 0.95 V, at vctrl = 0, 0.35 and 0.80 V: prints
iout_vcVVV_vrRRR_ua, ifloor_vr800_ua (vctrl 0: the floor alone), msf_drop_mv and
msb_drop_mv (the floor legs' source-switch drops, vctrl 0.35 V, vring 0.80 V) and
msv_share_pct (MSV's on-resistance over RV's, vctrl 0.80 V). (2) A transient of the
bias block and the V2I driving the ring cell, loaded as in ring_core (urtide/ring_cell.py),
through a 0 V ammeter into vring, bands 0 and 31 at vctrl 0.35 and 0.80 V: prints
iout_lo_ma, iout_hi_ma (mean over both bands), their spread between the bands, vring_lo_v,
vring_hi_v. Its iout_lo_ma and iout_hi_ma are ring_core's window (urtide.ring_cell.WINDOW_A).
Prints 'name = value' lines only for its figures and exits non-zero when a simulation or a
measurement fails.
"""

import sys

import numpy as np

from urtide import bench
from urtide import ring as rdeck
from urtide.ring_cell import LOAD_UNIT, LOADS_PER_NODE, VMAX, VMIN, accuracy
from urtide.spice import SpiceError, corner_includes, run

VRING_LEVELS = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95]   # held vring (V)


def window_deck(env):
    """DC deck: bias + v2i, iout into the voltage source vr; one 'op' a point."""
    lines = [
        f"* v2i_window: the V2I's output current into a held vring, corner {env['SIGNOFF_CORNER']}",
        "* measures: i(vr) (the V2I's iout) and the floor and MV legs' source nodes",
        *corner_includes(env),
        # the kit's rppd holds internal nodes that a dc operating point alone leaves
        # floating ('singular matrix' at the bias's resistor): a shunt of 1 TOhm, as in
        # the other dc decks
        ".options rshunt=1e12",
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "* ib_cp load: the pump's input diode stand-in (as in ring_bands)",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        f"vvc vctrl 0 {VMIN}",
        "ven en 0 {vdd}",
        "xv2i vctrl en ib_v2i iout vdd 0 v2i",
        "vr iout 0 0.8",
        ".control",
        "set num_threads=1",
    ]
    for vr in VRING_LEVELS:
        for vc in (0.0, VMIN, VMAX):
            lines += [f"alter vr dc = {vr}", f"alter vvc dc = {vc}", "op",
                      f"echo winres {vr:.3f} {vc:.3f} $&i(vr) $&v(xv2i.sf) $&v(xv2i.sb) "
                      "$&v(xv2i.sv) $&v(xv2i.rb)"]
    lines += ["echo urtide_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_window(log):
    """{(vring, vctrl): (iout_a, v_sf, v_sb, v_sv, v_rb)} from the 'winres' lines.

    Every point of the deck must be there once, with a positive iout (current into
    the held vring)."""
    res = {}
    for ln in log.splitlines():
        p = ln.split()
        if not p or p[0] != "winres":
            continue
        if len(p) != 8:
            raise SpiceError(f"garbled window line: {ln!r}")
        key = (round(float(p[1]), 3), round(float(p[2]), 3))
        if key in res:
            raise SpiceError(f"window point {key} printed twice")
        res[key] = tuple(float(x) for x in p[3:])
    want = [(round(vr, 3), round(vc, 3)) for vr in VRING_LEVELS for vc in (0.0, VMIN, VMAX)]
    missing = [k for k in want if k not in res]
    if missing:
        raise SpiceError(f"no window result for {missing[:4]}")
    bad = [k for k in want if not res[k][0] > 0]
    if bad:
        raise SpiceError(f"iout is not positive at {bad[:4]}")
    return res


def window_ring_deck(env):
    """Transient deck: bias + V2I driving the ring cell (loaded as in ring_core), the
    V2I's output through the ammeter vsense into vring; bands 0 and 31 at each end of
    the control window."""
    vdd = env["vdd"]
    lines = [
        f"* v2i_window (ring): the V2I driving the ring, corner {env['SIGNOFF_CORNER']}",
        "* measures: mean i(vsense) (the V2I's iout into vring) and mean v(vring)",
        *corner_includes(env),
        rdeck.OPTIONS,
        "vdd vdd 0 {vdd}",
        "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
        "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        f"vvc vctrl 0 {VMIN}",
        "ven en 0 {vdd}",
        "xv2i vctrl en ib_v2i iout vdd 0 v2i",
        "vsense iout vring 0",
    ]
    for b in range(5):
        lines.append(f"vb{b} b{b} 0 0")
    lines.append("xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 en vring vdd 0 ring")
    for k in range(8):
        lines.append(f"xcl{k} ph{k} 0 {LOAD_UNIT} m={LOADS_PER_NODE}")
    lines.append(rdeck.kick(vdd))
    ctl = rdeck.control_head()
    # guesses for the extracted ring (band 0 about 0.6 of the schematic's), each run good
    # for 1.6 times slower or faster than its guess
    for code, fguess in ((0, (0.62e9, 1.0e9)), (31, (0.2e9, 0.33e9))):
        ctl += rdeck.set_code(code, vdd)
        for j, vc in enumerate((VMIN, VMAX)):
            ctl.append(f"alter vvc dc = {vc}")
            ctl += rdeck.run_block(f"w{code}v{j}", f"{fguess[j]:.3e}", 1.6, accuracy())
    ctl += rdeck.control_tail()
    return "\n".join(lines + ctl) + "\n", [f"w{c}v{j}" for c in (0, 31) for j in (0, 1)]


def main(argv):
    if argv:
        raise SpiceError(f"unknown arguments {argv}: v2i_window takes none")
    env = bench.corner_env()
    log = run(window_deck(env), env["dir"], name="window")
    res = parse_window(log)
    out = []
    for vr in VRING_LEVELS:
        for vc in (VMIN, VMAX):
            i = res[(round(vr, 3), round(vc, 3))][0]
            out.append((f"iout_vc{round(vc * 100):03d}_vr{round(vr * 1000):03d}_ua",
                        f"{i * 1e6:.1f}"))
    i0, sf, sb, _, _ = res[(0.8, 0.0)]
    _, _, _, sv, rb = res[(0.8, VMAX)]
    if not sv > rb > 0:
        raise SpiceError(f"MV leg nodes out of order: v(sv) {sv} V, v(rb) {rb} V")
    out += [("ifloor_vr800_ua", f"{i0 * 1e6:.1f}"),
            ("msf_drop_mv", f"{sf * 1e3:.2f}"), ("msb_drop_mv", f"{sb * 1e3:.2f}"),
            ("msv_share_pct", f"{100 * rb / (sv - rb):.2f}")]
    # the V2I driving the ring: its iout with vring at the level the ring sets
    deck, tags = window_ring_deck(env)
    rr = rdeck.parse(run(deck, env["dir"], name="window_ring"), tags, accuracy().nper)
    for j, name in ((0, "lo"), (1, "hi")):
        cur = [rr[f"w{c}v{j}"]["i"] for c in (0, 31)]
        vr = [rr[f"w{c}v{j}"]["vring"] for c in (0, 31)]
        if not all(x > 0 for x in cur):
            raise SpiceError(f"the V2I's mean current into the ring is not positive: {cur}")
        out += [(f"iout_{name}_ma", f"{np.mean(cur) * 1e3:.4f}"),
                (f"iout_{name}_spread_pct", f"{100 * (max(cur) - min(cur)) / np.mean(cur):.2f}"),
                (f"vring_{name}_v", f"{np.mean(vr):.4f}")]
    bench.print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(bench.run(lambda: main(sys.argv[1:]), "v2i_window"))
