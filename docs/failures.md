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
  LOOP_MINUTES minutes on one core.
