#!/usr/bin/env python3
"""loop: the whole Urtide loop on transistors at one corner (command bench, run by signoff).

The deck holds spice/pll.spice (every analog block as its transistor schematic, kit
cells between them), the control logic co-simulated through d_cosim (Icarus), a 50 MHz
reference with 100 ps edges through 50 ohm, the supply, and a 100 fF lane load on each of
the eight phases. Nothing else is ideal.

Steps, all at the corner signoff gives (SIGNOFF_CORNER, SIGNOFF_NDIV):
 1. Preset: the ring deck (urtide.ring: bias + V2I + ring + the ring's loads) gives the
    band that serves f = 50 MHz * N (urtide.ring.serving_band) and the vctrl for f in it.
 2. The logic is compiled with those presets (band, N): its registers come out of reset
    with them, and the operating point sees them.
 3. A short run with the reference held low finds the first rising edge of fb; the
    reference's first rising edge is then put INITIAL_ERROR before it, so the loop starts
    with that phase error (fb late).
 4. The loop runs for RUN_CYCLES reference cycles; the figures come from the last
    WINDOW_CYCLES of them:
      locked                 1 when the lock detector holds `locked` and every
                             reference-to-feedback phase error is under 80 ps
      static_phase_error_ps  magnitude of the mean phase error
      ref_spur_dbc           larger sideband of clk0 at +-50 MHz from the carrier
      power_mw               mean power from vdd (logic not included: it is co-simulated)
    and initial_phase_error_ps, settle_us (last time the error was over 80 ps),
    band_preset, vctrl_preset_v for the record.
Phase errors are measured between 50 % crossings of ref and fb (urtide.measure).
Exits non-zero when a simulation or a measurement fails.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from urtide import measure, ring  # noqa: E402
from urtide.spice import ROOT, SpiceError, corner_env, read_wrdata, run  # noqa: E402

FREF = 50e6
TREF = 1.0 / FREF
INITIAL_ERROR = 300e-12      # reference edge this long before fb's first edge (fb late)
RUN_CYCLES = 80              # reference cycles simulated after the first reference edge
WINDOW_CYCLES = 20           # cycles the figures are taken over (the last ones)
LANE_LOAD = "100f"
STEP = 25e-12                # largest time step (about 67 a cycle at 600 MHz)


def preset(env, fout, folder):
    """Band and vctrl presets for fout from the ring deck (urtide.ring) at this corner.

    The band: urtide.ring.serving_band, the rule every bench uses, over a binary search
    that measures a band's two window ends. The vctrl: interpolated from five points over
    that band's window.
    """
    top = ring.CODES[-1]
    ends = {}

    def guess(code):
        # the period grows about linearly with the band's capacitance, so with the code:
        # interpolate 1/f of the window's middle between the two end bands (measured first)
        p0, p1 = 2.0 / sum(ends[0]), 2.0 / sum(ends[top])
        return 1.0 / (p0 + (p1 - p0) * code / top)

    def range_of(code):
        if code not in ends:
            if code in (0, top):
                # the end bands: fout is only a rough guess (a band may run at half or
                # twice it), so a window three times longer than needed
                fg, margin = (2.0 * fout if code == 0 else 0.5 * fout), 3.0
            else:
                fg, margin = guess(code), 1.5
            r = ring.points_run(env, code, [ring.VMIN, ring.VMAX], [0.75 * fg, 1.25 * fg],
                                folder, f"band{code:02d}", margin=margin)
            ends[code] = (r[0]["f"], r[1]["f"])
        return ends[code]

    band = ring.serving_band(range_of, fout)
    vs = [ring.VMIN + (ring.VMAX - ring.VMIN) * j / 4 for j in range(5)]
    fmin, fmax = ends[band]
    fg = [fmin + (fmax - fmin) * (v - ring.VMIN) / (ring.VMAX - ring.VMIN) for v in vs]
    res = ring.points_run(env, band, vs, fg, folder, "window", margin=1.3)
    vctrl = ring.interp_v(vs, [r["f"] for r in res], fout)
    return band, vctrl


def build_logic(folder, band, ndiv):
    """Compile the logic with its presets into folder/pll_ctrl_cosim.vvp."""
    out = Path(folder) / "pll_ctrl_cosim.vvp"
    cmd = ["iverilog", "-g2012", f"-DBAND={band}", f"-DNDIV={ndiv}", "-DOP_PRESET",
           "-o", str(out), str(ROOT / "rtl" / "pll_ctrl_cosim.sv"),
           str(ROOT / "rtl" / "pll_ctrl.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not out.exists():
        raise SpiceError("iverilog failed: " + proc.stderr.strip())
    return out


def code_bits(band, ndiv):
    """Preset value of each logic output, most significant first (pll_ctrl_cosim's dout)."""
    bits = [(band >> k) & 1 for k in range(4, -1, -1)]
    bits += [(ndiv >> k) & 1 for k in range(3, -1, -1)]
    s = ndiv - 8
    bits += [(s >> k) & 1 for k in range(2, -1, -1)]
    bits += [0, 1, 1, 1, 0, 0]          # hold en_cp en_ring en_div locked search_fail
    return bits


OUT_NODES = ["band4", "band3", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0",
             "s2", "s1", "s0", "hold", "en_cp", "en_ring", "en_div", "locked", "search_fail"]


def deck(env, band, ndiv, vctrl, tdref, tstop, ref_on, wave):
    """The loop deck. ref_on False holds the reference low (the first-edge run)."""
    vdd = env["vdd"]
    if ref_on:
        vref = (f"vref refs 0 pulse(0 {vdd} {tdref:.6e} 100p 100p "
                f"{TREF / 2 - 100e-12:.6e} {TREF:.6e})")
    else:
        vref = "vref refs 0 0"
    d_out = []
    for node, bit in zip(OUT_NODES, code_bits(band, ndiv)):
        d_out.append(("~" if bit else "") + node + "_d")
    lines = [
        f"* loop: the whole Urtide loop on transistors, corner {env['SIGNOFF_CORNER']}, N = {ndiv}",
        "* measures: ref, fb, locked, clk0 and the supply current, for phase error, lock,",
        "*   reference spur and power (benches/loop.py)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'ring.spice'}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        f".include {ROOT / 'spice' / 'pll.spice'}",
        ".options method=trap",
        "vdd vdd 0 {vdd}",
        "* 50 MHz reference: 100 ps edges through 50 ohm",
        vref,
        "rref refs ref 50",
        "xpll ref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 band4 band3 band2 band1 band0",
        "+ icp3 icp2 icp1 icp0 s2 s1 s0 hold en_cp en_ring en_div fb vdd 0 pll",
        "* lane loads",
    ]
    lines += [f"cl{k} clk{k} 0 {LANE_LOAD}" for k in range(8)]
    lines += [
        "* the logic: din = {clk_ref, fb, rst}, dout = codes, locked, search_fail",
        "vrst rst 0 0",
        "ain [ref fb rst] [ref_d fb_d rst_d] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "actrl [ref_d fb_d rst_d] [" + " ".join(d_out) + "] pll_ctrl_cosim",
        '.model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p',
        "aout [" + " ".join(n + "_d" for n in OUT_NODES) + "] [" + " ".join(OUT_NODES) + "] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
        "* preset control voltage (both filter capacitors) and a kick for the ring",
        f".ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xlpf.nrc)={vctrl:.4f}"
        f" v(xpll.ph0)=0 v(xpll.ph4)={0.6 * vdd:.3f}",
        ".control",
        "set num_threads=1",
        "* the co-simulated logic makes ngspice cut the truncation-error tolerance trtol from",
        "* 7 to 1 (about 2.7 times the time points); xtrtol keeps the analog default, 7: over",
        "* the first 54 ns the fb edges moved by 10 to 21 ps and the ring period by 0.3 ps",
        "set xtrtol=7",
        "save v(ref) v(fb) v(locked) v(clk0) i(vdd) v(xpll.vctrl)",
        f"tran {STEP:.3e} {tstop:.6e} 0 {STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(fb) v(locked) v(clk0) i(vdd) v(xpll.vctrl)",
        "echo urtide_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


WAVE_NAMES = ["v(ref)", "v(fb)", "v(locked)", "v(clk0)", "i(vdd)", "v(xpll.vctrl)"]


def main():
    env = corner_env()
    ndiv = int(float(os.environ.get("SIGNOFF_NDIV", "12")))
    if not 8 <= ndiv <= 12:
        raise SpiceError(f"N = {ndiv} is outside 8..12")
    folder = env["dir"]
    vdd = env["vdd"]
    fout = FREF * ndiv

    band, vctrl = preset(env, fout, folder / "preset")
    build_logic(folder, band, ndiv)

    # first rising edge of fb with the reference held low
    first = folder / "first.txt"
    run(deck(env, band, ndiv, vctrl, 0.0, 2.2 * ndiv / fout + 10e-9, False, first.name),
        folder, name="first")
    w = read_wrdata(first, WAVE_NAMES)
    t_fb = measure.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    if len(t_fb) == 0:
        raise SpiceError("fb never rose in the first-edge run")
    tdref = t_fb[0] - INITIAL_ERROR
    if tdref < 0.5e-9:
        tdref += TREF
    tstop = tdref + RUN_CYCLES * TREF + 1e-9

    print(f"band_preset = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    wave = folder / "loop.txt"
    run(deck(env, band, ndiv, vctrl, tdref, tstop, True, wave.name), folder, name="loop")
    for name, value in figures(read_wrdata(wave, WAVE_NAMES), vdd, fout):
        print(f"{name} = {value}")


def figures(w, vdd, fout):
    """The loop's figures from its waveforms, as (name, formatted value) pairs. A slip
    in the last window gives locked = 0 and no static phase error (its row then fails)."""
    t = w["time"]
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    t_end = t_ref[-1] + 0.5 * TREF
    if t_end > t[-1]:
        t_end = t_ref[-2] + 0.5 * TREF
    # the first error (the start) and the errors of the last window
    ref0, err0 = measure.phase_errors(t_ref[:3], t_fb[t_fb < t_ref[2] + TREF], TREF)
    if abs(err0[0]) < 200e-12:
        raise SpiceError(f"the loop started with {err0[0] * 1e12:.0f} ps, not 200 ps or more")
    keep = t_ref > t_end - (WINDOW_CYCLES + 2) * TREF
    try:
        refw, errw = measure.phase_errors(t_ref[keep], t_fb[t_fb > t_ref[keep][0] - TREF],
                                          TREF)
    except ValueError as exc:
        # fb slips against ref in the window: not locked, and no static phase error
        print(f"loop: no phase error in the last window ({exc})", file=sys.stderr)
        refw = None
    if refw is None:
        locked, spe = 0, None
    else:
        locked = measure.lock_figure(refw, errw, t, w["v(locked)"], t_end,
                                     n_cycles=WINDOW_CYCLES, limit=80e-12, period=TREF,
                                     vth=vdd / 2)
        inwin = refw >= t_end - WINDOW_CYCLES * TREF
        spe = measure.static_phase_error(errw[inwin])
    t0 = t_end - WINDOW_CYCLES * TREF
    spur = measure.spur_dbc(t, w["v(clk0)"], fout, FREF, t0, t_end)
    power = measure.mean_power(t, w["i(vdd)"], vdd, t0, t_end)
    # settling: last reference edge whose error was 80 ps or more, over the whole run
    settle = None
    try:
        refa, erra = measure.phase_errors(t_ref, t_fb, TREF)
        big = refa[np.abs(erra) >= 80e-12]
        settle = (big[-1] - t_ref[0]) if len(big) else 0.0
    except ValueError:
        settle = None          # a cycle slip while settling: printed as not measured

    out = [("initial_phase_error_ps", f"{err0[0] * 1e12:.1f}")]
    if settle is not None:
        out.append(("settle_us", f"{settle * 1e6:.3f}"))
    out.append(("locked", f"{locked}"))
    if spe is not None:
        out.append(("static_phase_error_ps", f"{spe * 1e12:.2f}"))
    out += [("ref_spur_dbc", f"{spur:.2f}"), ("power_mw", f"{power * 1e3:.3f}")]
    return out


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
