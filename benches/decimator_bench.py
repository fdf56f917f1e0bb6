#!/usr/bin/env python3
"""Sinc3 decimator bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import figures  # noqa: E402

RTL = ROOT / "rtl" / "sinc3_decimator.sv"
BENCHES = (
    ("sinc3_decimator_tb", "failures"),
    ("sinc3_decimator_reset_tb", "unknown_outputs"),
)
MINUTES = 5

# Icarus reports runtime faults on the output and still exits 0
RUNTIME_FAULT = re.compile(r"\b(error|fatal)\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def run(command, log, folder):
    """Run COMMAND in FOLDER, keep its output in LOG and return it."""
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} had not finished after {MINUTES} minutes") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(top, folder):
    """Compile and run one bench from source, and return its output."""
    bench = ROOT / "benches" / f"{top}.sv"
    print(f"{top}: compiling in {folder}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", f"{top}.vvp", str(RTL), str(bench)],
        folder / f"{top}.compile.log", folder)
    output = run(["vvp", "-n", f"{top}.vvp"], folder / f"{top}.log", folder)

    # relay progress under the bench's name, so that no line reads as a figure
    for line in output.splitlines():
        print(f"{top}: {line}", flush=True)
    faults = [line for line in output.splitlines() if RUNTIME_FAULT.search(line)]
    if faults:
        raise BenchError(f"{top} reported {faults[0].strip()!r}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator")
    folder.mkdir(parents=True, exist_ok=True)

    # both figures are printed only once both benches have run
    found = {}
    for top, name in BENCHES:
        found[name] = figures.count(simulate(top, folder), name)
    for name, value in found.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, figures.FigureError) as error:
        print(f"decimator bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
