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


# x2's mean and its lost share

def test_cycle_means_of_a_ramp_on_an_uneven_grid():
    time = np.array([0.0, 0.25, 1.0, 1.5, 2.0, 3.0])
    means = idle.cycle_means(time, 2 * time, [0.0, 1.0, 2.0, 3.0])
    assert means == pytest.approx([1.0, 3.0, 5.0])
    # edges between grid points take the interpolated value
    assert idle.cycle_means(time, 2 * time, [0.5, 2.5]) == pytest.approx([3.0])


def test_cycle_means_reject_garbled_waveforms_and_edges():
    time = np.linspace(0.0, 3.0, 31)
    with pytest.raises(idle.IdleError):
        idle.cycle_means(time, time, [0.0, 4.0])
    with pytest.raises(idle.IdleError):
        idle.cycle_means(time, time, [2.0, 1.0])
    with pytest.raises(idle.IdleError):
        idle.cycle_means(time, np.where(time > 1, np.nan, time), [0.0, 2.0])
    with pytest.raises(idle.IdleError):
        idle.cycle_means(time, time[:-1], [0.0, 2.0])
    with pytest.raises(idle.IdleError):
        idle.cycle_means(time[::-1], time, [0.0, 2.0])


def test_lost_share_scales_by_the_lost_x2_of_either_sign():
    assert idle.lost_share([0.030, 0.036], 0.033) == pytest.approx(1.0)
    assert idle.lost_share([-0.030, -0.036], -0.033) == pytest.approx(1.0)
    assert idle.lost_share([0.030, 0.036], -0.033) == pytest.approx(-1.0)
    assert idle.lost_share([0.0165], 0.033) == pytest.approx(0.5)
    assert idle.kept(idle.lost_share([0.004, -0.002], 0.033))
    assert not idle.kept(idle.lost_share([0.030, 0.036], 0.033))


def test_lost_share_rejects_garbled_input():
    with pytest.raises(idle.IdleError):
        idle.lost_share([0.03], 0.0)
    with pytest.raises(idle.IdleError):
        idle.lost_share([], 0.033)
    with pytest.raises(idle.IdleError):
        idle.lost_share([0.03, float("nan")], 0.033)
    with pytest.raises(idle.IdleError):
        idle.lost_share([0.03], float("inf"))
    with pytest.raises(idle.IdleError):
        idle.kept(float("nan"))
    with pytest.raises(idle.IdleError):
        idle.kept(None)


def test_worst_gap_picks_the_largest_pair_in_either_order():
    assert idle.worst_gap([0.1, 0.9, 0.2], [0.2, 0.1, 0.25]) == pytest.approx((0.8, 1))
    assert idle.worst_gap([0.2, 0.1, 0.25], [0.1, 0.9, 0.2]) == pytest.approx((0.8, 1))
    assert idle.worst_gap([0.9, 0.1, 0.2], [0.1, 0.2, 0.25]) == pytest.approx((0.8, 0))
    assert idle.worst_gap([0.1, 0.2, 0.9], [0.2, 0.25, 0.1]) == pytest.approx((0.8, 2))


def test_worst_gap_rejects_unequal_or_garbled_series():
    with pytest.raises(idle.IdleError):
        idle.worst_gap([0.1, 0.2], [0.1])
    with pytest.raises(idle.IdleError):
        idle.worst_gap([], [])
    with pytest.raises(idle.IdleError):
        idle.worst_gap([0.1, float("nan")], [0.1, 0.2])


# Dead zone

def test_dead_zone_counts_the_lost_levels_from_the_first():
    levels = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5]
    assert idle.dead_zone(levels, [0.9, 1.0, 0.8, 0.1, 0.0, -0.2]) == pytest.approx(1.0)
    assert idle.dead_zone(levels, [0.1] * 6) == pytest.approx(0.25)
    assert idle.dead_zone(levels, [1.0] * 6) == pytest.approx(1.75)
    # an isolated loss above the edge adds its own step
    assert idle.dead_zone(levels, [0.9, 0.1, 0.1, 0.1, 0.7, 0.1]) == pytest.approx(0.75)


def test_dead_zone_rejects_an_uneven_grid_or_garbled_shares():
    with pytest.raises(idle.IdleError):
        idle.dead_zone([0.25, 0.5, 1.0], [0.1, 0.1, 0.1])
    with pytest.raises(idle.IdleError):
        idle.dead_zone([0.5, 0.75, 1.0], [0.1, 0.1, 0.1])
    with pytest.raises(idle.IdleError):
        idle.dead_zone([0.5, 0.25], [0.1, 0.1])
    with pytest.raises(idle.IdleError):
        idle.dead_zone([0.25, 0.5], [0.1, float("nan")])
    with pytest.raises(idle.IdleError):
        idle.dead_zone([0.25, 0.5, 0.75], [0.1, 0.1])


def test_excess_is_the_mean_beyond_the_yardstick_in_whole_steps():
    assert idle.excess([1.25, 0.75], [0.5, 0.5], 0.25) == pytest.approx(0.5)
    assert idle.excess([0.5, 0.5], [1.25, 0.75], 0.25) == 0.0
    assert idle.excess([0.5, 0.75], [0.5, 0.5], 0.25) == pytest.approx(0.25)
    # less than half a step is within the grid's resolution
    assert idle.excess([0.5, 0.5, 0.75], [0.5, 0.5, 0.5], 0.25) == 0.0
    assert idle.excess([3.0], [0.5], 0.25) == pytest.approx(2.5)


def test_excess_rejects_garbled_zones():
    with pytest.raises(idle.IdleError):
        idle.excess([], [0.5], 0.25)
    with pytest.raises(idle.IdleError):
        idle.excess([0.5, float("nan")], [0.5], 0.25)
    with pytest.raises(idle.IdleError):
        idle.excess([0.5], [0.0], 0.25)
    with pytest.raises(idle.IdleError):
        idle.excess([0.5], [0.5], 0.0)


# Ideal loop

def test_ideal_loop_follows_a_dc_input_in_both_signs():
    for level in (0.3, -0.3):
        bits = ideal_loop.run(level, 1056)[32:]
        assert bits.mean() == pytest.approx(level, abs=0.01)


def test_ideal_loop_pulse_response_is_two_three_four():
    assert ideal_loop.pulse_response(k0=0.875, resonance=0.0) == pytest.approx([2.0, 3.0, 4.0])
    assert ideal_loop.pulse_response()[0] == pytest.approx(2.0 + ideal_loop.K0 - 0.875, abs=1e-3)


def test_ideal_loop_alternates_at_rest():
    assert list(ideal_loop.run(0.0, 6, first=1)) == [-1, 1, -1, 1, -1, 1]
    assert list(ideal_loop.run(0.0, 6, first=-1)) == [1, -1, 1, -1, 1, -1]


def test_ideal_loop_dead_zone_grows_with_the_direct_path():
    # From rest with the DAC high, the plan's k0 = 0.875 keeps 1 mV and the
    # k0 = 1.157 loses it, and no input is lost without the resonator
    low, low_x2 = ideal_loop.trajectory(1e-3, 2112, k0=0.875, first=1)
    high, high_x2 = ideal_loop.trajectory(1e-3, 2112, k0=1.157, first=1)
    bare = ideal_loop.run(1e-3, 2112, k0=1.157, resonance=0.0, first=1)[64:]
    lost = ideal_loop.lost_x2(1e-3)
    assert idle.kept(idle.lost_share(low_x2[64:], lost)) and idle.toggle_rate(low[64:]) < 0.75
    assert idle.lost_share(high_x2[64:], lost) == pytest.approx(1.0, abs=0.02)
    assert idle.toggle_rate(high[64:]) == 1.0
    assert idle.mean(bare) > 0


def test_ideal_loop_x2_means_match_a_fine_integration():
    # Euler steps of 1/2000 period through the same loop from its own bits
    level, k0, resonance = 0.3, 1.0, 0.01
    bits, means = ideal_loop.trajectory(level, 6, k0=k0, resonance=resonance, first=1)
    steps = 2000
    a = b = 0.0
    held = 1
    for index in range(6):
        area = 0.0
        for step in range(steps):
            if step == steps // 2:
                held = bits[index]
            area += b / steps
            a, b = a + (level - held - resonance * b) / steps, b + a / steps
        assert means[index] == pytest.approx(area, abs=2e-3 * max(1.0, abs(area)))


def test_lost_x2_is_the_level_over_the_resonance():
    assert ideal_loop.lost_x2(1e-3) == pytest.approx(1e-3 / ideal_loop.RESONANCE)
    assert ideal_loop.lost_x2(-1e-3) == pytest.approx(-0.3113, abs=1e-4)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.lost_x2(1e-3, resonance=0.0)


def test_matched_loop_gives_back_its_pulse_response():
    assert ideal_loop.matched([2.0, 3.0, 4.0], resonance=0.0) == pytest.approx((0.875, 2.0, 1.0))
    assert ideal_loop.matched(ideal_loop.pulse_response()) == pytest.approx((ideal_loop.K0, 2.0, 1.0))
    response = [1.911, 2.745, 3.704]
    k0, k1, k2 = ideal_loop.matched(response)
    assert ideal_loop.pulse_response(k0, k1, k2) == pytest.approx(response)
    # a stronger first sample is a stronger direct path alone
    assert ideal_loop.matched([2.011, 2.745, 3.704])[0] == pytest.approx(k0 + 0.1, abs=1e-9)


def test_matched_loop_rejects_garbled_responses():
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.matched([2.0, 3.0])
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.matched([2.0, float("nan"), 4.0])
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.matched([-2.0, -3.0, -4.0])


def test_ideal_loop_rejects_garbled_settings():
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(float("nan"), 10)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 0)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 10, first=2)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.1, 10, resonance=-1.0)


def test_ideal_loop_holds_a_prefix_for_its_cycles():
    # 0.3 for the first 8 cycles, then 0, leaves x2 where the mean of the
    # prefixed record would put it, and the bits follow the prefix first
    bits, x2 = ideal_loop.trajectory(0.0, 40, prefix=0.3, prefix_cycles=8, resonance=0.0, first=1)
    plain_bits, plain_x2 = ideal_loop.trajectory(0.3, 8, resonance=0.0, first=1)
    assert list(bits[:8]) == list(plain_bits)
    assert x2[:8] == pytest.approx(plain_x2)
    assert not np.allclose(x2[8:16], ideal_loop.trajectory(0.3, 16, resonance=0.0, first=1)[1][8:])
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.trajectory(0.0, 10, prefix=0.3, prefix_cycles=-1)
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.trajectory(0.0, 10, prefix=float("nan"), prefix_cycles=2)


def test_ideal_loop_takes_a_given_first_decision():
    assert ideal_loop.run(0.0, 3, decision=-1)[0] == -1
    assert ideal_loop.run(0.0, 3, decision=1)[0] == 1
    with pytest.raises(ideal_loop.LoopError):
        ideal_loop.run(0.0, 3, decision=0)
