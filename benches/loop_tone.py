"""Whole modulator, -6 dBFS coherent tone."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice, tone, trim  # noqa: E402

RECORD = 1024
CYCLES = 3


def main():
    data, record = tone.run("loop_tone", RECORD, CYCLES)

    # Estimate the SNDR of the record after settling
    spice.figure("sndr_db", measure.sndr(record))
    spice.figure("sfdr_db", measure.sfdr(record))

    # Average the power after settling, in total and by supply
    spice.figure("power_mw", tone.power(data) * 1e3)
    for group, pins in tone.POWER_GROUPS.items():
        spice.figure(f"{group}_mw", tone.power(data, pins) * 1e3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"loop_tone failed: {error}", file=sys.stderr)
        sys.exit(1)
