# Design failures: PFD-to-pump interface and loop filter

Failures met while redesigning the PFD's outputs, the pump's switches, the fb driver and the
loop filter, ready for docs/failures.md. Runs are named by bench, corner and command; "scratch"
runs are hand-run decks in build/ (not committed), named here by what they held.

## PFD and pump (bench pfd_cp_offset, `signoff sim signoff/urtide.toml pfd_cp_offset --corner C`)

- **Static phase error at ss: the PFD's pairs were skewed against the pump's switch orientation.**
  Seen: the loop at ss settled near -111 ps (fb early). Cause: in the kit flip-flop Q comes one
  inverter after Q_N; the PFD took up and dn from Q_N and upb and dnb from Q, so each pair was
  skewed by 52 to 65 ps at ss (scratch skew run, 50 % crossings), and the pump, whose UP output
  switch sat on the late line (upb) and DN's on the early line (dn), lengthened UP and shortened
  DN. With the reference through 50 ohm and fb through a drive-4 buffer (the divider's slow edge
  taken out), the zero of the net charge was still at -64 ps at ss (first run of pfd_cp_offset
  on the old PFD and pump). Fix: the pump's window is made of the edges that turn each pair's
  conducting switch off (up and upb rising for UP, dnb and dn falling for DN); the PFD now makes
  them through like gates in both flops (up = inv(Q_N), upb = inv(Q); dn = inv(inv(Q)),
  dnb = inv(inv(Q_N))) and slows each Q_N by two dummy inverter loads, so each pair's edges cross
  within 11 ps at tt, ss and ff (scratch skew run). Zero of the net charge after the fix (pump
  code 1100, the drive-2 fb driver): -9.1 ps ss, +2.2 ps tt, +10.8 ps ff.
- **Cross-coupled inverters on the PFD's pairs made it worse.** Seen: with a pair of kit
  inverters cross-coupled on each output pair (old line assignment), the set edges lined up
  (within 3 ps) but the reset edges stayed 13 to 26 ps apart, and the zero moved from -64 to
  -72 ps at ss (scratch runs of pfd_cp_offset). Cause: the net charge follows like edges (both
  rising for UP, both falling for DN), not the pair's crossing, and the fight between the
  latch and the drivers changes those edges unequally. Not used.
- **Putting both output switches on the late line of their pairs was not enough.** Seen: with
  equal pair skews on UP and DN (ideal-source scratch deck, 40 ps), the net charge was 0.22 fC at
  ss but 0.75 fC at ff; with skewed but structurally different UP and DN drivers the zero moved
  between -14 and +24 ps at ss (scratch variants). Cause: UP (PMOS pair) and DN (NMOS pair)
  answer a given skew differently, and differently at each corner. Fix: pairs that cross
  together (above), with the structural symmetry kept for what is left.
- **The steering switches had too little overdrive.** Seen: minimum switches (PMOS 0.3/0.13 um,
  NMOS 0.2/0.13 um) had 0.16 V (PMOS, out = 0.35 V) and 0.14 V (NMOS, out = 0.80 V) of overdrive
  at ss (operating point with the kit model's threshold, scratch run), so each pair steered as
  soon as either gate moved. Fix: PMOS 0.15/0.26 um and NMOS 0.15/0.3 um per unit (the longer
  devices have a lower threshold in this kit): at least 0.31 V and 0.24 V at ss, with the PMOS's
  source node at 0.92 V at out = 0.80 V, under the 0.94 V compliance. The zero of the net charge
  with equal input edges then stays within -5.5 .. +4.9 ps over out = 0.35 .. 0.80 V at tt, ss
  and ff, against -11.8 .. +5.8 ps with minimum switches (scratch runs, code 1100).
- **The fb driver's strength moves the zero.** Seen: with sg13g2_buf_4 next to the PFD the fb
  edge (35 ps 10-90 % at ff, 64 ps at ss) ran ahead of the reference's 80 ps and the zero went
  to +13.6 ps at ff (code 1100); with sg13g2_buf_1 it went to -28.7 ps at ss (143 ps edge). Cause:
  a slower clock edge delays a kit flop's clock-to-Q, about 0.4 ps per ps of 10-90 % time at ss
  and ff. Fix: a drive-2 driver (40 to 83 ps over the corners). Open: the reference's edge in the
  bench is the same at every corner and the fb edge is not, so this residual (most of the
  +13 ps at ff) stays; a PFD input stage with a smaller slew sensitivity was not found (kit
  buffers on both PFD inputs left it unchanged: +8.7 against +8.1 ps at ff, scratch runs).
- **The loop bench could not find the fb driver's kit cell.** Seen: `signoff sim
  signoff/urtide.toml loop --corner ss --at ndiv=12` stopped in its first-edge run with
  `unknown subckt: xpll.xfbdrv xpll.fb_div fb vdd 0 sg13g2_buf_2`. Cause: a command bench gets
  the kit's standard cells that the listed leaf cells use, and no leaf cell uses sg13g2_buf_2;
  spice/pll.spice is included beside them. Fix: the driver is two sg13g2_buf_1 in parallel (the
  drive of one sg13g2_buf_2; pfd_cp_offset at code 1000: -8.0 / +4.6 / +13.3 ps at ss / tt / ff
  against -7.4 / +4.9 / +13.3 ps with sg13g2_buf_2). A single drive-2 cell needs a leaf cell that
  carries it.
- **The fb driver was wired backwards, and so was the filter's holdb inverter.** Seen: `signoff
  sim signoff/urtide.toml loop --corner ss --at ndiv=12` (and tt) stopped in the first-edge run:
  dynamic gmin, true gmin and source stepping all failed ("Transient op failed, timestep too
  small"); with a shunt on every node (`.options rshunt=1e10`, scratch configuration) the
  operating point converged but fb sat at 0.055 V and never rose. Cause: kit cells take their
  output first (`sg13g2_buf_1 X A VDD VSS`); the driver lines had the divider's output as X, so
  the two buffers drove fb_div against the divider's flop and left fb undriven. The same slip
  was in the line before it, `xholdb hold holdb vdd vss sg13g2_inv_1`: the inverter drove the
  logic's hold line (against its bridge) and left holdb, the gate of the hold switch's PMOS,
  floating: 0.59 V in an operating point of the former loop deck at tt (scratch run), so the
  hold switch was neither on nor off and the inverter sat at its switching point. Fix: output
  first in both lines (`xholdb holdb hold ...`, `xfbdrv0 fb fb_div ...`). Scratch trials
  before the cause was found (the operating point failing or not as the PFD, the filter and
  the driver were swapped one at a time) are void: all had the reversed lines.
- **A 20 ps time step was not enough at ff.** Seen: the zero of pfd_cp_offset at ff moved from
  +7.9 ps (20 ps step) to +12.4 ps (10 ps step), and the fb edge read 40.5 against 34.6 ps.
  Cause: the fb edge (35 ps) is under two steps long. Fix: 10 ps step; fewer swept cycles
  (one warm-up cycle and seven offsets, 30 ps apart) keep the bench near two CPU-minutes.
- **A leakage sweep in pfd_cp_offset needed gmin stepping.** Seen: a dc sweep of a second filter
  in the PFD bench started with "Dynamic gmin stepping failed" and model range warnings. Cause:
  the whole deck's operating point without the transient's initial conditions (flip-flops,
  pump amplifiers). Fix: the filter's leakage is measured in cp_match, whose dc operating point
  converges directly (lpf_leak_pa).

## Loop filter (scratch loop equations, Fahim, section 2.3; bench loop)

- **Peaking over the specification's limit before any corner moved it.** Seen: R1 7.5 kOhm,
  C1 40 pF, C2 2 pF with Icp = 2.5 uA x N gave 1.54 dB at tt, N = 12 (690 MHz/V) and about
  2.1 dB at N = 8. Cause: the ring's gain grows with frequency, so Icp proportional to N made
  the loop gain at N = 8 about 0.66 of N = 12's. Fix: one pump code at every N, since Kvco/N is
  54 MHz/V within 1 % over N at tt (ring_bands), and a filter with more damping (below).
- **Too much damping left the transistor loop at ss unsettled.** Seen: the first redesign (code
  1000, R1 11.0 kOhm, C1 69.9 pF, C2 1.75 pF: at most 0.90 dB in the equations) ran in the
  transistor loop at ss (at code 1100, the logic's present table) from +250 ps through -176 ps
  and was still -88 ps off 60 reference cycles after the start, -63 ps at the end; locked = 0,
  static_phase_error_ps = 73.4 over the last 20 cycles (`signoff sim signoff/urtide.toml loop
  --corner ss --at ndiv=12`); a fit of the tail gave -5 to -15 ps as its end, with a time
  constant of 1.0 to 1.1 us. At tt the same filter locked (24.8 ps, still settling). Cause: the
  preset vctrl of the loop bench was about 4 mV off the locked value at ss, and C1 must be
  moved by that much through R1: the tail's phase error is about T_ref * dV / (Icp * R1) and it
  decays with R1*C1 (0.95 us at ss). With the peaking held, that time constant only shrinks
  with a higher bandwidth. Fix: code 1100, R1 8.75 kOhm, C1 59.9 pF, C2 1.50 pF: at most 1.06 dB,
  2.6 to 3.5 MHz, R1*C1 0.53 us tt, 0.64 us ss.
  In the transistor loop (`signoff sim signoff/urtide.toml loop --corner C --at ndiv=12`, code
  1100): ss locked = 1, static_phase_error_ps = 56.6 over the last 20 cycles, still settling
  (-45 ps at the end; a fit of the tail ends at -16 to -23 ps with a time constant of 0.55 to
  0.63 us); tt locked = 1, 17.7 ps, still settling (-10 ps at the end; fit -1 to -4 ps).
  Open: at ss the 80-cycle run ends before the tail has settled; the preset's vctrl error
  (about 4 mV at ss) sets the tail.
