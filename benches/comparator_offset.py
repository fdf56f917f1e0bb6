#!/usr/bin/env python3
"""Comparator offset from one trip search."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from comparator_delay import find_trip  # noqa: E402
from sim import spice, trip  # noqa: E402


def main():
    point = find_trip("offset")
    spice.figure("offset_mv", point * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trip.TripError) as error:
        print(f"comparator_offset failed: {error}", file=sys.stderr)
        sys.exit(1)
