"""CI time table from a sign-off run's own records."""

import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"(?m)^(?:spice|model): (\S+) took ([0-9.]+) s of CPU$")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DEFAULT_MINUTES = 30


class RecordError(RuntimeError):
    pass


def run_record(folder):
    """Start, end and CPU seconds of one bench run from the files in its folder.

    The run starts when signoff writes its command line (*.cmd) and ends at
    the last file written. CPU is the sum of the simulator and model runs that
    a command bench prints. A plain deck is one ngspice run, and a command
    that prints no CPU lines (the decimator's) is taken as one program, so
    their wall time stands for their CPU time.
    """
    files = [path for path in folder.iterdir() if path.is_file()]
    commands = [path for path in files if path.name.endswith(".cmd")]
    if not commands:
        raise RecordError(f"{folder} holds no command line")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in files)
    log = folder / "command.log"
    found = CPU_LINE.findall(log.read_text(errors="replace")) if log.is_file() else []
    cpu = sum(float(seconds) for _, seconds in found) if found else end - start
    return start, end, cpu


def point_name(folder):
    """Corner and sample of a run folder, as ("tt", "sample 3") or ("ss_cold", "")."""
    corner, _, sample = folder.name.partition("_sample_")
    return corner, f"sample {sample}" if sample else ""


def collect(spec):
    """Every run under a spec folder, as dicts of bench, corner, sample, start, end and cpu."""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            start, end, cpu = run_record(folder)
            corner, sample = point_name(folder)
            runs.append({"bench": bench.name, "corner": corner, "sample": sample,
                         "start": start, "end": end, "cpu": cpu})
    if not runs:
        raise RecordError(f"{spec} holds no bench runs")
    return runs


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def timeouts(config):
    """Each bench's time-out in minutes from a configuration's [[bench]] entries."""
    data = tomllib.loads(Path(config).read_text())
    benches = data.get("bench")
    if not benches:
        raise RecordError(f"{config} names no bench")
    return {bench["name"]: float(bench.get("minutes", DEFAULT_MINUTES)) for bench in benches}


def table(runs, checks, limits=None):
    """Markdown of wall time by bench and corner, CPU share, time-out, the checks and the critical path."""
    origin = min(run["start"] for run in runs)
    total_cpu = sum(run["cpu"] for run in runs)
    lines = ["| bench | " + " | ".join(CORNERS) + " | samples | CPU, min | share | longest of its time-out |",
             "|---" * (len(CORNERS) + 5) + "|"]
    benches = defaultdict(list)
    for run in runs:
        benches[run["bench"]].append(run)
    for name, group in sorted(benches.items(), key=lambda item: -sum(run["cpu"] for run in item[1])):
        cells = []
        for corner in CORNERS:
            plain = [run for run in group if run["corner"] == corner and not run["sample"]]
            cells.append(minutes(plain[0]["end"] - plain[0]["start"]) if plain else "")
        samples = [run for run in group if run["sample"]]
        spread = ""
        if samples:
            walls = [run["end"] - run["start"] for run in samples]
            spread = f"{len(samples)} of {minutes(min(walls))} to {minutes(max(walls))}"
        cpu = sum(run["cpu"] for run in group)
        longest = max(run["end"] - run["start"] for run in group)
        limit = (limits or {}).get(name, DEFAULT_MINUTES) * 60
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {spread} | {minutes(cpu)} | {100 * cpu / total_cpu:.0f}% "
                     f"| {100 * longest / limit:.0f}% of {minutes(limit)} min |")

    # Critical path: the run that ended last, and when it could start
    last = max(runs, key=lambda run: run["end"])
    lines += ["", f"The rows' runs took {minutes(total_cpu)} minutes of CPU and "
              f"{minutes(last['end'] - origin)} minutes from the first start to the last end. "
              f"The last to end was {last['bench']} at {last['corner']}{' ' + last['sample'] if last['sample'] else ''}, "
              f"which started {minutes(last['start'] - origin)} minutes in and ran {minutes(last['end'] - last['start'])}."]
    longest = sorted(runs, key=lambda run: run["start"] - run["end"])[:5]
    lines.append("The five longest runs, with their start after the first: " + ", ".join(
        f"{run['bench']} {run['corner']}{' ' + run['sample'] if run['sample'] else ''} "
        f"({minutes(run['end'] - run['start'])} min from {minutes(run['start'] - origin)})" for run in longest) + ".")
    if checks:
        lines += ["", "| check | seconds |", "|---|---|"]
        lines += [f"| {name} | {seconds:.0f} |" for name, seconds in checks]
    return "\n".join(lines) + "\n"


def checks_of(report):
    """(check, seconds) from a report.json, in its order."""
    data = json.loads(report.read_text())
    results = data.get("checks", data)
    if not isinstance(results, dict):
        raise RecordError(f"{report} holds no checks")
    found = [(name, float(result["seconds"])) for name, result in results.items()
             if isinstance(result, dict) and "seconds" in result]
    if not found:
        raise RecordError(f"{report} holds no check with its seconds")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: time_table.py SIGNOFF_FOLDER CONFIG", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        print("time_table: reading " + str(folder), file=sys.stderr)
        runs = collect(folder / "spec")
        report = folder / "report.json"
        checks = checks_of(report) if report.is_file() else []
        sys.stdout.write(table(runs, checks, timeouts(argv[2])))
    except (RecordError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"time_table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
