"""Tests of the pulse-response bench arithmetic."""

import numpy as np
import pytest

from sim import pulse

PERIOD = 1.0
STEP = 0.4


def test_pattern_has_zero_first_and_second_integrals():
    bits = pulse.pattern(8)
    assert bits == [1, -1, -1, 1, 1, -1, -1, 1]
    running = np.cumsum(bits[:4])
    assert running[-1] == 0
    assert running.sum() == 0


def test_pattern_inverts_one_bit():
    bits = pulse.pattern(8, inverted=5)
    assert bits == [1, -1, -1, 1, 1, 1, -1, 1]


@pytest.mark.parametrize("inverted", [-1, 8])
def test_pattern_rejects_a_bit_outside_the_record(inverted):
    with pytest.raises(ValueError):
        pulse.pattern(8, inverted=inverted)


def test_unit_volts_of_the_nominal_summer():
    # 175 kOhm stands for k0 = 1, so a direct path of 175 kOhm alone gives full scale
    assert pulse.unit_volts((1 / 175e3,), 1 / 175e3, 1.0) == pytest.approx(1.0)
    nominal = pulse.unit_volts((1 / 35e3, 1 / 21e3, 1 / 175e3), 1 / 175e3, 1.0)
    assert nominal == pytest.approx(1 / (5 + 25 / 3 + 1))


@pytest.mark.parametrize("conductances", [(), (0.0,), (-1.0, 0.5)])
def test_unit_volts_rejects_no_conductance(conductances):
    with pytest.raises(ValueError):
        pulse.unit_volts(conductances, 1.0, 1.0)


def flat_base(levels):
    """A base run whose x1 holds one level per cycle."""
    time = np.linspace(0, len(levels), 100 * len(levels) + 1)
    x1 = np.array([levels[min(int(t), len(levels) - 1)] for t in time])
    edges = np.arange(len(levels), dtype=float)
    return time, x1, edges


def test_choose_keeps_the_inverted_run_nearest_zero():
    # Bits 0 and 3 are +1. Inverting bit 0 adds +0.8 on top of -0.4, bit 3 on top of +0.4
    time, x1, edges = flat_base([-0.4, -0.4, -0.4, 0.4, 0.4, 0.4, 0.4, 0.4])
    bits = [1, -1, -1, 1, 1, -1, -1, 1]
    assert pulse.choose_inverted(time, x1, edges, bits, range(4), 1, STEP, PERIOD) == 0


def test_choose_picks_the_smaller_peak_in_either_order():
    bits = [1, -1, -1, 1, 1, -1, -1, 1]
    time, x1, edges = flat_base([0.4, 0.4, 0.4, -0.4, -0.4, -0.4, -0.4, -0.4])
    assert pulse.choose_inverted(time, x1, edges, bits, range(4), 1, STEP, PERIOD) == 3
    time, x1, edges = flat_base([-0.4, -0.4, -0.4, 0.4, 0.4, 0.4, 0.4, 0.4])
    assert pulse.choose_inverted(time, x1, edges, bits, range(4), 1, STEP, PERIOD) == 0


def test_choose_follows_the_polarity_sign():
    # Inverting a -1 bit lowers x1, so the bit where x1 sits lower is chosen
    bits = [1, -1, -1, 1, 1, -1, -1, 1]
    time, x1, edges = flat_base([0.0, 0.4, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8])
    assert pulse.choose_inverted(time, x1, edges, bits, range(4), -1, STEP, PERIOD) == 1
    time, x1, edges = flat_base([0.0, 0.8, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4])
    assert pulse.choose_inverted(time, x1, edges, bits, range(4), -1, STEP, PERIOD) == 2


def test_choose_rejects_a_missing_candidate_or_garbled_run():
    time, x1, edges = flat_base([0.0] * 8)
    bits = [1, -1, -1, 1, 1, -1, -1, 1]
    with pytest.raises(ValueError):
        pulse.choose_inverted(time, x1, edges, bits, [1, 2], 1, STEP, PERIOD)
    with pytest.raises(ValueError):
        pulse.choose_inverted(time, x1[:-1], edges, bits, range(4), 1, STEP, PERIOD)
    garbled = x1.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        pulse.choose_inverted(time, garbled, edges, bits, range(4), 1, STEP, PERIOD)
    with pytest.raises(ValueError):
        pulse.choose_inverted(time, x1, edges, bits, [6], 1, STEP, PERIOD)
