"""Loop measures near idle: toggle rate, x2's mean and dead zone."""

import math

import numpy as np

# A lost input holds x2 at a share of one, a kept one near zero
KEPT_SHARE = 0.5


class IdleError(ValueError):
    pass


def _bits(bits, name="bits", minimum=2):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size < minimum:
        raise IdleError(f"{name} is not a series of {minimum} bits or more")
    if not np.all(np.isin(array, (-1, 1))):
        raise IdleError(f"{name} holds a value that is not +-1")
    return array.astype(int)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise IdleError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise IdleError(f"{name} is not finite")
    return float(value)


def mean(bits):
    return float(_bits(bits).mean())


def toggle_rate(bits):
    """Share of cycles whose bit differs from the one before."""
    bits = _bits(bits)
    return float(np.mean(bits[1:] != bits[:-1]))


def cycle_means(time, values, edges):
    """Mean of a waveform over each interval between two successive edges.

    The waveform is integrated by trapezoids, with its value interpolated at
    each edge, so the time grid need not be uniform.
    """
    time, values, edges = (np.asarray(a, dtype=float) for a in (time, values, edges))
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise IdleError("a waveform needs equal series of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(edges))):
        raise IdleError("a waveform or its edges are not finite")
    if np.any(np.diff(time) < 0):
        raise IdleError("the waveform's time does not rise")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise IdleError("edges must be two or more rising times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise IdleError(f"edges from {edges[0]:g} to {edges[-1]:g} s fall outside the waveform")

    # add the edges to the grid, integrate from the start, then difference at the edges
    grid = np.union1d(time, edges)
    level = np.interp(grid, time, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    at_edges = area[np.searchsorted(grid, edges)]
    return np.diff(at_edges) / np.diff(edges)


def lost_share(x2, lost):
    """Mean of x2 as a share of the x2 that holds the input when it is lost.

    A kept input reads near zero and a lost one near one, of either sign.
    """
    x2 = np.asarray(x2, dtype=float)
    if x2.ndim != 1 or x2.size < 1 or not np.all(np.isfinite(x2)):
        raise IdleError("x2 is not a finite series")
    lost = _finite(lost, "lost x2")
    if lost == 0:
        raise IdleError("a lost x2 of zero gives no scale")
    return float(x2.mean() / lost)


def kept(share):
    return _finite(share, "share") < KEPT_SHARE


def worst_gap(first, second):
    """Largest difference between paired figures, and the index of its pair."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size < 1 or first.shape != second.shape:
        raise IdleError("gaps need two equal series of one figure or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise IdleError("a paired figure is not finite")
    gaps = np.abs(first - second)
    index = int(np.argmax(gaps))
    return float(gaps[index]), index


def dead_zone(levels, shares):
    """Dead zone of one run over a grid of input magnitudes, from each level's lost share.

    It is the grid's first level plus one step for each level lost, so a run
    that loses every level below an edge and keeps the rest reads the edge,
    and isolated losses above it add their own width. The grid must rise in
    equal steps from one step.
    """
    levels, shares = np.asarray(levels, dtype=float), np.asarray(shares, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != shares.shape:
        raise IdleError("dead zone needs a grid of two levels or more, each with its share")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(shares))):
        raise IdleError("grid levels and shares must be finite")
    step = levels[1] - levels[0]
    if step <= 0 or not np.allclose(np.diff(levels), step) or not math.isclose(levels[0], step):
        raise IdleError("grid levels must rise in equal steps from one step")
    return float(levels[0] + step * np.count_nonzero(shares >= KEPT_SHARE))


def excess(zones, yardsticks, step):
    """Mean dead zone beyond the yardstick's mean, in whole grid steps and zero at most.

    A difference of less than half a step is within the grid's resolution.
    """
    zones, yardsticks = np.asarray(zones, dtype=float), np.asarray(yardsticks, dtype=float)
    for name, values in (("zones", zones), ("yardsticks", yardsticks)):
        if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise IdleError(f"{name} must be one positive dead zone or more")
    step = _finite(step, "step")
    if step <= 0:
        raise IdleError("the grid step must be positive")
    return float(max(0.0, step * math.floor((zones.mean() - yardsticks.mean()) / step + 0.5)))
