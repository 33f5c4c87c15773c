# Design failures met on branch h-ring (for docs/failures.md)

## V2I (cells/v2i.sch, bench v2i_window)

- **The V2I's floor current was 8 to 9 % low.** Seen in the DC points of v2i_window
  (`signoff sim signoff/urtide.toml v2i_window --corner C`, run on the earlier cut with its
  netlist in a scratch copy of the deck): iout at vctrl = 0 (the floor alone, vring 0.80 V)
  343 / 320 / 396 uA at tt / ss / ff, against 6 x 60 uA meant. Cause: the floor leg MF had
  its enable switch MSF (4/0.13 um) in its source, 9.6 mV at tt, and the diode MB that it
  mirrors had none, so MF ran at a Vgs 9.6 mV short of MB's. Fix: MSB, an always-on copy of
  the switch (gate at vdd) in MB's source, and MSF made three of it (m = 3) as MF is three
  MB: the two drops are 3.30 and 3.47 mV at tt, 4.20 and 4.32 mV at ss, and the floor is
  373 / 347 / 432 uA. The window's low end rose by about 5.6 % (tt, vring 0.80 V: 514 to
  543 uA), its high end by 2.7 %. The MV leg's switch MSV has no mirror to match; it adds
  4.7 to 5.9 % to RV (msv_share_pct), a loss of gain that the measured gain includes.

## Phase loads (spice/pll.spice, urtide.ring.ring_node_loads, bench ring_spacing)

- **The divider's clock buffer loaded two of the eight ring nodes.** The ninth phase
  buffer (xbufd) puts one more buffer input on ph0 and ph4 only; two headers disagreed on
  what it cost (phase_buf: 3.4 ps for a 1 kOhm source; spice/ring.spice: within 0.1 deg).
  Measured (ring_spacing, nominal devices, 600 MHz, `signoff sim signoff/urtide.toml
  ring_spacing --corner C`, on a scratch copy with the dummies taken out): the largest
  adjacent-spacing error at the lane loads was 1.24 / 1.72 / 0.97 ps at tt / ss / ff, and
  0.87 / 1.01 / 0.79 ps at the ring nodes, the long spacings 3->4 and 7->0 around the
  loaded stage. Fix: a cap_cmim of 1.36 um x 1.36 um (about 3.0 fF) on each of the other
  six nodes (no transistor added to the loop), sized by matching the buffers' own input
  (dummies of 2.5, 3.0 and 3.5 fF tried in scratch runs at tt: 0.45, 0.37 and 0.55 ps at
  the lane loads): 0.41 / 0.71 / 0.33 ps at the lane loads and 0.34 / 0.61 / 0.32 ps at
  the nodes. The same bench on a copy without the ring's own hold dummies (xmd*, tt):
  2.26 ps at the lane loads, 1.52 ps at the nodes: the hold dummies were needed too.

## V2I output compliance at ss (no failure; for the record)

- **At ss the V2I's top current is 5 % short of its held-vring figure.** v2i_window at ss:
  0.949 mA into a held 0.80 V, 0.904 mA when it drives the ring (vring 0.917 V, vdd
  1.14 V: the output mirror MPO has 0.22 V left). The window that ring_core feeds is the
  driven one; the range row is still met on the schematic at ss (band_margin_pct 16.01 %,
  ring_core). Not changed: it narrows the window's top at the slow corner only.

## Benches

- **Two `signoff sim` runs of one bench at different corners refused to share a folder.**
  `SIGNOFF ERROR: another run is using build/signoff/urtide.sim.ring_bands; give another
  --out`. Cause: signoff sim's run folder is per bench, not per corner. Fix: `--out
  build/signoff/NAME` for each run started beside another.
- **ring_spacing's first run crashed after its 6-minute preset** on a mistyped vector name
  (`KeyError: 'v(ph4'`), which the bench's error handler did not list, so Python printed a
  traceback (exit 1, not a pass). Fix: the name, and KeyError among the errors that the
  bench reports as a failure.
