"""Whole modulator, -6 dBFS coherent tone, long record."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice, tone, trim  # noqa: E402

QUARTER = 1024
RECORD = 4 * QUARTER
CYCLES = 12


def main():
    _, record = tone.run("loop_tone_long", RECORD, CYCLES)

    # Estimate the whole record over the quarters' signal and noise frequencies
    signal_bins, noise_bins, band_bins = measure.scaled_bins(RECORD, QUARTER)
    spice.figure("sndr_db", measure.sndr(record, signal_bins, noise_bins, band_bins, RECORD))
    spice.figure("sfdr_db", measure.sfdr(record, signal_bins, band_bins, RECORD))

    # Estimate each quarter as loop_tone does, 3 tone cycles in each
    quarters = []
    for index, part in enumerate(record.reshape(4, QUARTER)):
        print(f"loop_tone_long: quarter {index + 1}", flush=True)
        quarters.append(measure.sndr(part))
        spice.figure("sndr_quarter_db", quarters[-1])
        spice.figure("sfdr_quarter_db", measure.sfdr(part))
    spice.figure("sndr_quarter_spread_db", max(quarters) - min(quarters))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"loop_tone_long failed: {error}", file=sys.stderr)
        sys.exit(1)
