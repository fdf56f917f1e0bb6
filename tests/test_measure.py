"""Tests of the bench measurements."""

from pathlib import Path

import numpy as np
import pytest

from sim import measure

CASES = Path(__file__).parent / "cases"
N = 1024


def tone(amplitude, bin_=3, phase=0.0, length=N):
    """Return a sine of bin_ cycles per N samples, coherent in any N-sample window."""
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def modulate(u, order):
    """Return the +-1 bitstream of a first- or second-order delta-sigma loop fed with u."""
    x1 = x2 = 0.0
    bits = np.empty(len(u))
    for n, un in enumerate(u):
        v = 1.0 if (x2 if order == 2 else x1) >= 0 else -1.0
        bits[n] = v
        x1 += un - v
        x2 += x1 - v
    return bits


def modulated_sndr(amplitude, order, phases=16, settle=200):
    results = []
    for phase in np.linspace(0, 2 * np.pi, phases, endpoint=False):
        u = tone(amplitude, phase=phase, length=N + settle)
        results.append(measure.sndr(modulate(u, order)[settle:]))
    return np.mean(results)


# SNDR and SFDR

def test_sndr_sine_in_white_noise():
    # In-band SNR of a sine in white noise is A^2 N / (64 sigma^2): 32.04 dB here
    amplitude, sigma = 0.5, 0.05
    expected = 10 * np.log10(amplitude**2 * N / (64 * sigma**2))
    rng = np.random.default_rng(7)
    ratios = [10 ** (-measure.record_sndr(tone(amplitude, phase=0.3) + rng.normal(0, sigma, N)) / 10)
              for _ in range(200)]
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)


def test_sndr_follows_noise_level():
    rng = np.random.default_rng(11)
    quiet = [measure.record_sndr(tone(0.5) + rng.normal(0, 0.01, N)) for _ in range(100)]
    loud = [measure.record_sndr(tone(0.5) + rng.normal(0, 0.02, N)) for _ in range(100)]
    assert np.mean(quiet) - np.mean(loud) == pytest.approx(6.02, abs=0.6)


def test_sndr_second_order_bitstream():
    # Linear theory gives 64 dB for MOD2 at -6 dBFS and OSR 32; a single-bit loop loses several dB
    mod2 = modulated_sndr(0.5, order=2)
    mod1 = modulated_sndr(0.5, order=1)
    assert 49 < mod2 < 56
    assert 30 < mod1 < 42
    assert mod2 - mod1 > 10


def test_sndr_rises_with_amplitude():
    assert 2 < modulated_sndr(0.5, 2) - modulated_sndr(0.25, 2) < 7


def test_sndr_maps_zero_one_bits():
    bits = modulate(tone(0.5, length=N + 200), 2)[200:]
    assert measure.sndr(bits) == measure.record_sndr(bits)
    assert measure.sfdr((bits + 1) / 2) == pytest.approx(measure.record_sfdr(bits), abs=1e-9)
    assert measure.sndr((bits + 1) / 2) == pytest.approx(measure.sndr(bits), abs=1e-9)
    assert measure.sndr(-bits) == pytest.approx(measure.sndr(bits), abs=1e-9)


def test_sndr_ignores_dc():
    # Start the signal at bin 2, because the Hann window leaks DC into bin 1
    rng = np.random.default_rng(3)
    record = tone(0.5) + rng.normal(0, 0.01, N)
    clean = measure.record_sndr(record, signal_bins=(2, 5))
    assert measure.record_sndr(record + 0.2, signal_bins=(2, 5)) == pytest.approx(clean, abs=1e-9)


@pytest.mark.parametrize("record", [
    np.array([]),
    np.ones(512),
    np.ones(1025),
    np.r_[np.ones(1023), np.nan],
    np.r_[np.ones(1023), 0.5],
    np.ones((2, 1024)),
    None,
])
def test_sndr_rejects_bad_records(record):
    with pytest.raises(ValueError):
        measure.sndr(record)


def test_sndr_rejects_bad_bins():
    bits = modulate(tone(0.5), 2)
    with pytest.raises(ValueError):
        measure.sndr(bits, signal_bins=(1, 6), noise_bins=(6, 16))
    with pytest.raises(ValueError):
        measure.sndr(bits, noise_bins=(6, 17))
    with pytest.raises(ValueError):
        measure.sndr(bits, signal_bins=(0, 5))


@pytest.mark.parametrize("spurs", [((9, 0.005), (12, 0.0005)), ((9, 0.0005), (12, 0.005))])
def test_sfdr_picks_largest_spur(spurs):
    record = tone(0.5) + sum(tone(amplitude, bin_) for bin_, amplitude in spurs)
    assert measure.record_sfdr(record) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_ignores_spur_beyond_band():
    record = tone(0.5) + tone(0.005, 12) + tone(0.05, 40)
    assert measure.record_sfdr(record) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_rejects_bad_records():
    with pytest.raises(ValueError):
        measure.sfdr(np.r_[np.ones(1023), np.nan])
    with pytest.raises(ValueError):
        measure.record_sfdr(tone(0.5), signal_bins=(1, 16))


# Crossings and edge delays

def load_case(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], data[:, 1]


def test_crossings_of_clock_case():
    t, v = load_case("clock.txt")
    assert measure.crossings(t, v, 0.9, "rising") == pytest.approx([2.125, 33.375], abs=1e-9)
    assert measure.crossings(t, v, 0.9, "falling") == pytest.approx([17.75], abs=1e-9)


def test_crossings_at_other_level():
    t, v = load_case("clock.txt")
    assert measure.crossings(t, v, 0.18, "rising") == pytest.approx([2.025, 33.275], abs=1e-9)
    assert measure.crossings(t, v, 1.62, "falling") == pytest.approx([17.65], abs=1e-9)


def test_crossings_of_sine_on_uneven_grid():
    rng = np.random.default_rng(5)
    t = np.sort(rng.uniform(0, 3e-6, 20000))
    v = np.sin(2 * np.pi * 1e6 * t)
    rising = (np.arange(3) + 1 / 12) * 1e-6
    falling = (np.arange(3) + 5 / 12) * 1e-6
    assert measure.crossings(t, v, 0.5, "rising") == pytest.approx(rising, abs=1e-10)
    assert measure.crossings(t, v, 0.5, "falling") == pytest.approx(falling, abs=1e-10)


def test_crossings_count_a_touch_once_each_way():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.9, 0.0])
    assert list(measure.crossings(t, v, 0.9, "rising")) == [1.0]
    assert list(measure.crossings(t, v, 0.9, "falling")) == [1.0]


def test_crossings_none():
    t, v = load_case("clock.txt")
    assert measure.crossings(t, v, 2.0, "rising").size == 0


@pytest.mark.parametrize("name", ["clock_garbled.txt", "clock_backwards.txt"])
def test_crossings_reject_garbled_cases(name):
    t, v = load_case(name)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.9, "rising")


def test_crossings_reject_bad_arguments():
    t, v = load_case("clock.txt")
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.9, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0.9, "rising")
    with pytest.raises(ValueError):
        measure.crossings(t, v, np.nan, "rising")
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.9, "rising")


def test_edge_delays():
    delays = measure.edge_delays([0.0, 10.0, 20.0], [3.0, 12.0, 25.0, 20.0])
    assert delays == pytest.approx([3.0, 2.0, 5.0, 0.0])


def test_edge_delays_reject_swapped_arguments():
    with pytest.raises(ValueError):
        measure.edge_delays([3.0, 14.0], [1.0, 11.0, 21.0])


@pytest.mark.parametrize("reference, events", [
    ([], [1.0]),
    ([0.0, 10.0], []),
    ([10.0, 0.0], [12.0]),
    ([0.0, np.nan], [12.0]),
    ([0.0, 10.0], None),
])
def test_edge_delays_reject_bad_inputs(reference, events):
    with pytest.raises(ValueError):
        measure.edge_delays(reference, events)


# Transition times

def trapezoid(rise, fall, high=1.8, period=31.25e-9, cycles=3, step=5e-12):
    """Clock of linear ramps, first rising edge at 1 ns, on a uniform grid."""
    t = np.arange(0, cycles * period + 0.5e-9, step)
    phase = np.mod(t - 1e-9, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    v = high * np.where(phase < period / 2, up, 1 - down)
    v[t < 1e-9] = 0
    return t, v


def test_transition_times_of_unequal_edges():
    # A linear ramp's 10-90% time is 0.8 of its length
    t, v = trapezoid(rise=500e-12, fall=125e-12)
    rising = measure.transition_times(t, v, 0.18, 1.62, "rising")
    falling = measure.transition_times(t, v, 0.18, 1.62, "falling")
    assert rising == pytest.approx([400e-12] * 3, abs=1e-15)
    assert falling == pytest.approx([100e-12] * 3, abs=1e-15)


def test_transition_times_leave_out_a_cut_edge():
    t, v = trapezoid(rise=500e-12, fall=125e-12)
    inside = t < 1e-9 + 2 * 31.25e-9 + 250e-12
    assert measure.transition_times(t[inside], v[inside], 0.18, 1.62, "rising").size == 2


def test_transition_times_skip_a_runt():
    t = np.arange(8.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0, 1.0, 0.0, 0.0])
    assert measure.transition_times(t, v, 0.25, 0.75, "rising") == pytest.approx([1.0])


def test_transition_times_reject_bad_inputs():
    t, v = trapezoid(rise=500e-12, fall=125e-12)
    with pytest.raises(ValueError):
        measure.transition_times(t, v, 1.62, 0.18, "rising")
    with pytest.raises(ValueError):
        measure.transition_times(t, v, 0.18, 1.62, "up")
    with pytest.raises(ValueError):
        measure.transition_times(t, v, 0.18, 2.0, "rising")
    with pytest.raises(ValueError):
        measure.transition_times(t, v[:-1], 0.18, 1.62, "rising")
    with pytest.raises(ValueError):
        measure.transition_times(t, None, 0.18, 1.62, "rising")


# Bins of a longer record

@pytest.mark.parametrize("length, expected", [
    (1024, ((1, 5), (6, 16), 16)),
    (2048, ((1, 10), (11, 32), 32)),
    (4096, ((1, 21), (22, 64), 64)),
])
def test_scaled_bins_cover_the_reference_frequencies(length, expected):
    assert measure.scaled_bins(length) == expected


def test_scaled_bins_of_long_record_in_white_noise():
    # The in-band SNR of a sine in white noise does not depend on the length: A^2 N / (64 sigma^2) at N = 1024
    amplitude, sigma, length = 0.5, 0.05, 4096
    expected = 10 * np.log10(amplitude**2 * 1024 / (64 * sigma**2))
    signal, noise, band = measure.scaled_bins(length)
    rng = np.random.default_rng(13)
    n = np.arange(length)
    ratios = []
    for _ in range(100):
        record = amplitude * np.sin(2 * np.pi * 12 * n / length + 0.3) + rng.normal(0, sigma, length)
        ratios.append(10 ** (-measure.record_sndr(record, signal, noise, band, length) / 10))
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)


def test_scaled_bins_whole_record_agrees_with_quarters():
    rng = np.random.default_rng(17)
    n = np.arange(4096)
    u = 0.5 * np.sin(2 * np.pi * 12 * n / 4096 + 0.1)
    whole, quarters = [], []
    for _ in range(20):
        bits = modulate(u + rng.normal(0, 0.02, 4096), order=2)
        whole.append(measure.sndr(bits, *measure.scaled_bins(4096), 4096))
        quarters += [measure.sndr(part) for part in bits.reshape(4, 1024)]
    assert np.mean(whole) == pytest.approx(np.mean(quarters), abs=1.0)


@pytest.mark.parametrize("length, reference", [(3000, 1024), (512, 1024), (4096.5, 1024), (4096, 0)])
def test_scaled_bins_reject_bad_lengths(length, reference):
    with pytest.raises(ValueError):
        measure.scaled_bins(length, reference)


def test_scaled_bins_reject_a_band_without_noise_bins():
    with pytest.raises(ValueError):
        measure.scaled_bins(4096, signal_last=16, band_bins=16)


# Pulse response

K0, K1, K2 = 0.875, 2.0, 1.0


def ideal_response(t, delay, k0=K0):
    """Return the continuous loop response to a unit DAC pulse from delay to delay + 1."""
    s = np.clip(t - delay, 0, 1)
    ramp = np.where(t > delay + 1, 0.5 + (t - delay - 1), s**2 / 2)
    inside = (t > delay) & (t < delay + 1)
    return k0 * inside + K1 * s + K2 * ramp


def runs(delay, step, k0=K0, seed=1):
    rng = np.random.default_rng(seed)
    t_a = np.sort(rng.uniform(0, 4, 4000))
    t_b = np.sort(rng.uniform(0, 4, 3000))
    background = lambda t: 0.1 * np.sin(2 * np.pi * 0.37 * t)
    run_a = (t_a, background(t_a))
    run_b = (t_b, background(t_b) + step * ideal_response(t_b, delay, k0))
    return run_a, run_b


def test_pulse_response_of_ideal_loop():
    run_a, run_b = runs(0.5, 0.05)
    result = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05)
    assert [result["l1"], result["l2"], result["l3"]] == pytest.approx([2, 3, 4], abs=2e-3)
    assert result["error_pct"] == pytest.approx(0, abs=0.1)


def test_pulse_response_of_late_loop():
    # A delay of 0.57 Ts gives l1 = 1.82745 and l3 = 3.93, an error of -7.00%
    run_a, run_b = runs(0.57, 0.05)
    result = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05)
    assert result["l1"] == pytest.approx(1.82745, abs=2e-3)
    assert result["l3"] == pytest.approx(3.93, abs=2e-3)
    assert result["error_pct"] == pytest.approx(-7.00, abs=0.1)


def test_pulse_response_of_strong_direct_path():
    # k0 = 1.0 at 0.57 Ts gives l1 = 1.95245 against 1.965, an error of -0.64%
    run_a, run_b = runs(0.57, 0.05, k0=1.0)
    result = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05)
    assert result["error_pct"] == pytest.approx(-0.64, abs=0.1)


def test_pulse_response_same_for_both_polarities():
    run_a, run_b = runs(0.57, -0.05)
    negative = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], -0.05)
    run_a, run_b = runs(0.57, 0.05)
    positive = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05)
    assert negative["error_pct"] == pytest.approx(positive["error_pct"], abs=1e-3)
    assert negative["l1"] == pytest.approx(positive["l1"], abs=1e-3)


def test_pulse_response_rejects_swapped_runs():
    run_a, run_b = runs(0.5, 0.05)
    with pytest.raises(ValueError):
        measure.pulse_response_error(run_b, run_a, [1.0, 2.0, 3.0], 0.05)


@pytest.mark.parametrize("times, step", [
    ([1.0, 2.0], 0.05),
    ([1.0, 3.0, 2.0], 0.05),
    ([1.0, 2.0, 5.0], 0.05),
    ([1.0, 2.0, np.nan], 0.05),
    ([1.0, 2.0, 3.0], 0.0),
    ([1.0, 2.0, 3.0], None),
])
def test_pulse_response_rejects_bad_arguments(times, step):
    run_a, run_b = runs(0.5, 0.05)
    with pytest.raises(ValueError):
        measure.pulse_response_error(run_a, run_b, times, step)


def test_pulse_response_rejects_missing_run():
    run_a, run_b = runs(0.5, 0.05)
    with pytest.raises(ValueError):
        measure.pulse_response_error(run_a, None, [1.0, 2.0, 3.0], 0.05)
    with pytest.raises(ValueError):
        measure.pulse_response_error(run_a, (run_b[0],), [1.0, 2.0, 3.0], 0.05)
    with pytest.raises(ValueError):
        measure.pulse_response_error(run_a, (run_b[0], run_b[1][:-1]), [1.0, 2.0, 3.0], 0.05)


def test_extrapolated_line_ignores_a_step_after_the_window():
    # A ramp 2 t + 1 with a kick of 0.5 from 0.98 on: the fit ends at 0.9
    t = np.linspace(0, 2, 2001)
    v = 2 * t + 1 + np.where(t >= 0.98, 0.5, 0.0)
    value = measure.extrapolated(t, v, [1.0], (0.3, 0.1))
    assert value == pytest.approx([3.0], abs=1e-9)
    assert np.interp(1.0, t, v) == pytest.approx(3.5)


def test_extrapolated_follows_the_slope_sign():
    t = np.linspace(0, 2, 2001)
    assert measure.extrapolated(t, -3 * t, [1.0, 1.5], (0.3, 0.1)) == pytest.approx([-3.0, -4.5])


@pytest.mark.parametrize("window", [(0.1, 0.3), (0.3, -0.1), (0.001, 0.0), None, (0.3,)])
def test_extrapolated_rejects_a_bad_window(window):
    t = np.linspace(0, 2, 2001)
    with pytest.raises(ValueError):
        measure.extrapolated(t, 2 * t, [1.0], window)


def test_pulse_response_with_window_skips_a_kick_at_the_samples():
    # The inverted run has a kick at every sample time that interpolation would read
    run_a, run_b = runs(0.5, 0.05)
    t_b, v_b = run_b
    kicked = v_b + sum(np.where((t_b >= edge - 0.01) & (t_b < edge + 0.05), 0.02, 0.0) for edge in (1.0, 2.0, 3.0))
    plain = measure.pulse_response_error(run_a, (t_b, kicked), [1.0, 2.0, 3.0], 0.05)
    fitted = measure.pulse_response_error(run_a, (t_b, kicked), [1.0, 2.0, 3.0], 0.05, window=(0.1, 0.02))
    assert abs(plain["error_pct"]) > 5
    assert [fitted["l1"], fitted["l2"], fitted["l3"]] == pytest.approx([2, 3, 4], abs=5e-3)


def state(positive, negative, negative_first):
    t = np.linspace(0, 1, 1001)
    first, second = (negative, positive) if negative_first else (positive, negative)
    return np.where(t < 0.5, first * np.sin(2 * np.pi * t), -second * np.sin(2 * np.pi * t))


@pytest.mark.parametrize("negative_first", [False, True])
def test_peak_states_take_larger_side(negative_first):
    result = measure.peak_states(state(0.5, -0.9, negative_first), state(0.3, -0.2, negative_first))
    assert result["x1_peak"] == pytest.approx(0.9, abs=1e-6)
    assert result["x2_peak"] == pytest.approx(0.3, abs=1e-6)
    assert result["exceeded"]


@pytest.mark.parametrize("x1_peak, x2_peak, exceeded", [
    (0.80, 0.60, False),
    (0.85, 0.60, True),
    (0.80, 0.66, True),
    (0.66, 0.80, True),
    (0.60, 0.63, False),
])
def test_peak_states_limits(x1_peak, x2_peak, exceeded):
    t = np.linspace(0, 1, 1001)
    wave = np.sin(2 * np.pi * t)
    result = measure.peak_states(x1_peak * wave, x2_peak * wave)
    assert result["exceeded"] is exceeded


def test_peak_states_reject_bad_inputs():
    with pytest.raises(ValueError):
        measure.peak_states([], [0.1])
    with pytest.raises(ValueError):
        measure.peak_states([0.1, np.nan], [0.1])
    with pytest.raises(ValueError):
        measure.peak_states([0.1], None)


# Power

PINS = ("VDDA", "VDDD", "VREFP", "VREFN", "IBIAS")


def supply_branches(t):
    return {
        "VDDA": (1.8, np.full_like(t, -1.0e-3)),
        "VDDD": (1.8, np.full_like(t, -0.1e-3)),
        "VREFP": (1.4, np.full_like(t, -50e-6)),
        "VREFN": (0.4, np.full_like(t, 50e-6)),
        "IBIAS": (np.full_like(t, 0.6), -10e-6),
    }


def test_average_power_of_constant_sources():
    # VREFN sinks the DAC current, so it takes 20 uW back
    t = np.linspace(0, 1e-6, 11)
    expected = 1.8e-3 + 0.18e-3 + 70e-6 - 20e-6 + 6e-6
    power = measure.average_power(t, supply_branches(t), 0.0, 1e-6, pins=PINS)
    assert power == pytest.approx(expected, rel=1e-12)


def test_average_power_of_ramp_on_uneven_grid():
    # A current ramping from 1 to 2 mA averages 1.5 mA between 0.25 and 0.75 us
    rng = np.random.default_rng(2)
    t = np.r_[0.0, np.sort(rng.uniform(0, 1e-6, 37)), 1e-6]
    current = -(1e-3 + 1e-3 * t / 1e-6)
    power = measure.average_power(t, {"VDDA": (1.8, current)}, 0.25e-6, 0.75e-6)
    assert power == pytest.approx(1.8 * 1.5e-3, rel=1e-9)


def test_average_power_of_pulsed_current():
    # A 10 mA pulse for 10% of each period adds 1 mA on average
    edges = np.r_[np.arange(4) * 1e-6 + 0.1e-6, np.arange(1, 5) * 1e-6]
    t = np.sort(np.r_[np.linspace(0, 4e-6, 401), edges - 1e-12, edges + 1e-12])
    current = -np.where((t % 1e-6) > 0.1e-6, 1e-3, 11e-3)
    power = measure.average_power(t, {"VDDA": (1.8, current)}, 0.0, 4e-6)
    assert power == pytest.approx(1.8 * 2e-3, rel=1e-3)


def test_average_power_rejects_reversed_sign():
    t = np.linspace(0, 1e-6, 11)
    reversed_branches = {name: (v, -np.asarray(i)) for name, (v, i) in supply_branches(t).items()}
    with pytest.raises(ValueError):
        measure.average_power(t, reversed_branches, 0.0, 1e-6, pins=PINS)


def test_average_power_rejects_missing_branch():
    t = np.linspace(0, 1e-6, 11)
    branches = supply_branches(t)
    del branches["VDDD"]
    with pytest.raises(ValueError):
        measure.average_power(t, branches, 0.0, 1e-6, pins=PINS)
    branches = supply_branches(t)
    branches["VDDD"] = (1.8, None)
    with pytest.raises(ValueError):
        measure.average_power(t, branches, 0.0, 1e-6, pins=PINS)
    branches["VDDD"] = None
    with pytest.raises(ValueError):
        measure.average_power(t, branches, 0.0, 1e-6, pins=PINS)


@pytest.mark.parametrize("window", [(0.0, 2e-6), (-1e-7, 1e-6), (5e-7, 5e-7), (6e-7, 5e-7)])
def test_average_power_rejects_bad_window(window):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, supply_branches(t), *window)


def test_average_power_rejects_garbled_branch():
    t = np.linspace(0, 1e-6, 11)
    branches = supply_branches(t)
    branches["VDDA"] = (1.8, np.full(10, -1e-3))
    with pytest.raises(ValueError):
        measure.average_power(t, branches, 0.0, 1e-6)
    branches["VDDA"] = (1.8, np.r_[np.full(10, -1e-3), np.nan])
    with pytest.raises(ValueError):
        measure.average_power(t, branches, 0.0, 1e-6)
    with pytest.raises(ValueError):
        measure.average_power(t, {}, 0.0, 1e-6)


# Start-up

PERIOD = 31.25e-9


def settling(t, tau, target=0.9, start=0.5):
    return target + (start - target) * np.exp(-t / tau)


def entry_cycle(tau, tolerance=0.01, swing=0.4):
    return int(np.floor(tau * np.log(swing / tolerance) / PERIOD)) + 1


def toggling(cycles, stuck_until):
    bits = np.tile([1, -1, 1, 1, -1], cycles // 5 + 1)[:cycles].astype(float)
    bits[:stuck_until] = -1
    return bits


def grid(cycles=64):
    return np.linspace(0, cycles * PERIOD, cycles * 20 + 1)


@pytest.mark.parametrize("taus", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_settle_cycle_waits_for_slower_common_mode(taus):
    t = grid()
    values = [settling(t, tau) for tau in taus]
    expected = entry_cycle(200e-9)
    assert expected == 24
    assert measure.settle_cycle(t, values, 0.9, 0.01, PERIOD, toggling(64, 0)) == expected


@pytest.mark.parametrize("stuck, tau, expected", [(20, 80e-9, 20), (5, 200e-9, 24)])
def test_settle_cycle_takes_later_of_bits_and_voltages(stuck, tau, expected):
    t = grid()
    values = [settling(t, tau), settling(t, 50e-9, target=0.8, start=1.2)]
    cycle = measure.settle_cycle(t, values, [0.9, 0.8], 0.01, PERIOD, toggling(64, stuck))
    assert cycle == expected


def test_settle_cycle_waits_out_an_overshoot():
    t = grid()
    value = np.full_like(t, 0.9)
    value[t < 3 * PERIOD] = 0.5
    value[(t > 10.2 * PERIOD) & (t < 10.4 * PERIOD)] = 0.95
    assert measure.settle_cycle(t, value, 0.9, 0.01, PERIOD, toggling(64, 0)) == 11


def test_settle_cycle_counts_from_start():
    t = grid() + 100e-9
    value = settling(grid(), 200e-9)
    cycle = measure.settle_cycle(t, value, 0.9, 0.01, PERIOD, toggling(64, 0), start=100e-9)
    assert cycle == 24


def test_settle_cycle_waits_out_a_second_stuck_run():
    t = grid()
    bits = toggling(64, 12)
    bits[20:32] = -1
    assert measure.settle_cycle(t, settling(t, 50e-9), 0.9, 0.01, PERIOD, bits) == 32


def test_settle_cycle_accepts_zero_one_bits():
    t = grid()
    bits = (toggling(64, 20) + 1) / 2
    assert measure.settle_cycle(t, settling(t, 50e-9), 0.9, 0.01, PERIOD, bits) == 20


def test_settle_cycle_rejects_wrong_target():
    t = grid()
    with pytest.raises(ValueError):
        measure.settle_cycle(t, settling(t, 50e-9), 0.8, 0.01, PERIOD, toggling(64, 0))


def test_settle_cycle_rejects_stuck_bitstream():
    t = grid()
    bits = toggling(64, 0)
    bits[40:] = 1
    with pytest.raises(ValueError):
        measure.settle_cycle(t, settling(t, 50e-9), 0.9, 0.01, PERIOD, bits)


def test_settle_cycle_rejects_late_settling():
    t = grid()
    with pytest.raises(ValueError):
        measure.settle_cycle(t, settling(t, 50e-9), 0.9, 0.01, PERIOD, toggling(64, 50))


@pytest.mark.parametrize("change", ["nan", "short", "targets", "bits", "period"])
def test_settle_cycle_rejects_garbled_inputs(change):
    t = grid()
    values = [settling(t, 50e-9), settling(t, 60e-9)]
    targets, bits, period = [0.9, 0.9], toggling(64, 0), PERIOD
    if change == "nan":
        values[1][7] = np.nan
    elif change == "short":
        values[1] = values[1][:-1]
    elif change == "targets":
        targets = [0.9]
    elif change == "bits":
        bits = bits * 0.5
    elif change == "period":
        period = -PERIOD
    with pytest.raises(ValueError):
        measure.settle_cycle(t, values, targets, 0.01, period, bits)


# Bitstream mean

def test_bitstream_mean():
    bits = np.r_[np.full(32, -1.0), np.tile([1, 1, 1, -1], 64)]
    assert measure.bitstream_mean(bits, 32, 256) == pytest.approx(0.5)
    assert measure.bitstream_mean(bits, 0, 32) == pytest.approx(-1.0)
    assert measure.bitstream_mean(bits, 30, 4) == pytest.approx(0.0)


def test_bitstream_mean_of_zero_one_bits():
    bits = np.tile([1, 0, 0, 0, 0], 20)
    assert measure.bitstream_mean(bits, 0, 100) == pytest.approx(-0.6)


def test_bitstream_mean_of_modulated_dc():
    bits = modulate(np.full(2048, 0.3), 2)
    assert measure.bitstream_mean(bits, 32, 2000) == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("bits, start, count", [
    (np.ones(10), 5, 6),
    (np.ones(10), -1, 3),
    (np.ones(10), 0, 0),
    (np.ones(10), 1.5, 3),
    (np.array([]), 0, 1),
    (np.r_[np.ones(9), np.nan], 0, 10),
    (np.r_[np.ones(9), 2.0], 0, 10),
    (None, 0, 1),
])
def test_bitstream_mean_rejects_bad_inputs(bits, start, count):
    with pytest.raises(ValueError):
        measure.bitstream_mean(bits, start, count)


# Long-record SNDR and SFDR

LONG = 16384
LONG_BAND = 256


def long_tone(amplitude, bin_=51, length=LONG):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_ * n / length + 0.4)


def test_band_sndr_sine_in_white_noise():
    # The band holds 2 LONG_BAND / LONG of the noise power
    amplitude, sigma = 0.5, 0.01
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * LONG_BAND / LONG))
    rng = np.random.default_rng(3)
    ratios = [10 ** (-measure.band_sndr(long_tone(amplitude) + rng.normal(0, sigma, LONG), 51, LONG_BAND) / 10)
              for _ in range(20)]
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.2)


def test_band_sndr_follows_noise_level():
    rng = np.random.default_rng(5)
    quiet = measure.band_sndr(long_tone(0.5) + rng.normal(0, 0.01, LONG), 51, LONG_BAND)
    loud = measure.band_sndr(long_tone(0.5) + rng.normal(0, 0.02, LONG), 51, LONG_BAND)
    assert quiet - loud == pytest.approx(6.02, abs=0.6)


def test_band_sndr_ignores_noise_outside_the_band():
    rng = np.random.default_rng(9)
    noise = rng.normal(0, 0.01, LONG)
    spectrum = np.fft.rfft(noise)
    spectrum[: 2 * LONG_BAND] = 0
    shaped = np.fft.irfft(spectrum, LONG) * 30
    clean = measure.band_sndr(long_tone(0.5) + noise, 51, LONG_BAND)
    assert measure.band_sndr(long_tone(0.5) + noise + shaped, 51, LONG_BAND) == pytest.approx(clean, abs=0.2)


def test_band_sfdr_finds_a_harmonic():
    rng = np.random.default_rng(13)
    record = long_tone(0.5) + long_tone(0.5e-3, bin_=153) + rng.normal(0, 1e-5, LONG)
    assert measure.band_sfdr(record, 51, LONG_BAND) == pytest.approx(60.0, abs=0.2)


def test_band_sfdr_takes_the_largest_spur_in_either_order():
    rng = np.random.default_rng(17)
    base = long_tone(0.5) + rng.normal(0, 1e-6, LONG)
    first = base + long_tone(0.5e-3, bin_=102) + long_tone(0.5e-2, bin_=153)
    second = base + long_tone(0.5e-2, bin_=102) + long_tone(0.5e-3, bin_=153)
    assert measure.band_sfdr(first, 51, LONG_BAND) == pytest.approx(40.0, abs=0.2)
    assert measure.band_sfdr(second, 51, LONG_BAND) == pytest.approx(40.0, abs=0.2)


def test_band_sndr_rejects_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        measure.band_sndr(long_tone(0.5, bin_=300), 300, LONG_BAND)
    with pytest.raises(ValueError):
        measure.band_sndr(long_tone(0.5, bin_=2), 2, LONG_BAND)


def test_band_sndr_rejects_garbled_records():
    record = long_tone(0.5)
    record[100] = np.nan
    with pytest.raises(ValueError):
        measure.band_sndr(record, 51, LONG_BAND)
    with pytest.raises(ValueError):
        measure.band_sndr([], 51, LONG_BAND)
    with pytest.raises(ValueError):
        measure.band_sfdr(np.zeros((2, LONG)), 51, LONG_BAND)


def test_extrapolated_reads_ahead_of_the_time_on_the_fitted_line():
    # Ramp 2 t + 1, kicked from 0.98 on: the line read 0.2 after t = 1 gives 3.4
    t = np.linspace(0, 2, 2001)
    v = 2 * t + 1 + np.where(t >= 0.98, 0.5, 0.0)
    assert measure.extrapolated(t, v, [1.0], (0.3, 0.1), ahead=0.2) == pytest.approx([3.4], abs=1e-9)
    assert measure.extrapolated(t, -v, [1.0], (0.3, 0.1), ahead=0.2) == pytest.approx([-3.4], abs=1e-9)


def test_pulse_response_reads_ahead_of_the_sample_times():
    # Difference 0.1 t: read 0.5 after edges 1, 2, 3 it is 0.15, 0.25, 0.35 against a 0.05 unit
    t = np.linspace(0, 4, 4001)
    run_a, run_b = (t, 0 * t), (t, 0.1 * t)
    result = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05, window=(0.3, 0.1), ahead=0.5)
    assert [result["l1"], result["l2"], result["l3"]] == pytest.approx([3, 5, 7], abs=1e-6)
    plain = measure.pulse_response_error(run_a, run_b, [1.0, 2.0, 3.0], 0.05, ahead=0.5)
    assert plain["l1"] == pytest.approx(3, abs=1e-6)


def test_extrapolated_rejects_a_garbled_ahead():
    t = np.linspace(0, 2, 2001)
    with pytest.raises(ValueError):
        measure.extrapolated(t, 2 * t, [1.0], (0.3, 0.1), ahead=float("nan"))
