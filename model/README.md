# model: Urtide's loop model

One parameter set a corner, read by two forms of the loop that cannot drift apart:

| File | What it is |
|---|---|
| `pll_model.sv` | Real-number SystemVerilog model of the analog loop (PFD with its reset overlap, pump legs and net charge per cycle, R1-C1 parallel C2 with the hold switch to vhold, ring f(band, vctrl) from the band table, divider N = 8 + s with its delay, standby, the bias's enable en_bias: in the power-down vhold 0 and no pump or V2I current, the bias back BIAS_WAKE_S = 50 ns after en_bias rises, a documented constant from bench bias_op's wake). Exact edge times: the filter is solved in closed form between events, the ring's phase integrated, the next fb edge found by Newton's method. Runs under Icarus 13 (`iverilog -g2012`) and Verilator 5 (`--binary --timing`). Its header has the port list, the starting state and the plusargs. |
| `params/{tt,ss,ff,ss_cold,ff_hot}.txt` | The committed parameter sets (generated; the file's first lines say by what and from which run). |
| `gen_params.py` | The installer: `--install` copies a fresh set from a bench run into `params/`; the measurement itself is `urtide.params.measure_corner`, which runs the block measurements of `urtide/blocks.py` at a corner (bench `model` calls it). |
| `pll_model_step_tb.sv` | The model alone with constant codes, from a chosen start: the phase-step run (`urtide.logic.sv_phase_errors`). |
| `pll_wake_tb.sv` | The co-simulated logic's wrapper `rtl/pll_ctrl_cosim.sv`, built with the standby preset (`-DSTANDBY_PRESET -DWAKE_EDGE=K`), around the model: the wake from standby with the filter at vhold, bench `wake`'s model side (`urtide.logic.sv_wake`). |
| `pll_relock_tb.sv` | The logic `rtl/pll_ctrl.sv` around the model: search, lock, standby, wake (the relock figure of bench `model`), and with `+tb_powerdown_us` a power-down and its clear to lock again (bench model's relock_powerdown_us; bench standby's power-down outputs). Its register writes are `benches/logic/reg_bus.svh`'s, on the include path of `urtide.logic.compile_sv`. |

The equations are in `urtide/model.py` (Fahim, *Clock Generators for SOC Processors*,
sections 2.3 and 2.4): open-loop gain, closed-loop transfer, -3 dB bandwidth, peaking, and
the phase-step response in continuous and in sampled time. The same module reads the
parameter file exactly as the SystemVerilog model does.

## Parameter file

Plain text, one record a line, fields separated by blanks, SI units; a line whose first field
starts with `#` is a comment (the generated header is comments).

    scalar NAME VALUE            r1_ohm c1_f c2_f vhold_v rhold_ohm pfd_overlap_s
                                 div_delay_s div_first_cycles ring_start_s (each once)
    ring BAND VCTRL_V FREQ_HZ    band 0..31, a band's points in rising vctrl
    leg BIT VCTRL_V IUP_A IDN_A  pump leg BIT (weight 2^BIT) alone, points in rising vctrl
    turnon UP|DN T_S FRACTION    the pump's UP (DN) current T_S after en_cp rises, as a
                                 fraction of its steady value; points in rising time, the
                                 first at 0
    ringwake T_S FRACTION        the ring's frequency T_S after its enable rises, as a
                                 fraction of its settled frequency at the same band and
                                 vctrl; points in rising time, the first after 0
    qnet CODE CHARGE_C           net charge into vctrl per reference cycle at aligned edges

Every band and leg needs a point, some band three, UP and DN a turn-on table each, and the
ring's wake a table. A record outside this grammar, a number
that is not a whole decimal number (`7.5k`), a point out of order or a missing scalar stops
both readers (tests/test_model.py holds them to the same garbled files).

The turn-on tables are measured at code 1100 with the output at vhold and the other command
off, the current's steady value being its mean over the run's last 50 ns
(`urtide.blocks.pump_turnon`). The model scales the pump's UP and DN currents by them from
en_cp's rise: linear between the points, 1 from the last point on (the steady current, which
the leg records give); a pump whose en_cp is high from time 0 is steady
(`urtide.model.turnon_fraction` is the same rule). A fraction may be negative (the kick at
en's edge) or above 1 (the overshoot). The parameter check (`urtide.model.drift_pct`) compares
the tables as the charge they miss against the steady current up to each time, over the
tables' window, on the steady charge of that window (`urtide.model.turnon_drift`).

The ring's wake table is measured in the search's band for 600 MHz at vhold, from the
standby's operating point (the V2I, the ring and the buffers off, the bias on) with en
rising, on the ring deck (`urtide.blocks.ring_wake`): each point the mean frequency over a
few periods at its time after en, over the mean frequency at the run's end, where the V2I
has settled (bench osc_wake bounds what is left after it). The model scales the ring's
frequency by it from the time the ring's enable came (en_ring's rise with the bias up): the
first point's fraction before it, linear between the points, 1 from the last point on; a ring
on from time 0 is settled (`urtide.model.ringwake_fraction` is the same rule). The parameter
check compares each fresh fraction with the committed table at its time, in % of the settled
frequency.

## Starting the model for a phase step

    iverilog -g2012 -o step.vvp model/pll_model_step_tb.sv model/pll_model.sv
    vvp -n step.vvp +model_params=model/params/tt.txt +tb_band=10 +tb_icp=12 +tb_s=4 \
        +model_vctrl0=0.5657 +tb_ref_first=20e-9 +model_fb_first=20.3e-9 +model_print_edges

`+model_vctrl0` puts vctrl on both capacitors; `+model_fb_first` places the divider's count
so that, in a free run, fb's first rising edge comes at that time (here 300 ps after the first
reference edge: fb late). `+model_print_edges` prints every ref and fb rising edge;
`+model_print_errors` prints the error of each PFD cycle. From Python:

    from urtide import logic, model
    p = model.read_params("model/params/tt.txt")
    start = dict(band=10, ndiv=12, code=12, vctrl_v=0.5657, initial_error_s=300e-12)
    ref_times, errors = logic.sv_phase_errors("model/params/tt.txt", start, 80, "build/step")

`errors` is the model's phase error at each reference edge (fb edge minus ref edge, s),
measured from the printed edges by `urtide.measure.phase_errors`, as the loop bench measures
the transistor loop.

## Commands

    make model CORNER=tt     # bench model at one corner (signoff sim)
    make model-params        # regenerate params/{tt,ss,ff}.txt from bench model's runs
    make model-plot          # docs/closed_loop_tt.png from params/tt.txt
