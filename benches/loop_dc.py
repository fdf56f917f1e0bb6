"""Whole modulator, DC input and start-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, modulator, spice, trim  # noqa: E402

INPUT = 0.3
SETTLE = 32
COUNT = 256
CYCLES = SETTLE + COUNT
CM_TOLERANCE = 0.02
COMMON_MODES = ("x1p", "x1n", "x2p", "x2n")


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    folder = Path(spice.environment()["SIGNOFF_DIR"])

    # Trim both integrators
    print("loop_dc: trim search", flush=True)
    codes = trim.report(trim.search())

    # Run the modulator from the supply ramp
    print(f"loop_dc: {CYCLES} cycles at {INPUT} of full scale", flush=True)
    save = [f"v(xdut.{node})" for node in COMMON_MODES]
    body = modulator.closed_loop(vdd, vddd, codes, modulator.dc_input(INPUT), CYCLES + 1, save)
    spice.run("loop_dc", body)
    data = spice.read_wrdata(folder / "loop.txt")
    bits = modulator.bits(data, CYCLES + 1)[1:]

    # Average the bitstream after settling
    spice.figure("mean", measure.bitstream_mean(bits, SETTLE, COUNT))

    # Count start-up cycles from the supply ramp
    time = data["time"]
    x1 = (data["v(xdut.x1p)"] + data["v(xdut.x1n)"]) / 2
    x2 = (data["v(xdut.x2p)"] + data["v(xdut.x2n)"]) / 2
    tail = time > time[-1] - 64 * modulator.PERIOD
    targets = [x1[tail].mean(), x2[tail].mean()]
    print(f"loop_dc: settled common modes {targets[0]:.4f} V and {targets[1]:.4f} V", flush=True)
    cycle = measure.settle_cycle(time, [x1, x2], targets, CM_TOLERANCE, modulator.PERIOD, bits,
                                 start=modulator.FIRST_EDGE)
    spice.figure("startup_cycles", cycle + modulator.FIRST_EDGE / modulator.PERIOD)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"loop_dc failed: {error}", file=sys.stderr)
        sys.exit(1)
