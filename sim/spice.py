"""Run ngspice decks for command benches."""

import os
import re
import subprocess
import threading
import tomllib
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


# niceness of the simulators that a bench runs side by side with its own
SIDE_NICENESS = 5


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the signoff environment of a command bench, failing where it is missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def header(temp=None, res_scale=None):
    """Return the corner header.

    temp replaces the corner's temperature. res_scale multiplies the sheet
    resistance of res_high_po, through a copy of the corner's resistor
    parameters in the run folder.
    """
    env = environment()
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    if res_scale is not None:
        found = re.search(r"(?m)^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", text)
        if not found:
            raise SimulationError("header includes no resistor parameters")
        parameters, count = re.subn(
            r"(?m)^(\.param\s+sw_sky130_fd_pr__res_high_po_rs\s*=\s*)\{([^}]*)\}",
            lambda match: f"{match.group(1)}{{{res_scale:.6g}*({match.group(2)})}}",
            Path(found.group(1)).read_text(),
        )
        if count != 1:
            raise SimulationError("resistor parameters have no single res_high_po sheet value")
        # Benches run decks from several threads, so the copy is replaced
        # whole, never rewritten in place under a simulator reading it
        copy = Path(env["SIGNOFF_DIR"]) / "parameters_res_scaled.spice"
        partial = copy.with_name(f"{copy.name}.{threading.get_ident()}")
        partial.write_text(parameters)
        os.replace(partial, copy)
        text = text.replace(found.group(1), str(copy))
    return text


def locked_limit(figure, bound):
    """Return the bound ("min" or "max") of the single locked row that holds figure."""
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "maydel.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or bound not in rows[0]:
        raise SimulationError(f"the locked limits hold no single {figure} row with a {bound}")
    return float(rows[0][bound])


def parameter(name, default=None):
    """Return a corner parameter such as vdd or vddd, or default where the corner sets none."""
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        if default is None:
            raise SimulationError(f"corner parameter {name} is not set")
        return float(default)
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"corner parameter {name} is not a number: {value!r}") from None


TRANSIENT = re.compile(r"(?im)^\s*\.?tran\s")
NOISE = re.compile(r"(?im)^\s*\.?noise\s")


def solver(body):
    """Solver option line for a deck: KLU where it runs a transient, never with a noise analysis.

    KLU gave the same states as the default solver to 1e-7 mV on the loop and
    14% less time, but it breaks .noise.
    """
    if TRANSIENT.search(body) and not NOISE.search(body):
        return ".options klu\n"
    return ""


def run(name, body, temp=None, res_scale=None):
    """Write deck NAME from the corner header, the cells and BODY, run it and return its log."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    # Write the start-up file once, since several decks may start at once
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(
        f"* {name}\n" + header(temp, res_scale) + f".include {env['SIGNOFF_NETLIST']}\n" + solver(body) + body
        + "\n.end\n"
    )
    code, seconds = timed(["ngspice", "-b", deck.name], folder, log)
    text = log.read_text(errors="replace")
    print(f"spice: {name} took {seconds:.1f} s of CPU", flush=True)
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited {code}, see {log}")
    found = ERROR_PATTERN.search(text)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()} (see {log})")
    return text


def timed(argv, folder, log):
    """Run a program in folder, both its output streams into log, and return its exit code and CPU seconds.

    A program started from a side thread of a bench runs at a lower priority
    than the bench's own, so that a bench of one simulator on the run's
    critical path keeps its core while the runs side by side share the rest.
    """
    argv = [str(word) for word in argv]
    if threading.current_thread() is not threading.main_thread():
        argv = ["nice", "-n", str(SIDE_NICENESS), *argv]
    with open(log, "wb") as stream:
        process = subprocess.Popen(argv, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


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
