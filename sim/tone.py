"""Whole modulator with a coherent tone."""

from pathlib import Path

import numpy as np

from sim import measure, modulator, spice, trim

SETTLE = 32
AMPLITUDE = 0.5
POWER_CYCLES = 64


def frequency(cycles, record):
    """Tone frequency with exactly cycles periods in a record of record clock cycles."""
    if cycles < 1 or record < 1:
        raise ValueError("the record needs at least one sample and one tone cycle")
    return cycles / record / modulator.PERIOD


def run(label, record, cycles):
    """Trim, run the modulator with a -6 dBFS tone, and return its waveforms and the record's bits.

    The tone starts at the first clock edge with zero phase and has cycles periods in
    the record, which follows SETTLE cycles.
    """
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    folder = Path(spice.environment()["SIGNOFF_DIR"])

    # Trim both integrators
    print(f"{label}: trim search", flush=True)
    codes = trim.report(trim.search())

    # Run the modulator with the tone from the first clock edge
    total = SETTLE + record
    tone = frequency(cycles, record)
    print(f"{label}: {total} cycles at {tone:.6g} Hz", flush=True)
    stimulus = modulator.tone_input(AMPLITUDE, tone, modulator.FIRST_EDGE)
    spice.run(label, modulator.closed_loop(vdd, vddd, codes, stimulus, total + 1))
    data = spice.read_wrdata(folder / "loop.txt")

    # Keep the record after settling
    bits = modulator.bits(data, total + 1)[1:]
    kept = bits[SETTLE:SETTLE + record]
    np.savetxt(folder / "bits.txt", kept, fmt="%d")
    return data, kept


POWER_GROUPS = {
    "vdda": ("vdda",),
    "vddd": ("vddd",),
    "references": ("vrefp", "vrefn"),
    "bias_pins": ("ibias", "vcm"),
}


def power(data, pins=modulator.SUPPLY_PINS + ("ibias",)):
    """Average power over POWER_CYCLES cycles after settling, from the given pins."""
    start = modulator.FIRST_EDGE + SETTLE * modulator.PERIOD
    stop = start + POWER_CYCLES * modulator.PERIOD
    branches = modulator.branches(data)
    chosen = {name: branches[name] for name in pins}
    return measure.average_power(data["time"], chosen, start, stop, pins=pins)
