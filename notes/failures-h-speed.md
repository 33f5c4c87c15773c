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
