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

Written for tests/test_noise.py (the noise budget, urtide/noise.py); no simulation made them:

- `noise_three_devices_rawfile.txt`: a noise plot in ngspice's ASCII raw format (`set
  filetype=ascii`, `write`), 2 frequencies (1 kHz, 1 MHz), three devices with per-device
  contributions as `noise ... pts_per_summary` writes them: `xbias.xm1` (total 5e-10 and
  4e-10 V/sqrt(Hz): flicker 3e-10 and 0, thermal 4e-10, and a second, zero flicker vector of
  the same name, as the kit's PSP gives), `xv2i.xm2` (2e-10 thermal at both) and a resistor
  `xbias.xr1` whose components' names hold blanks (`nr1_body 1/f noise` 1.2e-10 and 0,
  `nr1_body thermal noise` 0.5e-10); onoise_spectrum is their root sum of squares. Known
  group densities: bias 2.669e-19 and 1.625e-19 A^2/Hz (flicker 1.044e-19 and 0), v2i
  4e-20 at both.
- `noise_ring_stage.spice`: the ring_stage subcircuit as xschem netlists cells/ring_stage.sch
  (its eight MOS typed in), for the stage's device roles and their mirror check.

Written for tests/test_datasheet.py (the datasheet generator, docs/datasheet.py); no run made
them:

- `datasheet/mini.limits.toml`, `datasheet/mini.toml`, `datasheet/pending`: a limits file of
  five rows on three corners (a max row met, a min row missed, a min row met, a max row of
  three mismatch samples at tt, missed and open, a stretch row met; each row's `about` gives
  its worst), its configuration (one schematic cell on benches blk and model) and an open
  list.
- `datasheet/run/mini/`: written for the tests, no run made it (its `command.log` and
  `post.log` carry signoff's file names, which the generator reads): the run folder of that
  configuration as `signoff run` leaves one:
  `spec/values.csv`, `spec/table.md`, `report.json`, the lines `figure = value` that the
  benches print (`spec/BENCH/WHERE/command.log` or `post.log`), and the stamp `run.txt`
  with the SHA-256 of the three stamped files (a test that changes one of them rewrites it).
  Known answers: delay worst 47.1 ps at ss, margin +2.9 ps; fmin worst 95 MHz at ss, margin
  -5 MHz; bw worst 1.8 MHz at ss, margin +0.8 MHz; spread worst 12.5 ps in sample 2, margin
  -2.5 ps.
- `datasheet/regs_reset_tb.sv`: holds pll_ctrl in reset in Icarus and prints every
  address's read-back word, against the generator's register table.

For tests/test_flow.py (urtide/flow.py, the readers of bench flow):

- `flow_drc_two.rpt`: the first two entries (two Metal2 shorts) of a detailed-router DRC
  report of pll_ctrl, from a scratch openroad run of `detailed_route -droute_end_iter 1` on
  the flow's global route (its report had 101 entries); known count 2.
- `flow_route_two.txt`: route-log lines written for the test: two 'Number of violations'
  lines (390, then the final 2) and two antenna checks (3 nets, then the final 1).
- `flow_antenna_one.txt`: one violating net in the layout of OpenROAD's antenna report
  (`check_antennas -report_file`), written for the test; known count 1.
- `flow_sta_slow.txt`, `flow_sta_fast.txt`: the worst-slack lines of flow/sta.tcl, written
  for the test: setup 0.4300 and hold 0.3203 ns at slow, 1.3064 and 0.1034 ns at fast.

Written for tests/test_usage.py (the usage records and CI's table, urtide/usage.py); no run
made them:

- `usage/signoff/mini.toml`: a configuration of two corners (tt, ss) and two benches, `cmd`
  (minutes = 3) and `deckb` (a deck with a post script, signoff's default time-out).
- `usage/tree/`: a run tree as `make test` leaves it (signoff/mini/ with its report.json,
  spec runs and one fault run; usage/ with GNU time's files). Its records: cmd at tt 60 s of
  CPU, 50 s of wall; cmd at ss 30 s, 70 s (39 % of 3 minutes: over a third); deckb at tt two
  samples, 20 s + 0.5 s (post) and 40 s + 1.5 s of CPU, 21.6 s and 43.4 s of wall; the fault
  run fault_x holds a log without a record. usage/mini.time: 500 s user, 100 s system,
  400 s elapsed (after GNU time's line for a non-zero exit); usage/pytest.time: 50, 10, 80 s.

Written for tests/test_rtl.py:

- `restart_tb.sv`: rtl/pll_ctrl.sv with a synthetic 50 MHz fb that can come up latched (no fb
  while en_ring stays high, fb again once en_ring has been low a reference cycle and risen);
  it prints the timings of the ring restarts (lock from reset, the retry spans, FAIL) that
  the test holds to the logic's constants. Its register writes are benches/logic/reg_bus.svh's
  (built with -I benches/logic).
- `powerdown_tb.sv`: rtl/pll_ctrl.sv with the same synthetic fb (never latched); it prints
  the power-down's outputs and read-back words and the timings of its exit (en_bias, en_ring,
  the release and lock after the clear, the STEP cycles after it) from lock, from a search, with
  a start written with the clear and with standby set at it, which the test holds to the
  logic's constants. Register writes as restart_tb.sv's.

Written for tests/test_ldo.py (urtide/ldo.py, the helpers of bench ldo_loop):

- `ldo_netlist.spice`: the subcircuit ldo as xschem netlists cells/ldo.sch (build/cells/ldo.spice
  of the tree of bench ldo_loop's first commit, its sch_path line made relative), after a small
  subcircuit `other` that also holds a device XMP. Known answers: the pass device XMP's gate is
  ng (which the replica XM6 shares); Tian's probe goes into ldo alone and changes XMP's gate
  only.

Written for tests/test_model.py (the loop model, model/pll_model.sv):

- `pll_model_ringwake_tb.sv`: the model in band 10 at vhold with the pump off, the ring and
  the divider enabled at 100 ns (or from time 0); the test reads the fb edges that it prints
  against a wake table with a known phase (typed in the test).
- `pll_model_turnon_tb.sv`: the model at pump code 12 with one command held set (UP from one
  reference edge with fb stopped, or DN from fb's first edge with no reference edge) and
  en_cp on from 50 to 350 ns (or from time 0), then 1 us for the filter to settle; it prints
  vctrl at the start and at the end, whose difference times C1 + C2 is the charge the pump
  delivered. The test gives it turn-on tables with known charges (typed in its comments).
