# Design failures

Each failure met while designing Urtide: what was seen, its cause, and the fix. The runs
are named by bench, corner and command.

## Behavioural loop (benches/loop_behavioural.sp, plain ngspice)

- **PFD reset wired to the flip-flops' set input.** Seen on reading the deck after its
  first run, before its waveforms were analysed. Cause: the XSPICE d_dff takes its ports as
  data, clk, set, reset, and the reset net had been given third. Fix: reset on the fourth
  port; the next run (ref 400 ps late) settled from -408 ps to within 25 ps in about 0.7 us.

## Ring (spice/ring.spice, bench ring_bands)

- **The ring woke into a static common-mode state.** Seen in the ring's start-up runs at ss:
  every phk settled equal to ph(k+4) and nothing oscillated. Cause: the pattern is stable
  because each stage's weak cross-coupled latch cannot pull its two outputs apart against the
  main inverters; the first cut's holds (on ph0 and ph3) let go at once with en. Fix: holds on
  ph0 and ph7, released only when vring has risen, which starts the ring in its differential
  mode (spice/ring.spice, start-up notes). Benches without the holds' sequence start the ring
  with `.ic` on ph0 low and ph4 high.

## Block swaps (bench loop_swaps, `signoff sim signoff/urtide.toml loop_swaps --corner tt`)

The behavioural loop, brought to the loop's present values, with one block at a time on
transistors (the variants run side by side, not one swap on top of the other: a whole
transistor loop takes an hour). No swap broke lock. First run (bridges into the behavioural
blocks at vdd/2, no hysteresis): every variant locked but lpf. Second run (20 % hysteresis):

| variant | settled (us) | mean error, last 20 cycles (ps) | locked |
|---|---|---|---|
| all behavioural | 0.805 | 22.3 | 1 |
| pfd | 0.825 | 25.6 | 1 |
| cp | 0.825 | 22.3 | 1 |
| lpf | 0.805 | 21.5 | 1 |
| vco (bias, v2i, ring, nine buffers) | 0.765 | 6.5 | 1 |
| div | first run: locked, about -8 ps in its last cycles; second run: aborted | | |

- **The lpf variant stalled at 0.907 us.** First run: ngspice stayed at one time point
  (9119 progress lines at 9.07455e-07 s). Cause: a bridge into the behavioural blocks with
  equal low and high thresholds (vdd/2): a node resting at the threshold makes the event
  loop toggle without advancing. Fix: 20 % hysteresis (0.4 and 0.6 vdd) in this development
  deck; the lpf variant then locked. The IP's loop deck keeps vdd/2 on ref and fb, whose
  edges are driven and do not rest at the threshold.
- **The div variant aborted in the second run.** `Timestep too small; time = 2.86093e-07
  ... trouble with node "vdd#branch"`, with the hysteresis bridges. Not fixed: the same
  variant locked in the first run, and the whole transistor loop (bench loop) runs this
  divider without it. Open in this development bench.

## Closed loop on transistors (bench loop, `signoff sim signoff/urtide.toml loop --corner tt`)

- **The band preset search stopped: `measure tc_ when(WHEN): out of interval`.** First run of
  the bench, 5 s in. Cause: the search measured each band with a time window sized for
  600 MHz, and a band running near 300 MHz at mid-window vctrl did not give its six periods
  inside it. Fix: the search runs use a window four times longer (margin 4), wide enough for a
  band at half or twice the guess.
- **The loop deck ran at about 100 minutes for 1.66 us.** Second run: the 54 ns first-edge
  run alone took 180 s. Cause: the co-simulated logic makes ngspice cut its truncation-error
  tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), which tripled the
  time points (830 against 303 over the first 6 ns). Fix: `set xtrtol=7` in the deck's
  control block keeps the analog default; over 54 ns the first fb edges moved by at most
  21 ps in 53 ns (0.04 %) and the ring period by 0.3 ps in 2.41 ns. The whole loop takes
  about 55 minutes on one core (run `signoff sim signoff/urtide.toml loop --corner tt`).
- **The loop at ss did not lock: its phase error settled near -111 ps, over the 80 ps
  limit.** Run: `signoff sim signoff/urtide.toml loop --corner ss` (80 cycles; the last 20
  from -130 to -114 ps, fitted to -111 ps with a time constant of 13 cycles); at tt the same
  figure is -62 ps and at ff -23 ps, all with fb early. Cause: not found yet. What is
  known: (1) the pump's net charge per cycle with UP and DN pulsed together on aligned
  edges (benches/cp_match.sp: 0.23, 0.88 and 1.51 fC at ff, tt, ss), which the loop cancels
  by a phase offset of q / I_cp, accounts for 7, 28 and 50 ps of it; (2) the PFD's UP
  command to the pump (upb, from the flop's Q) reaches its switch 43 ps after DN's (dn, from
  Q_N) at zero phase error, with widths equal within 2.5 ps (416.1 and 413.6 ps; tt,
  benches/pfd_reset.sp with the upb and dn edges measured, run by hand in a scratch folder,
  not a committed bench). Equal widths carry equal charge, so (2) alone moves no charge; it
  may change the pump's net charge against the aligned-edge figure of (1), which is not
  measured yet. Not fixed: the static phase error and lock rows stay open at ss.
