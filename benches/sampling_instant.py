"""Comparator sampling instant."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import aperture, spice, trip  # noqa: E402


def main():
    found = aperture.find()
    spice.figure("instant_ps", found["clki_s"] * 1e12)
    spice.figure("instant_pin_ps", found["pin_s"] * 1e12)
    spice.figure("step_up_ps", found["up_s"] * 1e12)
    spice.figure("step_down_ps", found["down_s"] * 1e12)
    spice.figure("resolution_ps", found["resolution_s"] * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trip.TripError, aperture.ApertureError, ValueError) as error:
        print(f"sampling_instant failed: {error}", file=sys.stderr)
        sys.exit(1)
