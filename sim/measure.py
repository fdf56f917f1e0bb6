"""Measurements for command benches."""

import numpy as np


def _series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _pair(value, name):
    if value is None or isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
        raise ValueError(f"{name} is not a pair")
    if len(value) != 2 or value[0] is None or value[1] is None:
        raise ValueError(f"{name} is not a pair")
    return value[0], value[1]


def _waveform(t, v, name="waveform"):
    t = _series(t, f"{name} time", minimum=2)
    v = _series(v, f"{name} values", minimum=2)
    if t.shape != v.shape:
        raise ValueError(f"{name} has {t.size} times but {v.size} values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError(f"{name} time does not increase")
    return t, v


def _bipolar(bits, name="bits", minimum=1):
    """Return bits as +-1, accepting +-1 or 0/1 and nothing else."""
    bits = _series(bits, name, minimum)
    levels = set(np.unique(bits).tolist())
    if levels <= {-1.0, 1.0}:
        return bits
    if levels <= {0.0, 1.0}:
        return 2.0 * bits - 1.0
    shown = ", ".join(f"{level:g}" for level in sorted(levels)[:4])
    more = ", ..." if len(levels) > 4 else ""
    raise ValueError(f"{name} holds levels {shown}{more}, not +-1 or 0/1")


def _bins(span, name, top):
    try:
        first, last = (int(value) for value in span)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {span!r} is not a pair of bins") from None
    if not 1 <= first <= last <= top:
        raise ValueError(f"{name} {span} is not a bin range within 1 to {top}")
    return first, last


def _spectrum(record, signal_bins, band_bins, length):
    """Return the Hann-windowed power spectrum of a record and its checked signal bins."""
    record = _series(record, "record", minimum=length)
    if record.size != length:
        raise ValueError(f"record has {record.size} samples, not {length}")
    if not 1 <= band_bins < length // 2:
        raise ValueError(f"band of {band_bins} bins does not fit a record of {length}")
    signal = _bins(signal_bins, "signal bins", band_bins)

    # Use the periodic Hann window, so a coherent tone leaks into exactly two neighbours
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    return power, signal


def record_sndr(record, signal_bins=(1, 5), noise_bins=(6, 16), band_bins=16, length=1024):
    """Return the SNDR in dB of a coherent-tone record of real samples.

    The signal is the power in signal_bins. The noise is the mean of noise_bins times
    band_bins, so the noise under the signal bins is taken to equal the mean elsewhere.
    The DC bin is excluded, but the window leaks a DC offset into bin 1.
    """
    power, (first, last) = _spectrum(record, signal_bins, band_bins, length)
    low, high = _bins(noise_bins, "noise bins", band_bins)
    if low <= last and first <= high:
        raise ValueError("noise bins overlap the signal bins")

    signal = power[first:last + 1].sum()
    noise = power[low:high + 1].mean() * band_bins
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def record_sfdr(record, signal_bins=(1, 5), band_bins=16, length=1024):
    """Return the SFDR in dB: the signal's peak bin over the largest other bin in the band.

    A bin-centred tone and a bin-centred spur have the same Hann shape, so the ratio of
    their peak bins is the ratio of their powers.
    """
    power, (first, last) = _spectrum(record, signal_bins, band_bins, length)
    others = np.r_[power[1:first], power[last + 1:band_bins + 1]]
    if others.size == 0:
        raise ValueError("the signal bins fill the band")
    spur = others.max()
    if spur <= 0:
        raise ValueError("record has nothing in the band beside the signal")
    return 10 * np.log10(power[first:last + 1].max() / spur)


def scaled_bins(length, reference=1024, signal_last=5, band_bins=16):
    """Return signal bins, noise bins and band bins of a record that span the reference's frequencies.

    The reference record of reference samples has signal bins 1 to signal_last and
    band_bins in the band. A record of length samples, a whole multiple of reference,
    gets the bins that cover the same frequencies, so that its figures compare with
    those of its own reference-length parts.
    """
    length, reference = _scalar(length, "length"), _scalar(reference, "reference")
    if reference < 1 or int(reference) != reference or int(length) != length:
        raise ValueError("record lengths must be whole samples")
    factor = length / reference
    if factor < 1 or int(factor) != factor:
        raise ValueError(f"record of {length:g} samples is not a whole multiple of {reference:g}")
    factor = int(factor)
    if not 1 <= signal_last < band_bins:
        raise ValueError(f"signal bins 1 to {signal_last} do not leave noise bins in a band of {band_bins}")

    # Bin k of the reference covers bins k f - f/2 to k f + f/2 of the longer record
    last = int(np.ceil((signal_last + 0.5) * factor)) - 1
    return (1, last), (last + 1, band_bins * factor), band_bins * factor


def sndr(bits, signal_bins=(1, 5), noise_bins=(6, 16), band_bins=16, length=1024):
    """Return the SNDR in dB of a coherent-tone record of a +-1 or 0/1 bitstream."""
    return record_sndr(_bipolar(bits), signal_bins, noise_bins, band_bins, length)


def sfdr(bits, signal_bins=(1, 5), band_bins=16, length=1024):
    """Return the SFDR in dB of a coherent-tone record of a +-1 or 0/1 bitstream."""
    return record_sfdr(_bipolar(bits), signal_bins, band_bins, length)


def crossings(t, v, level, direction):
    """Return the times where v crosses level in direction "rising" or "falling".

    A crossing is a change of v >= level between two samples, placed by linear
    interpolation, so rising and falling crossings alternate.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction {direction!r} is neither rising nor falling")

    high = v >= level
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def transition_times(t, v, low, high, direction):
    """Return the duration of each whole transition between levels low and high.

    A rising transition runs from a rising crossing of low to the next rising
    crossing of high, a falling one from a falling crossing of high to the next
    falling crossing of low. A transition cut off by the end of the record is
    left out.
    """
    low, high = _scalar(low, "low"), _scalar(high, "high")
    if not low < high:
        raise ValueError(f"low level {low} is not below high level {high}")
    if direction == "rising":
        starts = crossings(t, v, low, "rising")
        ends = crossings(t, v, high, "rising")
    elif direction == "falling":
        starts = crossings(t, v, high, "falling")
        ends = crossings(t, v, low, "falling")
    else:
        raise ValueError(f"direction {direction!r} is neither rising nor falling")

    # Pair each start with the first end after it, before the next start
    durations = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            break
        if index + 1 < starts.size and later[0] > starts[index + 1]:
            continue
        durations.append(later[0] - start)
    if not durations:
        raise ValueError(f"no whole {direction} transition between {low:g} and {high:g}")
    return np.array(durations)


def edge_delays(reference_times, event_times):
    """Return, for each event, the time since the latest reference edge at or before it."""
    reference = _series(reference_times, "reference times")
    events = _series(event_times, "event times")
    if np.any(np.diff(reference) <= 0):
        raise ValueError("reference times do not increase")

    index = np.searchsorted(reference, events, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an event comes before the first reference edge")
    return events - reference[index]


def extrapolated(t, v, times, window, ahead=0.0):
    """Return v ahead of each of times, from a straight line fitted before it.

    window is (start, stop), how long before each time the fit begins and ends.
    The line is fitted to the samples in that span and evaluated ahead of the
    time, so that an event just after the time (a comparator's kickback)
    does not reach the value.
    """
    t, v = _waveform(t, v)
    times = _series(times, "times")
    start, stop = (_scalar(value, "window") for value in _pair(window, "window"))
    if not start > stop >= 0:
        raise ValueError("window must start before it stops, both ahead of the time")
    ahead = _scalar(ahead, "ahead")
    values = []
    for time in times:
        inside = (t >= time - start) & (t <= time - stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than three samples in the window before {time:g}")
        slope, offset = np.polyfit(t[inside] - time, v[inside], 1)
        values.append(offset + slope * ahead)
    return np.array(values)


def pulse_response_error(run_a, run_b, sample_times, step, window=None, ahead=0.0):
    """Return l1, l2, l3 and error_pct of a loop pulse response at the summing node.

    run_a and run_b are (t, v) pairs of the differential summing-node voltage, run_b
    being the run with the inverted bit. Their difference at the three sample_times is
    divided by step, the summing-node voltage of one unit of the ideal response (2, 3, 4),
    signed by the polarity of the inversion. With a window, each run's value is
    extrapolated from a line fitted over that window before each sample time,
    to ahead after it.
    """
    times = _series(sample_times, "sample times")
    if times.size != 3 or np.any(np.diff(times) <= 0):
        raise ValueError("sample times must be three increasing edges")
    step = _scalar(step, "step")
    if step == 0:
        raise ValueError("step is zero")

    samples = []
    for name, run in (("run_a", run_a), ("run_b", run_b)):
        t, v = _waveform(*_pair(run, f"{name} (t, v)"), name=name)
        if times[0] < t[0] or times[-1] > t[-1]:
            raise ValueError(f"{name} does not cover the sample times")
        if window is None:
            samples.append(np.interp(times + ahead, t, v))
        else:
            samples.append(extrapolated(t, v, times, window, ahead))

    # Reject a negative response, which means swapped runs or a wrong step sign
    l1, l2, l3 = (samples[1] - samples[0]) / step
    if l3 <= 0:
        raise ValueError(f"third pulse-response sample is {l3:.4g}, not positive")
    error_pct = 100 * (l1 - l3 / 2) / (l3 / 2)
    return {"l1": l1, "l2": l2, "l3": l3, "error_pct": error_pct}


def peak_states(x1, x2, limits=(0.82, 0.64)):
    """Return the peak magnitudes of both integrator states and whether either passes its limit."""
    x1_peak = np.abs(_series(x1, "x1")).max()
    x2_peak = np.abs(_series(x2, "x2")).max()
    x1_limit, x2_limit = (_scalar(limit, "limit") for limit in limits)
    exceeded = bool(x1_peak > x1_limit or x2_peak > x2_limit)
    return {"x1_peak": x1_peak, "x2_peak": x2_peak, "exceeded": exceeded}


def average_power(t, branches, t_start, t_stop, pins=None):
    """Return the average power in W delivered by every source between t_start and t_stop.

    branches maps a pin name to (v, i), arrays on the grid t or constants. v is the
    source's voltage and i its current flowing into its positive terminal, as ngspice
    reports a voltage source's branch current, so the source delivers -v * i. A current
    source is given with the same convention. Every name in pins must be present. A
    negative total means a reversed sign and raises.
    """
    t = _series(t, "time", minimum=2)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time does not increase")
    t_start, t_stop = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("averaging window is empty or outside the record")
    if not branches:
        raise ValueError("no branches")
    missing = sorted(set(pins or ()) - set(branches))
    if missing:
        raise ValueError("missing branches: " + ", ".join(missing))

    # Sum the delivered power of every branch
    delivered = np.zeros_like(t)
    for name, branch in branches.items():
        parts = []
        for part in _pair(branch, f"branch {name} (v, i)"):
            array = np.asarray(part, dtype=float)
            if array.ndim == 0:
                array = np.full_like(t, array)
            parts.append(_series(array, f"branch {name}", minimum=2))
        if parts[0].shape != t.shape or parts[1].shape != t.shape:
            raise ValueError(f"branch {name} is not on the time grid")
        delivered -= parts[0] * parts[1]

    # Integrate by trapezoids over the window, its ends interpolated
    inside = (t > t_start) & (t < t_stop)
    grid = np.r_[t_start, t[inside], t_stop]
    power = np.interp(grid, t, delivered)
    energy = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)
    average = energy / (t_stop - t_start)
    if average < 0:
        raise ValueError(f"sources deliver {average:.4g} W in total, a reversed sign")
    return average


def settle_cycle(t, values, targets, tolerance, period, bits, start=0.0, max_run=8, hold=16):
    """Return the first clock cycle from which the common modes and the bitstream are settled.

    values holds one waveform per row on the grid t, each to stay within tolerance of its
    target. bits holds one decision a cycle, cycle k starting at start + k * period, and
    is settled from the first bit after its last run longer than max_run. At least hold
    settled cycles must follow in the record.
    """
    t = _series(t, "time", minimum=2)
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time does not increase")
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[np.newaxis, :]
    if values.ndim != 2 or values.shape[1] != t.size or values.shape[0] == 0:
        raise ValueError(f"values of shape {values.shape} do not match {t.size} times")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold a NaN or infinite value")
    targets = np.asarray(targets, dtype=float)
    if targets.ndim == 0:
        targets = np.full(values.shape[0], float(targets))
    if targets.shape != (values.shape[0],) or not np.all(np.isfinite(targets)):
        raise ValueError("need one finite target per waveform")
    tolerance, period, start = (_scalar(x, name) for x, name in
                                ((tolerance, "tolerance"), (period, "period"), (start, "start")))
    if tolerance <= 0 or period <= 0:
        raise ValueError("tolerance and period must be positive")
    max_run, hold = _scalar(max_run, "max_run"), _scalar(hold, "hold")
    if int(max_run) != max_run or int(hold) != hold or max_run < 1 or hold < 1:
        raise ValueError("max_run and hold must be whole cycles, at least 1")
    max_run, hold = int(max_run), int(hold)
    bits = _bipolar(bits, minimum=max_run + 1)

    # Find the cycle after the last sample outside tolerance
    outside = np.any(np.abs(values - targets[:, np.newaxis]) > tolerance, axis=0)
    voltage_cycle = 0
    if outside.any():
        last = t[np.flatnonzero(outside)[-1]]
        voltage_cycle = max(0, int(np.floor((last - start) / period)) + 1)

    # Find the first bit after the last run of equal bits longer than max_run
    starts = np.r_[0, np.flatnonzero(np.diff(bits) != 0) + 1]
    lengths = np.diff(np.r_[starts, bits.size])
    long = np.flatnonzero(lengths > max_run)
    if long.size and long[-1] == starts.size - 1:
        raise ValueError("bitstream is stuck at the end of the record")
    bit_cycle = int(starts[long[-1] + 1]) if long.size else 0

    cycle = max(voltage_cycle, bit_cycle)
    if cycle + hold > bits.size or start + (cycle + hold) * period > t[-1]:
        raise ValueError(f"not settled {hold} cycles before the end of the record")
    return cycle


def bitstream_mean(bits, start, count):
    """Return the mean of the +-1 bits of cycles start to start + count - 1."""
    bits = _bipolar(bits)
    start, count = _scalar(start, "start"), _scalar(count, "count")
    if int(start) != start or int(count) != count:
        raise ValueError("start and count must be whole cycles")
    start, count = int(start), int(count)
    if start < 0 or count < 1 or start + count > bits.size:
        raise ValueError(f"cycles {start} to {start + count - 1} are not all in {bits.size} bits")
    return float(bits[start:start + count].mean())


def _band_spectrum(record, tone_bin, band_bins, guard, dc_bins):
    """Hann power spectrum of a long record, with the signal and noise bins of its band."""
    record = _series(record, "record", minimum=64)
    length = record.size
    tone_bin, band_bins = int(_scalar(tone_bin, "tone bin")), int(_scalar(band_bins, "band bins"))
    if not 1 <= band_bins < length // 2:
        raise ValueError(f"band of {band_bins} bins does not fit a record of {length}")
    if not dc_bins + guard < tone_bin <= band_bins - guard:
        raise ValueError(f"tone bin {tone_bin} is not inside the band clear of DC")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    signal = np.arange(tone_bin - guard, tone_bin + guard + 1)
    noise = np.setdiff1d(np.arange(dc_bins + 1, band_bins + 1), signal)
    return power, signal, noise


def band_sndr(record, tone_bin, band_bins, guard=2, dc_bins=2):
    """Return the SNDR in dB of a long coherent-tone record.

    The signal is bins tone_bin +- guard. The noise is the mean of every other
    bin from dc_bins + 1 to band_bins, times band_bins, so the noise under the
    signal and the DC bins is taken to equal the mean.
    """
    power, signal, noise = _band_spectrum(record, tone_bin, band_bins, guard, dc_bins)
    wanted = power[signal].sum()
    unwanted = power[noise].mean() * band_bins
    if wanted <= 0 or unwanted <= 0:
        raise ValueError("record has no signal or no noise in the band")
    return 10 * np.log10(wanted / unwanted)


def band_sfdr(record, tone_bin, band_bins, guard=2, dc_bins=2):
    """Return the SFDR in dB: the tone's peak bin over the largest other bin in the band."""
    power, signal, noise = _band_spectrum(record, tone_bin, band_bins, guard, dc_bins)
    spur = power[noise].max()
    if spur <= 0:
        raise ValueError("record has nothing in the band beside the signal")
    return 10 * np.log10(power[tone_bin] / spur)
