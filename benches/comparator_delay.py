#!/usr/bin/env python3
"""Comparator delay 1 mV beyond the trip point."""

import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, modulator, spice, trip  # noqa: E402

PERIOD = 31.25e-9
FIRST_EDGE = 5e-9
SECOND_EDGE = FIRST_EDGE + PERIOD
INPUT_STEP = 25e-9
STOP = 50e-9
COMMON_MODE = 0.9
SOURCE_OHMS = 12e3
BRACKET = 50e-3
PRESET = 20e-3
OVERDRIVE = 1e-3


def body(name, preset, value, vddd, edge):
    """Return a deck body: the first edge decides PRESET, the second VALUE.

    edge is the length of the clock's linear ramp.
    """
    def side(sign):
        before = COMMON_MODE + sign * preset / 2
        after = COMMON_MODE + sign * value / 2
        return (f"PWL(0 {before:.9f} {INPUT_STEP:.4g} {before:.9f} "
                f"{INPUT_STEP + 250e-12:.6g} {after:.9f})")

    return f"""
* supply ramp, then CLK from 5 ns through 1 kOhm
Vdd vddd 0 PWL(0 0 2n {vddd})
Vclk clk_src 0 PULSE(0 {vddd} {FIRST_EDGE:.4g} {edge:.6g} {edge:.6g} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})
Rclk clk_src clk 1k

* differential input about 0.9 V through the summing node's 12 kOhm
Vinp inp_src 0 {side(+1)}
Vinn inn_src 0 {side(-1)}
Rinp inp_src inp {SOURCE_OHMS:g}
Rinn inn_src inn {SOURCE_OHMS:g}

* comparator loaded by the retimer and the wire estimate of the quantizer level
Xcmp inp inn clk outp outn vddd 0 comparator
Xret outp outn clk q qb dout vddd 0 retimer
Cwp outp 0 2f
Cwn outn 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xcmp.clki) v(outp) v(outn)
tran 5p {STOP:.4g}
wrdata {name}.txt v(clk) v(xcmp.clki) v(outp) v(outn)
.endc
"""


def simulate(name, preset, value):
    """Run one two-edge transient and return its waveforms."""
    vddd = spice.parameter("vddd")
    edge = modulator.ramp(spice.parameter("clk_edge", modulator.RISE))
    spice.run(name, body(name, preset, value, vddd, edge))
    wave = spice.read_wrdata(Path(spice.environment()["SIGNOFF_DIR"]) / f"{name}.txt")
    wave["vddd"] = vddd
    return wave


def state(wave, at):
    """Return the SR latch decision held at time AT."""
    index = min(int(wave["time"].searchsorted(at)), len(wave["time"]) - 1)
    return trip.decision(wave["v(outp)"][index], wave["v(outn)"][index], wave["vddd"])


def searcher(label):
    """Return a decision function for trip.bisect, each call one transient."""
    runs = itertools.count(1)

    def decide(value):
        wave = simulate(f"{label}_{next(runs):02d}", -BRACKET, value)
        if state(wave, SECOND_EDGE - 1e-9):
            raise trip.TripError("the first edge did not leave OUTN high")
        return state(wave, STOP)

    return decide


def progress(value, high):
    print(f"decision at {value * 1e3:+.4f} mV: {'OUTP' if high else 'OUTN'}", file=sys.stderr, flush=True)


def find_trip(label):
    """Return the trip point in volts, searched in at most 12 decisions."""
    point, resolution = trip.bisect(searcher(label), -BRACKET, BRACKET, decisions=12, report=progress)
    print(f"trip point {point * 1e3:+.4f} mV, resolution {resolution * 1e3:.4f} mV", file=sys.stderr, flush=True)
    return point


def delay(point, sign):
    """Return the delay from the sampling edge to the SR latch output for the trip point plus sign * 1 mV."""
    wave = simulate(f"delay_{'plus' if sign > 0 else 'minus'}", point - sign * PRESET, point + sign * OVERDRIVE)
    half = wave["vddd"] / 2
    if state(wave, SECOND_EDGE - 1e-9) != (sign < 0):
        raise trip.TripError("the first edge did not set the opposite state")
    edge = trip.crossing(wave["time"], wave["v(xcmp.clki)"], half, SECOND_EDGE - 2e-9, +1)
    output = wave["v(outp)"] if sign > 0 else wave["v(outn)"]
    valid = trip.crossing(wave["time"], output, half, edge, +1)
    if state(wave, STOP) != (sign > 0):
        raise trip.TripError("the second decision has the wrong sign")
    rise = measure.transition_times(wave["time"], wave["v(clk)"], 0.1 * wave["vddd"], 0.9 * wave["vddd"], "rising")
    return valid - edge, np.median(rise)


def main():
    point = find_trip("trip")
    for sign in (+1, -1):
        value, rise = delay(point, sign)
        print(f"delay for {sign:+d} mV: {value * 1e9:.4f} ns", file=sys.stderr, flush=True)
        spice.figure("delay_ns", value * 1e9)
    spice.figure("clk_rise_ps", rise * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trip.TripError, ValueError) as error:
        print(f"comparator_delay failed: {error}", file=sys.stderr)
        sys.exit(1)
