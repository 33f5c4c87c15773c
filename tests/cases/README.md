# Test cases written for Urtide's measurement tests

Small inputs in ngspice `wrdata` format (`set wr_singlescale`, `set wr_vecnames`:
a header naming the vectors, then one row a time point), written for
tests/test_measure.py; no simulation made them.

- `edges_fb_150ps_late.txt`: `v(ref)`, a 50 MHz 0 to 1.2 V clock with 100 ps
  linear edges, rising edges starting at 1 ns + k * 20 ns (k = 0..3), 10 ns high;
  `v(fb)`, the same clock 150 ps later. Rising 0.6 V crossings: ref at
  1.05 ns + k * 20 ns, fb at 1.20 ns + k * 20 ns, so each phase error is +150 ps.
- `edges_time_restarts.txt`: the first 17 rows of the file above written twice,
  as when two runs are pasted into one file; time goes backwards at row 18 and
  every measurement must refuse it.

- `edges_repeated_time.txt`: `edges_fb_150ps_late.txt` with its 3rd and 10th time points each
  written three times, as ngspice wrote some points of the loop decks; reading must merge
  them and still give +150 ps.

Not kept here: tests/test_spice.py writes its tiny decks (a pulse, 1 kOhm and 1 pF; no kit
models) and reads what ngspice writes from them in pytest's temporary folder, and the tests
of urtide.measure.loop_figures and of the spur's window build their waveforms as arrays
in the test, each with its known answer in a comment.
