"""Bitstream measures near idle: mean, toggle rate and dead zone."""

import math

import numpy as np


class IdleError(ValueError):
    pass


class GridTooNarrow(IdleError):
    """The dead zone reaches past the grid's largest level."""


def _bits(bits, name="bits", minimum=2):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size < minimum:
        raise IdleError(f"{name} is not a series of {minimum} bits or more")
    if not np.all(np.isin(array, (-1, 1))):
        raise IdleError(f"{name} holds a value that is not +-1")
    return array.astype(int)


def step(count):
    """Smallest change of the mean of count bits of +-1."""
    if int(count) != count or count < 1:
        raise IdleError(f"count {count!r} is not a positive whole number")
    return 2.0 / count


def mean(bits):
    return float(_bits(bits).mean())


def toggle_rate(bits):
    """Share of cycles whose bit differs from the one before."""
    bits = _bits(bits)
    return float(np.mean(bits[1:] != bits[:-1]))


def mean_gap_steps(first, second):
    """Difference of two records' means in steps of their length, which must agree."""
    first, second = _bits(first, "first record"), _bits(second, "second record")
    if first.size != second.size:
        raise IdleError(f"records of {first.size} and {second.size} bits")
    return abs(float(first.sum() - second.sum())) / 2.0


def outside(value, spread):
    """How far value lies outside the range of spread, zero inside it."""
    values = np.asarray(spread, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise IdleError("a spread needs two finite values or more")
    if not math.isfinite(value):
        raise IdleError("value is not finite")
    return float(max(values.min() - value, value - values.max(), 0.0))


def kept(bits, level):
    """True where the record's mean is not zero and within one step of level.

    level is the DC input in units of the DAC level.
    """
    bits = _bits(bits)
    if not math.isfinite(level):
        raise IdleError("level is not finite")
    average = bits.mean()
    return bool(average != 0 and abs(average - level) <= step(bits.size) * (1 + 1e-9))


def dead_zone(levels, kept_levels):
    """Smallest level from which every larger level of the grid is kept.

    levels must rise, and the largest must be kept, or else the grid does not
    reach past the dead zone.
    """
    levels = np.asarray(levels, dtype=float)
    flags = np.asarray(kept_levels)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != flags.shape:
        raise IdleError("dead zone needs a grid of two levels or more, each with its verdict")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise IdleError("grid levels must be finite and rise")
    if flags.dtype != bool:
        raise IdleError("verdicts must be true or false")
    if not flags[-1]:
        raise GridTooNarrow(f"the grid's largest level {levels[-1]:g} is lost")
    lost = np.flatnonzero(~flags)
    return float(levels[0] if lost.size == 0 else levels[lost[-1] + 1])


def sided_dead_zones(record, levels):
    """Dead zone of each input sign on a grid of magnitudes.

    record(level) returns the settled bits for a DC input of level. Returns
    {+1: (verdicts, zone), -1: (verdicts, zone)}.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or np.any(levels <= 0):
        raise IdleError("dead zone grid must hold two positive magnitudes or more")
    zones = {}
    for sign in (1, -1):
        verdicts = np.array([kept(record(sign * level), sign * level) for level in levels])
        zones[sign] = (verdicts, dead_zone(levels, verdicts))
    return zones
