#!/usr/bin/env python3
"""Comparator delay 1 mV beyond the trip point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, modulator, spice, trip  # noqa: E402

PERIOD = 31.25e-9
FIRST_EDGE = 5e-9
SECOND_EDGE = FIRST_EDGE + PERIOD
INPUT_STEP = 25e-9
INPUT_EDGE = 250e-12
STOP = 50e-9
COMMON_MODE = 0.9
SOURCE_OHMS = 12e3
BRACKET = 50e-3
DECISIONS = 12
PRESET = 20e-3
OVERDRIVE = 1e-3

# The step is left to the truncation-error control with reltol tightened to
# 1e-5, because the offset lives in microvolt differences that the default
# reltol does not see.
MAX_STEP = 1e-9
RELTOL = 1e-5
TAG = "trip_decision"


def circuit(vddd):
    """Return the comparator under its modulator load, with both inputs set later by alter."""
    edge = modulator.ramp(spice.parameter("clk_edge", modulator.RISE))
    return f"""
* supply ramp, then CLK from 5 ns through 1 kOhm
Vdd vddd 0 PWL(0 0 2n {vddd})
Vclk clk_src 0 PULSE(0 {vddd} {FIRST_EDGE:.4g} {edge:.6g} {edge:.6g} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})
Rclk clk_src clk 1k

* differential input about 0.9 V through the summing node's 12 kOhm
* Each side's PWL holds only half the differential level, so that the six
* digits of a control-language substitution keep sub-microvolt resolution.
Vcm cm 0 {COMMON_MODE}
Vinp inp_src cm PWL(0 0 {INPUT_STEP:.4g} 0 {INPUT_STEP + INPUT_EDGE:.6g} 0)
Vinn inn_src cm PWL(0 0 {INPUT_STEP:.4g} 0 {INPUT_STEP + INPUT_EDGE:.6g} 0)
Rinp inp_src inp {SOURCE_OHMS:g}
Rinn inn_src inn {SOURCE_OHMS:g}

* comparator loaded by the retimer and the wire estimate of the quantizer level
Xcmp inp inn clk outp outn vddd 0 comparator
Xret outp outn clk q qb dout vddd 0 retimer
Cwp outp 0 2f
Cwn outn 0 2f
"""


def drive(before, after):
    """Return alter lines that step the differential input from BEFORE to AFTER at 25 ns."""
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        points = (0, sign * before / 2, INPUT_STEP, sign * before / 2, INPUT_STEP + INPUT_EDGE, sign * after / 2)
        lines.append(f"alter @{name}[pwl] = [ " + " ".join(f"{point:.9g}" for point in points) + " ]")
    return "\n".join(lines)


def search(tag, preset, bracket, decisions):
    """Control lines of a trip bisection within +-BRACKET, each decision after one at PRESET.

    Each side's PWL steps by half the differential level at 25 ns.
    """
    rise = INPUT_STEP + INPUT_EDGE
    run = f"""let side = level / 2
alter @vinp[pwl] = [ 0 {preset / 2} {INPUT_STEP} {preset / 2} {rise} $&side ]
let side = 0 - level / 2
alter @vinn[pwl] = [ 0 {-preset / 2} {INPUT_STEP} {-preset / 2} {rise} $&side ]
tran {MAX_STEP} {STOP}"""
    return trip.search(tag, -bracket, bracket, decisions, run, ("outp", "outn"), SECOND_EDGE - 1e-9)


def search_control():
    """Return a control block that runs the whole bisection, one two-edge transient per decision.

    The first edge decides the lower bracket end, which presets the latch to
    OUTN.
    """
    return (f".control\noption reltol={RELTOL}\nsave v(outp) v(outn)\n"
            + search(TAG, -BRACKET, BRACKET, DECISIONS) + ".endc\n")


def progress(value, high):
    print(f"decision at {value * 1e3:+.4f} mV: {'OUTP' if high else 'OUTN'}", file=sys.stderr, flush=True)


def find_trip(label):
    """Return the trip point in volts, searched in one simulator run of 12 decisions."""
    vddd = spice.parameter("vddd")
    log = spice.run(label, circuit(vddd) + search_control())
    point, resolution = trip.replay(trip.read_decisions(log, TAG), -BRACKET, BRACKET, vddd,
                                    count=DECISIONS, report=progress)
    print(f"trip point {point * 1e3:+.4f} mV, resolution {resolution * 1e3:.4f} mV", file=sys.stderr, flush=True)
    return point


def delay_runs(point):
    """Run both overdrives from the opposite preset and return {sign: waveforms}."""
    vddd = spice.parameter("vddd")
    names = {1: "delay_plus", -1: "delay_minus"}
    lines = [".control", f"option reltol={RELTOL}", "set wr_singlescale", "set wr_vecnames",
             "save v(clk) v(xcmp.clki) v(outp) v(outn)"]
    for sign, name in names.items():
        lines += [
            drive(point - sign * PRESET, point + sign * OVERDRIVE),
            f"tran {MAX_STEP} {STOP}",
            f"wrdata {name}.txt v(clk) v(xcmp.clki) v(outp) v(outn)",
            "destroy all",
        ]
    lines.append(".endc")
    spice.run("delay", circuit(vddd) + "\n".join(lines) + "\n")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    waves = {}
    for sign, name in names.items():
        waves[sign] = spice.read_wrdata(folder / f"{name}.txt")
        waves[sign]["vddd"] = vddd
    return waves


def state(wave, at):
    """Return the SR latch decision held at time AT."""
    index = min(int(wave["time"].searchsorted(at)), len(wave["time"]) - 1)
    return trip.decision(wave["v(outp)"][index], wave["v(outn)"][index], wave["vddd"])


def delay(wave, sign):
    """Return the delay from the sampling edge to the SR latch output for an overdrive of SIGN."""
    half = wave["vddd"] / 2
    if state(wave, SECOND_EDGE - 1e-9) != (sign < 0):
        raise trip.TripError("the first edge did not set the opposite state")
    edge = trip.crossing(wave["time"], wave["v(xcmp.clki)"], half, SECOND_EDGE - 2e-9, +1)
    output = wave["v(outp)"] if sign > 0 else wave["v(outn)"]
    valid = trip.crossing(wave["time"], output, half, edge, +1)
    if state(wave, STOP) != (sign > 0):
        raise trip.TripError("the second decision has the wrong sign")
    return valid - edge


def main():
    limit = spice.locked_limit("comparator_delay.delay_ns", "max")
    point = find_trip("trip")

    # both overdrives, worst against the locked limit
    waves = delay_runs(point)
    delays = []
    for sign in (+1, -1):
        value = delay(waves[sign], sign) * 1e9
        print(f"delay for {sign:+d} mV: {value:.4f} ns", file=sys.stderr, flush=True)
        spice.figure("delay_ns", value)
        delays.append(value)
    spice.figure("delay_margin_ns", trip.margin(limit, delays))

    # CLK edge at the pin, 10-90%
    wave = waves[1]
    rise = measure.transition_times(wave["time"], wave["v(clk)"], 0.1 * wave["vddd"], 0.9 * wave["vddd"], "rising")
    spice.figure("clk_rise_ps", np.median(rise) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trip.TripError, ValueError) as error:
        print(f"comparator_delay failed: {error}", file=sys.stderr)
        sys.exit(1)
