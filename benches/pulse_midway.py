"""Pulse response with the RC product midway between two trim codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import pulse, spice, trim  # noqa: E402

ATTEMPTS = 3


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    colder = spice.parameter("temp") < trim.SEARCH_TEMP

    # Place the first integrator's RC midway between its code and the next
    print("pulse_midway: trim search at the corner's passives", flush=True)
    natural = trim.search()["integrator1"]
    pair = min(natural["code"], len(trim.CODES) - 2)
    scale, code = trim.midway_scale(natural["ratios"], pair, colder)

    # Trim at 27 C with the scaled resistors, and correct the scale where the
    # search lands on the other code, because RC does not follow R exactly
    for _ in range(ATTEMPTS):
        print(f"pulse_midway: resistors scaled by {scale:.4f}, code {code} expected", flush=True)
        result = trim.search(res_scale=scale)
        if result["integrator1"]["code"] == code:
            break
        correction, _ = trim.midway_scale(result["integrator1"]["ratios"], pair, colder)
        scale *= correction
    else:
        raise trim.TrimError(f"no scale in {ATTEMPTS} attempts puts the search on code {code}")
    spice.figure("res_scale", scale)
    codes = trim.report(result)

    # Measure the response in both bit polarities at both ends of the CLK duty
    for duty in pulse.DUTIES:
        pulse.respond(vdd, vddd, codes, duty, res_scale=scale)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"pulse_midway failed: {error}", file=sys.stderr)
        sys.exit(1)
