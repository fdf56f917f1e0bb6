"""Resonator coefficient of the model's networks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import blocks, ideal_loop, modulator, spice  # noqa: E402

# Trim codes of the DC bench; no current flows through a trim switch at DC
CODES = (3, 3)


def main():
    # Take the conductances that the model takes, from its own DC bench
    values = blocks.dc_bench(CODES, None)

    # The resonator closes x1' = -gamma x2 through C1 and x2' = c2 x1, so
    # gamma c2 = (g_res / g_in1) c1 c2 with the trimmed c1 and c2. g_res is
    # negative, since the arms cross over.
    gamma = -values["g_res_s"] / values["g_in1_s"] * modulator.C1 * modulator.C2
    spice.figure("gamma_c2", gamma)
    spice.figure("gamma_ratio", gamma / ideal_loop.RESONANCE)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, blocks.BlockError, ValueError) as error:
        print(f"resonator failed: {error}", file=sys.stderr)
        sys.exit(1)
