"""Tests of the bitstream sampling and the testbench sources."""

import numpy as np
import pytest

from sim import modulator


def dout_record(levels, vddd=1.8):
    """DOUT changing half a period after each rising edge, as the retimer drives it."""
    time = [0.0]
    value = [0.0]
    for index, level in enumerate(levels):
        change = modulator.FIRST_EDGE + (index + 0.5) * modulator.PERIOD
        time += [change, change + 100e-12]
        value += [value[-1], vddd * level]
    time.append(time[-1] + 2 * modulator.PERIOD)
    value.append(value[-1])
    return {"time": np.array(time), "v(dout)": np.array(value), "v(vddd)": np.full(len(time), vddd)}


def test_bits_take_each_decision_at_the_next_edge():
    levels = [1, 0, 0, 1, 1, 1, 0, 1]
    data = dout_record(levels)
    bits = modulator.bits(data, len(levels) + 1)[1:]
    assert list(bits) == [1 if level else -1 for level in levels]


def test_bits_do_not_follow_a_swapped_edge():
    # Sampling half a period late would read the following decision
    levels = [1, 0, 1, 0]
    data = dout_record(levels)
    bits = modulator.bits(data, len(levels) + 1)[1:]
    assert list(bits) != [-1, 1, -1, 1]


def test_bits_reject_a_garbled_record():
    data = dout_record([1, 0])
    data["v(dout)"] = data["v(dout)"][:-1]
    with pytest.raises(ValueError):
        modulator.bits(data, 3)


def test_dc_input_is_differential_around_vcm():
    text = modulator.dc_input(0.3)
    assert f"{modulator.VCM + 0.15}" in text
    assert f"{modulator.VCM - 0.15}" in text


def test_branches_count_the_bias_current_as_delivered():
    data = {f"v({name})": np.ones(3) for name in modulator.SUPPLY_PINS}
    data.update({f"i(v{name})": -np.ones(3) for name in modulator.SUPPLY_PINS})
    data["v(ibias)"] = np.full(3, 0.7)
    pins = modulator.branches(data)
    voltage, current = pins["ibias"]
    assert -np.mean(voltage * current) == pytest.approx(0.7 * modulator.IBIAS)


def clock_line(text):
    return next(line for line in text.splitlines() if line.startswith("Vclk"))


def test_ramp_gives_the_rise_time_from_10_to_90_percent():
    assert modulator.ramp(200e-12) == pytest.approx(250e-12)
    assert modulator.ramp(400e-12) == pytest.approx(500e-12)
    for rise in (0, -200e-12, modulator.PERIOD / 4):
        with pytest.raises(ValueError):
            modulator.ramp(rise)


def test_supplies_put_duty_and_edge_into_the_clock():
    fields = clock_line(modulator.supplies(1.8, 1.8, 0.492, 500e-12)).split()
    rise, fall, high, period = (float(x) for x in fields[6:9] + [fields[9].rstrip(")")])
    assert rise == pytest.approx(500e-12) and fall == pytest.approx(500e-12)
    assert (high + rise) / period == pytest.approx(0.492)


def test_supplies_default_to_the_nominal_clock():
    fields = clock_line(modulator.supplies(1.8, 1.8)).split()
    assert float(fields[6]) == pytest.approx(250e-12)
    assert (float(fields[8]) + float(fields[6])) / modulator.PERIOD == pytest.approx(0.5)


def test_supplies_reject_a_garbled_duty():
    for duty in (49.2, 0.0, float("nan")):
        with pytest.raises(ValueError):
            modulator.supplies(1.8, 1.8, duty)


def test_transient_takes_the_step_limit():
    text = modulator.transient(1e-6, ["v(dout)"], "loop.txt", step=100e-12)
    assert ".tran 50p 1e-06 0 1e-10" in text
    assert ".tran 50p 1e-06 0 2.5e-10" in modulator.transient(1e-6, ["v(dout)"], "loop.txt", step=250e-12)
