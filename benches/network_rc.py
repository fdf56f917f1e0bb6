"""Integrator RC of a drawn network against its schematic."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import spice  # noqa: E402

FREQUENCY = 1e5
GAIN = 1e6


def schematic_copy(cell, folder):
    """Copy cells/CELL.spice with its subcircuit renamed, so that it can sit beside the extracted one."""
    text = (Path(__file__).resolve().parents[1] / "cells" / f"{cell}.spice").read_text()
    text, count = re.subn(rf"(?im)^(\.(subckt|ends)\s+){cell}\b", rf"\g<1>{cell}_schematic", text)
    if count != 2:
        raise spice.SimulationError(f"cells/{cell}.spice has no single {cell} subcircuit")
    copy = Path(folder) / f"{cell}_schematic.spice"
    copy.write_text(text)
    return copy


def integrator(cell, name):
    """One network at trim code 3, each side around an ideal inverting amplifier, resonator ends at the common mode."""
    subcircuit = cell if name == "drawn" else f"{cell}_schematic"
    resonator = "cm cm " if cell == "network1" else ""
    return f"""
X{name} inp inn vgp_{name} vgn_{name} {resonator}outp_{name} outn_{name} trim0 trim1 0 vdda 0 {subcircuit}
Eon_{name} outn_{name} cm vgp_{name} cm {-GAIN:g}
Eop_{name} outp_{name} cm vgn_{name} cm {-GAIN:g}
"""


def main(cell):
    env = spice.environment()
    vdd = spice.parameter("vdd")
    copy = schematic_copy(cell, env["SIGNOFF_DIR"])

    # Drive both sides at once, in antiphase, so that coupling between the sides counts as in the loop
    body = f""".include {copy}
Vcm cm 0 0.9
Vinp inp 0 dc 0.9 ac 0.5
Vinn inn 0 dc 0.9 ac 0.5 180
Vdda vdda 0 {vdd}
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
{integrator(cell, "drawn")}{integrator(cell, "schematic")}
.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let rc_p_drawn = 0.5/(2*pi*{FREQUENCY:g}*mag(v(outn_drawn)))
let rc_n_drawn = 0.5/(2*pi*{FREQUENCY:g}*mag(v(outp_drawn)))
let rc_p_schematic = 0.5/(2*pi*{FREQUENCY:g}*mag(v(outn_schematic)))
let rc_n_schematic = 0.5/(2*pi*{FREQUENCY:g}*mag(v(outp_schematic)))
echo "rc_p_drawn = $&rc_p_drawn"
echo "rc_n_drawn = $&rc_n_drawn"
echo "rc_p_schematic = $&rc_p_schematic"
echo "rc_n_schematic = $&rc_n_schematic"
.endc
"""
    log = spice.run(f"{cell}_rc", body)

    # Read the RC products, in ns, and their ratios
    for side in "pn":
        drawn = spice.measured(log, f"rc_{side}_drawn") * 1e9
        schematic = spice.measured(log, f"rc_{side}_schematic") * 1e9
        spice.figure(f"rc_{side}_ns", drawn)
        spice.figure(f"rc_{side}_schematic_ns", schematic)
        spice.figure("ratio", drawn / schematic)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("network1", "network2"):
        print("usage: network_rc.py network1|network2", file=sys.stderr)
        sys.exit(2)
    print(f"network_rc: {sys.argv[1]} at {FREQUENCY:g} Hz", flush=True)
    try:
        sys.exit(main(sys.argv[1]))
    except spice.SimulationError as error:
        print(f"network_rc failed: {error}", file=sys.stderr)
        sys.exit(1)
