"""Loop pulse response at the summing node, loop opened at the retimer's input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import aperture, modulator, pulse, spice, trim, trip  # noqa: E402


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    rise = spice.parameter("clk_edge", modulator.RISE)
    print(f"pulse_response: CLK 10-90% edge {rise * 1e12:.0f} ps", flush=True)

    # Trim both integrators
    print("pulse_response: trim search", flush=True)
    codes = trim.report(trim.search())

    # Find the comparator's sampling instant
    instant = aperture.find()["clki_s"]
    spice.figure("instant_ps", instant * 1e12)

    # Measure the response in both bit polarities at both ends of the CLK duty
    pulse.respond_both(vdd, vddd, codes, instant, edge=modulator.ramp(rise))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, trip.TripError, aperture.ApertureError, ValueError) as error:
        print(f"pulse_response failed: {error}", file=sys.stderr)
        sys.exit(1)
