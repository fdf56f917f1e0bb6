"""Tests of the measures near idle and of the ideal loop."""

import numpy as np
import pytest

from sim import ideal_loop, idle


# Toggle rate, mean and gap

def test_toggle_rate_counts_changes():
    assert idle.toggle_rate([1, -1, 1, -1, 1]) == 1.0
    assert idle.toggle_rate([1, 1, -1, -1, 1]) == pytest.approx(0.5)
    assert idle.toggle_rate([1, 1, 1, 1, 1, 1, 1, -1, 1]) == pytest.approx(0.25)


def test_toggle_rate_rejects_garbled_bits():
    with pytest.raises(idle.IdleError):
        idle.toggle_rate([1, 0, 1])
    with pytest.raises(idle.IdleError):
        idle.toggle_rate([1])
    with pytest.raises(idle.IdleError):
        idle.toggle_rate([])


def test_mean_gap_is_in_steps_of_the_record():
    first = np.array([1, -1] * 1024)
    second = first.copy()
    second[:2] = 1
    assert idle.step(2048) == pytest.approx(2 / 2048)
    assert idle.mean_gap_steps(first, second) == 1.0
    assert idle.mean_gap_steps(second, first) == 1.0
    second[2:4] = 1
    assert idle.mean_gap_steps(first, second) == 2.0


def test_mean_gap_rejects_records_of_other_lengths():
    with pytest.raises(idle.IdleError):
        idle.mean_gap_steps([1, -1, 1, -1], [1, -1, 1])
    with pytest.raises(idle.IdleError):
        idle.mean_gap_steps([1, -1, 2, -1], [1, -1, 1, -1])


def test_outside_measures_beyond_the_spread():
    assert idle.outside(0.7, [0.6, 0.8, 0.75]) == 0.0
    assert idle.outside(0.9, [0.6, 0.8, 0.75]) == pytest.approx(0.1)
    assert idle.outside(0.5, [0.6, 0.8, 0.75]) == pytest.approx(0.1)
    with pytest.raises(idle.IdleError):
        idle.outside(0.5, [0.6])
    with pytest.raises(idle.IdleError):
        idle.outside(float("nan"), [0.6, 0.7])


# Dead zone

def test_kept_needs_a_mean_near_the_level():
    bits = np.array([1, -1] * 1023 + [1, 1])
    assert idle.kept(bits, 1e-3)
    assert not idle.kept(bits, 3e-3)
    assert not idle.kept(bits, -1e-3)
    assert not idle.kept(np.array([1, -1] * 1024), 0.5e-3)


def test_dead_zone_is_the_edge_of_the_last_loss():
    levels = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    assert idle.dead_zone(levels, np.array([False, False, True, False, True, True])) == 2.5
    assert idle.dead_zone(levels, np.array([True] * 6)) == 0.5
    assert idle.dead_zone(levels, np.array([False] * 5 + [True])) == 3.0


def test_dead_zone_rejects_a_grid_that_ends_lost_or_garbled_input():
    with pytest.raises(idle.IdleError):
        idle.dead_zone([1.0, 2.0], np.array([True, False]))
    with pytest.raises(idle.IdleError):
        idle.dead_zone([2.0, 1.0], np.array([True, True]))
    with pytest.raises(idle.IdleError):
        idle.dead_zone([1.0, 2.0], np.array([1, 1]))
    with pytest.raises(idle.IdleError):
        idle.dead_zone([1.0, 2.0, 3.0], np.array([True, True]))


# Ideal loop

def test_ideal_loop_follows_a_dc_input_in_both_signs():
    for level in (0.3, -0.3):
        bits = ideal_loop.run(level, 1056)[32:]
        assert bits.mean() == pytest.approx(level, abs=0.01)


def test_ideal_loop_pulse_response_is_two_three_four():
    assert ideal_loop.pulse_response(k0=0.875, resonance=0.0) == pytest.approx([2.0, 3.0, 4.0])
    assert ideal_loop.pulse_response()[0] == pytest.approx(2.0 + 1.157 - 0.875, abs=1e-3)


def test_ideal_loop_alternates_at_rest():
    assert list(ideal_loop.run(0.0, 6, first=1)) == [-1, 1, -1, 1, -1, 1]
    assert list(ideal_loop.run(0.0, 6, first=-1)) == [1, -1, 1, -1, 1, -1]


def test_ideal_loop_dead_zone_grows_with_the_direct_path():
    # From rest with the DAC high, the plan's k0 = 0.875 keeps 1 mV and the
    # centred k0 = 1.157 loses it, and no input is lost without the resonator
    low = ideal_loop.run(1e-3, 2112, k0=0.875, first=1)[64:]
    high = ideal_loop.run(1e-3, 2112, k0=1.157, first=1)[64:]
    bare = ideal_loop.run(1e-3, 2112, k0=1.157, resonance=0.0, first=1)[64:]
    assert idle.kept(low, 1e-3) and idle.toggle_rate(low) < 0.75
    assert idle.mean(high) == 0 and idle.toggle_rate(high) == 1.0
    assert idle.kept(bare, 1e-3)


def test_ideal_loop_rejects_garbled_settings():
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(float("nan"), 10)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 0)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 10, first=2)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 10, resonance=-1.0)


def test_sided_dead_zones_read_each_sign():
    # A record that keeps only positive inputs from 2 mV and negative ones from 1 mV
    def record(level):
        edge = 2e-3 if level > 0 else 1e-3
        bits = np.array([1, -1] * 1024)
        if abs(level) >= edge:
            bits[: round(abs(level) * 1024) * 2: 2] = np.sign(level)
            bits[1: round(abs(level) * 1024) * 2: 2] = np.sign(level)
        return bits

    zones = idle.sided_dead_zones(record, [0.5e-3, 1e-3, 2e-3, 3e-3])
    assert zones[1][1] == pytest.approx(2e-3)
    assert zones[-1][1] == pytest.approx(1e-3)
    assert list(zones[1][0]) == [False, False, True, True]
    with pytest.raises(idle.IdleError):
        idle.sided_dead_zones(record, [-1e-3, 1e-3])


def test_ideal_loop_takes_a_given_first_decision():
    assert ideal_loop.run(0.0, 3, decision=-1)[0] == -1
    assert ideal_loop.run(0.0, 3, decision=1)[0] == 1
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.0, 3, decision=0)
