"""Bit patterns and arithmetic of the pulse-response bench."""

import numpy as np

PATTERN = (1, -1, -1, 1)


def pattern(cycles, inverted=None):
    """Retimer input bits: the repeated zero-integral pattern, with one bit inverted."""
    if cycles < 1:
        raise ValueError("no cycles")
    bits = [PATTERN[index % len(PATTERN)] for index in range(cycles)]
    if inverted is not None:
        if not 0 <= inverted < cycles:
            raise ValueError(f"bit {inverted} is outside {cycles} cycles")
        bits[inverted] = -bits[inverted]
    return bits


def unit_volts(conductances, unit, full_scale):
    """Differential summing-node voltage of one unit of the ideal response.

    conductances are the summer's per-side branch conductances (x1, x2, direct
    path), unit is the direct-path conductance that stands for k0 = 1.
    """
    total = sum(conductances)
    if total <= 0 or unit <= 0 or full_scale <= 0:
        raise ValueError("conductances, unit and full scale must be positive")
    return unit / total * full_scale


def choose_inverted(time, x1, edges, bits, candidates, polarity, step, period):
    """Return the candidate bit of this polarity whose inverted run keeps x1 nearest zero.

    The inverted run is predicted from the base run's x1 plus the ideal integrator
    ramp of the changed DAC level, from half a period after the bit's sampling edge
    to the third sample after it. step is the change of x1 over one period.
    """
    time, x1, edges = (np.asarray(a, dtype=float) for a in (time, x1, edges))
    if time.size < 2 or time.shape != x1.shape or not np.all(np.isfinite(x1)):
        raise ValueError("x1 is empty, garbled or not on the time grid")
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")

    best = None
    for index in candidates:
        if bits[index] != polarity:
            continue
        if index + 3 >= edges.size:
            raise ValueError(f"bit {index} has no third sample in the record")
        start, stop = edges[index] + period / 2, edges[index + 3]
        window = (time >= edges[index]) & (time <= stop)
        ramp = np.clip((time[window] - start) / period, 0, 1)
        peak = np.abs(x1[window] + 2 * polarity * step * ramp).max()
        if best is None or peak < best[1]:
            best = (index, peak)
    if best is None:
        raise ValueError(f"no candidate bit of polarity {polarity}")
    return best[0]
