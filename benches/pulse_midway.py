"""Pulse response with the RC product midway between two trim codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import aperture, pulse, spice, trim, trip  # noqa: E402


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    colder = spice.parameter("temp") < trim.SEARCH_TEMP

    # Place the first integrator's RC midway between its code and the next
    print("pulse_midway: trim search at the corner's passives", flush=True)
    natural = trim.search()["integrator1"]
    scale, result = trim.midway(natural["ratios"], natural["code"], colder)
    spice.figure("res_scale", scale)
    codes = trim.report(result)

    # Find the comparator's sampling instant
    instant = aperture.find()["clki_s"]
    spice.figure("instant_ps", instant * 1e12)

    # Measure the response in both bit polarities at both ends of the CLK duty
    pulse.respond_both(vdd, vddd, codes, instant, res_scale=scale)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, trip.TripError, aperture.ApertureError, ValueError) as error:
        print(f"pulse_midway failed: {error}", file=sys.stderr)
        sys.exit(1)
