"""Block parameters of the real-number model."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import aperture, measure, modulator, spice, trim, trip

sys.path.insert(0, str(modulator.ROOT / "benches"))

import comparator_delay  # noqa: E402

BENCHES = modulator.ROOT / "benches"
VCM = modulator.VCM
PERIOD = modulator.PERIOD

# simulators side by side in one extraction
WORKERS = 3

# DC bench, differential drive
DRIVE = 0.1

# amplifier tables
HOLD_SPAN = 1.4
HOLD_POINTS = 29
HOLD_FEEDBACK = 10e6
HOLD_CURRENT = 0.2e-6
HOLD_STEP = 2.5e-9
FIRST_SPAN = 0.4
FIRST_POINTS = 33
FIRST_SLOPE_STEP = 1e-3

# comparator overdrives beyond the trip point
OVERDRIVES = (0.5e-3, 1e-3, 2e-3)
REFERENCE_OVERDRIVE = 1e-3

# comparator memory: trip bisection after a decision at +-preset
MEMORY_PRESET = 60e-3
MEMORY_BRACKET = 10e-3
MEMORY_DECISIONS = 16

# quantizer transient
QUANTIZER_STOP = 131e-9
QUANTIZER_STEP = 5e-12
LEVEL_LEAD = 0.5e-9
FIRST_DECISION = 1

# summing-node step, tabulated on the model's grid
STEP_STOP = 75e-9
STEP_CLOCK_HIGH = 3e-9
RESPONSE_STEP = PERIOD / 256
RESPONSE_POINTS = 96
RESPONSE_BEFORE = (-0.6e-9, -0.3e-9)
RESPONSE_AGREEMENT = 0.01
RESPONSE_TAIL = 0.01

# network currents
NETWORK_DRIVE = 0.1
NETWORK_EDGE = 0.1e-9
NETWORK_STOP = 75e-9

KEYS = (
    "trim1_code", "trim2_code", "trim1_ratios", "trim2_ratios", "rc1_s", "rc2_s",
    "g_in1_s", "g_dac1_s", "g_res_s", "g_vg1_s", "g_in2_s", "g_vg2_s",
    "ota1_wc_rad_s", "ota2_wc_rad_s",
    "ota1_hold_x_v", "ota1_hold_vx_v", "ota2_hold_x_v", "ota2_hold_vx_v",
    "ota1_first_vx_v", "ota1_first_s_v", "ota2_first_vx_v", "ota2_first_s_v",
    "g_s1_s", "g_s2_s", "g_s0_s", "sum_response", "dac_response", "in_response", "x1_response",
    "dac_high_v", "dac_low_v", "dac0_high_v", "dac0_low_v",
    "clk_to_sample_s", "clki_to_sample_s", "comparator_offset_v", "comparator_delay_s", "comparator_tau_s",
    "dac_p_rise_delay_s", "dac_p_fall_delay_s", "dac_n_rise_delay_s", "dac_n_fall_delay_s",
    "dac_transition_s",
    "dac0_p_rise_delay_s", "dac0_p_fall_delay_s", "dac0_n_rise_delay_s", "dac0_n_fall_delay_s",
    "dac0_transition_s",
    "noise_density_v",
)


class BlockError(RuntimeError):
    pass


def progress(text):
    print(f"blocks: {text}", flush=True)


def _series(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise BlockError(f"{name} is not a series of {minimum} values or more")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{name} holds a value that is not finite")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BlockError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise BlockError(f"{name} is not finite")
    return number


def column(data, name):
    """One waveform of a wrdata file, failing where it is missing."""
    if name not in data:
        raise BlockError(f"waveforms lack {name}")
    return data[name]


def differential(data, name):
    return column(data, f"v({name}p)") - column(data, f"v({name}n)")


# Measurements

def conductance(current_a, current_b, drive_a, drive_b):
    """Change of current per volt of drive between two operating points."""
    values = [_number(value, name) for value, name in ((current_a, "first current"), (current_b, "second current"),
                                                         (drive_a, "first drive"), (drive_b, "second drive"))]
    if values[2] == values[3]:
        raise BlockError("both points have the same drive")
    return (values[0] - values[1]) / (values[2] - values[3])


def hold_table(x, vx, targets):
    """Input that holds each target output, from a DC sweep of (x, vx) pairs.

    The sweep is used from its last point at or below the lowest target to
    the first point after it at or above the highest, and x must rise
    strictly along that stretch.
    """
    x, vx = _series(x, "x"), _series(vx, "vx")
    targets = _series(targets, "targets", minimum=1)
    if x.shape != vx.shape:
        raise BlockError(f"{x.size} outputs but {vx.size} inputs")
    below = np.flatnonzero(x <= targets.min())
    if below.size == 0:
        raise BlockError(f"sweep reaches down to {x.min():.3f} V, short of {targets.min():.3f} V")
    start = below[-1]
    above = np.flatnonzero(x[start:] >= targets.max())
    if above.size == 0:
        raise BlockError(f"sweep does not rise from {targets.min():.3f} V to {targets.max():.3f} V")
    stop = start + above[0]
    if np.any(np.diff(x[start:stop + 1]) <= 0):
        raise BlockError("output does not rise strictly along the sweep")
    return np.interp(targets, x[start:stop + 1], vx[start:stop + 1])


def first_stage(v, current, fine_v, fine_current):
    """First-stage current normalised by its slope at zero input, so that S(v) = v for small v.

    fine_v and fine_current are three points centred on zero input, which
    give the slope and the current at zero. The current must rise with v.
    """
    v, current = _series(v, "input"), _series(current, "current")
    fine_v, fine_current = _series(fine_v, "fine input", 3), _series(fine_current, "fine current", 3)
    if v.shape != current.shape:
        raise BlockError(f"{v.size} inputs but {current.size} currents")
    if fine_v.size != 3 or fine_current.size != 3:
        raise BlockError("the slope needs exactly three points")
    if np.any(np.diff(v) <= 0) or np.any(np.diff(fine_v) <= 0):
        raise BlockError("input does not rise along the sweep")
    width = fine_v[2] - fine_v[0]
    if abs(fine_v[1]) > 1e-3 * width or abs(fine_v[0] + fine_v[2]) > 1e-3 * width:
        raise BlockError("the slope points are not centred on zero")
    slope = (fine_current[2] - fine_current[0]) / width
    if not slope > 0:
        raise BlockError(f"first-stage current falls with the input (slope {slope:.4g} A/V)")
    return (current - fine_current[1]) / slope


def step_response(time, v, target, edge, step=RESPONSE_STEP, points=RESPONSE_POINTS,
                  before=RESPONSE_BEFORE, tail=RESPONSE_TAIL, least=1e-3):
    """Node's response to one step of its target, normalised to the target's step, on a uniform grid.

    The table holds points values from the edge (the drive's 50% crossing),
    step apart. The target must step by least or more and be still ahead of
    the edge, and over the table's last nanosecond the node must be still and
    within tail of the target. The target's own settling after the edge goes
    into the table. A current works as well as a voltage.
    """
    time, v, target = _series(time, "time", 3), _series(v, "node voltage", 3), _series(target, "target", 3)
    if not (time.shape == v.shape == target.shape) or np.any(np.diff(time) <= 0):
        raise BlockError("time, node and target differ in length or time does not rise")
    edge = _number(edge, "step edge")
    grid = edge + step * np.arange(points)
    if edge + before[0] < time[0] or grid[-1] > time[-1]:
        raise BlockError(f"the record does not hold {-before[0] * 1e9:g} ns before the step and "
                         f"{grid[-1] - edge:.3g} s after it")

    # Take the levels ahead of the step and over the table's last nanosecond
    ahead = (time >= edge + before[0]) & (time <= edge + before[1])
    last = (time >= grid[-1] - 1e-9) & (time <= grid[-1])
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(last) < 2:
        raise BlockError("too few points around the step")
    start, change = v[ahead].mean(), target[last].mean() - target[ahead].mean()
    if abs(change) < least:
        raise BlockError(f"the target steps by {change:.3g}, less than {least:g}")
    if np.ptp(target[ahead]) > 0.01 * abs(change) or np.ptp(v[ahead]) > 0.01 * abs(change):
        raise BlockError("the node or its target moves ahead of the step")

    # Check that the node has settled on its target
    moved = v[last].mean() - start
    if abs(moved - change) > tail * abs(change) or np.ptp(v[last]) > tail * abs(change):
        raise BlockError(f"the node ends at {moved / change:.4f} of its target's step, or still moves")
    return (np.interp(grid, time, v) - start) / change


def regeneration(overdrives, delays, reference=REFERENCE_OVERDRIVE):
    """Fit delay = t1 + tau ln(reference / overdrive) and return (t1, tau)."""
    overdrives, delays = _series(overdrives, "overdrives"), _series(delays, "delays")
    if overdrives.shape != delays.shape:
        raise BlockError(f"{overdrives.size} overdrives but {delays.size} delays")
    if np.any(overdrives <= 0) or np.unique(overdrives).size < 2:
        raise BlockError("need two or more distinct positive overdrives")
    if np.any(delays <= 0):
        raise BlockError("delays must be positive")
    tau, t1 = np.polyfit(np.log(reference / overdrives), delays, 1)
    if not tau > 0:
        raise BlockError(f"delay does not grow as the overdrive falls (tau {tau:.4g} s)")
    return float(t1), float(tau)


def sampled(time, values, times):
    """Values at the given times, linearly interpolated, every time inside the record."""
    time, values = _series(time, "time"), _series(values, "values")
    times = _series(times, "sample times", minimum=1)
    if time.shape != values.shape or np.any(np.diff(time) < 0):
        raise BlockError("time and values differ in length or time does not rise")
    if times.min() < time[0] or times.max() > time[-1]:
        raise BlockError("a sample time is outside the record")
    return np.interp(times, time, values)


def levels(samples):
    """High and low level of a two-level drive from settled samples of both."""
    samples = _series(samples, "level samples")
    middle = (samples.max() + samples.min()) / 2
    high, low = samples[samples > middle], samples[samples <= middle]
    if high.size == 0 or low.size == 0 or samples.max() - samples.min() < 0.1:
        raise BlockError("the drive does not take two distinct levels")
    return float(high.mean()), float(low.mean())


def edge_timing(time, drive, clock_falls, high, low):
    """Rise delay, fall delay and 10-90% transition of a drive after the CLK falling edges.

    Each crossing of the drive's 50% point is timed from the latest CLK
    falling edge before it, and must follow it within a quarter period.
    """
    time, drive = _series(time, "time"), _series(drive, "drive")
    clock_falls = _series(clock_falls, "CLK falls", 1)
    high, low = _number(high, "high level"), _number(low, "low level")
    if not high > low:
        raise BlockError("high level is not above the low level")
    middle, swing = (high + low) / 2, high - low

    # Skip the supply ramp, which ends before the first CLK fall
    after = time > clock_falls[0]
    time, drive = time[after], drive[after]

    # Time each edge from its CLK fall
    try:
        rises = measure.crossings(time, drive, middle, "rising")
        falls = measure.crossings(time, drive, middle, "falling")
        if rises.size == 0 or falls.size == 0:
            raise BlockError("the drive has no rising or no falling edge after CLK falls")
        rise_delays = measure.edge_delays(clock_falls, rises)
        fall_delays = measure.edge_delays(clock_falls, falls)
        transitions = np.r_[
            measure.transition_times(time, drive, low + 0.1 * swing, low + 0.9 * swing, "rising"),
            measure.transition_times(time, drive, low + 0.1 * swing, low + 0.9 * swing, "falling"),
        ]
    except ValueError as error:
        raise BlockError(str(error)) from None
    for delays in (rise_delays, fall_delays):
        if np.any(delays <= 0) or np.any(delays > PERIOD / 4):
            raise BlockError("a drive edge does not follow a CLK falling edge within a quarter period")
    return float(rise_delays.mean()), float(fall_delays.mean()), float(transitions.mean())


def feedback_sign(decisions, drives):
    """Sign of each drive against the decision before it: -1 or +1, never mixed."""
    decisions, drives = _series(decisions, "decisions", 1), _series(drives, "drives", 1)
    if decisions.shape != drives.shape:
        raise BlockError(f"{decisions.size} decisions but {drives.size} drives")
    product = np.sign(decisions) * np.sign(drives)
    if np.all(product < 0):
        return -1
    if np.all(product > 0):
        return 1
    raise BlockError("the drive follows the decision in some cycles and opposes it in others")


def read_points(log, tag, names):
    """Lines that a deck echoed as 'TAG label value ...', as {label: {name: value}}."""
    points = {}
    for line in re.findall(rf"(?m)^{re.escape(tag)}\b(.*)$", log):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise BlockError(f"garbled {tag} line: {line.strip()!r}")
        label = fields[0]
        if label in points:
            raise BlockError(f"{tag} {label} appears twice")
        points[label] = {name: _number(field, f"{tag} {label} {name}") for name, field in zip(names, fields[1:])}
    if not points:
        raise BlockError(f"no {tag} lines in the log")
    return points


# Decks

def deck(name):
    """A plain deck of benches/ without its title and .end, ready for spice.run.

    Its includes of cells/ and benches/ get absolute paths, and each bare {parameter} takes the
    corner's value.
    """
    path = BENCHES / name
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    lines = path.read_text().splitlines()[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text = re.sub(r"(?m)^\.include\s+cells/(\S+)\s*$", lambda found: modulator.include(found.group(1)).rstrip(), text)
    text = re.sub(r"(?m)^\.include\s+benches/(\S+)\s*$", lambda found: f".include {BENCHES / found.group(1)}", text)
    return re.sub(r"\{(\w+)\}", lambda found: f"{spice.parameter(found.group(1)):.6g}", text)


def netlist(name):
    """The circuit of a plain deck, everything ahead of its control block."""
    text = deck(name)
    if text.count(".control") != 1:
        raise BlockError(f"{name} has no single control block")
    return text.split(".control")[0]


def folder():
    return Path(spice.environment()["SIGNOFF_DIR"])


def trim_pins(prefix, code):
    vdd = spice.parameter("vdd")
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(3))


# Benches

def trim_values(result):
    """Codes, ratios and RC products of a trim search's result."""
    values = {}
    for index, key in enumerate(trim.NOMINAL_RC, start=1):
        values[f"trim{index}_code"] = int(result[key]["code"])
        values[f"trim{index}_ratios"] = [float(ratio) for ratio in result[key]["ratios"]]
        values[f"rc{index}_s"] = trim.NOMINAL_RC[key] * (1 + result[key]["error_pct"] / 100)
    return values


DC_NAMES = ("i1", "i2", "isum", "vd", "vk")
DC_PAIRS = (("in", "vinp", "vinn"), ("x1", "vx1p", "vx1n"), ("x2", "vx2p", "vx2n"),
            ("vg1", "vhg1p", "vhg1n"), ("vg2", "vhg2p", "vhg2n"), ("sum", "vhsp", "vhsn"))


def networks(codes, drives=None):
    """Integrator networks, summer and DACs with held virtual grounds and summing node.

    drives replaces the value of a driven source (VINP, VINN, VX1P, VX1N, VX2P,
    VX2N, VD, VDB) with a source specification such as a PWL.
    """
    vddd = spice.parameter("vddd")
    values = {"VINP": VCM, "VINN": VCM, "VX1P": VCM, "VX1N": VCM, "VX2P": VCM, "VX2N": VCM,
              "VD": 0, "VDB": vddd}
    values.update(drives or {})
    return modulator.include("integrator.spice") + f"""
* supplies, references and trim pins
VDDA vdda 0 {spice.parameter("vdd")}
VREFP vrefp 0 {modulator.VREFP}
VREFN vrefn 0 {modulator.VREFN}
{trim_pins("t1_", codes[0])}
{trim_pins("t2_", codes[1])}

* driven nodes, at the common mode and D low unless driven
VINP inp 0 {values["VINP"]}
VINN inn 0 {values["VINN"]}
VX1P x1p 0 {values["VX1P"]}
VX1N x1n 0 {values["VX1N"]}
VX2P x2p 0 {values["VX2P"]}
VX2N x2n 0 {values["VX2N"]}
VD d 0 {values["VD"]}
VDB db 0 {values["VDB"]}

* virtual grounds and summing node, held by bench sources
VHG1P vg1p 0 {VCM}
VHG1N vg1n 0 {VCM}
VHG2P vg2p 0 {VCM}
VHG2N vg2n 0 {VCM}
VHSP sump 0 {VCM}
VHSN sumn 0 {VCM}

* networks and DACs as the modulator connects them
XN1 inp inn vg1p vg1n x2p x2n x1p x1n t1_0 t1_1 t1_2 vdda 0 network1
XN2 x1p x1n vg2p vg2n x2p x2n t2_0 t2_1 t2_2 vdda 0 network2
XDAC d db vg1p vg1n vrefp vrefn vdda 0 dac
XSUM x1p x1n x2p x2n sump sumn 0 summer
XDK0 d db sump sumn vrefp vrefn vdda 0 dac_k0
"""


def dc_bench(codes, res_scale):
    """Conductances into the held virtual grounds and summing node, from pairs of operating points."""
    vddd = spice.parameter("vddd")
    body = networks(codes)
    defaults = {"vinp": VCM, "vinn": VCM, "vx1p": VCM, "vx1n": VCM, "vx2p": VCM, "vx2n": VCM,
                "vhg1p": VCM, "vhg1n": VCM, "vhg2p": VCM, "vhg2n": VCM, "vhsp": VCM, "vhsn": VCM,
                "vd": 0, "vdb": vddd}
    lines = [".control", "option reltol=1e-6"]

    # Drive one pair at a time, back to the defaults after each point
    def point(label, changes):
        lines.extend(f"alter {source} = {value:.9g}" for source, value in changes.items())
        lines.extend([
            "op",
            "let i1 = i(vhg1p) - i(vhg1n)",
            "let i2 = i(vhg2p) - i(vhg2n)",
            "let isum = i(vhsp) - i(vhsn)",
            "let vd = v(xdac.drvp) - v(xdac.drvn)",
            "let vk = v(xdk0.drvp) - v(xdk0.drvn)",
            f"echo dc_point {label} $&i1 $&i2 $&isum $&vd $&vk",
        ])
        lines.extend(f"alter {source} = {defaults[source]:.9g}" for source in changes)

    for label, plus, minus in DC_PAIRS:
        point(f"{label}_plus", {plus: VCM + DRIVE / 2, minus: VCM - DRIVE / 2})
        point(f"{label}_minus", {plus: VCM - DRIVE / 2, minus: VCM + DRIVE / 2})
    point("d_low", {})
    point("d_high", {"vd": vddd, "vdb": 0})
    lines.append(".endc")

    # Run every point in one deck
    progress("DC bench of the integrator networks, summer and DACs")
    log = spice.run("blocks_dc", body + "\n".join(lines), res_scale=res_scale)
    points = read_points(log, "dc_point", DC_NAMES)
    expected = {f"{label}_{side}" for label, _, _ in DC_PAIRS for side in ("plus", "minus")} | {"d_low", "d_high"}
    if set(points) != expected:
        raise BlockError("DC bench points differ: " + ", ".join(sorted(set(points) ^ expected)))

    def driven(label, quantity):
        return conductance(points[f"{label}_plus"][quantity], points[f"{label}_minus"][quantity], DRIVE, -DRIVE)

    def toggled(current, voltage):
        high, low = points["d_high"], points["d_low"]
        return conductance(high[current], low[current], high[voltage], low[voltage])

    values = {
        "g_in1_s": driven("in", "i1"),
        "g_res_s": driven("x2", "i1"),
        "g_vg1_s": -driven("vg1", "i1"),
        "g_dac1_s": toggled("i1", "vd"),
        "g_in2_s": driven("x1", "i2"),
        "g_vg2_s": -driven("vg2", "i2"),
        "g_s1_s": driven("x1", "isum"),
        "g_s2_s": driven("x2", "isum"),
        "g_s0_s": toggled("isum", "vk"),
    }
    for name, value in values.items():
        progress(f"{name} {value:.5g} S")

    # Check the summing node's own conductance against its three branches
    summed = values["g_s1_s"] + values["g_s2_s"] + values["g_s0_s"]
    own = -driven("sum", "isum")
    if abs(own - summed) > 0.01 * own:
        raise BlockError(f"summing node conductance {own:.5g} S differs from its branches' {summed:.5g} S")
    return values


NETWORK_NODES = ("v(xdac.drvp)", "v(xdac.drvn)", "v(inp)", "v(inn)", "v(x1p)", "v(x1n)",
                 "i(vhg1p)", "i(vhg1n)", "i(vhg2p)", "i(vhg2n)")


def network_responses(codes, conductances, res_scale):
    """Step responses of the currents into the held virtual grounds: DAC, input and x1 into the second.

    The poly strings' own capacitance delays each current behind its drive.
    D rises at 5 ns, the input steps at 30 ns and x1 at 55 ns, each by a
    bench source with a 100 ps edge, so that every current has settled before
    the next step.
    """
    vddd = spice.parameter("vddd")

    def step(at, low, high):
        return f"pwl(0 {low:.6g} {at:g} {low:.6g} {at + NETWORK_EDGE:g} {high:.6g})"

    half = NETWORK_DRIVE / 2
    drives = {"VD": step(5e-9, 0, vddd), "VDB": step(5e-9, vddd, 0),
              "VINP": step(30e-9, VCM - half, VCM + half), "VINN": step(30e-9, VCM + half, VCM - half),
              "VX1P": step(55e-9, VCM - half, VCM + half), "VX1N": step(55e-9, VCM + half, VCM - half)}
    nodes = " ".join(NETWORK_NODES)
    body = networks(codes, drives) + f"""
.control
set wr_singlescale
set wr_vecnames
save {nodes}
tran {QUANTIZER_STEP:g} {NETWORK_STOP:g}
wrdata networks.txt {nodes}
.endc
"""
    progress("network transient: DAC, input and x1 steps into the held virtual grounds")
    spice.run("blocks_networks", body, res_scale=res_scale)
    data = spice.read_wrdata(folder() / "networks.txt")
    time = column(data, "time")
    first = column(data, "i(vhg1p)") - column(data, "i(vhg1n)")
    second = column(data, "i(vhg2p)") - column(data, "i(vhg2n)")
    vd = differential(data, "xdac.drv")
    vin = differential(data, "in")
    x1 = differential(data, "x1")

    # Tabulate each current against its drive from the drive's midpoint
    tables = {}
    for key, current, drive, gain, window in (
        ("dac_response", first, vd, conductances["g_dac1_s"], (0, 25e-9)),
        ("in_response", first, vin, conductances["g_in1_s"], (25e-9, 50e-9)),
        ("x1_response", second, x1, conductances["g_in2_s"], (50e-9, NETWORK_STOP)),
    ):
        inside = (time >= window[0]) & (time <= window[1])
        middle = (drive[inside].max() + drive[inside].min()) / 2
        try:
            edges = np.r_[measure.crossings(time[inside], drive[inside], middle, "rising"),
                          measure.crossings(time[inside], drive[inside], middle, "falling")]
        except ValueError as error:
            raise BlockError(str(error)) from None
        if edges.size != 1:
            raise BlockError(f"{key}: {edges.size} drive edges in its window, not one")
        table = step_response(time[inside], current[inside], gain * drive[inside], edges[0], least=1e-7)
        tables[key] = [float(value) for value in table]
        half_time = float(np.interp(0.5, table, np.arange(table.size)) * RESPONSE_STEP)
        lag = float(np.sum(1 - table) * RESPONSE_STEP)
        progress(f"{key}: half its step {half_time * 1e12:.0f} ps after the drive's, ramp lag {lag * 1e12:.0f} ps")
    return tables


def crossover(index, code, res_scale):
    """Differential loop crossover of one integrator at its kept code, in rad/s."""
    text = deck(f"ota{index}_loop.sp")
    text, count = re.subn(r"(?m)^foreach code 3 0 7$", f"foreach code {code}", text)
    if count != 1:
        raise BlockError(f"ota{index}_loop.sp has no single 'foreach code 3 0 7' line")
    progress(f"loop probe of integrator {index} at code {code}")
    log = spice.run(f"blocks_ota{index}_loop", text, res_scale=res_scale)
    megahertz = spice.measured(log, "crossover_mhz")
    progress(f"integrator {index} crossover {megahertz:.2f} MHz")
    return 2 * math.pi * megahertz * 1e6


def held_other(index):
    """Bench sources that hold the other integrator's outputs and virtual ground at the common mode."""
    other = 3 - index
    return "\n".join(f"VHOLD{node.upper()} {node} 0 {VCM}" for node in
                     (f"x{other}p", f"x{other}n", f"vg{other}p", f"vg{other}n"))


def hold_sweep(index, res_scale):
    """G table of one amplifier, and its first-stage drain voltages at zero output.

    The deck's DC loop-break is raised to 10 MOhm, which loads the output by
    less than 0.5% of its real load, and a bench current across the two
    virtual grounds sweeps the output. Each sweep starts from zero current,
    because an operating point deep in saturation does not converge.
    """
    nodes = [f"v(x{index}p)", f"v(x{index}n)", f"v(vg{index}p)", f"v(vg{index}n)",
             f"v(xa{index}.d1)", f"v(xa{index}.d2)"]
    body = netlist(f"ota{index}_loop.sp") + f"""
* other integrator held, current across the virtual grounds
{held_other(index)}
IHOLD vg{index}n vg{index}p dc 0
.control
option reltol=1e-5 vntol=1e-9
alter rdc{index}p = {HOLD_FEEDBACK:g}
alter rdc{index}n = {HOLD_FEEDBACK:g}
set wr_singlescale
set wr_vecnames
save {" ".join(nodes)}
dc ihold 0 {-HOLD_CURRENT:g} {-HOLD_STEP:g}
wrdata hold{index}_down.txt {" ".join(nodes)}
dc ihold 0 {HOLD_CURRENT:g} {HOLD_STEP:g}
wrdata hold{index}_up.txt {" ".join(nodes)}
.endc
"""
    progress(f"amplifier {index} DC hold sweep")
    spice.run(f"blocks_hold{index}", body, res_scale=res_scale)

    # Join both sweeps, the downward one reversed
    down = spice.read_wrdata(folder() / f"hold{index}_down.txt")
    up = spice.read_wrdata(folder() / f"hold{index}_up.txt")
    data = {name: np.r_[column(down, name)[:0:-1], column(up, name)] for name in nodes}
    x = differential(data, f"x{index}")
    vx = differential(data, f"vg{index}")

    # Read G at the table's outputs and the drains at zero output
    targets = np.linspace(-HOLD_SPAN, HOLD_SPAN, HOLD_POINTS)
    table = hold_table(x, vx, targets)
    drains = [float(hold_table(x, data[f"v(xa{index}.{node})"], [0.0])[0]) for node in ("d1", "d2")]
    return [float(value) for value in targets], [float(value) for value in table], drains


def first_sweep(index, drains, res_scale):
    """S table of one amplifier, its first-stage drains held at their zero-output voltages.

    The bench sources reach the drains by their flattened names (xaN.d1 and
    xaN.d2), so that they hold nodes inside the amplifier.
    """
    body = netlist(f"ota{index}_loop.sp") + f"""
* other integrator held, input pair driven, first-stage drains held
{held_other(index)}
VFIRST first 0 dc 0
VFIRSTCM firstcm 0 {VCM}
EFIRSTP vg{index}p firstcm first 0 0.5
EFIRSTN vg{index}n firstcm first 0 -0.5
VDRAIN1 xa{index}.d1 0 {drains[0]:.9g}
VDRAIN2 xa{index}.d2 0 {drains[1]:.9g}
.control
option reltol=1e-6
set wr_singlescale
set wr_vecnames
dc vfirst {-FIRST_SPAN:g} {FIRST_SPAN:g} {2 * FIRST_SPAN / (FIRST_POINTS - 1):.9g}
wrdata first{index}.txt i(vdrain1) i(vdrain2)
dc vfirst {-FIRST_SLOPE_STEP:g} {FIRST_SLOPE_STEP:g} {FIRST_SLOPE_STEP:g}
wrdata slope{index}.txt i(vdrain1) i(vdrain2)
.endc
"""
    progress(f"amplifier {index} first-stage sweep")
    spice.run(f"blocks_first{index}", body, res_scale=res_scale)

    # Take the current that the pair draws from d1 less that from d2
    sweeps = []
    for name in (f"first{index}.txt", f"slope{index}.txt"):
        data = spice.read_wrdata(folder() / name)
        sweeps.append((column(data, "v-sweep"), column(data, "i(vdrain2)") - column(data, "i(vdrain1)")))
    (v, current), (fine_v, fine_current) = sweeps
    if v.size != FIRST_POINTS:
        raise BlockError(f"first-stage sweep has {v.size} points, not {FIRST_POINTS}")
    table = first_stage(v, current, fine_v, fine_current)
    return [float(value) for value in v], [float(value) for value in table]


QUANTIZER_NODES = ("v(clk)", "v(xq.xcmp.clki)", "v(sump)", "v(sumn)", "v(x1p)", "v(x1n)", "v(x2p)", "v(x2n)",
                   "v(xq.xdac.drvp)", "v(xq.xdac.drvn)", "v(xq.xdk0.drvp)", "v(xq.xdk0.drvn)")


def quantizer_runs(res_scale):
    """The dac_timing circuit at 50% duty, then with one CLK pulse ahead of the summing-node step.

    The single pulse sets the comparator, the retimer and both DACs, so that
    the direct-path drive is railed while x2 steps and nothing clocks. The
    pulse is 3 ns long, so that the direct-path step has settled through the
    resistors' own capacitance before x2 first steps at 28 ns.
    """
    nodes = " ".join(QUANTIZER_NODES)
    edge = modulator.ramp(modulator.RISE)
    body = deck("quantizer_load.spice") + f"""
.control
set wr_singlescale
set wr_vecnames
save {nodes}
tran {QUANTIZER_STEP:g} {QUANTIZER_STOP:g}
wrdata quantizer.txt {nodes}
destroy all
alter @vclk[pulse] = [ 0 {spice.parameter("vddd"):.6g} 5n {edge:g} {edge:g} {STEP_CLOCK_HIGH:g} 1 ]
tran {QUANTIZER_STEP:g} {STEP_STOP:g}
wrdata summer_step.txt {nodes}
.endc
"""
    progress("quantizer transient at 50% duty, then the summing-node step")
    spice.run("blocks_quantizer", body, res_scale=res_scale)
    return spice.read_wrdata(folder() / "quantizer.txt"), spice.read_wrdata(folder() / "summer_step.txt")


def quantizer_timing(data, vddd):
    """CLK-to-sample delay, DAC levels and DAC edges from the quantizer transient."""
    time = column(data, "time")

    # Find the CLK pin's edges and the comparator's sampling edges
    try:
        clock_rises = measure.crossings(time, column(data, "v(clk)"), vddd / 2, "rising")
        clock_falls = measure.crossings(time, column(data, "v(clk)"), vddd / 2, "falling")
        samples = measure.crossings(time, column(data, "v(xq.xcmp.clki)"), vddd / 2, "rising")
        clk_to_sample = measure.edge_delays(clock_rises, samples)
    except ValueError as error:
        raise BlockError(str(error)) from None
    if clock_falls.size < FIRST_DECISION + 3 or samples.size < FIRST_DECISION + 3:
        raise BlockError(f"{clock_falls.size} CLK falls and {samples.size} sampling edges in the record")
    if np.any(clk_to_sample <= 0) or np.any(clk_to_sample > 2e-9):
        raise BlockError("the comparator's clock does not follow CLK within 2 ns")
    values = {"clk_to_sample_s": float(np.median(clk_to_sample))}

    # Hold each decision's drive just ahead of the next CLK fall, the last one at the record's end
    held = np.r_[clock_falls[FIRST_DECISION + 1:] - LEVEL_LEAD, time[-1]]
    decisions = sampled(time, differential(data, "sum"), samples[FIRST_DECISION:FIRST_DECISION + held.size])
    if decisions.size != held.size:
        raise BlockError(f"{decisions.size} decisions for {held.size} held drives")

    for prefix, cell in (("dac", "xdac"), ("dac0", "xdk0")):
        pair = [column(data, f"v(xq.{cell}.drvp)"), column(data, f"v(xq.{cell}.drvn)")]
        high, low = levels(np.concatenate([sampled(time, side, held) for side in pair]))

        # Check that a high decision drives drvp low
        if feedback_sign(decisions, sampled(time, pair[0] - pair[1], held)) != -1:
            raise BlockError(f"{prefix} drive follows the decision's sign")

        # Time each side's edges, since a differential edge is one side rising
        # while the other falls
        transitions = []
        for side, node in zip(("p", "n"), pair):
            rise, fall, transition = edge_timing(time, node, clock_falls, high, low)
            values[f"{prefix}_{side}_rise_delay_s"] = rise
            values[f"{prefix}_{side}_fall_delay_s"] = fall
            transitions.append(transition)
        values.update({f"{prefix}_high_v": high, f"{prefix}_low_v": low,
                       f"{prefix}_transition_s": float(np.mean(transitions))})
        progress(f"{prefix}: levels {high:.4f} and {low:.4f} V; drvp rises {values[prefix + '_p_rise_delay_s'] * 1e9:.3f} "
                 f"and falls {values[prefix + '_p_fall_delay_s'] * 1e9:.3f} ns, drvn rises "
                 f"{values[prefix + '_n_rise_delay_s'] * 1e9:.3f} and falls {values[prefix + '_n_fall_delay_s'] * 1e9:.3f} ns "
                 f"after CLK falls; 10-90% {values[prefix + '_transition_s'] * 1e12:.0f} ps")
    progress(f"CLK to the comparator's internal clock {values['clk_to_sample_s'] * 1e12:.0f} ps")
    return values


def summer_response(data, conductances):
    """Summing node's step response to both x2 steps, with the direct path railed."""
    time = column(data, "time")
    v, x1, x2 = differential(data, "sum"), differential(data, "x1"), differential(data, "x2")
    vk = differential(data, "xq.xdk0.drv")
    total = conductances["g_s1_s"] + conductances["g_s2_s"] + conductances["g_s0_s"]
    target = (conductances["g_s1_s"] * x1 + conductances["g_s2_s"] * x2 + conductances["g_s0_s"] * vk) / total

    # Find both x2 steps
    try:
        edges = np.sort(np.r_[measure.crossings(time, x2, 0, "rising"), measure.crossings(time, x2, 0, "falling")])
    except ValueError as error:
        raise BlockError(str(error)) from None
    if edges.size != 2:
        raise BlockError(f"{edges.size} x2 steps in the record, not two")

    # Tabulate each step on its own and check that they agree
    tables = [step_response(time, v, target, edge) for edge in edges]
    worst = float(np.max(np.abs(tables[0] - tables[1])))
    if worst > RESPONSE_AGREEMENT:
        raise BlockError(f"the two steps' responses differ by up to {worst:.4f} of the step")
    table = (tables[0] + tables[1]) / 2
    lag = float(np.sum(1 - table) * RESPONSE_STEP)
    half = float(np.interp(0.5, table, np.arange(table.size)) * RESPONSE_STEP)
    progress(f"summing node: half its step {half * 1e12:.0f} ps after the target's, "
             f"{table[round(1e-9 / RESPONSE_STEP)]:.3f} at 1 ns, {table[-1]:.4f} at "
             f"{(table.size - 1) * RESPONSE_STEP * 1e9:.2f} ns, ramp lag {lag * 1e12:.0f} ps")
    return [float(value) for value in table]


def comparator():
    """Offset, delay at 1 mV and regeneration time constant of the comparator."""
    vddd = spice.parameter("vddd")
    progress("comparator trip search")
    point = comparator_delay.find_trip("blocks_trip")

    # Step from the opposite preset to each overdrive, both signs
    runs = [(overdrive, sign) for overdrive in OVERDRIVES for sign in (1, -1)]
    names = [f"overdrive_{overdrive * 1e6:.0f}_{'plus' if sign > 0 else 'minus'}.txt" for overdrive, sign in runs]
    lines = [".control", f"option reltol={comparator_delay.RELTOL}", "set wr_singlescale", "set wr_vecnames",
             "save v(clk) v(xcmp.clki) v(outp) v(outn)"]
    for (overdrive, sign), name in zip(runs, names):
        lines += [
            comparator_delay.drive(point - sign * comparator_delay.PRESET, point + sign * overdrive),
            f"tran {comparator_delay.MAX_STEP} {comparator_delay.STOP}",
            f"wrdata {name} v(clk) v(xcmp.clki) v(outp) v(outn)",
            "destroy all",
        ]
    lines.append(".endc")
    progress("comparator delays at " + ", ".join(f"{overdrive * 1e3:g}" for overdrive in OVERDRIVES) + " mV")
    spice.run("blocks_overdrive", comparator_delay.circuit(vddd) + "\n".join(lines) + "\n")

    # Time each decision from the sampling edge
    delays = []
    for (_, sign), name in zip(runs, names):
        wave = spice.read_wrdata(folder() / name)
        wave["vddd"] = vddd
        delays.append(comparator_delay.delay(wave, sign))
    delays = np.array(delays)
    overdrives = np.array([overdrive for overdrive, _ in runs])
    at_reference = float(delays[overdrives == REFERENCE_OVERDRIVE].mean())
    _, tau = regeneration(overdrives, delays)
    progress(f"comparator trip point {point * 1e3:+.4f} mV, delay {at_reference * 1e9:.3f} ns at 1 mV, "
             f"tau {tau * 1e12:.1f} ps")
    return {"comparator_offset_v": -float(point), "comparator_delay_s": at_reference, "comparator_tau_s": tau}


def comparator_memory():
    """Trip points after a high and after a low decision, from one deck of two bisections."""
    vddd = spice.parameter("vddd")
    sides = (("high", True), ("low", False))
    controls = [comparator_delay.search(f"memory_{name}", (1 if high else -1) * MEMORY_PRESET,
                                        MEMORY_BRACKET, MEMORY_DECISIONS)
                for name, high in sides]
    body = (comparator_delay.circuit(vddd) + ".control\n" + f"option reltol={comparator_delay.RELTOL}\n"
            + "save v(outp) v(outn)\n" + "".join(controls) + ".endc\n")
    progress(f"comparator trip points after a decision at +-{MEMORY_PRESET * 1e3:g} mV")
    log = spice.run("blocks_memory", body)
    points = {}
    for name, high in sides:
        points[name], _ = trip.replay(trip.read_decisions(log, f"memory_{name}"), -MEMORY_BRACKET, MEMORY_BRACKET,
                                      vddd, count=MEMORY_DECISIONS, preset=high)
    progress(f"comparator trip point {points['high'] * 1e3:+.4f} mV after a high decision, "
             f"{points['low'] * 1e3:+.4f} mV after a low one")
    return points


def noise(res_scale):
    progress("first integrator .noise estimate")
    log = spice.run("blocks_noise", deck("noise.sp"), res_scale=res_scale)
    density = spice.measured(log, "density_nv") * 1e-9
    progress(f"input-referred density {density * 1e9:.1f} nV/rtHz at 100 kHz, an estimate from .noise")
    return density


def passive_group(codes, res_scale):
    """Conductances and string step responses of the networks and DACs."""
    values = dc_bench(codes, res_scale)
    values.update(network_responses(codes, values, res_scale))
    return values


def amplifier(index, code, res_scale):
    """Crossover, hold table and first-stage table of one amplifier under its real load."""
    values = {f"ota{index}_wc_rad_s": crossover(index, code, res_scale)}
    x, table, drains = hold_sweep(index, res_scale)
    values[f"ota{index}_hold_x_v"], values[f"ota{index}_hold_vx_v"] = x, table
    progress(f"amplifier {index}: G(0) {table[HOLD_POINTS // 2] * 1e3:+.4f} mV, "
             f"G(+1.4 V) {table[-1] * 1e3:+.3f} mV, drains {drains[0]:.4f} and {drains[1]:.4f} V")
    vx, table = first_sweep(index, drains, res_scale)
    values[f"ota{index}_first_vx_v"], values[f"ota{index}_first_s_v"] = vx, table
    progress(f"amplifier {index}: S(+0.4 V) {table[-1]:.4f} V")
    return values


def quantizer_group(res_scale):
    """DAC timing and levels, sampling instant, comparator and noise, and the summing-node step record."""
    timing, step = quantizer_runs(res_scale)
    values = quantizer_timing(timing, spice.parameter("vddd"))

    # Sample where the comparator decides, timed from the CLK pin as the DAC edges are
    instant = aperture.find("blocks_aperture")
    progress(f"sampling instant {instant['pin_s'] * 1e12:.0f} ps after the CLK pin, "
             f"{instant['pin_s'] * 1e12 - values['clk_to_sample_s'] * 1e12:.0f} ps after the internal clock")
    values["clk_to_sample_s"] = instant["pin_s"]
    values["clki_to_sample_s"] = instant["clki_s"]
    values.update(comparator())
    values["noise_density_v"] = noise(res_scale)
    return values, step


def extract(res_scale=None, searched=None):
    """Measure the model's parameters at the current corner and sample, in SI units.

    searched is the bench's own trim search at the same passives, where it
    has run one, so that the search is not run twice.

    Every voltage is differential, p minus n, and every conductance is the
    current into the held p node less the current into the held n node, per
    volt of differential drive. With x1 = X1P - X1N, vx1 = VG1P - VG1N,
    vd = drvp - drvn of the feedback DAC, x2 = X2P - X2N, vx2 = VG2P - VG2N
    and v = SUMP - SUMN:

        C1 d(x1 + vx1)/dt = g_in1 vin' + g_dac1 vd' + g_res x2 - g_vg1 vx1, C1 = rc1 g_in1 - g_vg1 / wc1
        C2 d(x2 + vx2)/dt = g_in2 x1' - g_vg2 vx2, C2 = rc2 g_in2 - g_vg2 / wc2
        dx/dt = wc (S(vx) - G(x)) for each amplifier
        v = h * (g_s1 x1 + g_s2 x2 + g_s0 vk) / (g_s1 + g_s2 + g_s0)

    These signs follow cells/integrator.spice. XC1P runs from OUTN to VGP,
    so the capacitor current into VG1P less that into VG1N is
    -C1 d(x1 + vx1)/dt, and each amplifier is non-inverting from VGP to OUTP.
    XRG feeds X2N into VG1P, so g_res is negative. g_vg1 is the whole
    conductance at the held virtual ground: the input resistor, the DAC arm
    with its switch and the resonator.

    The comparator decides high (OUTP, then D and Q high) when v + offset > 0,
    so comparator_offset_v is minus its trip point. A high decision puts
    drvp of both DACs at the low level, so vd = -(dac_high - dac_low) and
    vk = -(dac0_high - dac0_low) after it, which the quantizer transient
    checks. S(0) = 0 and S(v) = v for small v, and the amplifier's offset is
    in G(0). The hold tables run from x = -1.4 to +1.4 V, the first-stage
    tables from vx = -0.4 to +0.4 V. A primed drive is the drive through its
    string's step response (in_response, dac_response, x1_response). rc1 and
    rc2 are the ramps' RC products, which already hold the charge lost
    through g_vg while the amplifier's input moves, hence C's second term.
    h is the summing node's measured step response (sum_response, on the
    model's grid of PERIOD / 256 from the x2 step's 50% crossing), with
    h * u its convolution with u. DAC delays run from the CLK pin's falling
    50% point to the drive's 50% point, clk_to_sample_s from the CLK pin's
    rising 50% point to the comparator's sampling instant, the middle of its
    aperture, and clki_to_sample_s from the comparator's internal clock
    crossing to that instant, as the pulse benches time it.
    """
    values = trim_values(trim.search(res_scale) if searched is None else searched)
    codes = (values["trim1_code"], values["trim2_code"])

    # Run the four independent groups side by side, one simulator each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        quantizer = pool.submit(quantizer_group, res_scale)
        amplifiers = [pool.submit(amplifier, index, codes[index - 1], res_scale) for index in (1, 2)]
        passives = pool.submit(passive_group, codes, res_scale)
        for job in [passives, *amplifiers]:
            values.update(job.result())
        group, step = quantizer.result()
    values.update(group)
    values["sum_response"] = summer_response(step, values)

    if set(values) != set(KEYS):
        raise BlockError("parameters differ from the model's keys: " + ", ".join(sorted(set(values) ^ set(KEYS))))
    return {key: values[key] if isinstance(values[key], (int, list)) else float(values[key]) for key in KEYS}
