"""Run ngspice decks for command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_PATTERN = re.compile(
    r"^(error|fatal|.*\berror:|.*no such vector|.*could not find a valid modelname|"
    r".*simulation interrupted|.*timestep too small|.*singular matrix)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the signoff environment of a command bench, failing where it is missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def header(temp=None):
    """Return the corner header, with its temperature replaced when temp is given."""
    text = Path(environment()["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    return text


def parameter(name):
    """Return a corner parameter such as vdd or vddd."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        raise SimulationError(f"corner parameter {name} is not set")
    return float(value)


def run(name, body, temp=None):
    """Write deck NAME from the corner header, the cells and BODY, run it and return its log."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(
        f"* {name}\n" + header(temp) + f".include {env['SIGNOFF_NETLIST']}\n" + body + "\n.end\n"
    )
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
    )
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    found = ERROR_PATTERN.search(text)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()} (see {log})")
    return text


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} has no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names but rows of another width")
    return {name: data[:, index] for index, name in enumerate(names)}


def measured(log, name):
    """Return the value of a .meas or print result NAME from an ngspice log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"measure {name} missing from log")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"measure {name} unparsed: {found[-1]}") from None


def figure(name, value, digits=4):
    """Print a figure for signoff."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
