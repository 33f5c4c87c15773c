# Design failures met on the branch h-speed (CI cost of the loop and ring benches)

Each: what was seen, its cause, the fix, and the run. Dev runs were made by hand on the
bench decks (urtide.ring's ring deck, benches/loop.py's loop deck) in a scratch folder under
build/, at tt, with ngspice's own counters (`rusage traniter tranpoints trantime`); they are
named so here.

## The ring bench and the loop picked different bands for 600 MHz

- **Seen:** benches/ring_bands.py gave band 9 for 600 MHz (the band whose range has 600 MHz
  nearest its geometric middle), benches/loop.py preset band 10 (the band whose frequency
  at the middle of the control window is nearest 600 MHz), from the same deck.
- **Cause:** two rules in two files; the loop bench loaded the ring bench by file path.
- **Fix:** urtide/ring.py holds the ring deck, its frequency measurement and ONE rule,
  serving_band: of the two adjacent bands whose window middles (fmin + fmax) / 2 bracket the
  target, the one where the target's linearly interpolated vctrl is nearer the middle of the
  window. Both benches call it: band 10 at tt (ring_bands, `signoff sim signoff/urtide.toml
  ring_bands --corner tt`, and the loop bench's preset).

## The first-edge run simulated 50 ns after the edge it looked for

- **Seen:** the loop bench's first-edge run (reference held low) ran 2.2 N / f + 10 ns =
  54 ns of the whole loop; fb's first rising edge came at 4.05 ns (tt, band 10).
- **Cause:** a fixed stop time, sized for a divider that starts counting from zero; the
  divider's reset state is its terminal count, so its first edge comes after a few input
  clocks.
- **Fix:** `stop when v(fb) > vdd/2` ends the run at the edge. The loop deck's log then holds
  `doAnalyses: Too many iterations without convergence` and `tran simulation interrupted`
  right after the condition line, even with no time point rejected (a plain RC deck prints
  `doAnalyses: pause requested`); the waveform up to the stop is the same as that of the deck
  run on without the stop (fb's first edge at 4.0513 ns in both, dev run at tt). urtide/spice.py
  refuses any `doAnalyses` line, so benches/loop.py has its own runner for this run that
  accepts exactly those two lines after the condition (tested). Start run: 557 iterations,
  7 s (was 1.5 minutes).

## KLU stops the loop deck's log check

- **Seen:** with `.options klu` the loop deck's operating point prints `Warning: singular
  matrix: check node xpll.xdiv.xswallow.xm1.net6` before gmin stepping succeeds; urtide/spice.py
  refuses any `singular matrix` line.
- **Cause:** KLU's first factorisation of the operating point; Sparse does not report it.
- **Fix:** none; the loop deck runs with Sparse (KLU was worth about 3 %).

## The ring runs faster the longer it runs (band bank bottom plates)

- **Seen:** the ring deck at tt, band 10, vctrl 0.5636 V, 33 ps step, one transient of
  400 ns: 599.74 MHz over 10 to 20 ns after the start, 600.31 MHz over 80 to 90 ns, 600.6 to
  600.7 MHz from 300 ns on (10 ns windows; a numerical wobble of about +-0.1 MHz between
  windows); a time constant of about 80 ns. The open loop deck (the loop deck with the PFD's
  fb input tied low and the reference low, dev copy of spice/pll.spice) follows the same curve
  within 0.1 MHz over 20 ns windows up to 140 ns.
- **Cause:** the bottom plates of the band bank's switched-off capacitors (cells/band_bank.sch,
  bot0..bot4 behind an off NMOS) float: the operating point leaves them at 0 V; the ring's swing
  pumps them through the drain junctions, and they settle by the off switches' leakage. A
  preset of the bias node vbp to its settled value (`.ic`) changed nothing (vbp follows the
  bias within nanoseconds), so the slow node is not the bias.
- **Effect:** the ring bench measures 5 to 15 ns after the start, so it reads the ring as it
  starts, 0.15 % (0.9 MHz, about 1.4 mV of vctrl) below the ring after 300 ns at tt; the loop
  starts from that and has to track the drift. That is the 1.5 mV between the preset and the
  settled vctrl at tt. The loop bench presets for the ring as it starts (the loop starts 4 ns
  after the operating point).
- **Not fixed here** (a ring design matter, not a bench one): holding the bottom plates of the
  off capacitors (a weak pull to vdd or to vss through the switch's complement) would remove
  the drift; the time constant comes from leakage, so it is longest at the cold corner.

## The 33 ps step put the pump's charge 0.6 fC a cycle off

- **Seen:** the loop bench at tt with a 33 ps largest step and chgtol 1e-13: static phase error
  67.69 ps; its convergence run (16.5 ps, every tolerance halved: `URTIDE_LOOP_CONVERGENCE=1
  signoff sim signoff/urtide.toml loop --corner tt --at ndiv=12`): 55.92 ps; reference spur
  -72.67 against -75.49 dBc.
- **Cause:** the PFD's and the pump's pulses (about 0.47 ns a cycle) integrated with 33 ps steps.
  A deck by hand with bias + pfd + cp + lpf (+ v2i as vctrl's load), the reference a pulse
  through 50 ohm and fb from two kit buffers on a sine (no breakpoint at fb, as in the loop),
  fb 62 ps early, tt: net charge per cycle -0.430 fC with a 4.1 ps step, -0.419 fC with 8.25 ps,
  -0.457 fC with 16.5 ps, +0.169 fC with 33 ps (0.6 fC = 20 ps of phase at 30 uA); chgtol
  (1e-13 or 1e-14) changed nothing there, the largest step binds every time point. The fb
  crossing itself read 2.9 ps early at 33 ps.
- **Fix:** the reference is written as a PWL with extra corners on its flat parts every 66 ps
  from 300 ps before to 750 ps after each rising edge (benches/loop.py, ref_source): -0.463 fC
  in the same deck with 33 ps (7.7 % more time points, 9 % more iterations). Corners every 33 ps
  were worse (-0.26 fC, and unsteady from cycle to cycle): each corner restarts ngspice's step
  small and at first order.

## One period read 27 ps off at 30 steps a period (ss)

- **Seen:** `signoff sim signoff/urtide.toml ring_bands --corner ss` failed: `run c3v0: not
  settled (599.9 then 607.1 MHz)` with two single-period halves; the loop bench's band search
  at ss failed the same way (`608.7 then 605.6 MHz`, measured from 3.4 ns).
- **Cause:** the ring settles from its kick over about 10 ns (ss, band 3, vctrl 0.35 V: 622,
  613, 610, 609, 608, 608 MHz period by period, the ring deck by hand with a 33 ps step), and
  with 30 steps a period a linear crossing can be 27 ps off (that run read 1.667 ns where the
  33 ps run read 1.640 ns).
- **Fix:** table and search runs skip at least 4 ns, measure four periods and take halves of
  two periods within 1 % (urtide.ring TABLE, SEARCH).

## The divider's first period was N - 1 in one run

- **Seen:** the convergence run of the loop at tt: phase error +249.6 ps at the first
  reference edge, -1465.6 ps at the second (fb one ring period early), then the loop pulled
  back over about 10 cycles and locked. The run with the bench's own numerics started
  +247.7 ps, +204.6 ps.
- **Cause:** with -DOP_PRESET en_div is 1 from the operating point, so the divider's counters
  start in whatever state the operating point gives their latches (fb's first edge came at
  4.05 ns in one start run and 9.06 ns in another whose vctrl preset differed by 10 uV); the
  first fb period is then not always N.
- **Not fixed here:** the divider (or the logic's start) needs a defined first count for a
  start "with the phase error alone". benches/loop.py measures the start at the first edge.

## The reference's corners put a numerical spur on clk0

- **Seen:** loop bench at tt with the corners of ref_source: reference spur -62.55 dBc with the
  33 ps step, -72.01 dBc in its convergence run (16.5 ps, tolerances halved); without the
  corners -72.67 and -75.49 dBc.
- **Cause:** the corners make the time step short for about 1 ns of every reference cycle,
  and the ring's numerical phase error follows the step, so it is modulated at 50 MHz;
  -62.5 dBc is a phase modulation of about 0.4 ps at 600 MHz.
- **Fix:** none that is cheap; the spur is printed to 10 dB (`-60`), the static phase error
  (59.96 against 57.86 ps) to 10 ps. The specification's limit for the spur is -32 dBc.

## Runs of the loop bench on this branch (figures as printed then)

| run | numerics | locked | static phase error | spur | power | settle | CPU (user) |
|---|---|---|---|---|---|---|---|
| tt | 33 ps, chgtol 1e-13, 73 cycles | 1 | 67.69 ps | -72.67 dBc | 4.002 mW | 0.88 us | 1940 s |
| tt convergence | 16.5 ps, tolerances halved | 1 | 55.92 ps | -75.49 dBc | 3.997 mW | 0.42 us | 3229 s |
| tt | 33 ps + reference corners, 71.5 cycles | 1 | 59.96 ps | -62.55 dBc | 4.001 mW | 0.72 us | 1577 s |
| tt convergence | 16.5 ps + corners, tolerances halved | 1 | 57.86 ps | -72.01 dBc | 3.997 mW | 0.72 us | 2827 s |
| ss | 33 ps + corners, 71.5 cycles | 0 | 124.72 ps | -59.76 dBc | 3.365 mW | (over 80 ps to the end) | 1661 s |
| ff | 33 ps + corners, 71.5 cycles, printed to the supported digits | 1 | 30 ps | -60 dBc | 4.89 mW | 0.56 us | 1688 s |

Each `signoff sim signoff/urtide.toml loop --corner C --at ndiv=12` (with
`URTIDE_LOOP_CONVERGENCE=1` for the convergence runs), user time from `/usr/bin/time -v`, on
the machine shared with other runs. At ss the error undershot to -345 ps at the 16th edge and
ended at -115 ps, still rising (the open static phase error at ss).
