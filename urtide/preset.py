"""The preset of a bench that runs the oscillator at a target frequency (the loop, the noise
budget, the phase spacing of ring_spacing): the band that the logic's band search chooses
at the corner, and the ring deck's vctrl for the frequency in that band.

The band: urtide.logic.search_band, the logic's own search (rtl/pll_ctrl.sv around the loop
model, Icarus) on the corner's committed model parameters (model/params/CORNER.txt; row
model_parameters of bench model holds them to the set measured afresh at the corner), so
that every bench runs in the band the search gives, the one bench model's relock locks in.
The vctrl: urtide.ring.preset on the ring deck, from the band's window ends in the same
committed set (for the estimate only; the figure comes from the ring deck's own runs).
"""

from pathlib import Path

from urtide import logic, model, ring
from urtide.spec import FREF, NDIVS


def committed_path(env):
    """The committed model parameters of the corner that signoff gives."""
    path = model.PARAMS_DIR / f"{env['SIGNOFF_CORNER']}.txt"
    if not path.exists():
        raise FileNotFoundError(f"no committed model parameters for corner "
                                f"{env['SIGNOFF_CORNER']} ({path})")
    return path


def ndiv_of(fout, f_ref=FREF):
    """N for an output frequency fout (Hz): a whole number in 8..12, else it fails."""
    n = fout / f_ref
    if abs(n - round(n)) > 1e-9 or round(n) not in NDIVS:
        raise ValueError(f"{fout!r} Hz is not {f_ref / 1e6:g} MHz times an N of "
                         f"{NDIVS[0]}..{NDIVS[-1]}")
    return int(round(n))


def window_ends(params, band):
    """(fmin, fmax): the band's frequencies at the control window's ends in a parameter set,
    from its measured curve (a band not measured at both of the window's ends fails)."""
    v, _ = params.ring[band]
    if min(v) > ring.VMIN + 1e-9 or max(v) < ring.VMAX - 1e-9:
        raise ValueError(f"band {band} was not measured over the control window in the "
                         f"committed parameters (its points {v})")
    return model.ring_frequency(params, band, ring.VMIN), model.ring_frequency(params, band,
                                                                              ring.VMAX)


def search_band(env, fout, folder):
    """The band that the search chooses for fout at the corner, on its committed set."""
    return logic.search_band(committed_path(env), Path(folder) / "search", ndiv_of(fout))


def search_preset(env, fout, folder, num=ring.NUMERICS, mode="direct"):
    """urtide.ring.Preset for fout: the search's band (search_band) and the ring deck's
    vctrl and gain for fout in it (urtide.ring.preset), in the ring's supply mode mode."""
    path = committed_path(env)
    band = logic.search_band(path, Path(folder) / "search", ndiv_of(fout))
    ends = window_ends(model.read_params(path), band)
    return ring.preset(env, band, ends, fout, folder, num, mode=mode)
