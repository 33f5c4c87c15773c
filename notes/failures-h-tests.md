# Failures met in the runner and the measurement code (tests of urtide/spice.py, urtide/measure.py)

Each found by a test with a known answer or by a hand mutation of the code (a change made
to the file, the tests run, the file restored from git); `python3 -m pytest tests` at each
step, no bench run.

- **A mistyped control line passed the runner.** Symptom: a deck with `sett xtrtol=7`
  ran, exited 0 and echoed its end marker; ngspice printed `sett: no such command available
  in ngspice` and went on without the setting. A `print` of a vector that does not exist
  printed only `Warning from checkvalid: ...`. Cause: neither line was in the runner's log
  scan. Fix: both patterns added to urtide/spice.py's scan; tests/test_spice.py runs each
  deck and must see SpiceError.
- **A run ended by `stop when` was an error and could not be told apart.** Symptom: ngspice
  prints `doAnalyses: pause requested` and `tran simulation interrupted` at a met stop
  condition; the scan failed the run on the first line, with no way for a deck that stops on
  purpose to pass. Fix: run(..., expect_stop=True) accepts exactly those two lines, still
  fails on any other error line or exit code, and fails when the deck did not stop (the
  event never came); without it a stop stays an error. Tested both ways.
- **A time-out escaped as subprocess.TimeoutExpired.** The benches catch SpiceError,
  ValueError and OSError, so a timed-out run ended in a traceback, not the bench's failure
  line (the exit code was non-zero all the same). Fix: run() raises SpiceError.
- **The loop's settling time was one reference cycle early.** benches/loop.py's settle_us is
  the last reference edge with an error of 80 ps or more; the loop is settled from the next
  edge. Fix: urtide.measure.loop_figures gives settle_s, the time from the first reference
  edge to the first edge from which every error stays under 80 ps and the edges pair one to
  one up to the window's end. Every settling figure made with the old definition reads one
  reference period (20 ns) early.
- **A loop that started with fb early passed the start check.** benches/loop.py tests
  abs(initial error) >= 200 ps, so -300 ps (fb early) passed. Fix: loop_figures requires the
  error at the first reference edge to be +200 ps or more (fb late), and the first edge to
  have an fb edge within half a period.
- **No test caught a spur without its window, a spur at twice the reference, or the power
  of the whole run.** Hand mutations of urtide/measure.py and of the loop's figures passed
  every test. Fix: known-answer tests (a clean 600 MHz clock 40 ppm off its bin, read under
  -100 dBc with the Hann window, about -66 dBc without; sidebands at 50 and 100 MHz of
  unequal level, in both orders; a supply current that changes at the window's start).
