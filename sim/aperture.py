"""Comparator sampling instant."""

import re
import sys
from pathlib import Path

from sim import modulator, spice, trip

sys.path.insert(0, str(modulator.ROOT / "benches"))

import comparator_delay  # noqa: E402

PERIOD = modulator.PERIOD
FIRST_EDGE = 5e-9
SECOND_EDGE = FIRST_EDGE + PERIOD
PRESET = 20e-3
STEP = 2e-3
STEP_EDGE = 10e-12
HOLD_START = 25e-9
READ_AFTER = 10e-9

# step arrival against the internal clock's crossing
BRACKET = (-0.3e-9, 0.9e-9)
RUNS = 12
TAG = "aperture_run"


class ApertureError(RuntimeError):
    pass


def circuit(vddd, vdd, edge):
    """The quantizer as the modulator places it, its summing node held by ideal sources.

    Each side's PWL is set later by alter.
    """
    high = PERIOD / 2 - edge
    return f"""
{modulator.include("quantizer.spice").strip()}

* supplies ramped from zero
Vvddd vddd 0 PWL(0 0 2n {vddd})
Vvdda vdda 0 PWL(0 0 2n {vdd})
Vrefp vrefp 0 PWL(0 0 2n {modulator.VREFP})
Vrefn vrefn 0 PWL(0 0 2n {modulator.VREFN})

* CLK through 50 Ohm as in the loop
Vclk clk_s 0 PULSE(0 {vddd} {FIRST_EDGE:.4g} {edge:.6g} {edge:.6g} {high:.6g} {PERIOD:.6g})
Rclk clk_s clk 50

* summing node and virtual grounds, bench-only sources
Vcm cm 0 {modulator.VCM}
Vsump sump cm PWL(0 0 1 0)
Vsumn sumn cm PWL(0 0 1 0)
Vvgp vgp 0 {modulator.VCM}
Vvgn vgn 0 {modulator.VCM}

Xq sump sumn clk cmpp cmpn cmpp cmpn dout vgp vgn vrefp vrefn vdda vddd 0 quantizer
Cdout dout 0 10f
"""


def control(direction, trip_point):
    """A control block that measures the clock edges, then bisects the step's arrival.

    direction +1 steps the input up through the trip point after an OUTN
    preset, -1 steps it down after an OUTP preset. A step that arrives too
    late to be seen leaves the preset's decision, so that decision marks the
    upper side of the bracket.
    """
    before = -direction * STEP / 2
    after = direction * STEP / 2
    preset = -direction * PRESET
    stop = SECOND_EDGE + READ_AFTER
    run = f"""* preset, hold ahead of the trip point, then step across it
let start = edge_time + level - {STEP_EDGE / 2}
let finish = edge_time + level + {STEP_EDGE / 2}
let side_preset = ({trip_point:.9g} + {preset}) / 2
let side_before = ({trip_point:.9g} + {before}) / 2
let side_after = ({trip_point:.9g} + {after}) / 2
alter @vsump[pwl] = [ 0 $&side_preset {HOLD_START} $&side_preset {HOLD_START + STEP_EDGE} $&side_before $&start $&side_before $&finish $&side_after ]
let side_preset = 0 - side_preset
let side_before = 0 - side_before
let side_after = 0 - side_after
alter @vsumn[pwl] = [ 0 $&side_preset {HOLD_START} $&side_preset {HOLD_START + STEP_EDGE} $&side_before $&start $&side_before $&finish $&side_after ]
tran {comparator_delay.MAX_STEP} {stop}"""
    search = trip.search(TAG, *BRACKET, RUNS, run, ("cmpp", "cmpn"), SECOND_EDGE - 1e-9, above=direction < 0)
    return f"""
.control
option reltol={comparator_delay.RELTOL}
save v(clk) v(xq.xcmp.clki) v(cmpp) v(cmpn) v(vddd)

* clock crossings at the second edge, input held
let half = {spice.parameter("vddd")} / 2
let edge_time = 0
tran {comparator_delay.MAX_STEP} {stop}
meas tran clki_edge when v(xq.xcmp.clki)=half rise=2
meas tran pin_edge when v(clk)=half rise=2
echo aperture_clki_edge $&clki_edge
echo aperture_pin_edge $&pin_edge
let const.edge_time = clki_edge
destroy all
setplot const

{search}.endc
"""


def edge(log, name):
    found = re.findall(rf"(?m)^aperture_{name}_edge\s+(\S+)", log)
    if len(found) != 1:
        raise ApertureError(f"the log holds {len(found)} {name} edge lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ApertureError(f"{name} edge unparsed: {found[0]!r}") from None


def replay(log, direction, vddd):
    """Check the bisection that ran in the simulator and return (offset, resolution).

    offset is the step's arrival after the internal clock's crossing at which
    the decision turns from the new level to the old one. The preset must
    have set the opposite decision in every run.
    """
    try:
        return trip.replay(trip.read_decisions(log, TAG), *BRACKET, vddd, count=RUNS,
                           preset=direction < 0, above=direction < 0)
    except trip.TripError as error:
        raise ApertureError(f"step {'up' if direction > 0 else 'down'}: {error}") from None


def find(label="aperture"):
    """Return the sampling instant after the internal clock's and the CLK pin's mid-supply crossings.

    The instant is the mean of a step up and a step down, each found by
    bisection of the step's arrival, centred on the comparator's trip point.
    """
    vddd, vdd = spice.parameter("vddd"), spice.parameter("vdd")
    edge = modulator.ramp(spice.parameter("clk_edge", modulator.RISE))
    point = comparator_delay.find_trip(f"{label}_trip")

    offsets, resolution, pin_lead = [], 0.0, None
    for direction, name in ((1, "up"), (-1, "down")):
        log = spice.run(f"{label}_{name}", circuit(vddd, vdd, edge) + control(direction, point))
        offset, half_width = replay(log, direction, vddd)
        lead = edge_lead(log)
        if pin_lead is not None and abs(lead - pin_lead) > 1e-12:
            raise ApertureError("the clock edges differ between the two bisections")
        pin_lead = lead
        offsets.append(offset)
        resolution = max(resolution, half_width)
        print(f"aperture: step {name} flips the decision {offset * 1e12:.1f} ps after clki", flush=True)

    instant = sum(offsets) / 2
    result = {"clki_s": instant, "pin_s": instant + pin_lead, "up_s": offsets[0], "down_s": offsets[1],
              "resolution_s": resolution, "trip_v": point}
    print(f"aperture: sampling instant {instant * 1e12:.1f} ps after clki, "
          f"{result['pin_s'] * 1e12:.1f} ps after the CLK pin", flush=True)
    return result


def edge_lead(log):
    """Time from the CLK pin's crossing to the internal clock's, at the second edge."""
    lead = edge(log, "clki") - edge(log, "pin")
    if not 0 < lead < 2e-9:
        raise ApertureError(f"the internal clock follows the CLK pin by {lead * 1e12:.0f} ps")
    return lead
