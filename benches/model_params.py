#!/usr/bin/env python3
"""Model parameters from the block benches."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import blocks, spice, trim, trip  # noqa: E402

TABLES = (
    ("trim1", None, "trim1_ratios"),
    ("trim2", None, "trim2_ratios"),
    ("ota1_hold", "ota1_hold_x_v", "ota1_hold_vx_v"),
    ("ota2_hold", "ota2_hold_x_v", "ota2_hold_vx_v"),
    ("ota1_first", "ota1_first_vx_v", "ota1_first_s_v"),
    ("ota2_first", "ota2_first_vx_v", "ota2_first_s_v"),
    ("sum_response", None, "sum_response"),
    ("in_response", None, "in_response"),
    ("dac_response", None, "dac_response"),
    ("x1_response", None, "x1_response"),
)


def main():
    start = time.monotonic()
    parameters = blocks.extract()
    children = os.times()
    print(f"model_params: extraction took {time.monotonic() - start:.1f} s, "
          f"{children.children_user + children.children_system:.1f} s of ngspice CPU", flush=True)

    # Print each table as progress, one point a line
    for label, inputs, outputs in TABLES:
        points = parameters[outputs]
        for index, value in enumerate(points):
            given = index if inputs is None else f"{parameters[inputs][index]:+.4f}"
            print(f"{label} {given} {value:.6g}", flush=True)

    # Print every scalar as a figure
    for name, value in parameters.items():
        if not isinstance(value, list):
            spice.figure(name, value, digits=6)

    # Check the comparator for memory of its last decision, which the model leaves out
    points = blocks.comparator_memory()
    spice.figure("trip_after_high_mv", points["high"] * 1e3, digits=6)
    spice.figure("trip_after_low_mv", points["low"] * 1e3, digits=6)
    spice.figure("hysteresis_mv", abs(points["high"] - points["low"]) * 1e3, digits=6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, blocks.BlockError, trim.TrimError, trip.TripError, ValueError) as error:
        print(f"model_params failed: {error}", file=sys.stderr)
        sys.exit(1)
