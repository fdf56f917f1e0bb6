"""Trim search at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import spice, trim  # noqa: E402


def main():
    try:
        result = trim.search()
    except (spice.SimulationError, trim.TrimError) as error:
        print(f"trim check failed: {error}", file=sys.stderr)
        return 1
    trim.report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
