"""pll_ctrl and the SystemVerilog loop model in Icarus, for the benches and their tests.

1. The co-simulated logic. rtl/pll_ctrl_cosim.sv wraps rtl/pll_ctrl.sv for ngspice's
   d_cosim: din = {clk_ref, fb, rst}, dout = OUT_NODES, most significant first (the band,
   the pump code icp3..icp0, the divider's s, hold, the enables, locked, search_fail,
   ref_ok, the fb-domain watchdog's flop, and last en_bias, the bias block's enable).
   Built with -DNDIV=N -DSTART_TRACKING it starts tracking with the register block's
   presets for N, and `vvp ... +print_preset` prints the outputs' preset as one line
   'preset_dout = <21 binary digits>' (preset_bits, parse_preset). -DBAND=B sets the band
   preset, and -DOP_PRESET puts the preset on the outputs at the operating point
   (build_logic: the loop deck's logic). With -DSTANDBY_PRESET -DWAKE_EDGE=K in place of
   -DSTART_TRACKING it starts in STANDBY and its wrapper ends the standby at the K-th
   reference edge (build_wake_logic: the wake deck's logic; cosim_defines gives both sets).
   pump_code reads icp among the bits, and pump_code_table gives the register block's pump
   code for each N = 8..12.
2. The model's step response: sv_phase_errors runs model/pll_model_step_tb.sv in Icarus
   and returns its phase error at each reference edge (the function that the loop bench
   compares with the transistor loop).
3. The model's wake from the standby state (bench wake's comparison): sv_wake runs
   model/pll_wake_tb.sv (pll_ctrl_cosim with the standby preset around the model), and
   wake_log reads its log.
4. The relock: run_relock runs model/pll_relock_tb.sv (rtl/pll_ctrl.sv around the model)
   through lock, standby and wake, and, when asked, a power-down and its clear to lock again;
   relock_figures reads its log.
A tool that is missing, a build that fails, or a log without what it must print fails.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from urtide import measure
from urtide.model import ROOT
from urtide.spec import FREF, NDIV, NDIVS

# ---------------------------------------------------------------- the co-simulated logic

COSIM = [ROOT / "rtl" / "pll_ctrl_cosim.sv", ROOT / "rtl" / "pll_ctrl.sv"]
# The include path of every build (benches/logic/reg_bus.svh: the register-port tasks)
SV_INCLUDE = ROOT / "benches" / "logic"
# pll_ctrl_cosim's dout, most significant first: the nodes of the loop deck's logic outputs
# (ref_ok, then en_bias last, dout[0]: each added after the others, so that each earlier
# node keeps its index here)
OUT_NODES = ("band4", "band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0",
             "s2", "s1", "s0", "hold", "en_cp", "en_ring", "en_div", "en_reg", "locked",
             "search_fail", "ref_ok", "en_bias")
ICP = slice(OUT_NODES.index("icp3"), OUT_NODES.index("icp0") + 1)
# The control inputs of spice/pll.spice's pll, in its pin order: the outputs but locked,
# search_fail and ref_ok, which leave the IP (en_bias follows en_reg among the pins)
CONTROL = OUT_NODES[:OUT_NODES.index("en_reg") + 1] + ("en_bias",)
PRESET_TIMEOUT_S = 60        # a +print_preset run prints its line at time 0 and ends


class LogicError(RuntimeError):
    """Icarus is missing or failed, or the logic printed what it must not."""


def compile_sv(sources, folder, name, defines=(), what=None):
    """folder/NAME.vvp from sources, by `iverilog -g2012 DEFINES -I SV_INCLUDE`; returns its
    path. A missing iverilog or vvp (which runs what it builds), or a failed build, fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("iverilog or vvp is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.vvp"
    proc = subprocess.run(["iverilog", "-g2012", *defines, "-I", str(SV_INCLUDE), "-o",
                           str(out)] + [str(s) for s in sources], capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise LogicError(f"iverilog failed on {what or name}: " + proc.stderr.strip())
    return out


def cosim_defines(ndiv, band=None, lock_start=0, regulated=False, wake_edge=None):
    """The compile defines of pll_ctrl_cosim for a deck's logic: -DNDIV=ndiv, -DBAND=band
    when given, and either -DSTART_TRACKING (with -DLOCK_START=lock_start when given) or,
    with wake_edge, the standby preset -DSTANDBY_PRESET -DWAKE_EDGE=wake_edge (the logic in
    STANDBY until the wrapper's write ends it at that reference edge); -DREGULATE (control
    bit regulate set: the regulated mode) when regulated."""
    defines = ([] if band is None else [f"-DBAND={band}"]) + [f"-DNDIV={ndiv}"]
    if wake_edge is None:
        defines += ["-DSTART_TRACKING"]
        defines += [f"-DLOCK_START={lock_start}"] if lock_start else []
    else:
        if lock_start:
            raise LogicError("LOCK_START is a preset of a start in TRACK, not of a standby")
        if isinstance(wake_edge, bool) or not isinstance(wake_edge, int) or wake_edge < 3:
            raise LogicError(f"wake edge {wake_edge!r}: the logic takes a write from the "
                             f"3rd reference edge after its reset on")
        defines += ["-DSTANDBY_PRESET", f"-DWAKE_EDGE={wake_edge}"]
    defines += ["-DREGULATE"] if regulated else []
    return defines


def preset_bits(folder, ndiv, band=None, op_preset=False, name="pll_ctrl_cosim", lock_start=0,
                regulated=False, wake_edge=None):
    """The outputs' preset (OUT_NODES' bits, most significant first) of pll_ctrl_cosim
    built into folder/NAME.vvp with cosim_defines (-DNDIV=ndiv -DSTART_TRACKING, or the
    standby preset with wake_edge) and -DOP_PRESET when op_preset, as `vvp -n NAME.vvp
    +print_preset` in folder prints it."""
    defines = cosim_defines(ndiv, band, lock_start, regulated, wake_edge)
    defines += ["-DOP_PRESET"] if op_preset else []
    out = compile_sv(COSIM, folder, name, defines, "pll_ctrl_cosim")
    try:
        proc = subprocess.run(["vvp", "-n", out.name, "+print_preset"], cwd=out.parent,
                              capture_output=True, text=True, timeout=PRESET_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"vvp +print_preset (N = {ndiv}) did not end within "
                         f"{PRESET_TIMEOUT_S} s") from exc
    if proc.returncode != 0:
        raise LogicError(f"vvp +print_preset (N = {ndiv}) failed (exit {proc.returncode}): "
                         + proc.stderr.strip())
    return parse_preset(proc.stdout)


def parse_preset(text):
    """The preset bits, one for each of OUT_NODES (21), from the one 'preset_dout = <21
    binary digits>' line that pll_ctrl_cosim prints with +print_preset; none, two, or a
    garbled one fails."""
    found = re.findall(r"^\s*preset_dout\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} 'preset_dout' lines from the logic, not one")
    if not re.fullmatch(rf"[01]{{{len(OUT_NODES)}}}", found[0]):
        raise LogicError(f"preset_dout {found[0]!r} is not {len(OUT_NODES)} binary digits")
    return [int(c) for c in found[0]]


def pump_code(bits):
    """The pump code (icp3..icp0) among the preset bits (dout[15:12])."""
    if len(bits) != len(OUT_NODES):
        raise LogicError(f"{len(bits)} preset bits, not {len(OUT_NODES)}")
    return int("".join(str(b) for b in bits[ICP]), 2)


def pll_instance():
    """spice/pll.spice's pll in a deck of the whole loop: the reference ref in, the eight
    lanes clk0..clk7 out, the control inputs (CONTROL) on nodes of their own names, fb out."""
    return ["xpll ref " + " ".join(f"clk{k}" for k in range(8)) + " " + " ".join(CONTROL[:5]),
            "+ " + " ".join(CONTROL[5:]) + " fb vdd 0 pll"]


def control_bits(band, icp, ndiv, hold, en_cp, en_ring, en_div, en_reg=0, en_bias=1):
    """{input: 0 or 1} of the pll's control inputs (CONTROL) for the band, the pump code
    icp, N (s = N - 8) and the levels (en_bias 1, the bias on, in every state but the
    power-down)."""
    bits = {f"band{b}": (band >> b) & 1 for b in range(5)}
    bits.update({f"icp{b}": (icp >> b) & 1 for b in range(4)})
    bits.update({f"s{b}": ((ndiv - 8) >> b) & 1 for b in range(3)})
    bits.update(hold=hold, en_cp=en_cp, en_ring=en_ring, en_div=en_div, en_reg=en_reg,
                en_bias=en_bias)
    if sorted(bits) != sorted(CONTROL):
        raise LogicError(f"control inputs {sorted(bits)} are not the pll's {sorted(CONTROL)}")
    return bits


def build_logic(folder, band, ndiv, lock_start=0, regulated=False):
    """The loop deck's logic: pll_ctrl_cosim with its presets (band, N: -DSTART_TRACKING,
    -DOP_PRESET, the lock detector's -DLOCK_START when given, -DREGULATE for the regulated
    mode) compiled into folder/pll_ctrl_cosim.vvp, the file that the deck's d_cosim loads;
    returns the preset bits (preset_bits)."""
    return preset_bits(folder, ndiv, band=band, op_preset=True, lock_start=lock_start,
                       regulated=regulated)


def build_wake_logic(folder, band, ndiv, wake_edge, regulated=False):
    """The wake deck's logic: pll_ctrl_cosim with the standby preset (band, N: the logic in
    STANDBY with the code valid, -DSTANDBY_PRESET), the wrapper's write ending the standby
    at reference edge wake_edge (-DWAKE_EDGE) and -DOP_PRESET, compiled into
    folder/pll_ctrl_cosim.vvp; returns the preset bits (preset_bits), which must be the
    standby's outputs (hold 1, the pump, ring and divider off, the band and s given)."""
    bits = preset_bits(folder, ndiv, band=band, op_preset=True, regulated=regulated,
                       wake_edge=wake_edge)
    got = dict(zip(OUT_NODES, bits))
    want = dict(hold=1, en_cp=0, en_ring=0, en_div=0, en_reg=0, locked=0, search_fail=0)
    want.update({f"band{b}": (band >> b) & 1 for b in range(5)})
    want.update({f"s{b}": ((ndiv - 8) >> b) & 1 for b in range(3)})
    wrong = [n for n, v in want.items() if got[n] != v]
    if wrong:
        raise LogicError(f"the standby preset's outputs {', '.join(wrong)} are not the "
                         f"standby's: {got}")
    return bits


def pump_code_table(folder):
    """{N: icp code} of the register block's table at reset, N = 8..12: pll_ctrl_cosim
    built with -DNDIV=N -DSTART_TRACKING into folder/cosim_nN.vvp (preset_bits)."""
    return {n: pump_code(preset_bits(folder, n, name=f"cosim_n{n}")) for n in NDIVS}


# ---------------------------------------------------------------- the model's step response

SV_SOURCES = [ROOT / "model" / "pll_model_step_tb.sv", ROOT / "model" / "pll_model.sv"]


def build_step_tb(folder):
    """Compile the step testbench and the model with Icarus into folder/step_tb.vvp."""
    return compile_sv(SV_SOURCES, folder, "step_tb", what="the step testbench")


def sv_phase_errors(params_path, start, n_cycles, folder, f_ref=FREF):
    """The SystemVerilog model's phase error (s) at each reference edge from a start.

    start: dict with band, ndiv (8..12), code (pump code), vctrl_v (both capacitors) and
    initial_error_s (fb's first edge minus ref's first edge in a free run; fb late > 0).
    The reference (period 1/f_ref) has its first edge at 20 ns; fb's first free-run edge
    is put initial_error_s after it (+model_fb_first). Errors are measured from the edges
    the model prints (+model_print_edges) by urtide.measure.phase_errors, as the loop bench
    measures the transistor loop. Returns (ref_times, errors), numpy arrays.
    """

    folder = Path(folder).resolve()
    vvp = build_step_tb(folder)
    t_first = 20e-9
    for key in ("band", "ndiv", "code", "vctrl_v", "initial_error_s"):
        if key not in start:
            raise ValueError(f"start has no {key}")
    ndiv = int(start["ndiv"])
    if ndiv not in NDIVS:
        raise ValueError(f"N = {ndiv} is outside {NDIVS[0]}..{NDIVS[-1]}")
    args = ["vvp", "-n", str(vvp), f"+model_params={Path(params_path).resolve()}",
            f"+tb_band={int(start['band'])}", f"+tb_icp={int(start['code'])}",
            f"+tb_s={ndiv - 8}", f"+tb_cycles={int(n_cycles)}", f"+tb_tref={1 / f_ref:.15e}",
            f"+tb_ref_first={t_first:.15e}", f"+model_vctrl0={float(start['vctrl_v']):.12f}",
            f"+model_fb_first={t_first + float(start['initial_error_s']):.15e}",
            "+model_print_edges"]
    proc = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    (folder / "step_tb.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "tb_done" not in proc.stdout or "error" in proc.stdout:
        raise LogicError(f"the model's step run failed (exit {proc.returncode}): "
                         + (proc.stdout + proc.stderr).strip()[-2000:])
    t_ref, t_fb = [], []
    for ln in proc.stdout.splitlines():
        f = ln.split()
        if len(f) == 4 and f[:2] == ["pll_model", "edge"]:
            (t_ref if f[2] == "ref" else t_fb).append(float(f[3]))
    return measure.phase_errors(np.array(t_ref), np.array(t_fb), 1 / f_ref)


# ---------------------------------------------------------------- the model's wake

WAKE_SOURCES = [ROOT / "model" / "pll_wake_tb.sv", ROOT / "model" / "pll_model.sv", *COSIM]
# The outputs that model/pll_wake_tb.sv prints on its tb_outs lines, in their order
WAKE_OUTS = ("hold", "en_cp", "en_ring", "en_div", "locked")


def wake_log(text):
    """What a model/pll_wake_tb.sv log holds (with +model_print_edges): a dict of t_ref and
    t_fb (the model's rising edges, s, numpy arrays), band (its tb_band line) and outs, a
    list of (t, {name: bit}) from its tb_outs lines (WAKE_OUTS), the first the preset. A log
    without tb_done, without one tb_band line or without a tb_outs line, a garbled one, or
    times that do not increase, fails (ValueError)."""
    if not re.search(r"^tb_done\s*$", text, re.MULTILINE):
        raise ValueError("the wake run did not finish (no tb_done)")
    t_ref, t_fb, outs, bands = [], [], [], []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) == 4 and f[:2] == ["pll_model", "edge"] and f[2] in ("ref", "fb"):
            (t_ref if f[2] == "ref" else t_fb).append(float(f[3]))
        elif f and f[0] == "tb_outs":
            if len(f) != 2 + len(WAKE_OUTS) or any(x not in ("0", "1") for x in f[2:]):
                raise ValueError(f"tb_outs line {ln!r}: a time and {len(WAKE_OUTS)} bits "
                                 f"expected")
            outs.append((float(f[1]), dict(zip(WAKE_OUTS, (int(x) for x in f[2:])))))
        elif f and f[0] == "tb_band":
            if len(f) != 2 or not re.fullmatch(r"\d+", f[1]) or int(f[1]) > 31:
                raise ValueError(f"tb_band line {ln!r}: one band code expected")
            bands.append(int(f[1]))
    if len(bands) != 1:
        raise ValueError(f"{len(bands)} tb_band lines in the wake log, not one")
    if not outs:
        raise ValueError("the wake log has no tb_outs line")
    times = [t for t, _ in outs]
    # two outputs may change at one time (en_cp and en_div at TRACK's entry); edges may not
    for name, seq, strict in (("tb_outs", times, False), ("ref edge", t_ref, True),
                              ("fb edge", t_fb, True)):
        back = any((b <= a) if strict else (b < a) for a, b in zip(seq, seq[1:]))
        if back or not all(np.isfinite(seq)):
            raise ValueError(f"the wake log's {name} times do not increase")
    return dict(t_ref=np.array(t_ref), t_fb=np.array(t_fb), band=bands[0], outs=outs)


def first_change(outs, name, value, after=-np.inf):
    """The time of the first tb_outs entry (wake_log's outs) after `after` at which output
    name takes value from another; None when it never does."""
    if name not in WAKE_OUTS:
        raise ValueError(f"{name!r} is not one of the wake log's outputs {WAKE_OUTS}")
    prev = outs[0][1][name] if outs else None
    for t, bits in outs[1:]:
        if bits[name] == value and prev != value and t > after:
            return t
        prev = bits[name]
    return None


def sv_wake(params_path, band, ndiv, wake_edge, n_cycles, folder, t_ref_first, vctrl0,
            f_ref=FREF, regulated=False):
    """The model's wake from the standby state: model/pll_wake_tb.sv in Icarus, with
    pll_ctrl_cosim built as the wake deck's logic is (cosim_defines with wake_edge; no
    -DOP_PRESET) around the model on the parameter set at params_path, vctrl on both of its
    capacitors at vctrl0 (V), the reference's first rising edge at t_ref_first (s) and
    n_cycles of them. Returns wake_log of its log (kept as folder/wake_tb.log); the band it
    printed must be band."""
    defines = cosim_defines(ndiv, band, regulated=regulated, wake_edge=wake_edge)
    vvp = compile_sv(WAKE_SOURCES, folder, "wake_tb", defines, "the wake testbench")
    args = ["vvp", "-n", str(vvp), f"+model_params={Path(params_path).resolve()}",
            f"+model_vctrl0={float(vctrl0):.12f}", f"+tb_tref={1 / f_ref:.15e}",
            f"+tb_ref_first={float(t_ref_first):.15e}", f"+tb_cycles={int(n_cycles)}",
            "+model_print_edges"]
    proc = subprocess.run(args, capture_output=True, text=True, cwd=vvp.parent)
    log = proc.stdout + proc.stderr
    (vvp.parent / "wake_tb.log").write_text(log)
    if proc.returncode != 0 or "error" in proc.stdout or "FATAL" in log:
        raise LogicError(f"the model's wake run failed (exit {proc.returncode}): " + log[-1500:])
    out = wake_log(log)
    if out["band"] != band:
        raise LogicError(f"the model's wake ran in band {out['band']}, not {band}")
    return out


# ---------------------------------------------------------------- the relock

class NoRelock(ValueError):
    """The relock run went through, but the loop did not relock with the kept band: the
    phase error never stayed under the limit, the band moved, or a search ran."""


RELOCK_SOURCES = [ROOT / "model" / "pll_relock_tb.sv", ROOT / "model" / "pll_model.sv",
                  ROOT / "rtl" / "pll_ctrl.sv"]
RELOCK_LIMIT_S = 50e-12
RELOCK_HOLD_CYCLES = 50


def nearest_errors(t_ref, t_fb):
    """fb minus ref (s) at each reference edge, with the nearest fb edge (ties to the later).
    Unlike urtide.measure.phase_errors it takes a cycle slip (a relock may slip while it
    settles): each reference edge just gets its nearest fb edge."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if t_ref.size == 0 or t_fb.size == 0:
        raise ValueError("no reference or no fb edges")
    if np.any(np.diff(t_ref) <= 0) or np.any(np.diff(t_fb) <= 0):
        raise ValueError("edge times do not increase")
    err, _ = measure._nearest_feedback(t_ref, t_fb)     # the loop bench's own pairing
    return t_ref, err


def relock_figures(log_text, limit=RELOCK_LIMIT_S, hold_cycles=RELOCK_HOLD_CYCLES,
                   f_ref=FREF):
    """Relock after the wake from a pll_relock_tb log (with +model_print_edges).

    The phase error at each reference edge after the wake from fb's first edge on, up to
    fb's last before a power-down phase (tb_powerdown) if the run has one (nearest_errors:
    a slip while it settles is taken); relock_s = the first edge from which
    every error is under limit, minus the wake time. At least hold_cycles edges must
    follow it, the band must be the same before standby and at the end, and no search may
    have run after the wake (hold rising, or the divider on under a held filter). Returns
    dict relock_s, band, hold_rises, t_wake, last_error_s, standby_outs, powerdown_outs
    (powerdown_outs; None without a power-down phase) and relock_powerdown_s
    (powerdown_relock; None without one); a log with a line missing fails; a relock not
    made with the kept band is NoRelock.
    """
    t_ref, t_fb, tags = [], [], {}
    for ln in log_text.splitlines():
        f = ln.split()
        if len(f) == 4 and f[:2] == ["pll_model", "edge"] and f[2] in ("ref", "fb"):
            (t_ref if f[2] == "ref" else t_fb).append(float(f[3]))
        elif f and f[0] in ("tb_wake", "tb_standby", "tb_locked", "tb_band", "tb_hold_rises",
                            "tb_searches", "tb_standby_outs", "tb_wake_vctrl", "tb_powerdown",
                            "tb_powerdown_outs", "tb_pd_vctrl", "tb_pd_clear", "tb_pd_locked",
                            "tb_pd_band", "tb_pd_steps"):
            if f[0] in tags:
                raise ValueError(f"{f[0]} appears twice in the log")
            tags[f[0]] = f[1:]
    if "tb_done" not in log_text:
        raise ValueError("the relock run did not finish (no tb_done)")
    for k in ("tb_wake", "tb_band", "tb_hold_rises", "tb_searches"):
        if k not in tags:
            raise ValueError(f"the relock log has no {k} line")
    t_wake = float(tags["tb_wake"][0])
    b0, b1 = (int(x) for x in tags["tb_band"])
    rises = int(tags["tb_hold_rises"][0])
    searches = int(tags["tb_searches"][0])
    outs = standby_outs(tags.get("tb_standby_outs"))
    pd_outs = powerdown_outs(tags.get("tb_powerdown_outs"))
    pd_relock = powerdown_relock(tags)
    if b0 != b1:
        raise NoRelock(f"the band moved from {b0} to {b1} over standby and wake")
    if rises or searches:
        raise NoRelock(f"a search ran after the wake: hold rose {rises} times, the divider "
                       f"ran {searches} times under a held filter")
    # the wake's run ends where a power-down phase begins (its edges are not the wake's)
    t_end = float(tags["tb_powerdown"][0]) if "tb_powerdown" in tags else np.inf
    t_ref = np.array([t for t in t_ref if t_wake < t < t_end])
    t_fb = np.array([t for t in t_fb if t_wake < t < t_end])
    if t_fb.size == 0:
        raise ValueError("no fb edge after the wake")
    # reference edges from half a period before fb's first edge to half a period after its
    # last: a run that ends between a reference edge and its fb edge leaves that reference
    # edge without its partner, and the nearest fb would be a whole period off
    keep = (t_ref > t_fb[0] - 0.5 / f_ref) & (t_ref < t_fb[-1] + 0.5 / f_ref)
    ref, err = nearest_errors(t_ref[keep], t_fb)
    bad = np.nonzero(np.abs(err) >= limit)[0]
    k = int(bad[-1]) + 1 if bad.size else 0
    if ref.size - k < hold_cycles:
        raise NoRelock(f"the phase error was under {limit * 1e12:.0f} ps for the last "
                       f"{ref.size - k} edges only, not {hold_cycles}; the last ten errors "
                       f"{', '.join(f'{x * 1e12:.1f}' for x in err[-10:])} ps")
    return dict(relock_s=float(ref[k] - t_wake), band=b0, hold_rises=rises, t_wake=t_wake,
                last_error_s=float(err[-1]), standby_outs=outs, powerdown_outs=pd_outs,
                relock_powerdown_s=pd_relock)


def standby_outs(fields):
    """The logic's outputs at the end of the standby from the fields of pll_relock_tb's
    'tb_standby_outs HOLD EN_CP EN_RING EN_DIV ICP' line: a dict of those names (bits 0/1,
    icp 0..15), or None when the log has no such line; a garbled line fails."""
    if fields is None:
        return None
    names = ("hold", "en_cp", "en_ring", "en_div", "icp")
    if len(fields) != len(names) or not all(re.fullmatch(r"\d+", x) for x in fields):
        raise ValueError(f"tb_standby_outs {' '.join(fields)!r}: five whole numbers expected")
    out = dict(zip(names, (int(x) for x in fields)))
    if any(out[n] not in (0, 1) for n in names[:4]) or not 0 <= out["icp"] <= 15:
        raise ValueError(f"tb_standby_outs {' '.join(fields)!r}: bits or a 4-bit code expected")
    return out


POWERDOWN_OUT_NAMES = ("hold", "en_cp", "en_ring", "en_div", "en_reg", "en_bias", "icp", "band")


def powerdown_outs(fields):
    """The logic's outputs at the end of the power-down from the fields of pll_relock_tb's
    'tb_powerdown_outs HOLD EN_CP EN_RING EN_DIV EN_REG EN_BIAS ICP BAND' line: a dict of
    those names (bits 0/1, icp 0..15, band 0..31), or None when the log has no such line; a
    garbled line fails."""
    if fields is None:
        return None
    names = POWERDOWN_OUT_NAMES
    if len(fields) != len(names) or not all(re.fullmatch(r"\d+", x) for x in fields):
        raise ValueError(f"tb_powerdown_outs {' '.join(fields)!r}: {len(names)} whole numbers "
                         "expected")
    out = dict(zip(names, (int(x) for x in fields)))
    if (any(out[n] not in (0, 1) for n in names[:6]) or not 0 <= out["icp"] <= 15
            or not 0 <= out["band"] <= 31):
        raise ValueError(f"tb_powerdown_outs {' '.join(fields)!r}: bits, a 4-bit code and a "
                         "5-bit band expected")
    return out


def powerdown_relock(tags):
    """The time (s) from the power-down's clear to `locked` from pll_relock_tb's tags
    (tb_pd_clear, tb_pd_locked, tb_pd_band, tb_pd_steps: {name: fields}), or None when the
    run had no power-down (no tb_pd_clear). A line missing or garbled, or a lock before the
    clear, fails; a search after the clear (a STEP cycle) or a band that moved is NoRelock."""
    if "tb_pd_clear" not in tags:
        return None
    for k in ("tb_pd_locked", "tb_pd_band", "tb_pd_steps"):
        if k not in tags:
            raise ValueError(f"the relock log has tb_pd_clear but no {k} line")
    try:
        t_clear = float(tags["tb_pd_clear"][0])
        t_lock = float(tags["tb_pd_locked"][0])
        b0, b1 = (int(x) for x in tags["tb_pd_band"])
        steps = int(tags["tb_pd_steps"][0])
    except (ValueError, IndexError) as exc:
        raise ValueError(f"a garbled power-down line in the relock log: {exc}") from exc
    if len(tags["tb_pd_clear"]) != 1 or len(tags["tb_pd_locked"]) != 1 or steps < 0:
        raise ValueError("a garbled power-down line in the relock log")
    if not t_lock > t_clear:
        raise ValueError(f"locked at {t_lock:.3e} s, not after the power-down's clear at "
                         f"{t_clear:.3e} s")
    if steps or b0 != b1:
        raise NoRelock(f"a search ran after the power-down's clear: {steps} STEP cycles, the "
                       f"band from {b0} to {b1}")
    return t_lock - t_clear


def lock_band(log_text):
    """The band code of pll_relock_tb's 'tb_lock_band B' line (the band the search chose, when
    `locked` first rose); a log without that line once, or unfinished, fails."""
    found = re.findall(r"^tb_lock_band (\S+)\s*$", log_text, re.MULTILINE)
    if "tb_done" not in log_text:
        raise ValueError("the search run did not finish (no tb_done)")
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]) or not 0 <= int(found[0]) <= 31:
        raise ValueError(f"the search run's log has {len(found)} tb_lock_band lines "
                         f"({found[:3]}), not one band code")
    return int(found[0])


def search_band(params_path, folder, ndiv=NDIV):
    """THE BAND A BENCH RUNS IN at 50 MHz * ndiv: the one that the logic's band search chooses
    (rtl/pll_ctrl.sv from reset, its binary search and nearest-band step, closed around the
    loop model, model/pll_relock_tb.sv in Icarus) on the parameter set at params_path, read
    when `locked` first rises (+tb_stop_at_lock). The rule every bench that runs at a target
    frequency takes, so that each runs in the band the search gives; bench model's relock
    runs the same search to its end."""
    vvp = compile_sv(RELOCK_SOURCES, folder, "search_tb", what="the search bench")
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={Path(params_path).resolve()}",
                           f"+tb_ndiv={ndiv}", "+tb_stop_at_lock"],
                          capture_output=True, text=True, cwd=vvp.parent)
    log = proc.stdout + proc.stderr
    (vvp.parent / f"search_n{ndiv}.log").write_text(log)
    if proc.returncode != 0 or "error" in proc.stdout or "FATAL" in log:
        raise LogicError(f"the search run failed (exit {proc.returncode}): " + log[-1500:])
    return lock_band(log)


def run_relock(params_path, folder, ndiv=NDIV, standby_us=5.0, after_us=6.0, wake_vctrl=None,
               powerdown_us=None, pd_vctrl=None):
    """pll_relock_tb in Icarus with the parameter set at params_path: relock_figures of its
    log (the log is kept in folder as relock_nN.log). wake_vctrl (V): vctrl on both of the
    model's capacitors at the end of the standby, where a standby longer than the run leaves
    it (+tb_wake_vctrl). powerdown_us: a power-down phase of that length after the wake's
    run, cleared to lock again (+tb_powerdown_us); pd_vctrl (V): vctrl set on both
    capacitors at its end, before the clear (+tb_pd_vctrl)."""
    vvp = compile_sv(RELOCK_SOURCES, folder, "relock_tb", what="the relock bench")
    folder = vvp.parent
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={Path(params_path).resolve()}",
                           f"+tb_ndiv={ndiv}", f"+tb_standby_us={standby_us}",
                           f"+tb_after_us={after_us}", "+model_print_edges"]
                          + ([] if wake_vctrl is None else [f"+tb_wake_vctrl={wake_vctrl:.6f}"])
                          + ([] if powerdown_us is None else [f"+tb_powerdown_us={powerdown_us}"])
                          + ([] if pd_vctrl is None else [f"+tb_pd_vctrl={pd_vctrl:.6f}"]),
                          capture_output=True, text=True, cwd=folder)
    log = proc.stdout + proc.stderr
    (folder / f"relock_n{ndiv}.log").write_text(log)
    if proc.returncode != 0 or "error" in proc.stdout or "FATAL" in log:
        raise LogicError(f"the relock run failed (exit {proc.returncode}): " + log[-1500:])
    return relock_figures(log)
