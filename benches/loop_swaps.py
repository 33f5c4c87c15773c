#!/usr/bin/env python3
"""loop_swaps: the loop on behavioural stand-ins with one block at a time on transistors
(development command bench, run by signoff at one corner; no row of the specification).

Each variant is the behavioural loop of benches/loop_behavioural.sp, brought to the loop's
present values (pump 2.5 uA * N, R1 = 7.5 kOhm, C1 = 40 pF, C2 = 2 pF, oscillator gain
680 MHz/V about 600 MHz at vctrl = 0.5635 V, the typical-corner figures of band 10), with one
block swapped for its transistor schematic:

  beh    every block behavioural (XSPICE flops and divider, ideal pump, phase-integrating
         oscillator, ideal R and C)
  pfd    cells/pfd.sch
  cp     cells/cp.sch with cp_amp (20 uA bias and N = 12 from bench sources)
  lpf    cells/lpf.sch (hold off)
  vco    bias + v2i + ring (band 10) + the nine phase buffers with their lane loads
  div    spice/divider.spice (tspc_presc + swallow, s = 4)

The variants run in parallel, three at a time, each on one thread in its own folder, for
RUN_CYCLES reference cycles. Printed per variant (development figures, no row reads them):
  swap_VARIANT_settle_us     last reference edge with |fb - ref| of 80 ps or more (from t = 0)
  swap_VARIANT_error_ps      mean phase error over the last 20 cycles (signed, fb late > 0)
  swap_VARIANT_locked        1 when every phase error of the last 20 cycles is under 80 ps
A cycle slip in the last 20 cycles gives locked = 0 and no error figure.
Exits non-zero when a simulation fails.
"""

import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from urtide import measure  # noqa: E402
from urtide.spice import ROOT, SpiceError, corner_env, read_wrdata, run  # noqa: E402

FREF = 50e6
TREF = 1 / FREF
NDIV = 12
RUN_CYCLES = 70
STEP = 25e-12
KVCO, F0, V0 = 680e6, 600e6, 0.5635
BAND = 10
VARIANTS = ["beh", "pfd", "cp", "lpf", "vco", "div"]


def pfd(trans):
    if trans:
        return ["xpfd ref fb up upb dn dnb vdd 0 pfd"]
    return [
        "aref [ref fb] [refd fbd] adcb",
        "aone one_d oneh",
        ".model oneh d_pullup(load=0)",
        "aup one_d refd null rst_d up_d nup_d ffm",
        "adn one_d fbd null rst_d dn_d ndn_d ffm",
        ".model ffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p)",
        "aand [up_d dn_d] rst_d andm",
        "* the AND's rise delay is the reset delay; the transistor PFD's overlap is about 0.4 ns",
        ".model andm d_and(rise_delay=300p fall_delay=30p)",
        "aud [up_d nup_d dn_d ndn_d] [up upb dn dnb] dacb",
    ]


def cp(trans):
    if trans:
        return [
            "ibcp vdd ibias 20u",
            "vc3 c3 0 {vdd}", "vc2 c2 0 {vdd}", "vc1 c1 0 0", "vc0 c0 0 0", "vcen cen 0 {vdd}",
            "rc3 c3 icp3 1k", "rc2 c2 icp2 1k", "rc1 c1 icp1 1k", "rc0 c0 icp0 1k",
            "rcen cen en 1k",
            "xcp up upb dn dnb icp3 icp2 icp1 icp0 en ibias vctrl vdd 0 cp",
        ]
    return [f"bcp 0 vctrl i='{2.5e-6 * NDIV:.4e}*(v(up)-v(dn))/vdd'"]


def lpf(trans):
    if trans:
        return ["vhold vhold 0 0.575", "xlpf vctrl 0 vdd vhold 0 lpf"]
    return ["r1 vctrl nrc 7.5k", "c1 nrc 0 40p", "c2 vctrl 0 2p"]


def vco(trans, vdd):
    if trans:
        lines = [
            "xbias vdd ib_cp ib_v2i vbp vholdb vdd 0 bias",
            "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
            "xv2i vctrl vdd ib_v2i vring vdd 0 v2i",
        ]
        for b in range(5):
            lines += [f"vb{b} b{b}s 0 {vdd if (BAND >> b) & 1 else 0}", f"rb{b} b{b}s b{b} 1k"]
        lines.append("xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 vdd vring vdd 0 ring")
        for k in range(8):
            lines += [f"xbuf{k} ph{k} ph{(k + 4) % 8} clk{k} vbp vdd 0 phase_buf",
                      f"cl{k} clk{k} 0 100f"]
        lines.append("xbufd ph0 ph4 dclk vbp vdd 0 phase_buf")
        return lines, f" v(ph0)=0 v(ph4)={0.6 * vdd:.3f}"
    return [
        f"bph 0 ph i='{F0:.4e}+{KVCO:.4e}*(v(vctrl)-{V0})'",
        "cph ph 0 1",
        "rph ph 0 1e15",
        "bvco dclk 0 v='vdd/2*(1+tanh(8*sin(2*3.14159265*v(ph))))'",
    ], " v(ph)=0"


def div(trans):
    if trans:
        return ["vs2 s2 0 {vdd}", "vs1 s1 0 0", "vs0 s0 0 0", "xdiv dclk s2 s1 s0 vdd fb vdd 0 divider"]
    return [
        "adc [dclk] [dclk_d] adcb",
        "adiv dclk_d fb_d divm",
        f".model divm d_fdiv(div_factor={NDIV} high_cycles={NDIV // 2} i_count=0 "
        "rise_delay=100p fall_delay=100p)",
        "afb [fb_d] [fb] dacb",
    ]


def deck(env, variant):
    vdd = env["vdd"]
    lines = [
        f"* loop_swaps ({variant}): behavioural loop with {variant} on transistors, "
        f"corner {env['SIGNOFF_CORNER']}",
        "* measures: ref and fb for the phase error, vctrl",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'ring.spice'}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        ".options method=trap",
        "vdd vdd 0 {vdd}",
        f"vref refs 0 pulse(0 {{vdd}} 5n 100p 100p {TREF / 2 - 100e-12:.5e} {TREF:.5e})",
        "rref refs ref 50",
        "* bridges into the behavioural blocks: 20 % hysteresis (without it, the lpf variant",
        "* stalled at 0.907 us, time stepping stuck at one point)",
        ".model adcb adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)",
        ".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
    ]
    lines += pfd(variant == "pfd") + cp(variant == "cp") + lpf(variant == "lpf")
    vlines, ic = vco(variant == "vco", vdd)
    lines += vlines + div(variant == "div")
    tstop = 5e-9 + RUN_CYCLES * TREF
    lines += [
        f".ic v(vctrl)={V0} v({'xlpf.nrc' if variant == 'lpf' else 'nrc'})={V0}" + ic,
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(ref) v(fb) v(vctrl)",
        f"tran {STEP:.3e} {tstop:.5e} 0 {STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(ref) v(fb) v(vctrl)",
        "echo urtide_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def one(env, variant):
    folder = env["dir"] / variant
    run(deck(env, variant), folder, name=variant)
    w = read_wrdata(folder / "wave.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    t, vdd = w["time"], env["vdd"]
    t_ref = measure.crossings(t, w["v(ref)"], vdd / 2, "rise")
    t_fb = measure.crossings(t, w["v(fb)"], vdd / 2, "rise")
    out = {}
    keep = t_ref > t_ref[-1] - 20.5 * TREF
    try:
        ref, err = measure.phase_errors(t_ref[keep], t_fb[t_fb > t_ref[keep][0] - TREF], TREF)
        out["locked"] = int(len(err) >= 19 and np.all(np.abs(err) < 80e-12))
        out["error_ps"] = float(np.mean(err)) * 1e12
    except ValueError:
        out["locked"] = 0
    try:
        ref, err = measure.phase_errors(t_ref, t_fb, TREF)
        big = ref[np.abs(err) >= 80e-12]
        out["settle_us"] = float(big[-1]) * 1e6 if len(big) else 0.0
    except ValueError:
        pass            # a slip while settling: no settling figure
    return out


def main():
    env = corner_env()
    with cf.ThreadPoolExecutor(max_workers=3) as pool:
        futs = {v: pool.submit(one, env, v) for v in VARIANTS}
        res, failed = {}, []
        for v, f in futs.items():
            try:
                res[v] = f.result()
            except (SpiceError, ValueError, OSError) as exc:
                print(f"loop_swaps: variant {v} failed: {exc}", file=sys.stderr)
                failed.append(v)
    for v in VARIANTS:
        if v in failed:
            continue
        for k in ("settle_us", "error_ps", "locked"):
            if k in res[v]:
                fmt = "d" if k == "locked" else ".3f" if k == "settle_us" else ".1f"
                print(f"swap_{v}_{k} = {res[v][k]:{fmt}}")
    if failed:
        raise SpiceError("variants failed: " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as exc:
        print(f"loop_swaps failed: {exc}", file=sys.stderr)
        sys.exit(1)
