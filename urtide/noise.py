"""Urtide's noise budget: the ring's phase noise from its impulse sensitivity functions and
device noise, the loop's other sources, and the random jitter that they leave at 600 MHz.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an ESTIMATE from simulated sensitivities and device noise: the impulse
sensitivity function (ISF) of the ring from small charge kicks in a noiseless transient,
and each source's noise from `.noise` at its bias points. No noiseless run's jitter is ever
taken as random jitter.

Units. Timing in seconds, positive = later; an ISF h(x) is the settled timing shift of the
ring's zero crossings per unit of charge injected at phase x of the cycle (s/C), x in [0, 1)
from the rising zero crossing of v(ph0) - v(ph4). Power spectral densities are one-sided:
current noise S_i (A^2/Hz), timing noise S_t (s^2/Hz). Phase noise L(f) = S_phi(f) / 2 with
S_phi = (2 pi f0)^2 S_t (dBc/Hz), f0 the output frequency.

1. The ISF (Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators,
   the section on the impulse sensitivity function: a charge q injected at phase x shifts
   the phase by Gamma(x) q / q_max; here h(x) = -Gamma(x) / (2 pi f0 q_max) directly, with
   no q_max). The ring deck of urtide.ring (bias, V2I, ring, the loop's loads) at its
   600 MHz operating point, trap, STEPS_PER_CYCLE steps a cycle: an unkicked run U, then a
   kicked run K with triangular current pulses of charge KICK_Q_C (bench sources), each
   kick (SLOT_CYCLES + 1/N) cycles after the one before, so that N kicks step through the
   cycle at the instants x_j = j / N, each placed on U's own crossings (kick_schedule).
   t_K - t_U at the zero crossings of all eight phase pairs gives the shift that the
   kicks have left so far; each kick's shift is the step of its settled level
   (isf_shifts). A kick's shift settles in two parts: fast ones, gone within half a cycle,
   and one slow mode (time constant tau, about half a period in bench budget at tt: the
   tail after the last kick is one exponential), which has not died out when the next kick comes. So
   in each kick's window (half a cycle after it to the next kick) the level is L of the
   fit t_K - t_U = L + B exp(-(t - t_j) / tau), tau fitted on the last kick's long tail
   (tail_tau); h_j = shift_j / q.
   Node classes that carry noise: a phase node (ph0; by the ring's symmetry phk has
   h_k(x) = h_0(x - k/8), so one node stands for all eight) and vring, the supply node
   where the V2I's current and the stage PMOS's source currents meet (the V2I's noise
   enters there, and each PMOS carries its drain noise from vring into its phase node).
   The last kick, of charge 2 q at x = LINEARITY_PHASE, checks linearity against the
   kick of q there (within LIN_TOL; it also checks the slow mode's fit, since the 2 q
   kick's window is long and the q kick's short).
2. Device noise (the same paper, the section on cyclostationary noise sources: a source
   i(t) = i_0(t) alpha(x) acts through Gamma(x) alpha(x)). Each device that drives ph0
   (a stage's main and latch NMOS and PMOS, read from the ring_stage subcircuit), biased
   by DC sources at the terminal voltages that U gives at each instant x_j, its drain
   current read through a 0 V source and a unit CCVS, `.noise` from 1e4 to 1e10 Hz: its
   white part W(x) (A^2/Hz) is its least value over WHITE_BAND_HZ (white_and_flicker),
   its flicker part F(x, f) = S(x, f) - W(x) (>= 0).
   The V2I's output current into vring at the operating point (vring held by a DC source
   at U's mean level) and the bias block's share of it, from the per-device contributions
   of `.noise` (noise_groups, which also splits each device's flicker components from its
   thermal ones), over the same grid and at the harmonics k f0.
3. The ring's timing noise, free-running (cyclostationary white and flicker; the same
   paper, the sections on white and on 1/f noise, with <.> the mean over the cycle):
     device of a phase node:  S_t(f) = ( <h_e^2 W> + <h_e sqrt(F(f))>^2 ) / (2 pi f)^2
       with h_e = h_node for an NMOS (drain to vss) and h_e = h_node - h_vring for a PMOS
       (its current leaves vring and enters the node), summed over the eight nodes (node k:
       h_node(x), h_vring(x + k/8)) and the devices of each node (ring_timing_psd);
     stationary source into vring (V2I, bias): with c_k the Fourier coefficients of h_vring,
       S_t(f) = ( |c_0|^2 S(f) + 2 sum_{k>=1} |c_k|^2 S(k f0) ) / (2 pi f)^2
       (stationary_timing_psd).
   The ring's figure of merit in its 1/f^2 part, from the white terms alone (the stage
   devices' W, the V2I's and the bias's thermal components at df = 1 MHz and their noise
   at the harmonics):
     FoM = -L_white(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW), P = vdd times the mean
   supply current of the V2I and the ring (the deck's ammeter). A ring of CMOS inverters
   can't do better than about 165 dB at room temperature: its noise is set by kT/P alone
   (Abidi, Phase Noise and Jitter in CMOS Ring Oscillators, the section on the inverter
   ring's phase noise in the 1/f^2 region). A ring that beats FOM_BOUND_DB here fails: the
   estimate is not physical (check_fom).
4. The loop (urtide.model's transfer functions, Fahim, Clock Generators for SOC
   Processors, section 2.3, on the corner's parameters at N = 12, the band and pump code
   that the loop uses at 600 MHz): output timing S_t,out = |T(j 2 pi f)|^2 S_source with
     ring (free-running S_t)        T = E(s)                     model.error_transfer
     reference (S_t,ref)            T = H(s)                     model.closed_loop
     divider (fb edge jitter)       T = H(s)
     pump, bias into the pump (A)   T = -H(s) / (I_cp f_ref)     model.pump_noise_transfer
     R1 (4 k T R1, V^2/Hz)          T = D(s) (-(K_vco/(N f_ref s)) E(s))  model.r1_noise_transfer
   The pump's noise reaches vctrl only while both UP and DN are on, for the reset overlap
   t_ov of each reference period (a window w(t) of duty d = t_ov f_ref): with W_k the
   Fourier coefficients of w (|W_k| = d |sinc(k d)|),
     S_gated(f) = d^2 S(f) + 2 sum_{k>=1} d^2 sinc^2(k d) S(k f_ref)    (gated_psd)
   (its white limit d S, its flicker d^2 S). The reference: a phase-noise specification of
   the source outside the IP, REF_L_DBC (assumed, not measured: the specification gives
   none). The divider: the fb driver's edge jitter from `.noise` of that output stage at
   its edge (fb_edge_jitter), times sqrt(DIV_STAGES) for the gate stages of the fb edge's
   path, an estimate stated as such; white, one sample a reference period: S_t = 2 sigma^2
   / f_ref. The bias block's noise reaches both the ring (through the V2I) and the pump;
   the two paths are summed as if uncorrelated (the pump's path is under 0.1 % of rj^2 in
   bench budget at tt, ss and ff).
5. rj = sqrt( integral from F_LO to F_HI of S_t,out(f) df ), the integral over a log grid
   with each segment a power law (integrated_rms); each source's share is its part of rj^2.

Not included (not simulated): the band banks' switch noise through their capacitors (by
hand, 4 k T R_on (2 pi f0 C)^2 with R_on ~ 150 ohm and C ~ 70 fF is about 1/500 of a main
stage device's white noise), the phase-node holds and dummies (off), the stage devices'
gate-induced noise, the PFD's own jitter, and the phase buffers' jitter on the lane
outputs (outside the loop).
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urtide import measure, model, ring
from urtide.spec import F_OUT, FREF as F_REF, NDIV
from urtide.spice import KIT_CELLS, ROOT, corner_includes, read_wrdata, run

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 1e4, 25e6            # the row's integration band (Hz)

# ---- the ISF measurement
KICK_Q_C = 1e-15                 # charge of one kick (C): about 1 % of a phase node's swing
N_KICKS = 8                      # kicks per node class, evenly over one cycle (N/8 an integer); 16
                                 # gave rj 10.5 ps against these 10.6 ps (bench budget at ss), for
                                 # a kicked run twice as long
SLOT_CYCLES = 2                  # whole cycles between kicks (plus 1/N): at ss a slot of one cycle left
                                 # the 2 q kick 3.2 % off twice the q kick (bench model at ss)
STEPS_PER_CYCLE = 200
SETTLE_S = 5e-9                  # the first kick after this (the ring's start, the deck's .ic)
SETTLE_CYCLES = 0.5              # a kick's window starts this long after it (the fast modes)
LINEARITY_PHASE = 0              # grid index of the kick of charge 2 q
LIN_TOL = 0.03                   # the 2 q kick's shift within 3 % of twice the q kick's
PRE_SHIFT_TOL_S = 2e-15          # crossings before the first kick: U and K agree to this
CLASSES = ("ph0", "vring")
PAIRS = [(k, (k + 4) % 8) for k in range(8)]      # the phase pairs whose zero crossings count

# ---- device noise
NOISE_START_HZ, NOISE_STOP_HZ, NOISE_PER_DEC = 1e4, 1e10, 10
WHITE_BAND_HZ = (1e9, 1e10)      # a device's white part: its least noise over this band
GRID_STOP_HZ = 1e8               # the budget's frequency grid: NOISE_START_HZ .. this
N_HARMONICS = 11                 # harmonics of f0 for the stationary sources (< N_KICKS/2)

# ---- the loop's other sources
# The reference's phase noise, a specification of the source outside the IP (assumed: the
# specification gives none): L_ref of a 50 MHz crystal oscillator, -140 dBc/Hz at 10 kHz
# falling 10 dB a decade to a -150 dBc/Hz floor from 100 kHz on (interpolated in log f).
REF_L_DBC = ((1e4, -140.0), (1e5, -150.0), (1e9, -150.0))
DIV_STAGES = 12                  # gate stages of the fb edge's path (an estimate, see above)
FOM_BOUND_DB = 165.0

# No KLU: it breaks .noise. rshunt 1e12 ohm, every node to ground, as in the ring deck
# (urtide.ring.OPTIONS): the operating point of the V2I's noise deck at ff_hot passed through a
# singular matrix at the bias's rppd inner node n.xbias.xrh1.nr1#i2 before gmin stepping solved
# it (the clean-clone CI of 23be276, a warning that the runner fails); with the shunt the deck
# ran without one, and its output noise vectors, of the same names, moved by under 2e-6 of
# themselves (a scratch rerun of that deck).
NOISE_OPTIONS = ".options method=trap rshunt=1e12"


class NoiseError(ValueError):
    """A noise measurement that can't be made or read, or an estimate that is not physical."""


# ================================================================ pure functions

def log_grid(start=NOISE_START_HZ, stop=GRID_STOP_HZ, per_dec=NOISE_PER_DEC):
    """The frequencies of ngspice's `dec per_dec start stop`: start 10^(k/per_dec), k = 0, 1,
    ... while within stop (to 1 ppm)."""
    n = int(math.floor(per_dec * math.log10(stop / start) + 1e-6))
    return start * 10.0 ** (np.arange(n + 1) / per_dec)


def _finite_1d(name, x, n_min=1):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < n_min or not np.all(np.isfinite(a)):
        raise NoiseError(f"{name} must be a one-dimensional array of {n_min} or more finite "
                         f"values")
    return a


def kick_schedule(t_cross, n, slot_cycles=SLOT_CYCLES, n_slots=None, first=0):
    """Kick instants (s) and their phases (grid index 0..n-1) on the unkicked run's rising
    zero crossings t_cross of v(ph0) - v(ph4).

    Kick j comes (slot_cycles + 1/n) cycles after kick j - 1: its cycle is
    first + j slot_cycles + floor(j / n) and its phase j mod n, placed at
    t_cross[c] + (j mod n) / n (t_cross[c + 1] - t_cross[c]) (the cycle's own period).
    n_slots kicks (default 2 n + 1: two classes and the linearity kick)."""
    t = _finite_1d("crossings", t_cross, 2)
    if np.any(np.diff(t) <= 0):
        raise NoiseError("crossings do not increase")
    if not (isinstance(n, int) and n >= 2) or not (isinstance(slot_cycles, int) and slot_cycles >= 1):
        raise NoiseError(f"n {n!r} and slot_cycles {slot_cycles!r} must be integers >= 2 and 1")
    n_slots = 2 * n + 1 if n_slots is None else n_slots
    times, phases = [], []
    for j in range(n_slots):
        c = first + j * slot_cycles + j // n
        if c + 1 >= t.size:
            raise NoiseError(f"kick {j} needs crossing {c + 1}; the run holds {t.size}")
        k = j % n
        times.append(t[c] + k / n * (t[c + 1] - t[c]))
        phases.append(k)
    return np.array(times), np.array(phases, dtype=int)


def merged_crossings(wave, pairs=PAIRS):
    """All rising zero crossings of v(ph_a) - v(ph_b) over the pairs, merged and sorted."""
    out = []
    for a, b in pairs:
        out.append(measure.crossings(wave["time"], wave[f"v(ph{a})"] - wave[f"v(ph{b})"], 0.0,
                                     "rise"))
    return np.sort(np.concatenate(out))


def _level(t, d, t0, tau_s):
    """The level that d(t) settles to: the mean of d (tau_s None), or L of the least-squares
    fit d = L + B exp(-(t - t0) / tau_s) (one slow mode that decays with tau_s)."""
    if tau_s is None:
        return float(np.mean(d)), 0.0
    a = np.stack([np.ones_like(t), np.exp(-(t - t0) / tau_s)], axis=1)
    sol, *_ = np.linalg.lstsq(a, d, rcond=None)
    return float(sol[0]), float(np.sqrt(np.mean((a @ sol - d) ** 2)))


def tail_tau(t, d, t0, lo_s, hi_s, n_grid=200):
    """The time constant (s) of the slow mode in d(t) after a kick at t0: the tau in
    [lo_s, hi_s] whose fit d = L + B exp(-(t - t0) / tau) leaves the least residue (a
    geometric grid of n_grid values, then golden-section refinement). The fit must leave
    a residue under a tenth of |B| (a tail that is not one exponential fails)."""
    t = _finite_1d("tail times", t, 4)
    d = _finite_1d("tail shifts", d, 4)
    if t.size != d.size or not 0 < lo_s < hi_s:
        raise NoiseError("tail_tau needs as many times as shifts and 0 < lo < hi")

    def resid(tau):
        return _level(t, d, t0, tau)[1]

    grid = np.geomspace(lo_s, hi_s, n_grid)
    r = [resid(x) for x in grid]
    k = int(np.argmin(r))
    if k in (0, n_grid - 1):
        raise NoiseError(f"the tail's time constant is at an end of {lo_s!r} .. {hi_s!r} s")
    a, b = grid[k - 1], grid[k + 1]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        x1, x2 = b - g * (b - a), a + g * (b - a)
        if resid(x1) < resid(x2):
            b = x2
        else:
            a = x1
    tau = 0.5 * (a + b)
    e = np.exp(-(t - t0) / tau)
    sol, *_ = np.linalg.lstsq(np.stack([np.ones_like(t), e], axis=1), d, rcond=None)
    if not resid(tau) < 0.1 * abs(sol[1]):
        raise NoiseError(f"the tail after the last kick is not one exponential (residue "
                         f"{resid(tau) * 1e15:.2f} fs against {abs(sol[1]) * 1e15:.2f} fs)")
    return float(tau)


def isf_shifts(t_u, t_k, kicks, t_stop, max_shift_s, settle_s, guard_s=0.0, tau_s=None,
               pre_window_s=None, pre_tol_s=PRE_SHIFT_TOL_S, min_crossings=3):
    """The settled timing shift (s) that each kick leaves, from crossings of the unkicked (t_u)
    and the kicked run (t_k).

    Both crossing lists (every phase pair, merged and sorted) are paired by index from the
    start (the runs are one until the first kick) and cut at t_stop; every pair must lie
    within max_shift_s. d = t_k - t_u at each crossing. Kick j's window runs from settle_s after it to guard_s before kick j + 1
    (the last kick's to t_stop), with min_crossings or more; in it, the level that d settles
    to is its mean (tau_s None) or, where a slow mode of time constant tau_s has not died
    out by the next kick, L of the fit d = L + B exp(-(t - t_j) / tau_s) (_level: the slow
    mode of every kick before decays the same way, so one B holds them all). The level
    before the first kick (over pre_window_s, default settle_s, ending guard_s before it)
    must be within pre_tol_s of 0. Shift j = level j - level j - 1. Returns (shifts,
    levels) (levels[0] the one before the first kick).
    """
    tu = _finite_1d("unkicked crossings", t_u, 2)
    tk = _finite_1d("kicked crossings", t_k, 2)
    kk = _finite_1d("kick times", kicks, 1)
    for name, a in (("unkicked crossings", tu), ("kicked crossings", tk), ("kick times", kk)):
        if np.any(np.diff(a) <= 0):
            raise NoiseError(f"{name} do not increase")
    if not (settle_s > 0 and max_shift_s > 0 and guard_s >= 0):
        raise NoiseError("settle_s and max_shift_s must be positive, guard_s not negative")
    if kk[-1] >= t_stop:
        raise NoiseError("a kick comes after t_stop")
    # the runs are one until the first kick, so their crossings pair by index from the
    # start; a crossing lost or gained in one run shows as a pair far apart
    m = min(tu.size, tk.size)
    tu, tk = tu[:m], tk[:m]
    keep = (tu < t_stop) & (tk < t_stop)
    if not np.all(keep[:np.count_nonzero(keep)]):
        raise NoiseError("crossings do not pair before t_stop")
    tu, tk = tu[keep], tk[keep]
    d = tk - tu
    if np.max(np.abs(d)) > max_shift_s:
        raise NoiseError(f"a crossing moved by {np.max(np.abs(d)) * 1e12:.2f} ps, over "
                         f"{max_shift_s * 1e12:.2f} ps: crossings do not pair")

    def pick(a, b, label):
        sel = (tu >= a) & (tu < b)
        if np.count_nonzero(sel) < min_crossings:
            raise NoiseError(f"{label}: {np.count_nonzero(sel)} crossings in its window, "
                             f"{min_crossings} needed")
        return tu[sel], d[sel]

    pre = settle_s if pre_window_s is None else pre_window_s
    _, dpre = pick(kk[0] - guard_s - pre, kk[0] - guard_s, "before the first kick")
    d_pre = float(np.mean(dpre))
    if abs(d_pre) > pre_tol_s:
        raise NoiseError(f"the runs differ by {d_pre * 1e15:.2f} fs before the first kick")
    ends = list(kk[1:] - guard_s) + [t_stop]
    levels = [d_pre]
    for j, (tj, e) in enumerate(zip(kk, ends)):
        tw, dw = pick(tj + settle_s, e, f"kick {j}")
        levels.append(_level(tw, dw, tj, tau_s)[0])
    levels = np.array(levels)
    return np.diff(levels), levels


def fourier_coefficients(h):
    """c_k = mean over the grid of h_j exp(-i 2 pi k j / n), k = 0 .. n - 1 (h on an even
    grid over one cycle)."""
    h = _finite_1d("ISF", h, 2)
    return np.fft.fft(h) / h.size


def ring_timing_psd(f, h_node, h_vring, devices, n_nodes=8):
    """The ring's free-running timing PSD (s^2/Hz) at f from its stage devices: per device
    (white + flicker) in a dict {name: array (len f)} and the sum.

    h_node, h_vring: ISFs (s/C) on the same even grid of n points over the cycle (n a
    multiple of n_nodes). devices: {name: (kind, W, F)}: kind "n" (drain to vss: h_e =
    h_node) or "p" (source at vring: h_e = h_node - h_vring); W the white PSD at each grid
    instant (n,), F the flicker excess (n, len f), both A^2/Hz. Node k's device sees
    h_node(x) and h_vring(x + k / n_nodes) (module header, 3.)."""
    f = _finite_1d("f", f, 1)
    if np.any(f <= 0):
        raise NoiseError("frequencies must be positive")
    h0 = _finite_1d("h_node", h_node, 2)
    hv = _finite_1d("h_vring", h_vring, 2)
    n = h0.size
    if hv.size != n or n % n_nodes:
        raise NoiseError(f"ISFs of {h0.size} and {hv.size} points: both must have the same "
                         f"number, a multiple of {n_nodes}")
    out = {}
    for name, (kind, w, fl) in devices.items():
        w = _finite_1d(f"{name} white", w, n)
        fl = np.asarray(fl, dtype=float)
        if w.size != n or fl.shape != (n, f.size) or not np.all(np.isfinite(fl)):
            raise NoiseError(f"{name}: white of {w.shape}, flicker of {fl.shape}; "
                             f"({n},) and ({n}, {f.size}) expected")
        if np.any(w < 0) or np.any(fl < 0):
            raise NoiseError(f"{name}: a negative noise density")
        if kind not in ("n", "p"):
            raise NoiseError(f"{name}: kind {kind!r} is not 'n' or 'p'")
        total = np.zeros(f.size)
        for k in range(n_nodes):
            he = h0 - np.roll(hv, -k * n // n_nodes) if kind == "p" else h0
            white = np.mean(he ** 2 * w)
            flick = np.mean(he[:, None] * np.sqrt(fl), axis=0) ** 2
            total += white + flick
        out[name] = total / (2 * np.pi * f) ** 2
    return out


def ring_white_timing(h_node, h_vring, devices, n_nodes=8):
    """The white terms of ring_timing_psd alone, times (2 pi f)^2 (s^2/Hz * Hz^2): the
    constant of the 1/f^2 part, per device."""
    h0 = _finite_1d("h_node", h_node, 2)
    hv = _finite_1d("h_vring", h_vring, 2)
    n = h0.size
    out = {}
    for name, (kind, w, _fl) in devices.items():
        w = _finite_1d(f"{name} white", w, n)
        tot = 0.0
        for k in range(n_nodes):
            he = h0 - np.roll(hv, -k * n // n_nodes) if kind == "p" else h0
            tot += float(np.mean(he ** 2 * w))
        out[name] = tot
    return out


def stationary_timing_psd(f, h, s_base, s_harm):
    """Timing PSD (s^2/Hz) of a stationary current noise into a node of ISF h (s/C):
    (|c_0|^2 S(f) + 2 sum_{k=1..K} |c_k|^2 S(k f0)) / (2 pi f)^2, with s_base = S at f
    (A^2/Hz) and s_harm = S at f0, 2 f0, ..., K f0 (K < len(h) / 2)."""
    f = _finite_1d("f", f, 1)
    sb = _finite_1d("baseband noise", s_base, 1)
    sh = _finite_1d("harmonics' noise", s_harm, 0) if len(s_harm) else np.zeros(0)
    if sb.size != f.size:
        raise NoiseError("the baseband noise needs one value a frequency")
    if np.any(sb < 0) or np.any(sh < 0) or np.any(f <= 0):
        raise NoiseError("negative noise or a frequency not positive")
    c = fourier_coefficients(h)
    if sh.size >= c.size / 2:
        raise NoiseError(f"{sh.size} harmonics of an ISF of {c.size} points: fewer than "
                         f"{c.size / 2} needed")
    harm = 2 * float(np.sum(np.abs(c[1:1 + sh.size]) ** 2 * sh))
    return (abs(c[0]) ** 2 * sb + harm) / (2 * np.pi * f) ** 2


def gated_psd(s_base, s_harm, duty):
    """PSD (A^2/Hz) of a noise current let through for a share duty of each period by a
    rectangular window: d^2 S(f) + 2 sum_{k>=1} d^2 sinc^2(k d) S(k f_p), with s_base = S at
    the baseband frequencies and s_harm = S at f_p, 2 f_p, ... (as many as given; beyond
    them S is taken as the last value, and the sum of sinc^2 to infinity in closed form:
    sum_{k>=1} sinc^2(k d) = (1/d - 1) / 2)."""
    sb = _finite_1d("baseband noise", s_base, 1)
    sh = _finite_1d("harmonics' noise", s_harm, 1)
    if not 0 < duty < 1:
        raise NoiseError(f"duty {duty!r} is not between 0 and 1")
    if np.any(sb < 0) or np.any(sh < 0):
        raise NoiseError("a negative noise density")
    k = np.arange(1, sh.size + 1)
    w = np.sinc(k * duty) ** 2
    tail = max((1 / duty - 1) / 2 - float(np.sum(w)), 0.0)
    return duty ** 2 * (sb + 2 * (float(np.sum(w * sh)) + tail * sh[-1]))


def interp_loglog(f, x, fq):
    """x(f) (positive) at fq by straight lines in log-log; fq inside [f[0], f[-1]]."""
    f = _finite_1d("f", f, 2)
    x = _finite_1d("values", x, 2)
    if np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(x <= 0) or x.size != f.size:
        raise NoiseError("log-log interpolation needs rising positive f and positive values")
    fq = np.asarray(fq, dtype=float)
    if np.any(fq < f[0] * (1 - 1e-9)) or np.any(fq > f[-1] * (1 + 1e-9)):
        raise NoiseError(f"{fq!r} Hz is outside {f[0]!r} .. {f[-1]!r} Hz")
    return np.exp(np.interp(np.log(fq), np.log(f), np.log(x)))


def integrated_rms(f, s, f_lo=F_LO, f_hi=F_HI):
    """sqrt of the integral of s (a PSD, > 0) from f_lo to f_hi: s taken as a power law on
    each segment of the grid f (exact for a piecewise power law), the band's ends by
    log-log interpolation."""
    f = _finite_1d("f", f, 2)
    s = _finite_1d("PSD", s, 2)
    if s.size != f.size or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise NoiseError("a PSD needs one positive value at each of rising frequencies")
    if not f[0] * (1 - 1e-9) <= f_lo < f_hi <= f[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {f_lo!r} .. {f_hi!r} Hz is not inside the grid "
                         f"{f[0]!r} .. {f[-1]!r} Hz")
    inside = (f > f_lo) & (f < f_hi)
    ff = np.concatenate([[f_lo], f[inside], [f_hi]])
    ss = np.concatenate([interp_loglog(f, s, [f_lo]), s[inside], interp_loglog(f, s, [f_hi])])
    total = 0.0
    for (f1, f2), (s1, s2) in zip(zip(ff[:-1], ff[1:]), zip(ss[:-1], ss[1:])):
        b = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(b + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (b + 1) * ((f2 / f1) ** (b + 1) - 1)
    return math.sqrt(total)


def timing_to_dbc(s_t, f0):
    """L (dBc/Hz) of a timing PSD s_t (s^2/Hz) on a carrier f0: 10 log10((2 pi f0)^2 s_t / 2)."""
    s_t = np.asarray(s_t, dtype=float)
    if np.any(s_t <= 0) or not f0 > 0:
        raise NoiseError("a timing PSD must be positive, and f0 too")
    return 10 * np.log10((2 * np.pi * f0) ** 2 * s_t / 2)


def dbc_to_timing(l_dbc, f0):
    """The timing PSD (s^2/Hz) of a phase noise L (dBc/Hz) on a carrier f0."""
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10) / (2 * np.pi * f0) ** 2


def reference_timing_psd(f, spec=REF_L_DBC, f_ref=F_REF):
    """The reference's timing PSD (s^2/Hz) at f from its phase-noise specification
    [(f, L dBc/Hz), ...] (L linear in log10 f between the points)."""
    f = _finite_1d("f", f, 1)
    fs = np.array([p[0] for p in spec], dtype=float)
    ls = np.array([p[1] for p in spec], dtype=float)
    if np.any(np.diff(fs) <= 0) or np.any(f < fs[0]) or np.any(f > fs[-1]):
        raise NoiseError("the reference's specification does not cover the grid")
    return dbc_to_timing(np.interp(np.log10(f), np.log10(fs), ls), f_ref)


def fom_db(l_dbc, f0, df, power_w):
    """FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P / 1 mW) (dB)."""
    if not (f0 > 0 and df > 0 and power_w > 0):
        raise NoiseError("f0, df and the power must be positive")
    return float(-l_dbc + 20 * math.log10(f0 / df) - 10 * math.log10(power_w / 1e-3))


def check_fom(fom, bound=FOM_BOUND_DB):
    """Fail when the ring's figure of merit beats the physical bound."""
    if not math.isfinite(fom):
        raise NoiseError(f"figure of merit {fom!r} is not finite")
    if fom > bound:
        raise NoiseError(f"the ring's figure of merit {fom:.1f} dB beats the bound of "
                         f"{bound:.0f} dB for ring oscillators: the estimate is not physical")
    return fom


def white_and_flicker(f, s, band=WHITE_BAND_HZ):
    """(W, F): a noise spectrum s over f (the last axis) split into its white part W, the
    least value of s over the frequencies of band (which must hold two or more grid
    points), and the flicker excess F = s - W (>= 0) at every f. Over that band a device's
    flicker has fallen and the noise of its internal resistances, which reaches the drain
    through capacitances and rises as f^2, has not yet risen: the least value bounds the
    channel's white noise from above."""
    f = _finite_1d("f", f, 2)
    s = np.asarray(s, dtype=float)
    if s.shape[-1] != f.size or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise NoiseError("a noise spectrum needs one finite value >= 0 a frequency")
    sel = (f >= band[0] * (1 - 1e-6)) & (f <= band[1] * (1 + 1e-6))
    if np.count_nonzero(sel) < 2:
        raise NoiseError(f"the white band {band!r} Hz holds fewer than two grid points")
    w = np.min(s[..., sel], axis=-1)
    return w, np.maximum(s - w[..., None], 0.0)


# ---------------------------------------------------------------- reading ngspice output

def parse_nres(log, tags, n_values):
    """{tag: array} from lines 'nres TAG v1 v2 ...' (n_values numbers each); a tag missing,
    given twice, or a line of the wrong length or with a bad number fails."""
    out = {}
    for ln in log.splitlines():
        p = ln.split()
        if not p or p[0] != "nres":
            continue
        if len(p) != n_values + 2:
            raise NoiseError(f"noise line of {len(p) - 2} values, {n_values} expected: "
                             f"{ln[:80]!r}")
        if p[1] in out:
            raise NoiseError(f"noise result {p[1]} given twice")
        try:
            vals = np.array([float(x) for x in p[2:]])
        except ValueError as exc:
            raise NoiseError(f"noise line {p[1]}: {exc}") from None
        if not np.all(np.isfinite(vals)):
            raise NoiseError(f"noise line {p[1]}: a value is not finite")
        out[p[1]] = vals
    missing = [t for t in tags if t not in out]
    if missing:
        raise NoiseError(f"no noise result for {missing[:4]}")
    return out


def parse_raw_ascii(text):
    """(names, values) of an ngspice ASCII raw file of one real plot: names as listed under
    'Variables:' (tab-separated, so names with blanks are read whole), values an array
    (points, variables). A missing section, a count that does not match or a bad number
    fails."""
    lines = text.splitlines()

    def header(key):
        hits = [ln for ln in lines if ln.startswith(key)]
        if len(hits) != 1:
            raise NoiseError(f"raw file: {len(hits)} lines '{key}'")
        try:
            return int(hits[0].split(":", 1)[1])
        except ValueError:
            raise NoiseError(f"raw file: bad line {hits[0]!r}") from None

    nv, npt = header("No. Variables:"), header("No. Points:")
    if "Flags: real" not in lines:
        raise NoiseError("raw file: not a real plot")
    try:
        iv, ival = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise NoiseError("raw file: no Variables: or Values: section") from None
    names = []
    for k, ln in enumerate(lines[iv + 1:iv + 1 + nv]):
        p = ln.split("\t")
        if len(p) < 4 or p[1] != str(k):
            raise NoiseError(f"raw file: variable line {ln!r}")
        names.append(p[2])
    if len(names) != nv:
        raise NoiseError("raw file: fewer variable lines than its count")
    vals = []
    for ln in lines[ival + 1:]:
        if not ln.strip():
            continue
        try:
            vals.append(float(ln.split()[-1]))
        except ValueError:
            raise NoiseError(f"raw file: bad value line {ln!r}") from None
    if len(vals) != nv * npt:
        raise NoiseError(f"raw file: {len(vals)} values, {nv * npt} expected")
    return names, np.array(vals).reshape(npt, nv)


FLICKER_PARTS = ("flicker", "1overf", "1/f")   # names of the flicker components


def noise_groups(names, values, groups):
    """Per-group output noise PSD (squared densities summed over the group's devices) from
    a noise plot with per-device contributions (`noise ... pts_per_summary`), and its
    flicker part.

    A device's total is an 'onoise_NAME' vector that no other vector's name extends by
    '_' + a suffix; its components are the vectors that do (every one, names repeated
    too). A component whose name holds one of FLICKER_PARTS is flicker, the rest thermal
    or shot noise. A device's components must add up to its total, and all devices to
    onoise_spectrum, within 1e-3 (a device missed or counted twice fails). groups: {label:
    substring}; a device goes to the first group whose substring its name holds, else to
    'other'. Returns (frequency, {label: PSD}, {label: flicker PSD}, total PSD)."""
    first = {}
    for k, n in enumerate(names):
        first.setdefault(n, k)
    for need in ("frequency", "onoise_spectrum"):
        if need not in first:
            raise NoiseError(f"noise plot has no {need}")
    on = sorted({n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"})
    totals = [n for n in on if not any(n.startswith(p + "_") for p in on if p != n)]
    if not totals:
        raise NoiseError("noise plot has no per-device contribution (pts_per_summary)")
    spec = values[:, first["onoise_spectrum"]] ** 2
    labels = list(groups) + ["other"]
    out = {g: np.zeros(values.shape[0]) for g in labels}
    flick = {g: np.zeros(values.shape[0]) for g in labels}
    for n in totals:
        label = next((g for g, sub in groups.items() if sub in n), "other")
        tot = values[:, first[n]] ** 2
        parts = [k for k, m in enumerate(names) if m.startswith(n + "_")]
        if parts:
            psum = np.sum(values[:, parts] ** 2, axis=1)
            if np.any(np.abs(psum - tot) > 1e-3 * tot + 1e-40):
                raise NoiseError(f"{n}: its components do not add up to its total")
            fl = [k for k in parts if any(x in names[k] for x in FLICKER_PARTS)]
            flick[label] += np.sum(values[:, fl] ** 2, axis=1) if fl else 0.0
        out[label] += tot
    total = sum(out.values())
    if np.any(np.abs(total - spec) > 1e-3 * spec):
        raise NoiseError("per-device noise does not add up to the total")
    return values[:, first["frequency"]], out, flick, spec


_DEV = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$",
                  re.IGNORECASE)


def stage_devices(netlist_text):
    """The ring stage's devices from the text that holds `.subckt ring_stage inp inn outp
    outn vring vdd vss`: {role: (model, params)} for the four that drive outn, checked
    against the four that drive outp (the same model and sizes, the mirror terminals).
    Roles: main_n (outn inp vss vss), main_p (outn inp vring vring), latch_n (outn outp
    vss vss), latch_p (outn outp vring vring)."""
    m = re.search(r"^\.subckt\s+ring_stage\s+(.*?)$(.*?)^\.ends", netlist_text,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise NoiseError("no .subckt ring_stage in the netlist")
    ports = m.group(1).split()
    if ports != ["inp", "inn", "outp", "outn", "vring", "vdd", "vss"]:
        raise NoiseError(f"ring_stage ports {ports} are not inp inn outp outn vring vdd vss")
    devs = []
    for ln in m.group(2).splitlines():
        d = _DEV.match(ln.strip())
        if d:
            devs.append((d.group(2, 3, 4, 5), d.group(6).lower(), " ".join(d.group(7).split())))
    roles = {"main_n": (("outn", "inp", "vss", "vss"), "sg13_lv_nmos"),
             "main_p": (("outn", "inp", "vring", "vring"), "sg13_lv_pmos"),
             "latch_n": (("outn", "outp", "vss", "vss"), "sg13_lv_nmos"),
             "latch_p": (("outn", "outp", "vring", "vring"), "sg13_lv_pmos")}
    mirror = {"outn": "outp", "outp": "outn", "inp": "inn", "inn": "inp"}
    out = {}
    for role, (pins, mod) in roles.items():
        hits = [d for d in devs if d[0] == pins and d[1] == mod]
        twin = tuple(mirror.get(x, x) for x in pins)
        twins = [d for d in devs if d[0] == twin and d[1] == mod]
        if len(hits) != 1 or len(twins) != 1:
            raise NoiseError(f"ring_stage: {len(hits)} devices as {role} and {len(twins)} "
                             f"as its mirror, one each expected")
        if hits[0][2] != twins[0][2]:
            raise NoiseError(f"ring_stage: {role} ({hits[0][2]}) and its mirror "
                             f"({twins[0][2]}) differ")
        out[role] = (mod, hits[0][2])
    if len(devs) != 8:
        raise NoiseError(f"ring_stage holds {len(devs)} MOS, 8 expected")
    return out


def ph0_stage_nets(ring_text):
    """(inp, outp) nets of the ring_stage instance whose outn is ph0, from spice/ring.spice."""
    hits = []
    for ln in ring_text.splitlines():
        p = ln.split()
        if len(p) == 9 and p[0].lower().startswith("x") and p[8] == "ring_stage" and p[4] == "ph0":
            hits.append((p[1], p[3]))
    if len(hits) != 1:
        raise NoiseError(f"{len(hits)} ring_stage instances drive ph0 as outn, one expected")
    return hits[0]


# ================================================================ simulations

@dataclass
class Isf:
    """The ISF run's results: phases (grid index), h (s/C) per class, the period (s), the
    unkicked run's node voltages at the ph0-class kick instants, its mean vring, power."""
    n: int
    period: float
    h: dict
    linearity: float                     # shift(2 q) / (2 shift(q)) at LINEARITY_PHASE
    bias: dict                           # node -> voltages at the instants (n,)
    vring_mean: float
    power_w: float
    shifts: np.ndarray = field(repr=False, default=None)
    tau_s: float = 0.0                   # the slow mode's time constant (tail_tau)


WAVE_NAMES = [f"v(ph{k})" for k in range(8)] + ["v(vring)", "i(vsense)"]


def _isf_run(env, band, vctrl, folder, name, tstop, step, kicks=None):
    head = ring.deck_at(env, band, vctrl, name)
    if kicks:
        head.append("* charge kicks: triangular current pulses (bench sources)")
        for node, pts in kicks.items():
            pwl = " ".join(f"{t:.9e} {i:.6e}" for t, i in pts)
            head.append(f"ik_{node} 0 {node} pwl(0 0 {pwl})")
    ctl = [".control", "set num_threads=1", "save " + " ".join(WAVE_NAMES),
           f"tran {step:.6e} {tstop:.6e} 0 {step:.6e}", "set wr_singlescale",
           "set wr_vecnames", f"wrdata {name}.txt " + " ".join(WAVE_NAMES),
           "echo urtide_done", ".endc", ".end"]
    run("\n".join(head + ctl) + "\n", folder, name=name)
    return read_wrdata(Path(folder) / f"{name}.txt", WAVE_NAMES)


def triangle(t_center, q, base):
    """PWL points of a triangular pulse of charge q (C) and base width base (s)."""
    ip = 2 * q / base
    return [(t_center - base / 2, 0.0), (t_center, ip), (t_center + base / 2, 0.0)]


def measure_isf(env, band, vctrl, folder, f_guess=F_OUT, n=N_KICKS, steps=STEPS_PER_CYCLE,
                slot_cycles=SLOT_CYCLES, q=KICK_Q_C):
    """The ISF run (module header, 1.): U, then K with kicks on U's crossings."""
    folder = Path(folder)
    if n % 8:
        raise NoiseError(f"{n} kicks a class: a multiple of 8 needed (the ring's symmetry)")
    t_est = 1 / f_guess
    n_slots = 2 * n + 1
    span = (n_slots * slot_cycles + n_slots // n + 3) * t_est
    tstop = SETTLE_S + 1.03 * span + 2 * t_est
    step = t_est / steps
    u = _isf_run(env, band, vctrl, folder, "isf_u", tstop, step)
    c0 = measure.crossings(u["time"], u["v(ph0)"] - u["v(ph4)"], 0.0, "rise")
    c0 = c0[c0 > SETTLE_S]
    kicks_t, phases = kick_schedule(c0, n, slot_cycles, n_slots)
    period = float(np.mean(np.diff(c0)))
    base = 2 * step
    pulses = {"ph0": [], "vring": []}
    charges = []
    for j, t in enumerate(kicks_t):
        cls = "ph0" if (j < n or j == 2 * n) else "vring"
        qj = 2 * q if j == 2 * n else q
        if j == 2 * n and phases[j] != LINEARITY_PHASE:
            raise NoiseError("the linearity kick is not at its phase")
        pulses[cls] += triangle(t, qj, base)
        charges.append(qj)
    u_end = float(u["time"][-1])
    k = _isf_run(env, band, vctrl, folder, "isf_k", tstop, step, pulses)
    t_stop = min(u_end, float(k["time"][-1])) - period
    cu, ck = merged_crossings(u), merged_crossings(k)
    m = min(cu.size, ck.size)
    pair = (cu[:m] < t_stop) & (ck[:m] < t_stop)
    # the slow mode's time constant from the last kick's tail (its window is long)
    sel = pair & (cu[:m] >= kicks_t[-1] + SETTLE_CYCLES * period)
    tau = tail_tau(cu[:m][sel], (ck[:m] - cu[:m])[sel], kicks_t[-1], 0.05 * period,
                   10 * period)
    shifts, _ = isf_shifts(cu, ck, kicks_t, t_stop, max_shift_s=period / 16,
                           settle_s=SETTLE_CYCLES * period, guard_s=base, tau_s=tau)
    h_node = shifts[:n] / q
    h_vring = shifts[n:2 * n] / q
    order = np.argsort(phases[:n])
    if not np.array_equal(phases[:n][order], np.arange(n)):
        raise NoiseError("the kicks do not cover the grid")
    lin = shifts[2 * n] / (2 * shifts[LINEARITY_PHASE])
    if not abs(lin - 1) <= LIN_TOL:
        raise NoiseError(f"not linear: the kick of 2 q shifted the crossings by {lin:.3f} "
                         f"times twice the kick of q (within {LIN_TOL:.0%} needed)")
    # node voltages of the unkicked run at the ph0 class's kick instants (grid order)
    inst = kicks_t[:n][order]
    bias = {nm: np.interp(inst, u["time"], u[f"v({nm})"]) for nm in
            ["ph0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "vring"]}
    # the mean vring and the supply current over whole cycles from the first kick on
    sel = (u["time"] >= c0[0]) & (u["time"] <= c0[-1])
    tt = u["time"][sel]
    vr = float(np.trapezoid(u["v(vring)"][sel], tt) / (tt[-1] - tt[0]))
    isup = float(np.trapezoid(u["i(vsense)"][sel], tt) / (tt[-1] - tt[0]))
    # ngspice's current through vsense flows from vdd into vdd_ro: the drawn current is -i
    power = env["vdd"] * abs(isup)
    return Isf(n=n, period=period, h={"ph0": h_node[order], "vring": h_vring[order]},
               linearity=float(lin), bias=bias, vring_mean=vr, power_w=power, shifts=shifts,
               tau_s=tau)


def _noise_deck_head(env, title):
    return [f"* {title}, corner {env['SIGNOFF_CORNER']}",
            "* measures: output current noise through a 0 V source and a unit CCVS (.noise)",
            *corner_includes(env), KIT_CELLS,
            NOISE_OPTIONS]


def device_noise(env, devices, nets, bias, folder):
    """Each stage device that drives ph0 at each instant of the grid: {role: S (n, nf)}
    (A^2/Hz) over log_grid(NOISE_START_HZ, NOISE_STOP_HZ). devices: stage_devices; nets:
    (inp, outp) of ph0's stage; bias: node voltages at the instants (Isf.bias)."""
    inp, outp = nets
    f = log_grid(NOISE_START_HZ, NOISE_STOP_HZ)
    n = len(bias["ph0"])
    terms = {"main_n": ("ph0", inp, None), "main_p": ("ph0", inp, "vring"),
             "latch_n": ("ph0", outp, None), "latch_p": ("ph0", outp, "vring")}
    lines = _noise_deck_head(env, "ring stage devices at the cycle's bias points")
    for role, (model_name, params) in devices.items():
        lines += [f"vd_{role} d_{role} 0 0", f"vg_{role} g_{role} 0 0",
                  f"vs_{role} s_{role} 0 0", f"vam_{role} d_{role} dd_{role} 0",
                  f"xm_{role} dd_{role} g_{role} s_{role} s_{role} {model_name} {params}",
                  f"hm_{role} out_{role} 0 vam_{role} 1"]
    lines += ["vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    ctl = [".control", "set num_threads=1"]
    tags = []
    for j in range(n):
        for role in devices:
            d, g, s = terms[role]
            ctl += [f"alter vd_{role} dc = {bias[d][j]:.6f}",
                    f"alter vg_{role} dc = {bias[g][j]:.6f}",
                    f"alter vs_{role} dc = {bias[s][j] if s else 0.0:.6f}"]
        for role in devices:
            ctl += [f"noise v(out_{role}) vnin dec {NOISE_PER_DEC} {NOISE_START_HZ:g} "
                    f"{NOISE_STOP_HZ:g}",
                    f"echo nres {role}_{j} $&noise1.onoise_spectrum", "destroy all"]
            tags.append(f"{role}_{j}")
    ctl += [f"noise v(out_{next(iter(devices))}) vnin dec {NOISE_PER_DEC} {NOISE_START_HZ:g} "
            f"{NOISE_STOP_HZ:g}", "echo nres freq $&noise1.frequency", "destroy all",
            "echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="stage_noise")
    res = parse_nres(log, tags + ["freq"], f.size)
    if np.any(np.abs(res["freq"] / f - 1) > 1e-5):
        raise NoiseError("the noise analysis's frequencies are not the expected grid")
    return f, {role: np.array([res[f"{role}_{j}"] for j in range(n)]) ** 2 for role in devices}


def _raw_noise(env, lines, out_node, sweeps, folder, name, groups):
    """Run noise analyses (each `sweep` string after `noise v(out) vnin`) with per-device
    contributions, write each plot as an ASCII raw file, and return for each sweep
    (frequency, {group: PSD}, total)."""
    ctl = [".control", "set num_threads=1", "set filetype=ascii"]
    for k, sw in enumerate(sweeps):
        ctl += [f"noise v({out_node}) vnin {sw} 1", "setplot noise1",
                f"write {name}_{k}.raw", "destroy all"]
    ctl += ["echo urtide_done", ".endc", ".end"]
    run("\n".join(lines + ctl) + "\n", folder, name=name)
    out = []
    for k in range(len(sweeps)):
        path = Path(folder) / f"{name}_{k}.raw"
        if not path.exists():
            raise NoiseError(f"{path} is missing")
        names, vals = parse_raw_ascii(path.read_text(errors="replace"))
        out.append(noise_groups(names, vals, groups))
    return out


def v2i_noise(env, vctrl, vring, f0, folder, n_harm=N_HARMONICS):
    """The V2I's output current noise into vring (held at vring by a DC source), with the
    bias block's share: for the grid and for the harmonics f0 .. n_harm f0, each
    {"bias": PSD, "v2i": PSD} (A^2/Hz; the rest, the bench's 1 kohm, must be nil)."""
    lines = _noise_deck_head(env, "the V2I's output current noise into vring")
    lines += ["vdd vdd 0 {vdd}",
              "xbias vdd ib_cp ib_v2i vbp vhold vdd 0 bias",
              "* ib_cp load: the pump's input diode stand-in (as in the ring deck)",
              "xmcpd ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
              f"vvc vctrl 0 {vctrl:.6f}", "ven en 0 {vdd}",
              "xv2i vctrl en ib_v2i iout vdd 0 v2i",
              "vam iout vr 0", f"vr vr 0 {vring:.6f}", "hm nout 0 vam 1",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    sweeps = [f"dec {NOISE_PER_DEC} {NOISE_START_HZ:g} {GRID_STOP_HZ:g}",
              f"lin {n_harm} {f0:.9e} {n_harm * f0:.9e}"]
    res = _raw_noise(env, lines, "nout", sweeps, folder, "v2i_noise",
                     {"bias": ".xbias.", "v2i": ".xv2i."})
    return _check_groups(res, ("bias", "v2i"))


def _check_groups(res, labels):
    """(f, {label: PSD}, {label: flicker PSD}) of each sweep; noise from outside the
    labelled blocks (the bench's own parts) must be nil."""
    out = []
    for f, g, fl, tot in res:
        if np.any(g["other"] > 1e-6 * tot):
            raise NoiseError("noise from outside the blocks under test")
        out.append((f, {k: g[k] for k in labels}, {k: fl[k] for k in labels}))
    return out


def pump_noise(env, code, vctrl, folder, n_harm=40):
    """The pump's output current noise with UP and DN both on (the reset overlap), output
    held at vctrl, with the bias block's share: for the grid and at the reference's
    harmonics on a log grid from f_ref (n_harm points a decade... see gated_psd's use),
    each {"bias": PSD, "pump": PSD}."""
    vdd = env["vdd"]
    lines = _noise_deck_head(env, "the pump's output current noise, UP and DN on")
    from urtide import blocks   # the pump's stimulus, as the model's pump runs have it
    stim = [ln for ln in blocks._pump_stimulus(False)]
    if stim.count("vout out 0 dc 0.575") != 1:
        raise NoiseError("the pump stimulus has no held output line")
    stim = [f"vout out 0 dc {vctrl:.6f}" if ln == "vout out 0 dc 0.575" else ln for ln in stim]
    lines += stim + ["hm nout 0 vout 1", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    ctl_set = [f"alter vc{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(4)]
    ctl_set += [f"alter vsu dc = {vdd}", f"alter vsd dc = {vdd}"]
    # the alters go before the analyses: put them in the deck as the sources' values
    text = "\n".join(lines)
    for ln in ctl_set:
        name, val = ln.split()[1], ln.split()[-1]
        pat = re.compile(rf"^{name} (\S+) 0 0$", re.MULTILINE)
        if len(pat.findall(text)) != 1:
            raise NoiseError(f"the pump stimulus has no source {name} at 0")
        text = pat.sub(f"{name} \\1 0 {val}", text)
    sweeps = [f"dec {NOISE_PER_DEC} {NOISE_START_HZ:g} {GRID_STOP_HZ:g}",
              f"lin {n_harm} {F_REF:.9e} {n_harm * F_REF:.9e}",
              f"dec 5 {n_harm * F_REF:.9e} 2e11"]
    res = _raw_noise(env, text.splitlines(), "nout", sweeps, folder, "pump_noise",
                     {"bias": ".xbias.", "pump": ".xdut."})
    out = []
    for f, g, fl, tot in res:
        # the kit inverters that drive the switches: counted with the pump
        out.append((f, {"bias": g["bias"], "pump": g["pump"] + g["other"]},
                    {"bias": fl["bias"], "pump": fl["pump"] + fl["other"]}))
    return out


def harmonic_series(fh, sh, f_p, n_max):
    """S at f_p, 2 f_p, ..., n_max f_p from samples (fh, sh) by log-log interpolation (the
    samples must cover f_p .. n_max f_p)."""
    k = np.arange(1, n_max + 1)
    return interp_loglog(fh, np.maximum(sh, 1e-300), k * f_p)


FB_DRIVER = ROOT / "spice" / "fb_driver.spice"     # the fb driver, two kit buffers in parallel


def fb_edge_jitter(env, folder):
    """The fb driver's edge jitter (s rms) from .noise of that output stage at its edge:
    spice/pll.spice's fb driver (spice/fb_driver.spice, two kit buffers in parallel), its
    input at vdd (the pull-up on), the output held at vdd/2 (the edge's middle) through a
    0 V source: S_i, the noise current (white, at 1 GHz) and I, the drive current there;
    the edge's slope from a transient of the same stage with its load (the fb wire and a
    kit flop's clock pin, as bench divider's load) driven by a 100 ps edge. Over the edge
    the output integrates the noise for about t_e = (vdd / 2) / slope:
    sigma^2 = S_i t_e / (2 I^2)."""
    vdd = env["vdd"]
    lines = _noise_deck_head(env, "the fb driver's drain noise at its edge")
    lines += [f".include {FB_DRIVER}", "vdd vdd 0 {vdd}", "vin fbd 0 {vdd}",
              "xfb fbo fbd vdd 0 fb_driver",
              "vam fbo fbh 0", f"vh fbh 0 {vdd / 2:.6f}", "hm nout 0 vam 1",
              "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k"]
    ctl = [".control", "set num_threads=1", "op", "echo nres idrv $&i(vam)",
           "noise v(nout) vnin lin 1 1e9 1e9", "echo nres sfb $&noise1.onoise_spectrum",
           "destroy all", "echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="fb_noise")
    r = parse_nres(log, ["idrv", "sfb"], 1)
    i_drv = abs(float(r["idrv"][0]))
    s_i = float(r["sfb"][0]) ** 2
    lines = [f"* fb driver edge, corner {env['SIGNOFF_CORNER']}",
             "* measures: the slope of fb at vdd/2",
             *corner_includes(env), KIT_CELLS, f".include {FB_DRIVER}",
             ".options method=trap", "vdd vdd 0 {vdd}",
             "vin fin 0 pulse(0 {vdd} 0.2n 100p 100p 2n 4n)", "rin fin find 50",
             "xi0 fbd find vdd 0 sg13g2_inv_1", "xi1 fbdd fbd vdd 0 sg13g2_inv_1",
             "xfb fb fbdd vdd 0 fb_driver",
             "cw_fb fb 0 '12f*cap_cpara'",
             "xpfdq pfdq pfdqn fb vdd vdd vdd 0 sg13g2_dfrbp_1"]
    ctl = [".control", "set num_threads=1", "save v(fb)", "tran 1p 1.5n 0 1p",
           f"meas tran ta when v(fb)={0.4 * vdd:.4f} rise=1",
           f"meas tran tb when v(fb)={0.6 * vdd:.4f} rise=1",
           "echo nres slope $&ta $&tb", "echo urtide_done", ".endc", ".end"]
    log = run("\n".join(lines + ctl) + "\n", folder, name="fb_edge")
    ta, tb = parse_nres(log, ["slope"], 2)["slope"]
    if not tb > ta > 0:
        raise NoiseError(f"fb edge crossings {ta!r}, {tb!r} out of order")
    slope = 0.2 * vdd / (tb - ta)
    t_e = (vdd / 2) / slope
    if not (i_drv > 0 and s_i > 0):
        raise NoiseError(f"fb driver: drive {i_drv!r} A or noise {s_i!r} A^2/Hz not positive")
    return math.sqrt(s_i * t_e / (2 * i_drv ** 2)), dict(i_drv=i_drv, s_i=s_i, slope=slope)


# ================================================================ the budget

@dataclass
class Budget:
    f: np.ndarray
    out: dict            # source -> output timing PSD (s^2/Hz)
    ring_free: dict      # ring source -> free-running timing PSD
    rj_s: float
    shares: dict         # source -> share of rj^2 (0..1)
    fom_db: float
    l_ring_1mhz: float
    info: dict


SOURCES = ("ring_stages", "ring_v2i", "ring_bias", "pump", "pump_bias", "r1", "reference",
           "divider")


def loop_shaping(f, sources, i_cp, k_vco, r1, c1, c2, n=NDIV, f_ref=F_REF):
    """Output timing PSDs {name: (s^2/Hz)} from the sources {name: (kind, PSD)}: kind "ring"
    (free-running timing, through E), "ref" (input timing, through H), "pump" (current into
    vctrl averaged over the cycle, A^2/Hz), "r1" (R1's noise voltage, V^2/Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loop = (i_cp, k_vco, n, r1, c1, c2)
    tf = {"ring": model.error_transfer(s, *loop), "ref": model.closed_loop(s, *loop),
          "pump": model.pump_noise_transfer(s, *loop, f_ref=f_ref),
          "r1": model.r1_noise_transfer(s, *loop, f_ref=f_ref)}
    out = {}
    for name, (kind, psd) in sources.items():
        if kind not in tf:
            raise NoiseError(f"source {name}: unknown kind {kind!r}")
        out[name] = np.abs(tf[kind]) ** 2 * np.asarray(psd, dtype=float)
    return out


def assemble(f, isf, stage_w, stage_f, v2i, pump, duty, loop, temp_c, sigma_div, f0,
             f_ref=F_REF):
    """The budget from measured parts (all on the grid f): isf (Isf), stage_w/stage_f
    ({role: W (n,)}, {role: F (n, nf)}), v2i ((f, groups) of the grid, (f, groups) of the
    harmonics), pump ((grid), (harmonics lin), (harmonics log)), duty (reset overlap
    share), loop (I_cp, K_vco, R1, C1, C2), temp_c, sigma_div (s), f0 (Hz)."""
    h0, hv = isf.h["ph0"], isf.h["vring"]
    kinds = {"main_n": "n", "main_p": "p", "latch_n": "n", "latch_p": "p"}
    devs = {r: (kinds[r], stage_w[r], stage_f[r]) for r in stage_w}
    per_dev = ring_timing_psd(f, h0, hv, devs)
    stages = sum(per_dev.values())
    (fg, gg, gfl), (fh, gh, _) = v2i
    if fg.size != f.size or np.any(np.abs(fg / f - 1) > 1e-5):
        raise NoiseError("the V2I's noise is not on the budget's grid")
    ring_v2i = stationary_timing_psd(f, hv, gg["v2i"], gh["v2i"])
    ring_bias = stationary_timing_psd(f, hv, gg["bias"], gh["bias"])
    # the ring's white part (its 1/f^2 asymptote) at df: the stage devices' white terms,
    # and the V2I's and the bias's thermal noise (their components other than flicker) at
    # df and at the harmonics
    df = 1e6
    c = fourier_coefficients(hv)
    white = sum(ring_white_timing(h0, hv, devs).values())
    for g in ("v2i", "bias"):
        th = interp_loglog(f, np.maximum(gg[g] - gfl[g], 1e-300), [df])[0]
        white += abs(c[0]) ** 2 * th + 2 * float(np.sum(np.abs(c[1:1 + gh[g].size]) ** 2
                                                        * gh[g]))
    l_white = float(timing_to_dbc(white / (2 * np.pi * df) ** 2, f0))
    fom = fom_db(l_white, f0, df, isf.power_w)
    ring_free = {"ring_stages": stages, "ring_v2i": ring_v2i, "ring_bias": ring_bias}
    # the pump: gated by the reset overlap
    (fp, gp, _), (fl, glin, _), (fd, gdec, _) = pump
    if fp.size != f.size or np.any(np.abs(fp / f - 1) > 1e-5):
        raise NoiseError("the pump's noise is not on the budget's grid")
    pump_gated = {}
    for g in ("pump", "bias"):
        fh_all = np.concatenate([fl, fd[fd > fl[-1] * (1 + 1e-9)]])
        sh_all = np.concatenate([glin[g], gdec[g][fd > fl[-1] * (1 + 1e-9)]])
        n_max = int(round(fh_all[-1] / f_ref))
        sh = harmonic_series(fh_all, sh_all, f_ref, n_max)
        pump_gated[g] = gated_psd(gp[g], sh, duty)
    i_cp, k_vco, r1, c1, c2 = loop
    t_k = temp_c + 273.15
    sources = {"ring_stages": ("ring", stages), "ring_v2i": ("ring", ring_v2i),
               "ring_bias": ("ring", ring_bias),
               "pump": ("pump", pump_gated["pump"]), "pump_bias": ("pump", pump_gated["bias"]),
               "r1": ("r1", np.full(f.size, 4 * K_BOLTZMANN * t_k * r1)),
               "reference": ("ref", reference_timing_psd(f, f_ref=f_ref)),
               "divider": ("ref", np.full(f.size, 2 * sigma_div ** 2 / f_ref))}
    out = loop_shaping(f, sources, i_cp, k_vco, r1, c1, c2, f_ref=f_ref)
    total = sum(out.values())
    rj = integrated_rms(f, total)
    shares = {k: integrated_rms(f, np.maximum(v, 1e-300)) ** 2 / rj ** 2 for k, v in out.items()}
    free = sum(ring_free.values())
    l1 = float(timing_to_dbc(interp_loglog(f, free, [1e6])[0], f0))
    info = dict(per_device={k: integrated_rms(f, np.maximum(
        v * np.abs(model.error_transfer(2j * np.pi * f, i_cp, k_vco, NDIV, r1, c1, c2)) ** 2,
        1e-300)) for k, v in per_dev.items()}, l_white_1mhz=l_white, duty=duty)
    return Budget(f=f, out=out, ring_free=ring_free, rj_s=rj, shares=shares, fom_db=fom,
                  l_ring_1mhz=l1, info=info)


def stage_netlist_text(env):
    """The text that holds .subckt ring_stage: $SIGNOFF_NETLIST when it does (the
    schematic), else the stage's schematic netlist build/cells/ring_stage.spice (an
    extracted ring is flat; its devices are the schematic's, as LVS matches them)."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    if re.search(r"^\.subckt\s+ring_stage\s", text, re.IGNORECASE | re.MULTILINE):
        return text, env["SIGNOFF_NETLIST"]
    alt = ROOT / "build" / "cells" / "ring_stage.spice"
    if not alt.exists():
        raise NoiseError(f"no ring_stage in $SIGNOFF_NETLIST and {alt} is missing "
                         f"(make netlist)")
    return alt.read_text(errors="replace"), str(alt)


def run_budget(env, folder, params, band, vctrl_ring, code, runner=None, isf_opts=None):
    """The whole budget at the corner: the ISF run, device noise, the V2I's and the pump's
    noise, the fb driver, then assemble() with the loop at N = 12 in band with pump code
    (params: the corner's model parameters). vctrl_ring: the ring deck's vctrl for 600 MHz
    in band. runner runs a list of jobs (at most two ngspice at a time; default serial).
    Returns (Budget, facts)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    isf = measure_isf(env, band, vctrl_ring, folder, **(isf_opts or {}))
    f0 = 1 / isf.period
    i_cp, k_vco, v_lock = model.loop_values(params, band, NDIV, code)
    text, src = stage_netlist_text(env)
    devices = stage_devices(text)
    nets = ph0_stage_nets((ROOT / "spice" / "ring.spice").read_text())
    jobs = [lambda: device_noise(env, devices, nets, isf.bias, folder),
            lambda: v2i_noise(env, vctrl_ring, isf.vring_mean, f0, folder,
                              min(N_HARMONICS, isf.n // 2 - 1)),
            lambda: pump_noise(env, code, v_lock, folder),
            lambda: fb_edge_jitter(env, folder)]
    (fd, sdev), v2i, pump, (sig_fb, fb_info) = (runner or (lambda js: [j() for j in js]))(jobs)
    grid = log_grid(NOISE_START_HZ, GRID_STOP_HZ)
    ng = grid.size
    if np.any(np.abs(fd[:ng] / grid - 1) > 1e-5):
        raise NoiseError("device noise grid does not start with the budget's grid")
    stage_w, stage_f = {}, {}
    for role, s in sdev.items():
        w, fl = white_and_flicker(fd, s)
        stage_w[role], stage_f[role] = w, fl[:, :ng]
    duty = params["pfd_overlap_s"] * F_REF
    sigma_div = math.sqrt(DIV_STAGES) * sig_fb
    b = assemble(grid, isf, stage_w, stage_f, v2i, pump, duty,
                 (i_cp, k_vco, params["r1_ohm"], params["c1_f"], params["c2_f"]),
                 env["temp"], sigma_div, f0)
    check_fom(b.fom_db)
    facts = dict(band=band, vctrl_ring=vctrl_ring, vctrl_lock=v_lock, code=code, i_cp=i_cp,
                 k_vco=k_vco, f0=f0, power_w=isf.power_w, linearity=isf.linearity,
                 vring=isf.vring_mean, sigma_fb=sig_fb, sigma_div=sigma_div, fb=fb_info,
                 duty=duty, stage_source=src, isf=isf)
    return b, facts


def write_table(path, b, facts, header_lines):
    """The phase-noise table (text) for the plots: f, then L (dBc/Hz at f0) of the total
    and of each source at the output, and of the free-running ring."""
    f0 = facts["f0"]
    cols = ["total"] + list(SOURCES) + ["ring_free"]
    total = sum(b.out.values())
    free = sum(b.ring_free.values())
    rows = []
    for k, fk in enumerate(b.f):
        vals = [total[k]] + [b.out[s][k] for s in SOURCES] + [free[k]]
        rows.append(f"{fk:.6e} " + " ".join(f"{float(timing_to_dbc(max(v, 1e-300), f0)):.3f}"
                                            for v in vals))
    text = "\n".join(["# " + h for h in header_lines] +
                     [f"# rj_ps {b.rj_s * 1e12:.4f}", f"# f0_hz {f0:.6e}",
                      "# columns: f_hz then L_dbc_hz of: " + " ".join(cols)] + rows) + "\n"
    Path(path).write_text(text)
    return text


def read_table(path):
    """(header dict, columns list, array) of a table written by write_table; a missing
    file, a missing header line or a ragged row fails."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"phase-noise table {path} is missing")
    head, rows, cols = {}, [], None
    for ln in path.read_text().splitlines():
        if ln.startswith("# columns: f_hz then L_dbc_hz of: "):
            cols = ln.split(": ", 2)[2].split()
        elif ln.startswith(("# rj_ps ", "# f0_hz ", "# corner ", "# tree ", "# netlist ")):
            k, v = ln[2:].split(None, 1)
            head[k] = v.strip()
        elif ln.startswith("#") or not ln.strip():
            continue
        else:
            rows.append(ln.split())
    if cols is None or "rj_ps" not in head or "f0_hz" not in head or "corner" not in head:
        raise NoiseError(f"{path}: header lines missing")
    if any(len(r) != len(cols) + 1 for r in rows):
        raise NoiseError(f"{path}: rows do not have {len(cols) + 1} columns")
    try:
        a = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseError(f"{path}: a bad row") from None
    if a.ndim != 2 or a.shape[0] < 2 or a.shape[1] != len(cols) + 1:
        raise NoiseError(f"{path}: rows do not have {len(cols) + 1} columns")
    return head, cols, a


def worst_corner(rj_by_corner):
    """The corner of the largest rj ({corner: rj}); an empty or non-finite set fails."""
    if not rj_by_corner:
        raise NoiseError("no corner to pick from")
    for c, v in rj_by_corner.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise NoiseError(f"corner {c}: rj {v!r} is not a finite number")
    return max(rj_by_corner, key=lambda c: rj_by_corner[c])
