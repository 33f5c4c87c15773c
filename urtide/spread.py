"""The spread of a figure over fixed-seed mismatch samples (make spacing-mc).

A run of bench ring_phases over many samples gives, for each sample, its largest spacing
error and the eight signed spacing errors. Two summaries describe such a run:

- distribution(worst): of the samples' largest errors, the mean, the 95th percentile (linear
  interpolation between order statistics, numpy's default), the largest and the sample
  that holds it, and how many samples lie above each of a few bounds;
- spacing_sigma(errors): the pooled standard deviation of one spacing over the samples,
  sqrt(sum over spacings and samples of (e_sk - m_k)^2 / (K (S - 1))) with m_k the mean of
  spacing k over the S samples (the systematic pattern, which is returned too), so that the
  systematic part and the random part of the error are told apart.

Both refuse an empty, ragged or non-finite input. read_run reads a run folder of bench
ring_phases' samples (each tt_sample_K's post.log) and summary gives its figures; a sample
without its figures, or a garbled figure, fails.
"""

import math
import re
from pathlib import Path

import numpy as np


def _finite(name, values, ndim):
    a = np.asarray(values, dtype=float)
    if a.ndim != ndim or a.size == 0:
        raise ValueError(f"{name} must be a non-empty {ndim}-D array, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return a


def distribution(worst, labels=None, bounds=(7.0, 8.0, 9.0, 10.0)):
    """Summary of the samples' largest errors (any one unit, e.g. ps).

    worst: one value a sample; labels: the samples' names (default 1, 2, ...), one a value.
    Returns a dict: samples, mean, p95, largest, largest_label (the first sample that holds
    the largest), above (bound -> number of samples strictly above it).
    """
    w = _finite("worst", worst, 1)
    if labels is None:
        labels = list(range(1, w.size + 1))
    labels = list(labels)
    if len(labels) != w.size:
        raise ValueError(f"{len(labels)} labels for {w.size} samples")
    k = int(np.argmax(w))
    return {
        "samples": int(w.size),
        "mean": float(np.mean(w)),
        "p95": float(np.percentile(w, 95)),
        "largest": float(w[k]),
        "largest_label": labels[k],
        "above": {float(b): int(np.sum(w > b)) for b in bounds},
    }


def spacing_sigma(errors):
    """Pooled standard deviation of one spacing about its own mean, and the means.

    errors: samples x spacings (S x K, S >= 2) of signed errors. Returns (sigma, means),
    means being the K spacings' means over the samples.
    """
    e = _finite("errors", errors, 2)
    s, k = e.shape
    if s < 2:
        raise ValueError(f"{s} sample(s): a standard deviation needs at least 2")
    means = e.mean(axis=0)
    sigma = math.sqrt(float(np.sum((e - means) ** 2)) / (k * (s - 1)))
    return sigma, means


# ---------------------------------------------------------------- a run of bench ring_phases

_SAMPLE = re.compile(r"^tt_sample_(\d+)$")
_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NAMES = (["spacing_error_ps", "spacing_fall_ps", "spacing_node_ps"]
         + [f"spacing_{k}{(k + 1) % 8}_ps" for k in range(8)])


def read_sample(folder):
    """The figures of NAMES from one sample's post.log, as floats."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing: the sample's run gave no figures")
    found = {}
    for name, text in _FIGURE.findall(log.read_text(errors="replace")):
        if name in found:
            raise ValueError(f"{log}: figure {name} is printed twice")
        found[name] = text
    out = {}
    for name in NAMES:
        if name not in found:
            raise ValueError(f"{log}: figure {name} is missing")
        try:
            out[name] = float(found[name])
        except ValueError as exc:
            raise ValueError(f"{log}: figure {name} = {found[name]!r} is not a number") from exc
    return out


def read_run(folder):
    """{seed: figures} of every tt_sample_K under folder; at least two samples, and seeds
    1..N without a gap (signoff numbers a run's samples so)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder")
    samples = {}
    for sub in folder.iterdir():
        m = _SAMPLE.match(sub.name)
        if m and sub.is_dir():
            samples[int(m.group(1))] = read_sample(sub)
    if len(samples) < 2:
        raise ValueError(f"{folder} holds {len(samples)} sample folder(s), at least 2 needed")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise ValueError(f"{folder}: the samples are not seeds 1..{len(samples)} without a gap")
    return dict(sorted(samples.items()))


def summary(samples):
    """The summary's (name, text) pairs from read_run's result."""
    seeds = list(samples)
    out = [("samples", str(len(seeds)))]
    for tag, name in (("rise", "spacing_error_ps"), ("fall", "spacing_fall_ps"),
                      ("node", "spacing_node_ps")):
        d = distribution([samples[s][name] for s in seeds], labels=seeds)
        out += [(f"{tag}_mean_ps", f"{d['mean']:.2f}"), (f"{tag}_p95_ps", f"{d['p95']:.2f}"),
                (f"{tag}_largest_ps", f"{d['largest']:.1f}"),
                (f"{tag}_largest_sample", str(d["largest_label"]))]
        if tag == "rise":
            out += [(f"rise_above_{b:g}_ps", str(n)) for b, n in d["above"].items()]
    errors = [[samples[s][f"spacing_{k}{(k + 1) % 8}_ps"] for k in range(8)] for s in seeds]
    sigma, means = spacing_sigma(errors)
    out += [("rise_spacing_sigma_ps", f"{sigma:.2f}"),
            ("rise_systematic_ps", " ".join(f"{m:+.1f}" for m in means))]
    return out
