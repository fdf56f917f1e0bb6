#!/usr/bin/env python3
"""Sinc3 decimator through the stock OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import figures  # noqa: E402

DESIGN = "sinc3_decimator"
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 25
CORNER_MINUTES = 5

# OpenSTA prints 1e30 for a slack where no path is constrained
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    pass


def environment(work):
    """Return the flow's environment, failing where the kit is not set up."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if not shutil.which("openroad") or not shutil.which("yosys"):
        raise FlowError("openroad or yosys is not installed")
    cores = len(os.sched_getaffinity(0))
    return os.environ | {"TMPDIR": "/tmp", "WORK_HOME": str(work), "NUM_CORES": str(cores),
                         "DESIGN_CONFIG": str(CONFIG)}


def make(env, targets, log, minutes):
    """Run the stock flow's Makefile under a time limit, keeping its output in LOG."""
    command = ["timeout", "--kill-after=30", f"{minutes}m", "make", "-f", f"{env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={env['WORK_HOME']}", *targets]
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=env["WORK_HOME"], env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(2)} ({stage.group(1)}) at {time.monotonic() - started:.0f} s",
                      flush=True)
        code = process.wait()
    if code == 124:
        raise FlowError(f"the flow had not finished after {minutes} minutes, see {log}")
    if code != 0:
        raise FlowError(f"make exited with {code}, see {log}")


def liberty(env, corner):
    """Return the Liberty file that the flow's configuration names for CORNER."""
    name = f"{corner.upper()}_LIB_FILES"
    output = subprocess.run(["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                             f"WORK_HOME={env['WORK_HOME']}", f"print-{name}"],
                            cwd=env["WORK_HOME"], env=env, capture_output=True, text=True, timeout=120).stdout
    found = re.findall(rf"(?m)^{name}: (\S+)\s*$", output)
    if len(found) != 1 or not Path(found[0]).is_file():
        raise FlowError(f"the configuration names no single Liberty file in {name}")
    return Path(found[0])


def corner_timing(env, corner, results, folder):
    """Return the slack and electrical figures of the routed block at one corner, alone in its session."""
    log = folder / f"corner_{corner}.log"
    lib = liberty(env, corner)
    print(f"{corner} corner: {lib.name}, parasitics from 6_final.spef", flush=True)
    session = env | {"CORNER_LIB": str(lib), "FINAL_ODB": str(results / "6_final.odb"),
                     "FINAL_SPEF": str(results / "6_final.spef"), "CONSTRAINTS": str(CONSTRAINTS)}
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)], cwd=folder,
                              env=session, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=CORNER_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner had not finished after {CORNER_MINUTES} minutes") from None
    log.write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^\[?ERROR|^Error", done.stdout):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    text = done.stdout
    return {
        "setup_slack_ns": figures.read(text, "setup_slack_ns", largest=LARGEST_SLACK_NS),
        "hold_slack_ns": figures.read(text, "hold_slack_ns", largest=LARGEST_SLACK_NS),
        "electrical": sum(figures.count(text, name) for name in
                          ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")),
    }


def metrics(path, names):
    """Return the named integer metrics of one stage's JSON."""
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} can't be read: {error}") from None
    values = {}
    for name in names:
        value = found.get(name)
        if not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise FlowError(f"{path.name} holds no count {name}: {value!r}")
        values[name] = int(value)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator_flow")
    work = folder / "orfs"

    # A stale work folder would let make skip the run and leave old results
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = environment(work)
    print(f"flow: {DESIGN} on sky130hd with {env['NUM_CORES']} cores in {work}", flush=True)
    started = time.monotonic()
    make(env, ["finish"], folder / "flow.log", FLOW_MINUTES)
    print(f"flow: finished in {time.monotonic() - started:.0f} s", flush=True)

    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # routing
    route = metrics(logs / "5_2_route.json",
                    ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"))
    drc, antenna = route.values()
    print(f"route: {drc} detailed-route DRC violations, {antenna} nets with antenna violations", flush=True)

    # size
    size = json.loads((logs / "6_report.json").read_text())
    physical = ("fill_cell", "tap_cell", "endcap_cell")
    counts = [value for key, value in size.items()
              if key.startswith("finish__design__instance__count__class:") and not key.endswith(physical)]
    areas = [value for key, value in size.items()
             if key.startswith("finish__design__instance__area__class:") and not key.endswith(physical)]
    if not counts or not areas or "finish__design__die__area" not in size:
        raise FlowError("6_report.json holds no cell counts or areas")
    print(f"size: {sum(counts)} cells without fill and taps, {sum(areas):.0f} um2 of cells, "
          f"{size['finish__design__die__area']:.0f} um2 die", flush=True)

    # timing, one corner at a time
    violations = drc + antenna
    for corner in CORNERS:
        found = corner_timing(env, corner, results, folder)
        print(f"{corner} corner: {found['electrical']} max slew, capacitance and fanout violations", flush=True)
        print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}", flush=True)
        print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}", flush=True)
        violations += found["electrical"]
    print(f"violations = {violations}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, figures.FigureError, OSError, subprocess.SubprocessError) as error:
        print(f"decimator flow failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
