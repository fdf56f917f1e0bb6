"""Tests of the trim search arithmetic."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import spice, trim  # noqa: E402

RC1 = trim.NOMINAL_RC["integrator1"]
RC2 = trim.NOMINAL_RC["integrator2"]


def ramp_time():
    return np.linspace(0.0, trim.STOP_TIME, 4001)


# slope
def test_slope_known_answer():
    time = ramp_time()
    assert trim.slope(time, 3e6 * time + 0.1, *trim.WINDOW) == pytest.approx(3e6, rel=1e-9)


def test_slope_sign():
    time = ramp_time()
    assert trim.slope(time, 0.9 - 2e6 * time, *trim.WINDOW) == pytest.approx(-2e6, rel=1e-9)


def test_slope_uses_window_only():
    time = ramp_time()
    value = np.where(time < trim.WINDOW[0], 0.0, 1e6 * (time - trim.WINDOW[0]))
    assert trim.slope(time, value, *trim.WINDOW) == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize(
    "time, value",
    [
        (np.linspace(0, trim.WINDOW[1] - 1e-9, 100), np.zeros(100)),  # ends before the window does
        (np.linspace(0, trim.STOP_TIME, 5), np.zeros(5)),  # too few points
        (ramp_time(), np.full(4001, np.nan)),  # not finite
        (ramp_time(), np.zeros(10)),  # shapes differ
        (np.array([]), np.array([])),  # empty
    ],
)
def test_slope_rejects_bad_waveforms(time, value):
    with pytest.raises(trim.TrimError):
        trim.slope(time, value, *trim.WINDOW)


def test_slope_rejects_empty_window():
    time = ramp_time()
    with pytest.raises(trim.TrimError):
        trim.slope(time, time, trim.WINDOW[1], trim.WINDOW[0])


# RC from two ramps
def test_rc_known_answer():
    rising = 0.1 / RC1
    assert trim.rc_from_slopes(0.1, rising, -rising) == pytest.approx(RC1, rel=1e-12)


def test_rc_cancels_drift():
    rising = 0.1 / RC2 + 4e4
    falling = -0.1 / RC2 + 4e4
    assert trim.rc_from_slopes(0.1, rising, falling) == pytest.approx(RC2, rel=1e-12)


def test_rc_not_off_by_two():
    rc = trim.rc_from_slopes(0.1, 1e6, -1e6)
    assert rc == pytest.approx(1e-7, rel=1e-12)


def test_rc_rejects_flipped_sign():
    with pytest.raises(trim.TrimError):
        trim.rc_from_slopes(0.1, -1e6, 1e6)


@pytest.mark.parametrize(
    "step, rising, falling",
    [(0.0, 1e6, -1e6), (-0.1, 1e6, -1e6), (0.1, math.nan, -1e6), (0.1, 1e6, math.inf), (0.1, "1e6", -1e6), (0.1, None, -1e6)],
)
def test_rc_rejects_bad_input(step, rising, falling):
    with pytest.raises(trim.TrimError):
        trim.rc_from_slopes(step, rising, falling)


# ratio and error
def test_ratio_and_error():
    assert trim.rc_ratio(2 * RC1, RC1) == pytest.approx(2.0)
    assert trim.error_pct(1.05) == pytest.approx(5.0)
    assert trim.error_pct(0.95) == pytest.approx(-5.0)


@pytest.mark.parametrize("rc, nominal", [(0.0, RC1), (-RC1, RC1), (RC1, 0.0), (math.nan, RC1)])
def test_ratio_rejects_bad_input(rc, nominal):
    with pytest.raises(trim.TrimError):
        trim.rc_ratio(rc, nominal)


def test_error_rejects_bad_input():
    with pytest.raises(trim.TrimError):
        trim.error_pct(math.nan)


# code choice
def test_nearest_code_known_answer():
    ratios = [0.82 + 0.07 * code for code in range(8)]
    assert trim.nearest_code(ratios) == 3


def test_nearest_code_both_orders():
    ratios = [1.30, 1.21, 1.12, 1.04, 0.97, 0.90, 0.83, 0.76]
    assert trim.nearest_code(ratios) == 4
    assert trim.nearest_code(list(reversed(ratios))) == 3


def test_nearest_code_unequal_sides():
    assert trim.nearest_code([0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 1.04, 1.2]) == 5
    assert trim.nearest_code([0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.04, 1.2]) == 6


def test_nearest_code_tie_goes_low():
    ratios = [0.5, 0.625, 0.75, 0.875, 1.125, 1.25, 1.375, 1.5]
    assert trim.nearest_code(ratios) == 3
    assert trim.nearest_code(list(reversed(ratios))) == 3


def test_nearest_code_out_of_range_ends():
    assert trim.nearest_code([1.1 + 0.07 * code for code in range(8)]) == 0
    assert trim.nearest_code([0.5 + 0.05 * code for code in range(8)]) == 7


@pytest.mark.parametrize(
    "ratios",
    [[1.0] * 7, [1.0] * 9, [], [1.0] * 7 + [math.nan], [1.0] * 7 + ["1.0"], [1.0] * 7 + [-1.0], [1.0] * 7 + [None]],
)
def test_nearest_code_rejects_bad_input(ratios):
    with pytest.raises(trim.TrimError):
        trim.nearest_code(ratios)


# trim bits
def test_bits():
    assert trim.bits(0) == [0, 0, 0]
    assert trim.bits(3) == [1, 1, 0]
    assert trim.bits(6) == [0, 1, 1]
    assert trim.bits(7) == [1, 1, 1]


@pytest.mark.parametrize("code", [-1, 8, 2.5])
def test_bits_rejects_bad_code(code):
    with pytest.raises(trim.TrimError):
        trim.bits(code)


# waveform file
def write_ramps(path, rc1, rc2, drift=0.0, columns=None):
    time = ramp_time()
    rise1 = trim.STEP_VOLTS / rc1
    rise2 = trim.STEP_VOLTS / rc2
    data = {
        "v(o1pp)": 0.9 + (rise1 / 2 + drift) * time,
        "v(o1np)": 0.9 - (rise1 / 2) * time,
        "v(o1pn)": 0.9 - (rise1 / 2 - drift) * time,
        "v(o1nn)": 0.9 + (rise1 / 2) * time,
        "v(o2pp)": 0.9 + (rise2 / 2) * time,
        "v(o2np)": 0.9 - (rise2 / 2) * time,
        "v(o2pn)": 0.9 - (rise2 / 2) * time,
        "v(o2nn)": 0.9 + (rise2 / 2) * time,
    }
    names = ["time"] + [name for name in data if columns is None or name in columns]
    rows = [time] + [data[name] for name in names[1:]]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*rows)]
    path.write_text("\n".join(lines) + "\n")


def test_ratios_from_file_known_answer(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramps(path, 1.1 * RC1, 0.9 * RC2, drift=3e4)
    ratios = trim.ratios_from_file(path)
    assert ratios["integrator1"] == pytest.approx(1.1, rel=1e-6)
    assert ratios["integrator2"] == pytest.approx(0.9, rel=1e-6)


def test_ratios_from_file_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        trim.ratios_from_file(tmp_path / "absent.txt")


def test_ratios_from_file_garbled(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(o1pp)\n0.0 0.9\n1e-9 garbage\n")
    with pytest.raises(spice.SimulationError):
        trim.ratios_from_file(path)


def test_ratios_from_file_missing_column(tmp_path):
    path = tmp_path / "ramp.txt"
    write_ramps(path, RC1, RC2, columns=["v(o1pp)", "v(o1np)", "v(o1pn)", "v(o1nn)"])
    with pytest.raises(trim.TrimError):
        trim.ratios_from_file(path)


# midway passive case
RATIOS = [(0.755 + 0.07 * code) / 0.97 for code in range(8)]


def test_midway_scale_puts_the_pair_either_side_of_nominal():
    scale, code = trim.midway_scale(RATIOS, 0, colder=True, margin=0)
    assert 1 - scale * RATIOS[0] == pytest.approx(scale * RATIOS[1] - 1)
    assert scale * RATIOS[0] < 1 < scale * RATIOS[1]


def test_midway_scale_leans_towards_the_code_that_drift_makes_worse():
    # Cold lowers the resistors, so the code that leaves RC low is the worse one
    scale, code = trim.midway_scale(RATIOS, 0, colder=True)
    assert code == 0
    assert scale * RATIOS[0] < 1
    assert trim.nearest_code([scale * r for r in RATIOS]) == 0
    scale, code = trim.midway_scale(RATIOS, 0, colder=False)
    assert code == 1
    assert scale * RATIOS[1] > 1
    assert trim.nearest_code([scale * r for r in RATIOS]) == 1


def test_midway_scale_stays_inside_the_range_at_the_top_code():
    scale, code = trim.midway_scale(RATIOS, 7, colder=True)
    assert code == 6
    scale, code = trim.midway_scale(RATIOS, 7, colder=False)
    assert code == 7


def test_midway_scale_rejects_garbled_ratios():
    with pytest.raises(trim.TrimError):
        trim.midway_scale(RATIOS[:7], 0, colder=True)
    with pytest.raises(trim.TrimError):
        trim.midway_scale(list(reversed(RATIOS)), 0, colder=True)
    with pytest.raises(trim.TrimError):
        trim.midway_scale(RATIOS[:6] + [float("nan"), 0.9], 0, colder=True)
    with pytest.raises(trim.TrimError):
        trim.midway_scale(RATIOS, 8, colder=True)
