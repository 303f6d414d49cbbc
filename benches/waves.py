# ---------------------------------------------------------------------------
# waves.py: edge times, periods and skews from sampled waveforms
# ---------------------------------------------------------------------------
import numpy as np


class WaveError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise WaveError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    t, v = _checked(t, v)
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def swinging_edges(t, v, vdd, start):
    """Rising mid-rail edges after start of a node that must swing rail to rail."""
    t, v = _checked(t, v)
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise WaveError(f"no samples after {start:g} s")
    if v[late].min() > 0.2 * vdd or v[late].max() < 0.8 * vdd:
        raise WaveError("node does not swing rail to rail")
    edges = crossings(t, v, vdd / 2, "rise")
    return edges[edges >= start]


def frequency(t, v, level, start=0.0, cycles_min=3):
    """Mean frequency from the rising edges after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < cycles_min + 1:
        raise WaveError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def skews(reference, feedback):
    """Feedback edge minus the nearest reference edge, for every feedback edge.

    Positive means the feedback edge comes late.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveError("no edges to compare")
    index = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    if reference.size == 1:
        return feedback - reference[0]
    left = reference[index - 1]
    right = reference[index]
    nearest = np.where(np.abs(feedback - left) <= np.abs(feedback - right), left, right)
    return feedback - nearest
