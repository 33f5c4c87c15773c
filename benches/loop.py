#!/usr/bin/env python3
"""loop: the whole Urtide loop on transistors at one corner (command bench, run by signoff).

The deck holds spice/pll.spice (every analog block on transistors: the drawn ring and PFD
from signoff's extraction of their layouts, the other blocks as their schematics, kit
cells between them), the control logic co-simulated through d_cosim (Icarus), a 50 MHz
reference with 100 ps edges through 50 ohm, the supply, and a 100 fF lane load on each of
the eight phases. Nothing else is ideal.

Steps, all at the corner signoff gives (SIGNOFF_CORNER, SIGNOFF_NDIV; a missing
SIGNOFF_NDIV fails), each a function of its own that returns what the next needs:
 1. urtide.preset.search_preset: the band that the logic's search chooses for f = 50 MHz * N
    at the corner (urtide.logic.search_band: rtl/pll_ctrl.sv around the loop model on the
    corner's committed parameters, the rule every bench takes), and the vctrl for f in it on
    the ring deck (urtide.ring: bias + V2I + ring + the ring's loads, as in spice/pll.spice;
    urtide.ring.vctrl_for: three runs with the loop's own time step and tolerances). Those
    runs read the ring 5
    to 19 ns after it starts, as the loop starts 4 to 9 ns after it: the loop starts with
    the phase error alone. The ring holds its frequency within 0.003 % from 5 ns after its
    start on at tt (from 10 ns at ss: the bias block's separate output diode and the band
    bank's plate holds; docs/failures.md, the ring's slow drift).
 2. urtide.logic.build_logic: the logic is compiled with those presets (band, N) to start
    tracking (-DSTART_TRACKING: hold 0, pump, ring and divider on, the pump code of the
    register block's table for N), its lock detector holding LOCK_START of its windows as
    counted (-DLOCK_START); `vvp +print_preset` gives the outputs' preset, which the
    operating point sees (-DOP_PRESET). The divider's enable rises at 1 ps, so the divider
    counts from its reset state.
 3. start(): the loop deck with the reference held low runs until fb's first rising edge
    (ngspice 'stop when'; about 4 ns at tt). The reference's first rising edge is put
    INITIAL_ERROR before it (fb late: a positive error, as urtide.measure defines it).
 4. The step run, closed_loop() for STEP_CYCLES reference cycles and a half: the lock
    detector's rise (the 15th edge), a margin, then the WINDOW_CYCLES window. Beside it
    (a second ngspice run at a time, side_runs) model_parameters() measures afresh at the
    corner what the model's step response reads (urtide.params.measure_for_step: the
    scalars, the pump's legs and net charge as bench model measures them, and the preset
    band at vhold and over the window; the other 31 bands, which a step in one band never
    reads, are the committed set's, and so are the ring's start and wake, which a step with
    the ring on from time 0 never reads, and the written set says so), then the pump's zero
    offset (urtide.blocks.pump_offset: bench pfd_cp_offset's deck with the filter at the
    preset vctrl: the input offset at which the net charge per reference cycle is zero).
    urtide.measure.loop_figures gives, over the last WINDOW_CYCLES cycles:
      locked                 1 when the lock detector holds `locked` and every
                             reference-to-feedback phase error is under 80 ps
    and, over the run, initial_phase_error_ps and settle_us (from the first reference
    edge to the first edge from which every error stays under 80 ps). Its window is on the
    step's slow tail (the zero's time constant R1 C1, about 22 reference cycles), so it
    gives no static figure: its mean vctrl and its drift give the settled vctrl
    (urtide.measure.settled_vctrl: the vctrl at which the ring runs at 50 MHz * N, at the
    preset's oscillator gain).
 5. The settled run: start() again from the settled vctrl with fb's first edge at the
    pump's zero offset, then closed_loop() for SETTLED_CYCLES cycles and a half, both
    filter capacitors at the settled vctrl. urtide.measure.settled_figures gives, over its
    last WINDOW_CYCLES cycles:
      static_phase_error_ps  magnitude of the mean phase error (the row's figure)
      static_phase_drift_ps_per_cycle  slope of the least-squares line through the
                             window's per-cycle phase errors, signed (positive: the
                             error grows), ps a reference cycle
      static_phase_settled   1 when |drift| * WINDOW_CYCLES is under 2 ps, else 0
      ref_spur_dbc           larger sideband of clk0 at +-50 MHz from the carrier
      power_mw               mean power from vdd (logic not included: it is co-simulated)
    The settled bound, 2 ps over the window: the static error is printed to 10 ps (what
    the convergence run supports) against the row's 80 ps; in a window whose error moves
    by under 2 ps the line through the errors stays within 1 ps, a tenth of the printed
    digit, of their mean, so that mean is the error the loop settled to, to that digit.
 6. The comparison: the real-number model (model/pll_model.sv, Icarus) on the fresh
    parameters, from the step run's start (band, N, pump code, the measured initial
    error, vctrl at the model's lock point less the transistor loop's settling shift: its
    preset less the settled vctrl), gives its phase error at each reference edge;
    step_error_pct is the largest difference from the step run's, as a share of the
    initial error (urtide.model.step_error_pct).
The regulated mode (SIGNOFF_MODE = 1, a row's parameter mode; unset or 0 the direct mode):
the logic is built with control bit regulate set (-DREGULATE: en_reg high while the loop
tracks, the ring's supply regulator on), and the preset's vctrl and gain come from the ring
deck in the regulated mode (urtide.ring.vctrl_for's regulated form: the regulated ring runs
4 to 10 % slower at the same vctrl, bench supply_push's f0_reg_mhz); the band is still the
search's on the committed (direct mode's) parameters, and there is no comparison (6),
since the model holds the direct mode's ring. (A first run at tt from the direct mode's
preset did not lock within the step run: its spectrum peaked at 605 MHz.)
Also printed for the record: band_preset, pump_code, pump_offset_ps, vctrl_preset_v,
vctrl_settled_v and vctrl_shift_mv (the settled minus the preset vctrl).
Phase errors are measured between 50 % crossings of ref and fb (urtide.measure).

Numerics (urtide.ring.NUMERICS; the convergence run, URTIDE_LOOP_CONVERGENCE=1, halves the
time step and every tolerance): trap integration, a largest time step of 33 ps (the step
binds most time points: about 670 accepted a reference cycle at tt, with the reference's
extra corners), chgtol 1e-13, Sparse (KLU's operating point prints a singular-matrix
warning, which the log check refuses). ngspice still rejects some time points: 1364 of
27664 at tt, none of 25976 at ss, 6804 of 35335 at ff (the rusage line of the one run of
48.5 cycles that the bench made before the step and the settled runs, N = 12).
The figures are printed to the digits that the convergence run supports (printed() names
that run: it was made on an older circuit and has not been rerun on the present one).

Exits non-zero when a simulation or a measurement fails.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from urtide import bench, blocks, logic, measure, model, params, preset, ring, spice
from urtide.spec import FREF, LANE_LOAD, NDIVS
from urtide.spice import KIT_CELLS, ROOT, SpiceError, read_wrdata

TREF = 1.0 / FREF
INITIAL_ERROR = 300e-12      # reference's 50 % crossing this long before fb's first edge (fb late)
# The step run. The logic: pll_ctrl_cosim built with -DSTART_TRACKING starts in TRACK with
# the presets (band, N, the pump code of the register block's table for N), and with
# -DLOCK_START=12 its lock detector holds 12 of its 24 windows as counted out of reset, so
# `locked` rises at the 15th reference rising edge after its reset is released (at 1 ps)
# with fb locked (rtl/pll_ctrl.sv header, lock detector), 12 edges sooner than from zero.
# The run: LOCK_RISE_CYCLES, a margin of MARGIN_CYCLES, then the WINDOW_CYCLES window whose
# lock the row reads, and half a cycle more, so that the window ends half a cycle after the
# last edge. The step's undershoot peaks at edge 14 at tt, ss and ff (N = 12), before the
# window. The step run's window is on the step's slow tail (its error moved by 0.7 to 1.2
# ps a cycle at its last 10 of 38.5 cycles), so the static phase error, the spur and the
# power come from the settled run.
# The settled run: from the settled state (SETTLED_LEAD cycles before its window, then the
# window): both filter capacitors at the vctrl that the step run's window says the ring
# needs for 50 MHz * N (urtide.measure.settled_vctrl), no phase step, fb's first edge at
# the input offset where the pump's net charge per reference cycle is zero (bench
# pfd_cp_offset's deck, urtide.blocks.pump_offset, run here at the corner).
# The divider's enable is 0 at the operating point and rises at 1 ps, so the divider
# starts counting from its reset state (rtl/pll_ctrl_cosim.sv).
START_TRACKING = True
LOCK_START = 12
LOCK_RISE_CYCLES = 27 - LOCK_START
WINDOW_CYCLES = 10           # cycles the figures are taken over (the last ones)
MARGIN_CYCLES = 1
STEP_CYCLES = LOCK_RISE_CYCLES + WINDOW_CYCLES + MARGIN_CYCLES
# The settled run's lead before its window: its start still moves the error by a few ps (the
# ring's first periods after its kick, the PFD's first cycles from reset), which the loop
# takes about 8 reference cycles to settle at ss (the clean-clone CI of 2ddc0e7, lead 3:
# -15.9, -2.8, 0.0, -1.4, -4.4, -7.5, -9.8, -11.0, -11.6, -11.8, -11.9, -11.9, -11.9,
# -12.0 ps at edges 0 to 13, the window from edge 4 moving -0.7 ps a cycle; tt and ff flat
# from edge 3 within 1 ps).
SETTLED_LEAD = 8
SETTLED_CYCLES = SETTLED_LEAD + WINDOW_CYCLES


def numerics_from_env():
    """urtide.ring.NUMERICS, or its convergence-run form when URTIDE_LOOP_CONVERGENCE is 1."""
    halve = bench.flag("URTIDE_LOOP_CONVERGENCE") == "1"
    return ring.NUMERICS.halved() if halve else ring.NUMERICS


def ndiv_from_env():
    """N from SIGNOFF_NDIV (the row's parameter ndiv); missing or outside 8..12 fails."""
    raw = os.environ.get("SIGNOFF_NDIV")
    if raw is None or not raw.strip():
        raise SpiceError("SIGNOFF_NDIV is not set: the loop bench runs at the row's ndiv")
    try:
        value = float(raw)
    except ValueError as exc:
        raise SpiceError(f"SIGNOFF_NDIV = {raw!r} is not a number") from exc
    if value != int(value) or int(value) not in NDIVS:
        raise SpiceError(f"SIGNOFF_NDIV = {raw!r} is not an integer N in "
                         f"{NDIVS[0]}..{NDIVS[-1]}")
    return int(value)


def mode_from_env():
    """The mode from SIGNOFF_MODE (a row's parameter mode): unset or 0, the direct mode;
    1, the regulated mode (the logic built with control bit regulate set, so en_reg is high
    while the loop tracks); any other value fails."""
    raw = os.environ.get("SIGNOFF_MODE", "").strip()
    if raw in ("", "0", "0.0"):
        return "direct"
    if raw in ("1", "1.0"):
        return "regulated"
    raise SpiceError(f"SIGNOFF_MODE = {raw!r} is not 0 (direct) or 1 (regulated)")


# The waves that the loop's runs save and write, in their wrdata files' column order
# (benches/plot_docs.py reads the step run's file with this list)
WAVE_NAMES = ["v(ref)", "v(fb)", "v(locked)", "v(clk0)", "i(vdd)", "v(xpll.vctrl)"]


# ---------------------------------------------------------------- the loop deck

REF_EDGE = 100e-12           # the reference's rise and fall times
REFINE_BEFORE, REFINE_AFTER = 300e-12, 750e-12


def ref_source(vdd, tdref, tstop, gap):
    """The reference: 0 to vdd, REF_EDGE edges, 50 % duty, first rising edge starting at
    tdref, as a PWL whose flat parts carry extra corners every `gap` from REFINE_BEFORE
    before to REFINE_AFTER after each rising edge. The corners change no value; each is a
    time point for ngspice, so the PFD's and the pump's pulses, which start at the
    reference's and fb's edges and end one reset delay (about 0.4 ns) after the later one,
    are integrated with short steps while the rest of the cycle keeps the largest step.
    (a scratch deck of pfd + cp + lpf, tt, fb 62 ps early from a kit buffer: the net charge per
    cycle was 0.03 fC from a 4 ps step's with 33 ps and corners every 66 ps, 0.6 fC off with
    the 33 ps step alone, against 30 uA * 1 ps = 0.03 fC a picosecond of phase.)"""
    if gap <= 0:
        raise SpiceError(f"corner gap {gap!r} s is not positive")
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        te = tdref + k * TREF                          # start of the k-th rising edge
        if te > tstop:
            break
        lo = max(pts[-1][0] + 1e-13, te - REFINE_BEFORE)
        x = lo
        while x < te - 1e-13:
            pts.append((x, 0.0))
            x += gap
        pts += [(te, 0.0), (te + REF_EDGE, vdd)]
        x = te + REF_EDGE + gap
        while x < te + REF_EDGE + REFINE_AFTER:
            pts.append((x, vdd))
            x += gap
        tf = te + TREF / 2
        pts += [(tf, vdd), (tf + REF_EDGE, 0.0)]
        k += 1
    pts = [(t, v) for t, v in pts if t <= tstop + TREF]
    rows = [" ".join(f"{t:.7e} {v:g}" for t, v in pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return "vref refs 0 pwl(" + "\n+ ".join(rows) + ")"


def deck(env, bits, ndiv, vctrl, tdref, tstop, ref_on, wave, num=ring.NUMERICS, stop_at_fb=False,
         ring_kick=True, waves=WAVE_NAMES):
    """The loop deck. bits: the logic's preset outputs (urtide.logic.build_logic); ref_on
    False holds the reference low (the start run); stop_at_fb ends the run at fb's first
    rising edge. ring_kick False leaves the ring's nodes to the operating point (a ring that
    the preset holds off: bench wake's standby); waves: the waves saved and written, in
    their wrdata file's column order."""
    vdd = env["vdd"]
    kick = f" v(xpll.ph0)=0 v(xpll.ph4)={0.6 * vdd:.3f}" if ring_kick else ""
    if ref_on:
        vref = ref_source(vdd, tdref, tstop, num.corner_gap)
    else:
        vref = "vref refs 0 0"
    d_out = []
    if len(bits) != len(logic.OUT_NODES):
        raise SpiceError(f"{len(bits)} preset bits for {len(logic.OUT_NODES)} logic outputs")
    for node, bit in zip(logic.OUT_NODES, bits):
        d_out.append(("~" if bit else "") + node + "_d")
    lines = [
        f"* loop: the whole Urtide loop on transistors, corner {env['SIGNOFF_CORNER']}, N = {ndiv}",
        "* measures: ref, fb, locked, clk0 and the supply current, for phase error, lock,",
        "*   reference spur and power (benches/loop.py)",
        *spice.corner_includes(env),
        KIT_CELLS,
        f".include {ROOT / 'spice' / 'divider.spice'}",
        f".include {ROOT / 'spice' / 'fb_driver.spice'}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        num.options(),
        "vdd vdd 0 {vdd}",
        "* 50 MHz reference: 100 ps edges through 50 ohm (corners on its flat parts: ref_source)",
        vref,
        "* the reference's 50 ohm, the pll and the lane loads (spice/loop_bench.spice)",
        f".param lane_load={LANE_LOAD}",
        f".include {ROOT / 'spice' / 'loop_bench.spice'}",
        "* the logic: din = {clk_ref, fb, rst}, dout = codes, locked, search_fail, ref_ok,"
        " en_bias",
        "vrst rst 0 0",
        "ain [ref fb rst] [ref_d fb_d rst_d] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "actrl [ref_d fb_d rst_d] [" + " ".join(d_out) + "] pll_ctrl_cosim",
        '.model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p',
        "aout [" + " ".join(n + "_d" for n in logic.OUT_NODES) + "] [" + " ".join(logic.OUT_NODES)
        + "] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        "* preset control voltage (both filter capacitors), " +
        ("a kick for the ring, the start" if ring_kick else "the ring left off, the start"),
        "* kicker's timer empty (its state after a running fb; in a DC operating point with fb",
        "* static the timer would stand at its trip point), and the PFD in reset: both flip-flop",
        "* outputs set, so the reset NAND clears both in the operating point and the loop",
        "* starts with UP and DN low (left to itself, the operating point of the drawn PFD",
        "* came out with DN set at ss, and the pump pulled vctrl down 90 mV before the first",
        "* reference edge: docs/failures.md)",
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlpf.nrc)={vctrl:.5f}"
        f"{kick} v(xpll.xkick.x)=0"
        f" v(xpll.xpfd.qu)={vdd:.3f} v(xpll.xpfd.qd)={vdd:.3f}",
        ".control",
        "set num_threads=1",
        "* the co-simulated logic makes ngspice cut the truncation-error tolerance trtol from",
        "* 7 to 1 (about 2.7 times the time points); xtrtol keeps the analog one",
        f"set xtrtol={num.trtol:g}",
        "save " + " ".join(waves),
    ]
    if stop_at_fb:
        lines.append(f"stop when v(fb) > {vdd / 2:.4f}")
    lines += [
        f"tran {num.step:.4e} {tstop:.6e} 0 {num.step:.4e}",
        "rusage traniter tranpoints trantime accept rejected",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} " + " ".join(waves),
        "echo urtide_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- 3. start

@dataclass(frozen=True)
class Start:
    vctrl: float             # V, the control voltage that the loop starts from
    t_fb: float              # s, fb's first rising edge with the reference held low
    tdref: float             # s, the reference's first rising edge


def start(env, bits, ndiv, vctrl, error, folder, name, num=ring.NUMERICS):
    """A start run: the loop deck from vctrl with the reference held low, to fb's first
    rising edge ('stop when'); the reference's first rising edge goes `error` before it
    (fb late by error: INITIAL_ERROR for the step run, the pump's zero offset for the
    settled one)."""
    vdd = env["vdd"]
    fout = FREF * ndiv
    wave = Path(folder) / f"{name}.txt"
    spice.run(deck(env, bits, ndiv, vctrl, 0.0, 2.2 * ndiv / fout + 10e-9, False,
                   wave.name, num, stop_at_fb=True), folder, name=name, expect_stop=True)
    w = read_wrdata(wave, WAVE_NAMES)
    t_fb = measure.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    if len(t_fb) == 0:
        raise SpiceError(f"fb never rose in the start run {name}")
    # the source's ramp starts half an edge before its 50 % crossing (the 50 ohm into the
    # PFD's input adds a few ps more: the run at tt measured 235 ps when the ramp, not its
    # middle, was put 300 ps before fb)
    tdref = t_fb[0] - error - REF_EDGE / 2
    if tdref < 0.5e-9:
        tdref += TREF
    return Start(vctrl, t_fb[0], tdref)


# ---------------------------------------------------------------- 4. the closed loop

def closed_loop(env, bits, ndiv, st, folder, name, cycles, num=ring.NUMERICS, ring_kick=True,
                waves=WAVE_NAMES):
    """A closed-loop run of `cycles` reference cycles and a half from the start st; returns
    its waveforms (waves; ring_kick as deck takes it)."""
    tstop = st.tdref + (cycles + 0.5) * TREF + 0.2e-9
    wave = Path(folder) / f"{name}.txt"
    spice.run(deck(env, bits, ndiv, st.vctrl, st.tdref, tstop, True, wave.name, num,
                   ring_kick=ring_kick, waves=waves),
              folder, name=name)
    return read_wrdata(wave, waves)


# ---------------------------------------------------------------- 5. the model

def model_parameters(env, folder, band, command=None, ring_wake=False):
    """The model's parameters that its step response in band reads, measured afresh at
    this corner (urtide.params.measure_for_step: every scalar, leg and net charge,
    and band at vhold and over the window, one ngspice run at a time; the other bands,
    which the step never reads, the committed set's, and so are the ring's start and wake
    unless ring_wake: bench wake's model starts the ring, this bench's step does not),
    written to folder/params_CORNER.txt with a header that names command (default this
    bench's); returns that path and the set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    committed = model.read_params(model.PARAMS_DIR / f"{corner}.txt")
    p, info = params.measure_for_step(env, folder / "blocks", committed, band,
                                      ring_wake=ring_wake)
    path = folder / f"params_{corner}.txt"
    command = command or f"signoff sim signoff/urtide.toml loop --corner {corner}"
    path.write_text(model.format_params(p, params.header(env, info, command)))
    return path, p


def model_errors(params_path, p, band, ndiv, code, initial_error, n_cycles, folder,
                 vctrl_offset=0.0):
    """The real-number model's phase error at each reference edge, started as the
    transistor loop: the same band, N and pump code, the initial phase error that the
    transistor loop measured at its first reference edge, and vctrl at the model's own
    lock point for 50 MHz * N in that band plus vctrl_offset, the transistor loop's preset
    less the vctrl it settled to. The transistor loop starts at its ring deck's vctrl, a
    fraction of a mV from where its loop settles, which adds a small frequency step to the
    phase step; the offset gives the model the same one."""
    start = model.step_start(p, band, ndiv, code, initial_error, FREF, vctrl_offset)
    _, err = logic.sv_phase_errors(params_path, start, n_cycles, folder, FREF)
    return err


def side_runs(env, folder, band, vctrl):
    """What runs beside the step run, one ngspice at a time: the model's parameters for the
    comparison (model_parameters) and the pump's zero offset at the corner
    (urtide.blocks.pump_offset, with the filter at vctrl)."""
    params_path, p = model_parameters(env, folder / "model", band)
    offset = blocks.pump_offset(env, folder / "offset", vctrl)
    return params_path, p, offset


def main():
    env = bench.corner_env()
    ndiv = ndiv_from_env()
    mode = mode_from_env()
    num = numerics_from_env()
    folder = env["dir"]
    vdd = env["vdd"]
    fout = FREF * ndiv

    corner = env["SIGNOFF_CORNER"]
    bench.stage("loop", f"{corner}, N = {ndiv}, the {mode} mode: preset (the band search on "
                f"the committed model parameters, three ring runs for vctrl)")
    pre = preset.search_preset(env, fout, folder / "preset", num, mode=mode)
    bits = logic.build_logic(folder, pre.band, ndiv, lock_start=LOCK_START,
                             regulated=mode == "regulated")
    if bits[logic.OUT_NODES.index("en_reg")] != (mode == "regulated"):
        raise SpiceError(f"the logic's preset en_reg does not match the {mode} mode")
    code = logic.pump_code(bits)
    bench.stage("loop", f"band {pre.band}, vctrl {pre.vctrl:.4f} V: start run (to fb's "
                f"first edge, about {2.2 * ndiv:.0f} ring periods)")
    st = start(env, bits, ndiv, pre.vctrl, INITIAL_ERROR, folder, "start", num)
    bench.stage("loop", f"step run ({STEP_CYCLES + 0.5} reference cycles) with the model's "
                f"block runs and the pump's zero offset beside it")
    # the step run and, beside it, the model's block measurements and the pump's offset
    # (two ngspice runs at a time)
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_loop = ex.submit(closed_loop, env, bits, ndiv, st, folder, "step", STEP_CYCLES, num)
        f_side = ex.submit(side_runs, env, folder, pre.band, pre.vctrl)
        w = f_loop.result()
        params_path, p, offset = f_side.result()

    figs = measure.loop_figures(w["time"], w["v(ref)"], w["v(fb)"], w["v(locked)"],
                                w["v(clk0)"], w["i(vdd)"], vdd, FREF, fout,
                                window_cycles=WINDOW_CYCLES)
    for note in figs["notes"]:
        print(f"loop: step run: {note}", file=sys.stderr)
    if figs["static_phase_drift_s"] is None:
        raise SpiceError("the step run slips in its window: no settled state to start from")
    v_window = measure.window_mean(w["time"], w["v(xpll.vctrl)"], *figs["window_s"])
    v_settled = measure.settled_vctrl(v_window, figs["static_phase_drift_s"], fout, FREF,
                                      pre.kvco)
    print(f"loop: step run's window: error {figs['static_phase_mean_s'] * 1e12:.1f} ps "
          f"moving {figs['static_phase_drift_s'] * 1e12:.2f} ps a cycle, vctrl "
          f"{v_window:.5f} V; settled vctrl {v_settled:.5f} V; the pump's zero offset "
          f"{offset['offset_zero_ps']:.1f} ps", file=sys.stderr)

    # the settled run
    bench.stage("loop", f"settled run (a start run, then {SETTLED_CYCLES + 0.5} reference "
                f"cycles)")
    st2 = start(env, bits, ndiv, v_settled, offset["offset_zero_ps"] * 1e-12, folder,
                "settled_start", num)
    w2 = closed_loop(env, bits, ndiv, st2, folder, "settled", SETTLED_CYCLES, num)
    sfigs = measure.settled_figures(w2["time"], w2["v(ref)"], w2["v(fb)"], w2["v(clk0)"],
                                    w2["i(vdd)"], vdd, FREF, fout,
                                    window_cycles=WINDOW_CYCLES)
    for note in sfigs["notes"]:
        print(f"loop: settled run: {note}", file=sys.stderr)

    # the step comparison against the model
    t = w["time"]
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    step_error = None
    err_loop = None
    try:
        _, err_loop = measure.phase_errors(t_ref, t_fb, TREF)
    except measure.CycleSlip as exc:
        print(f"loop: no step comparison, the transistor loop slips ({exc})", file=sys.stderr)
    if err_loop is not None and mode == "regulated":
        # the model holds the direct mode's ring (model/params): no comparison
        print("loop: no step comparison in the regulated mode (the model's ring is the "
              "direct mode's)", file=sys.stderr)
    elif err_loop is not None:
        bench.stage("loop", f"comparison with the model ({len(err_loop)} reference edges)")
        err_model = model_errors(params_path, p, pre.band, ndiv, code,
                                 figs["initial_phase_error_s"], len(err_loop),
                                 folder / "model" / "step", st.vctrl - v_settled)
        step_error = model.step_error_pct(err_loop, err_model)

    bench.print_figures([("band_preset", pre.band), ("pump_code", code)]
                        + printed(figs, sfigs, step_error, st.vctrl, v_settled,
                                  offset["offset_zero_ps"] * 1e-12))


def printed(figs, sfigs, step_error, vctrl_preset, vctrl_settled, offset):
    """The figures as (name, text) pairs: figs the step run's (loop_figures), sfigs the
    settled run's (settled_figures). Digits: what the convergence run supports (tt, on an
    older circuit, 33 ps against 16.5 ps with every tolerance halved: static phase error
    11.0 and 8.7 ps, spur -59.9 and -66.7 dBc, power 4.006 and 4.003 mW, initial error 289.7
    and 297.9 ps, settling 0.08 us in both, step error 5 and 3 %, the preset vctrl 0.5535 and
    0.5527 V, the settled vctrl 0.14 and 0.02 mV above it; the [[bench]] comment of
    signoff/urtide.toml names the runs): phase errors to 10 ps, the spur to 10 dB, power to
    0.01 mW, the step error to 5 %, vctrl to 10 mV and its shift from the preset to the
    settled loop to 1 mV. The settled window's drift (0.1 ps a cycle, 1 ps over the window)
    and the pump's offset (10 ps, as every phase error) are printed for the record; the
    convergence run did not measure them. A figure left None is not printed, so its row
    fails."""
    out = [("initial_phase_error_ps",
            f"{round(figs['initial_phase_error_s'] * 1e12, -1):.0f}")]
    if figs["settle_s"] is not None:
        out.append(("settle_us", f"{figs['settle_s'] * 1e6:.2f}"))
    out.append(("locked", f"{figs['locked']}"))
    if sfigs["static_phase_error_s"] is not None:
        out.append(("static_phase_error_ps",
                    f"{round(sfigs['static_phase_error_s'] * 1e12, -1):.0f}"))
    # beside it, from the same record: the settled window's drift and whether it stayed
    # within the settled bound (left out on a slip in the window)
    if sfigs["static_phase_drift_s"] is not None:
        # (a rounded -0.0 is printed as 0.0)
        out.append(("static_phase_drift_ps_per_cycle",
                    f"{round(sfigs['static_phase_drift_s'] * 1e12, 1) or 0.0:.1f}"))
        out.append(("static_phase_settled", f"{sfigs['static_phase_settled']}"))
    out += [("ref_spur_dbc", f"{round(sfigs['ref_spur_dbc'], -1):.0f}"),
            ("power_mw", f"{sfigs['power_w'] * 1e3:.2f}"),
            ("pump_offset_ps", f"{round(offset * 1e12, -1) or 0.0:.0f}"),
            ("vctrl_preset_v", f"{vctrl_preset:.2f}"),
            ("vctrl_settled_v", f"{vctrl_settled:.2f}"),
            ("vctrl_shift_mv", f"{(vctrl_settled - vctrl_preset) * 1e3:.0f}")]
    if step_error is not None:
        out.append(("step_error_pct", f"{5 * round(step_error / 5):.0f}"))
    return out


if __name__ == "__main__":
    sys.exit(bench.run(main, "loop bench"))
