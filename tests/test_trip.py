"""Tests of the trip search and edge timing."""

import math

import numpy as np
import pytest

from sim.trip import Decision, TripError, bisect, crossing, decision, margin, read_decisions, replay, search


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


def search_records(trip_point, count=12, low=-50e-3, high=50e-3, vddd=1.8, preset=False, above=True):
    """Return the decisions that the deck's search would echo for an ideal comparator."""
    records = []
    outputs = {True: (vddd, 0.0), False: (0.0, vddd)}
    for index in range(count):
        level = low if index == 0 else high if index == 1 else 0.5 * (low + high)
        answer = level > trip_point
        records.append(Decision(level, *outputs[preset], *outputs[answer == above]))
        if index > 1:
            if answer:
                high = level
            else:
                low = level
    return records


@pytest.mark.parametrize("trip_point", [3.37e-3, -17.2e-3])
def test_replay_finds_known_trip(trip_point):
    point, resolution = replay(search_records(trip_point), -50e-3, 50e-3, 1.8)
    assert resolution == pytest.approx(100e-3 / 2**10 / 2)
    assert abs(point - trip_point) <= resolution


def test_replay_agrees_with_bisect():
    decide, _ = comparator(-4.1e-3)
    assert replay(search_records(-4.1e-3), -50e-3, 50e-3, 1.8) == bisect(decide, -50e-3, 50e-3)


@pytest.mark.parametrize("preset", [False, True])
@pytest.mark.parametrize("above", [False, True])
def test_replay_follows_the_preset_and_the_sense(preset, above):
    records = search_records(0.3e-3, count=16, low=-10e-3, high=10e-3, preset=preset, above=above)
    point, resolution = replay(records, -10e-3, 10e-3, 1.8, count=16, preset=preset, above=above)
    assert resolution == pytest.approx(20e-3 / 2**14 / 2)
    assert abs(point - 0.3e-3) <= resolution
    with pytest.raises(TripError, match=f"leave {'OUTN' if preset else 'OUTP'} high"):
        replay(records, -10e-3, 10e-3, 1.8, count=16, preset=not preset, above=above)
    with pytest.raises(TripError, match="sense flipped"):
        replay(records, -10e-3, 10e-3, 1.8, count=16, preset=preset, above=not above)


def test_replay_takes_the_levels_to_six_digits():
    records = [record._replace(level=float(f"{record.level:.6g}")) for record in search_records(-4.1e-3)]
    assert replay(records, -50e-3, 50e-3, 1.8) == replay(search_records(-4.1e-3), -50e-3, 50e-3, 1.8)
    times = search_records(196e-12, low=-0.3e-9, high=0.9e-9)
    printed = [record._replace(level=float(f"{record.level:.6g}")) for record in times]
    point, resolution = replay(printed, -0.3e-9, 0.9e-9, 1.8)
    assert abs(point - 196e-12) <= resolution


def test_replay_catches_a_level_off_by_the_last_step():
    records = search_records(196e-12, low=-0.3e-9, high=0.9e-9)
    records[-1] = records[-1]._replace(level=records[-1].level + 1.2e-9 / 2**11)
    with pytest.raises(TripError, match="bisection asks"):
        replay(records, -0.3e-9, 0.9e-9, 1.8)


def test_replay_catches_a_wrong_level():
    records = search_records(3.37e-3)
    records[5] = records[5]._replace(level=-records[5].level)
    with pytest.raises(TripError, match="bisection asks"):
        replay(records, -50e-3, 50e-3, 1.8)


def test_replay_catches_a_swapped_bracket():
    records = search_records(3.37e-3)
    records[0], records[1] = records[1], records[0]
    with pytest.raises(TripError):
        replay(records, -50e-3, 50e-3, 1.8)


def test_replay_catches_a_failed_preset():
    records = search_records(3.37e-3)
    records[7] = records[7]._replace(preset_outp=1.8, preset_outn=0.0)
    with pytest.raises(TripError, match="preset"):
        replay(records, -50e-3, 50e-3, 1.8)


def test_replay_catches_an_unresolved_decision():
    records = search_records(3.37e-3)
    records[-1] = records[-1]._replace(outp=0.9, outn=0.9)
    with pytest.raises(TripError, match="unresolved"):
        replay(records, -50e-3, 50e-3, 1.8)


@pytest.mark.parametrize("count", [0, 11, 13])
def test_replay_needs_exactly_the_search(count):
    records = search_records(3.37e-3, count=count)
    with pytest.raises(TripError):
        replay(records, -50e-3, 50e-3, 1.8)


def test_search_runs_the_caller_lines_and_reads_the_given_outputs():
    text = search("probe_run", -3e-10, 9e-10, 12, "alter @vx[dc] = $&level\ntran 1e-09 5e-08",
                  ("cmpp", "cmpn"), 3.5e-08)
    lines = [line.strip() for line in text.splitlines()]
    assert lines[:4] == ["let low = -3e-10", "let high = 9e-10", "let count = 0", "while count lt 12"]
    assert text.count("\n  alter @vx[dc] = $&level\n  tran 1e-09 5e-08\n") == 1
    assert "meas tran preset_outp find v(cmpp) at=3.5e-08" in lines
    assert "meas tran preset_outn find v(cmpn) at=3.5e-08" in lines
    assert "let outn = v(cmpn)[length(v(cmpn)) - 1]" in lines
    assert "echo probe_run $&count $&level $&preset_outp $&preset_outn $&outp $&outn" in lines
    assert lines[-1] == "end"


@pytest.mark.parametrize("above, higher", [(True, "if outp gt outn"), (False, "if outn gt outp")])
def test_search_moves_the_upper_end_on_the_given_side(above, higher):
    lines = [line.strip() for line in search("t", -1, 1, 4, "tran 1n 2n", ("p", "n"), 1e-9, above).splitlines()]
    index = lines.index(higher)
    assert lines[index + 1] == "let const.high = level"
    assert lines[index + 3] == "let const.low = level"


LOG = """No. of Data Rows : 501
trip_decision 0 -0.05 9.65181E-07 1.8 1.60027E-06 1.80001
trip_decision 1 0.05 9.65281E-07 1.8 1.8 -1.25495E-05
"""


def test_read_decisions_parses_the_log():
    decisions = read_decisions(LOG, "trip_decision")
    assert decisions == [
        Decision(-0.05, 9.65181e-07, 1.8, 1.60027e-06, 1.80001),
        Decision(0.05, 9.65281e-07, 1.8, 1.8, -1.25495e-05),
    ]


@pytest.mark.parametrize("log", [
    "",
    "trip_decisions 0 -0.05 0 1.8 0 1.8\n",
    "trip_decision 0 -0.05 0 1.8 0\n",
    "trip_decision 0 -0.05 0 1.8 0 nan\n",
    "trip_decision 0 -0.05 0 1.8 0 x\n",
    "trip_decision 1 -0.05 0 1.8 0 1.8\n",
    LOG.replace("decision 1", "decision 0"),
])
def test_read_decisions_rejects_missing_or_garbled_lines(log):
    with pytest.raises(TripError):
        read_decisions(log, "trip_decision")


@pytest.mark.parametrize("delays", [[0.7, 1.2], [1.2, 0.7]])
def test_margin_takes_the_longest_delay(delays):
    assert margin(8, delays) == pytest.approx(6.8)


@pytest.mark.parametrize("delays", [[], [0.7, math.nan], [0.7, None]])
def test_margin_rejects_missing_delays(delays):
    with pytest.raises(TripError):
        margin(8, delays)
