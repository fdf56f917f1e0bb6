"""Tests of the model-parameter measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import blocks, spice, trip  # noqa: E402

PERIOD = 31.25e-9
HIGH, LOW = 1.39, 0.41


def ramp_wave(time, start, level, events, length):
    """Piecewise-linear wave from level, moving to each (time, level) of events over length."""
    points_t, points_v = [time[0]], [level]
    for at, target in events:
        points_t += [at - length / 2, at + length / 2]
        points_v += [points_v[-1], target]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def rc_response(time, conductances, sources, capacitance, start):
    """Node voltage of C dv/dt = sum of g (u - v), integrated by the trapezoidal rule."""
    total = sum(conductances)
    drive = sum(g * u for g, u in zip(conductances, sources))
    v = np.empty_like(time)
    v[0] = start
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        v[k] = ((capacitance / step - total / 2) * v[k - 1] + (drive[k] + drive[k - 1]) / 2) / (
            capacitance / step + total / 2)
    return v


# conductance
def test_conductance_known_answer():
    assert blocks.conductance(1e-6, -1e-6, 0.1, -0.1) == pytest.approx(1e-5, rel=1e-12)


def test_conductance_sign_follows_the_currents():
    assert blocks.conductance(-3e-8, 3e-8, 0.1, -0.1) == pytest.approx(-3e-7, rel=1e-12)
    assert blocks.conductance(-1e-6, 1e-6, -0.1, 0.1) == pytest.approx(1e-5, rel=1e-12)


@pytest.mark.parametrize("arguments", [(1e-6, -1e-6, 0.1, 0.1), (None, 0, 0.1, -0.1), ("x", 0, 1, 0),
                                       (float("nan"), 0, 1, 0)])
def test_conductance_rejects_bad_points(arguments):
    with pytest.raises(blocks.BlockError):
        blocks.conductance(*arguments)


# hold table
def hold_curve(x):
    return 0.4e-3 + x / 1400 + 2e-4 * x ** 5


def test_hold_table_known_answer():
    x = np.linspace(-1.75, 1.75, 3501)
    targets = np.linspace(-1.4, 1.4, 29)
    table = blocks.hold_table(x, hold_curve(x), targets)
    assert table == pytest.approx(hold_curve(targets), abs=1e-8)


def test_hold_table_ignores_the_sweep_beyond_the_targets():
    x = np.linspace(-1.75, 1.75, 3501)
    x[-5:] = x[-6]
    x[:3] = x[3] + 1e-3
    targets = np.linspace(-1.4, 1.4, 29)
    assert blocks.hold_table(x, hold_curve(x), targets) == pytest.approx(hold_curve(targets), abs=1e-8)


@pytest.mark.parametrize("x", [
    np.linspace(-1.2, 1.2, 101),  # short of the table
    np.linspace(1.75, -1.75, 101),  # falling output, a swapped sign
    np.r_[np.linspace(-1.75, 0.2, 50), np.linspace(0.1, 1.75, 51)],  # folds back
    np.r_[np.linspace(-1.75, 1.75, 100), np.nan],  # garbled
])
def test_hold_table_rejects_bad_sweeps(x):
    with pytest.raises(blocks.BlockError):
        blocks.hold_table(x, np.zeros_like(x), np.linspace(-1.4, 1.4, 29))


def test_hold_table_rejects_unequal_lengths():
    with pytest.raises(blocks.BlockError):
        blocks.hold_table(np.linspace(-2, 2, 10), np.zeros(9), [0.0])


# first stage
SATURATION = 0.117
TAIL = 168e-6


def pair_current(v):
    return TAIL * np.tanh(v / SATURATION) + 3e-6


def test_first_stage_known_answer():
    v = np.linspace(-0.4, 0.4, 33)
    fine = np.array([-1e-3, 0.0, 1e-3])
    table = blocks.first_stage(v, pair_current(v), fine, pair_current(fine))
    assert table == pytest.approx(SATURATION * np.tanh(v / SATURATION), rel=1e-4, abs=1e-9)
    assert table[16] == pytest.approx(0.0, abs=1e-12)
    assert table[-1] == pytest.approx(0.117, rel=0.01)


@pytest.mark.parametrize("change", ["flipped", "off_centre", "short", "garbled"])
def test_first_stage_rejects_bad_sweeps(change):
    v = np.linspace(-0.4, 0.4, 33)
    fine = np.array([-1e-3, 0.0, 1e-3])
    current, fine_current = pair_current(v), pair_current(fine)
    if change == "flipped":
        current, fine_current = -current, -fine_current
    elif change == "off_centre":
        fine = fine + 5e-4
    elif change == "short":
        current = current[:-1]
    else:
        current[3] = np.inf
    with pytest.raises(blocks.BlockError):
        blocks.first_stage(v, current, fine, fine_current)


# summing-node step response
def two_pole(time, edge, fast, slow, share):
    """Step response with a fast pole and a slow tail of share, from edge."""
    after = np.clip(time - edge, 0, None)
    return 1 - (1 - share) * np.exp(-after / fast) - share * np.exp(-after / slow)


def test_step_response_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    target = np.where(time < 5e-9, 0.02, -0.08)
    v = 0.02 - 0.1 * two_pole(time, 5e-9, 0.3e-9, 2e-9, 0.2)
    table = blocks.step_response(time, v, target, 5e-9)
    grid = np.arange(blocks.RESPONSE_POINTS) * blocks.RESPONSE_STEP
    assert table.size == 96
    assert table == pytest.approx(two_pole(grid, 0, 0.3e-9, 2e-9, 0.2), abs=2e-3)
    assert table[8] == pytest.approx(1 - 0.8 * math.exp(-8 * blocks.RESPONSE_STEP / 0.3e-9)
                                     - 0.2 * math.exp(-8 * blocks.RESPONSE_STEP / 2e-9), abs=2e-3)


def test_step_response_rejects_a_slow_or_short_or_still_record():
    time = np.linspace(0, 20e-9, 20001)
    target = np.where(time < 5e-9, 0.02, -0.08)
    slow = 0.02 - 0.1 * two_pole(time, 5e-9, 0.3e-9, 8e-9, 0.3)
    with pytest.raises(blocks.BlockError):
        blocks.step_response(time, slow, target, 5e-9)
    short = time < 12e-9
    fast = 0.02 - 0.1 * two_pole(time, 5e-9, 0.3e-9, 2e-9, 0.2)
    with pytest.raises(blocks.BlockError):
        blocks.step_response(time[short], fast[short], target[short], 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_response(time, fast, np.full_like(time, 0.02), 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.step_response(time, fast[:-1], target, 5e-9)



# regeneration
OVERDRIVES = np.array([0.5e-3, 0.5e-3, 1e-3, 1e-3, 2e-3, 2e-3])


def test_regeneration_known_answer():
    delays = 1.25e-9 + 60e-12 * np.log(1e-3 / OVERDRIVES)
    t1, tau = blocks.regeneration(OVERDRIVES, delays)
    assert t1 == pytest.approx(1.25e-9, rel=1e-9)
    assert tau == pytest.approx(60e-12, rel=1e-9)


def test_regeneration_rejects_a_delay_that_falls_with_the_overdrive():
    delays = 1.25e-9 - 60e-12 * np.log(1e-3 / OVERDRIVES)
    with pytest.raises(blocks.BlockError):
        blocks.regeneration(OVERDRIVES, delays)


@pytest.mark.parametrize("overdrives, delays", [
    ([1e-3, 1e-3], [1e-9, 1.1e-9]),  # one overdrive
    ([1e-3, -2e-3], [1e-9, 0.9e-9]),  # negative overdrive
    ([1e-3, 2e-3], [1e-9]),  # unequal lengths
    ([1e-3, 2e-3], [1e-9, float("nan")]),
])
def test_regeneration_rejects_bad_input(overdrives, delays):
    with pytest.raises(blocks.BlockError):
        blocks.regeneration(overdrives, delays)


# levels and sampling
def test_levels_known_answer():
    assert blocks.levels([1.39, 0.41, 1.391, 0.409]) == pytest.approx((1.3905, 0.4095))
    assert blocks.levels([0.409, 1.391, 0.41, 1.39]) == pytest.approx((1.3905, 0.4095))


def test_levels_reject_one_level():
    with pytest.raises(blocks.BlockError):
        blocks.levels([1.39, 1.39, 1.38])


def test_sampled_rejects_times_outside_the_record():
    with pytest.raises(blocks.BlockError):
        blocks.sampled([0, 1, 2], [0, 1, 2], [2.5])
    assert blocks.sampled([0, 1, 2], [0, 1, 4], [1.5])[0] == pytest.approx(2.5)


# edge timing
CLOCK_FALLS = np.array([20e-9, 20e-9 + PERIOD, 20e-9 + 2 * PERIOD, 20e-9 + 3 * PERIOD])
SLOPE = 0.13e-9 / 0.8


def drive_wave(time, rise, fall, transition=SLOPE, start=LOW):
    events = [(CLOCK_FALLS[0] + rise, HIGH), (CLOCK_FALLS[1] + fall, LOW),
              (CLOCK_FALLS[2] + rise, HIGH), (CLOCK_FALLS[3] + fall, LOW)]
    return ramp_wave(time, time[0], start, events, transition)


def test_edge_timing_known_answer():
    time = np.linspace(0, 131e-9, 131001)
    rise, fall, transition = blocks.edge_timing(time, drive_wave(time, 0.55e-9, 0.62e-9), CLOCK_FALLS, HIGH, LOW)
    assert rise == pytest.approx(0.55e-9, abs=2e-12)
    assert fall == pytest.approx(0.62e-9, abs=2e-12)
    assert transition == pytest.approx(0.13e-9, abs=2e-12)


def test_edge_timing_skips_the_supply_ramp():
    time = np.linspace(0, 131e-9, 131001)
    drive = drive_wave(time, 0.55e-9, 0.62e-9)
    drive[time < 2e-9] = np.linspace(0, LOW, np.count_nonzero(time < 2e-9))
    rise, _, transition = blocks.edge_timing(time, drive, CLOCK_FALLS, HIGH, LOW)
    assert rise == pytest.approx(0.55e-9, abs=2e-12)
    assert transition == pytest.approx(0.13e-9, abs=2e-12)


def test_edge_timing_rejects_late_and_missing_edges():
    time = np.linspace(0, 131e-9, 131001)
    with pytest.raises(blocks.BlockError):
        blocks.edge_timing(time, drive_wave(time, 10e-9, 0.6e-9), CLOCK_FALLS, HIGH, LOW)
    with pytest.raises(blocks.BlockError):
        blocks.edge_timing(time, np.full_like(time, LOW), CLOCK_FALLS, HIGH, LOW)
    with pytest.raises(blocks.BlockError):
        blocks.edge_timing(time, drive_wave(time, 0.5e-9, 0.6e-9), CLOCK_FALLS, LOW, HIGH)


# feedback sign
def test_feedback_sign():
    assert blocks.feedback_sign([0.05, -0.1, 0.02], [-0.98, 0.98, -0.98]) == -1
    assert blocks.feedback_sign([0.05, -0.1], [0.98, -0.98]) == 1


@pytest.mark.parametrize("decisions, drives", [([0.05, -0.1], [-0.98, -0.98]), ([0.05], [-0.98, 0.98])])
def test_feedback_sign_rejects_mixed_or_unequal(decisions, drives):
    with pytest.raises(blocks.BlockError):
        blocks.feedback_sign(decisions, drives)


# echoed points
NAMES = ("i1", "i2")


def test_read_points():
    log = "noise\ndc_point in_plus 1.0E-06 -2.5E-08\ndc_point in_minus -1.0E-06 2.5E-08\n"
    points = blocks.read_points(log, "dc_point", NAMES)
    assert points["in_plus"] == {"i1": 1e-6, "i2": -2.5e-8}
    assert points["in_minus"]["i1"] == -1e-6


@pytest.mark.parametrize("log", [
    "nothing here\n",
    "dc_point in_plus 1.0E-06\n",
    "dc_point in_plus 1.0E-06 2\ndc_point in_plus 1.0E-06 2\n",
    "dc_point in_plus 1.0E-06 nan\n",
    "dc_point in_plus 1.0E-06 abc\n",
])
def test_read_points_rejects_garbled_logs(log):
    with pytest.raises(blocks.BlockError):
        blocks.read_points(log, "dc_point", NAMES)


# decks
@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.71")
    return tmp_path


def test_deck_takes_the_corner(corner):
    (corner / "bench.sp").write_text(
        "* Title\n.include cells/integrator.spice\nVDDA vdda 0 {vdd}\n"
        "Vclk c 0 PULSE(0 {vddd} 5n {clk_edge/0.8})\n.control\nop\n.endc\n.end\n")
    text = blocks.deck("bench.sp")
    assert "Title" not in text and ".end\n" not in text + "\n"
    assert "VDDA vdda 0 1.71" in text
    assert "PULSE(0 1.71 5n {clk_edge/0.8})" in text
    assert f".include {blocks.modulator.ROOT / 'cells' / 'integrator.spice'}" in text
    assert blocks.netlist("bench.sp").rstrip().endswith("PULSE(0 1.71 5n {clk_edge/0.8})")


def test_deck_fails_without_its_parameter_or_file(corner):
    (corner / "bench.sp").write_text("* Title\nVDDA vdda 0 {vbat}\n")
    with pytest.raises(spice.SimulationError):
        blocks.deck("bench.sp")
    with pytest.raises(blocks.BlockError):
        blocks.deck("missing.sp")
    (corner / "two.sp").write_text("* Title\n.control\n.endc\n.control\n.endc\n")
    with pytest.raises(blocks.BlockError):
        blocks.netlist("two.sp")


# quantizer transient
EDGE = 0.25e-9
CLK_TO_SAMPLE = 0.174e-9


def quantizer_record(sign=-1):
    """CLK, the comparator's clock, a summing node that alternates and both DACs' drives."""
    time = np.linspace(0, 131e-9, 262001)
    rises = 5e-9 + EDGE / 2 + PERIOD * np.arange(5)
    falls = rises + PERIOD / 2
    clock = ramp_wave(time, 0, 0.0, sorted([(t, 1.8) for t in rises] + [(t, 0.0) for t in falls]), EDGE)
    internal = ramp_wave(time, 0, 0.0, sorted([(t + CLK_TO_SAMPLE, 1.8) for t in rises]
                                              + [(t + CLK_TO_SAMPLE, 0.0) for t in falls]), 0.1e-9)
    decisions = [1, -1, 1, -1, 1]
    summing = ramp_wave(time, 0, 0.05, [(t - 5e-9, 0.05 * d) for t, d in zip(rises[1:], decisions[1:])], 0.5e-9)
    data = {"time": time, "v(clk)": clock, "v(xq.xcmp.clki)": internal,
            "v(sump)": 0.9 + summing / 2, "v(sumn)": 0.9 - summing / 2}
    for cell, rise, fall in (("xdac", 0.56e-9, 0.63e-9), ("xdk0", 0.59e-9, 0.60e-9)):
        for side, polarity, skew in (("p", sign, 0.0), ("n", -sign, 0.02e-9)):
            events = []
            for t, decision in zip(falls, decisions):
                target = HIGH if polarity * decision > 0 else LOW
                events.append((t + skew + (rise if target == HIGH else fall), target))
            start = LOW if polarity > 0 else HIGH
            data[f"v(xq.{cell}.drv{side})"] = ramp_wave(time, 0, start, events, SLOPE)
    return data


def test_quantizer_timing_known_answer():
    values = blocks.quantizer_timing(quantizer_record(), 1.8)
    assert values["clk_to_sample_s"] == pytest.approx(CLK_TO_SAMPLE, abs=2e-12)
    assert values["dac_p_rise_delay_s"] == pytest.approx(0.56e-9, abs=2e-12)
    assert values["dac_p_fall_delay_s"] == pytest.approx(0.63e-9, abs=2e-12)
    assert values["dac_n_rise_delay_s"] == pytest.approx(0.58e-9, abs=2e-12)
    assert values["dac_n_fall_delay_s"] == pytest.approx(0.65e-9, abs=2e-12)
    assert values["dac0_p_rise_delay_s"] == pytest.approx(0.59e-9, abs=2e-12)
    assert values["dac_transition_s"] == pytest.approx(0.13e-9, abs=2e-12)
    assert values["dac_high_v"] == pytest.approx(HIGH) and values["dac_low_v"] == pytest.approx(LOW)


def test_quantizer_timing_rejects_a_drive_that_follows_the_decision():
    with pytest.raises(blocks.BlockError):
        blocks.quantizer_timing(quantizer_record(sign=1), 1.8)


def test_quantizer_timing_rejects_a_missing_waveform():
    data = quantizer_record()
    del data["v(xq.xdk0.drvn)"]
    with pytest.raises(blocks.BlockError):
        blocks.quantizer_timing(data, 1.8)


# summing-node step from the quantizer transient
def summer_record(time):
    conductances = {"g_s1_s": 3.18e-5, "g_s2_s": 5.30e-5, "g_s0_s": 6.62e-6}
    x2 = ramp_wave(time, 0, 0.1, [(28.1e-9, -0.1), (59.35e-9, 0.1)], 0.2e-9)
    vk = np.full_like(time, -0.98)
    g = tuple(conductances.values())
    target = (g[1] * x2 + g[2] * vk) / sum(g)
    v = target[0] + np.zeros_like(time)
    for edge, change in ((28.1e-9, -0.2), (59.35e-9, 0.2)):
        v = v + change * g[1] / sum(g) * two_pole(time, edge, 0.3e-9, 2e-9, 0.1)
    data = {"time": time, "v(sump)": 0.9 + v / 2, "v(sumn)": 0.9 - v / 2, "v(x1p)": np.full_like(time, 0.9),
            "v(x1n)": np.full_like(time, 0.9), "v(x2p)": 0.9 + x2 / 2, "v(x2n)": 0.9 - x2 / 2,
            "v(xq.xdk0.drvp)": 0.9 + vk / 2, "v(xq.xdk0.drvn)": 0.9 - vk / 2}
    return data, conductances


def test_summer_response_known_answer():
    time = np.linspace(0, 75e-9, 75001)
    data, conductances = summer_record(time)
    table = blocks.summer_response(data, conductances)
    grid = np.arange(blocks.RESPONSE_POINTS) * blocks.RESPONSE_STEP
    assert table == pytest.approx(two_pole(grid, 0, 0.3e-9, 2e-9, 0.1), abs=2e-3)

    # a record with one step only fails
    data["v(x2p)"] = np.where(time < 40e-9, 0.95, 0.85)
    data["v(x2n)"] = np.full_like(time, 0.9)
    with pytest.raises(blocks.BlockError):
        blocks.summer_response(data, conductances)


def test_summer_response_rejects_steps_that_disagree():
    time = np.linspace(0, 75e-9, 75001)
    data, conductances = summer_record(time)
    data["v(sump)"] = data["v(sump)"] + np.where(time > 59.35e-9, 0.01 * np.exp(-(time - 59.35e-9) / 1e-9), 0)
    with pytest.raises(blocks.BlockError):
        blocks.summer_response(data, conductances)


def test_keys_are_unique():
    assert len(set(blocks.KEYS)) == len(blocks.KEYS) == 49
    assert all(math.isfinite(value) for value in (blocks.DRIVE, blocks.HOLD_SPAN))


# comparator memory
def recorded_search(point, preset_high, vddd=1.8):
    """Decisions of a bisection on a comparator that trips at point, after presets on one side."""
    decisions = []

    def decide(level):
        high = level > point
        preset = (vddd, 0.0) if preset_high else (0.0, vddd)
        decisions.append(trip.Decision(level, *preset, *((vddd, 0.0) if high else (0.0, vddd))))
        return high

    trip.bisect(decide, -blocks.MEMORY_BRACKET, blocks.MEMORY_BRACKET, decisions=blocks.MEMORY_DECISIONS)
    return decisions


def memory_replay(decisions, preset_high):
    return trip.replay(decisions, -blocks.MEMORY_BRACKET, blocks.MEMORY_BRACKET, 1.8,
                       count=blocks.MEMORY_DECISIONS, preset=preset_high)


def test_memory_replay_known_answer():
    for point, high in ((0.3e-3, True), (-0.2e-3, False)):
        found, resolution = memory_replay(recorded_search(point, high), high)
        assert resolution == pytest.approx(20e-3 / 2**14 / 2)
        assert found == pytest.approx(point, abs=2e-6)


def test_memory_replay_rejects_a_preset_on_the_wrong_side_or_a_short_search():
    decisions = recorded_search(0.3e-3, True)
    with pytest.raises(trip.TripError, match="preset"):
        memory_replay(decisions, False)
    with pytest.raises(trip.TripError, match="stopped after 15"):
        memory_replay(decisions[:-1], True)
    with pytest.raises(trip.TripError, match="beyond"):
        memory_replay(decisions + decisions[-1:], True)
