# Design failures

Each failure met while designing Urtide: what was seen, its cause, and the fix. The runs
are named by bench, corner and command.

## Behavioural loop (benches/loop_behavioural.sp, plain ngspice)

- **PFD reset wired to the flip-flops' set input.** Seen on reading the deck after its
  first run, before its waveforms were analysed. Cause: the XSPICE d_dff takes its ports as
  data, clk, set, reset, and the reset net had been given third. Fix: reset on the fourth
  port; the next run (ref 400 ps late) settled from -408 ps to within 25 ps in about 0.7 us.
