"""Whole modulator, -6 dBFS coherent tone."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, modulator, spice, trim  # noqa: E402

SETTLE = 32
RECORD = 1024
CYCLES = SETTLE + RECORD
AMPLITUDE = 0.5
FREQUENCY = 3 / RECORD / modulator.PERIOD
POWER_CYCLES = 64


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    folder = Path(spice.environment()["SIGNOFF_DIR"])

    # Trim both integrators
    print("loop_tone: trim search", flush=True)
    codes = trim.report(trim.search())

    # Run the modulator with the tone from the first clock edge
    print(f"loop_tone: {CYCLES} cycles at {FREQUENCY:.6g} Hz", flush=True)
    stimulus = modulator.tone_input(AMPLITUDE, FREQUENCY, modulator.FIRST_EDGE)
    spice.run("loop_tone", modulator.closed_loop(vdd, vddd, codes, stimulus, CYCLES + 1))
    data = spice.read_wrdata(folder / "loop.txt")

    # Estimate the SNDR of the record after settling
    bits = modulator.bits(data, CYCLES + 1)[1:]
    record = bits[SETTLE:SETTLE + RECORD]
    np.savetxt(folder / "bits.txt", record, fmt="%d")
    spice.figure("sndr_db", measure.sndr(record))
    spice.figure("sfdr_db", measure.sfdr(record))

    # Average the power over 64 cycles after settling
    start = modulator.FIRST_EDGE + SETTLE * modulator.PERIOD
    stop = start + POWER_CYCLES * modulator.PERIOD
    power = measure.average_power(data["time"], modulator.branches(data), start, stop,
                                  pins=modulator.SUPPLY_PINS + ("ibias",))
    spice.figure("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"loop_tone failed: {error}", file=sys.stderr)
        sys.exit(1)
