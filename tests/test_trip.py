"""Tests of the trip search and edge timing."""

import math

import numpy as np
import pytest

from sim.trip import TripError, bisect, crossing, decision


def comparator(trip_point):
    calls = []

    def decide(value):
        calls.append(value)
        return value > trip_point

    return decide, calls


def test_bisect_finds_known_trip_within_resolution():
    decide, calls = comparator(3.37e-3)
    point, resolution = bisect(decide, -50e-3, 50e-3, decisions=12)
    assert len(calls) == 12
    assert resolution == pytest.approx(100e-3 / 2**10 / 2)
    assert abs(point - 3.37e-3) <= resolution


def test_bisect_finds_negative_trip():
    decide, _ = comparator(-17.2e-3)
    point, resolution = bisect(decide, -50e-3, 50e-3)
    assert abs(point + 17.2e-3) <= resolution


def test_bisect_takes_bracket_in_either_order():
    first, _ = comparator(-4.1e-3)
    second, _ = comparator(-4.1e-3)
    assert bisect(first, -50e-3, 50e-3) == bisect(second, 50e-3, -50e-3)


def test_bisect_catches_flipped_sense():
    with pytest.raises(TripError, match="sense flipped"):
        bisect(lambda value: value < 2e-3, -50e-3, 50e-3)


def test_bisect_catches_trip_outside_bracket():
    decide, _ = comparator(80e-3)
    with pytest.raises(TripError, match="upper end"):
        bisect(decide, -50e-3, 50e-3)


@pytest.mark.parametrize("answer", [None, 1, "high", math.nan])
def test_bisect_rejects_garbled_decision(answer):
    with pytest.raises(TripError):
        bisect(lambda value: answer, -50e-3, 50e-3)


@pytest.mark.parametrize("low, high", [(None, 1.0), ("x", 1.0), (math.nan, 1.0), (0.5, 0.5)])
def test_bisect_rejects_bad_bracket(low, high):
    with pytest.raises(TripError):
        bisect(lambda value: value > 0, low, high)


def test_decision_reads_both_states():
    assert decision(1.79, 0.01, 1.8) is True
    assert decision(0.01, 1.79, 1.8) is False


@pytest.mark.parametrize("outp, outn", [(1.8, 1.8), (0.0, 0.0), (0.9, 0.9), (math.nan, 0.0), (None, 1.8), ("1.8", "x")])
def test_decision_rejects_unresolved_or_garbled(outp, outn):
    with pytest.raises(TripError):
        decision(outp, outn, 1.8)


def ramp_wave():
    time = np.linspace(0.0, 10e-9, 1001)
    values = np.interp(time, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    return time, values


def test_crossing_rising_and_falling_edges():
    time, values = ramp_wave()
    assert crossing(time, values, 0.9, 0.0, +1) == pytest.approx(2.5e-9, abs=1e-13)
    assert crossing(time, values, 0.9, 0.0, -1) == pytest.approx(6.5e-9, abs=1e-13)


def test_crossing_uses_start_time():
    time, values = ramp_wave()
    with pytest.raises(TripError, match="no rising crossing"):
        crossing(time, values, 0.9, 4e-9, +1)


def test_crossing_level_sets_the_time():
    time, values = ramp_wave()
    assert crossing(time, values, 0.45, 0.0, +1) == pytest.approx(2.25e-9, abs=1e-13)


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "direction", "order"])
def test_crossing_rejects_bad_waveform(case):
    time, values = ramp_wave()
    direction = +1
    if case == "short":
        time, values = time[:1], values[:1]
    elif case == "nan":
        values = values.copy()
        values[500] = math.nan
    elif case == "unequal":
        values = values[:-3]
    elif case == "direction":
        direction = 0
    elif case == "order":
        time = time[::-1]
    with pytest.raises(TripError):
        crossing(time, values, 0.9, 0.0, direction)
