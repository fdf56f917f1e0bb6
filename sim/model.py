"""Real-number model: parameter package, build and run."""

import math
from pathlib import Path

import numpy as np

from sim import measure, modulator, pulse, spice, trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in (
    "response.sv", "ota.sv", "integrator.sv", "summer.sv", "comparator.sv", "retimer.sv", "dac.sv",
    "thermal_noise.sv", "maydel.sv")]
TESTBENCH = ROOT / "benches" / "model_tb.sv"

FIRST_RANGE = (-0.4, 0.4, 33)
HOLD_RANGE = (-1.4, 1.4, 57)

SCALARS = (
    ("RC1", "rc1_s"), ("RC2", "rc2_s"),
    ("G_IN1", "g_in1_s"), ("G_DAC1", "g_dac1_s"), ("G_RES", "g_res_s"), ("G_VG1", "g_vg1_s"),
    ("G_IN2", "g_in2_s"), ("G_VG2", "g_vg2_s"),
    ("OTA1_WC", "ota1_wc_rad_s"), ("OTA2_WC", "ota2_wc_rad_s"),
    ("G_S1", "g_s1_s"), ("G_S2", "g_s2_s"), ("G_S0", "g_s0_s"),
    ("DAC_HIGH", "dac_high_v"), ("DAC_LOW", "dac_low_v"),
    ("DAC_P_RISE_DELAY", "dac_p_rise_delay_s"), ("DAC_P_FALL_DELAY", "dac_p_fall_delay_s"),
    ("DAC_N_RISE_DELAY", "dac_n_rise_delay_s"), ("DAC_N_FALL_DELAY", "dac_n_fall_delay_s"),
    ("DAC_TRANSITION", "dac_transition_s"),
    ("DAC0_HIGH", "dac0_high_v"), ("DAC0_LOW", "dac0_low_v"),
    ("DAC0_P_RISE_DELAY", "dac0_p_rise_delay_s"), ("DAC0_P_FALL_DELAY", "dac0_p_fall_delay_s"),
    ("DAC0_N_RISE_DELAY", "dac0_n_rise_delay_s"), ("DAC0_N_FALL_DELAY", "dac0_n_fall_delay_s"),
    ("DAC0_TRANSITION", "dac0_transition_s"),
    ("CLK_TO_SAMPLE", "clk_to_sample_s"), ("COMPARATOR_OFFSET", "comparator_offset_v"),
    ("COMPARATOR_DELAY", "comparator_delay_s"), ("COMPARATOR_TAU", "comparator_tau_s"),
    ("NOISE_DENSITY", "noise_density_v"),
)


RESPONSES = (("SUM_RESPONSE", "sum_response"), ("IN_RESPONSE", "in_response"),
             ("DAC_RESPONSE", "dac_response"), ("X1_RESPONSE", "x1_response"))


SETTLED = 0.002


class ModelError(RuntimeError):
    pass


def _number(params, key):
    try:
        value = float(params[key])
    except KeyError:
        raise ModelError(f"model parameter {key} is missing") from None
    except (TypeError, ValueError):
        raise ModelError(f"model parameter {key} is not a number: {params[key]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"model parameter {key} is not finite")
    return value


def resample(xs, ys, low, high, points):
    """Table ys(xs) on a uniform grid from low to high, linear within the measured span.

    The measured span must cover the grid, so that no point is extrapolated here.
    """
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < 2:
        raise ModelError("a table needs two equal lists of at least two points")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ModelError("a table holds values that are not finite")
    if np.any(np.diff(xs) <= 0):
        raise ModelError("a table's inputs do not rise")
    if xs[0] > low + 1e-9 or xs[-1] < high - 1e-9:
        raise ModelError(f"a table spans {xs[0]:g} to {xs[-1]:g}, not {low:g} to {high:g}")
    return np.interp(np.linspace(low, high, points), xs, ys)


def settled(table, tolerance=SETTLED):
    """Points of a step response up to the first that stays within tolerance of one, two at least."""
    away = np.flatnonzero(np.abs(np.asarray(table, dtype=float) - 1) > tolerance)
    points = away[-1] + 2 if away.size else 2
    return int(min(max(points, 2), len(table)))


def _real(value):
    return f"{value:.9e}"


def _array(values):
    return "'{" + ", ".join(_real(v) for v in values) + "}"


def package(params, title):
    """SystemVerilog package maydel_corner holding one corner's parameters.

    title goes on the package's first comment lines and says where the
    parameters were measured.
    """
    lines = [f"// {line}" for line in title.splitlines()]
    lines += ["`timescale 1ns / 1fs", "", "package maydel_corner;", ""]
    lines.append(f"    localparam real PERIOD = {_real(modulator.PERIOD)};")

    # trim codes and ratios at 27 C
    for index in (1, 2):
        code = params.get(f"trim{index}_code")
        if code not in range(8):
            raise ModelError(f"trim{index}_code {code!r} is not a code from 0 to 7")
        ratios = [float(r) for r in params.get(f"trim{index}_ratios", [])]
        if len(ratios) != 8 or not all(math.isfinite(r) and r > 0 for r in ratios):
            raise ModelError(f"trim{index}_ratios needs eight positive ratios")
        lines.append(f"    localparam int TRIM{index}_CODE = {code};")
        lines.append(f"    localparam real TRIM{index}_RATIO [8] = {_array(ratios)};")

    # scalars
    for name, key in SCALARS:
        lines.append(f"    localparam real {name} = {_real(_number(params, key))};")

    # amplifier tables on shared grids
    for label, (low, high, points), xkey, ykey in (
        ("FIRST", FIRST_RANGE, "first_vx_v", "first_s_v"),
        ("HOLD", HOLD_RANGE, "hold_x_v", "hold_vx_v"),
    ):
        lines.append(f"    localparam int {label}_POINTS = {points};")
        lines.append(f"    localparam real {label}_LOW = {_real(low)};")
        lines.append(f"    localparam real {label}_HIGH = {_real(high)};")
        for ota in (1, 2):
            try:
                table = resample(params[f"ota{ota}_{xkey}"], params[f"ota{ota}_{ykey}"], low, high, points)
            except KeyError as missing:
                raise ModelError(f"model parameter {missing} is missing") from None
            lines.append(f"    localparam real OTA{ota}_{label} [{points}] = {_array(table)};")

    # step responses on the model's grid, each cut where it has settled
    lines.append(f"    localparam real RESPONSE_STEP = {_real(modulator.PERIOD / 256)};")
    tables = {}
    for name, key in RESPONSES:
        table = params.get(key)
        if not isinstance(table, (list, tuple)) or len(table) < 2:
            raise ModelError(f"{key} needs a list of two points or more")
        table = [_number({key: value}, key) for value in table]
        if abs(table[-1] - 1) > 0.05:
            raise ModelError(f"{key} ends at {table[-1]:g}, not near 1")
        tables[name] = table
    for group, names in (("SUM", ("SUM_RESPONSE",)), ("STRING", ("IN_RESPONSE", "DAC_RESPONSE", "X1_RESPONSE"))):
        if len({len(tables[name]) for name in names}) != 1:
            raise ModelError("the strings' step responses differ in length")
        points = max(settled(tables[name]) for name in names)
        lines.append(f"    localparam int {group}_POINTS = {points};")
        for name in names:
            lines.append(f"    localparam real {name} [{points}] = {_array(tables[name][:points])};")

    lines += ["", "endpackage", ""]
    return "\n".join(lines)


def build(folder, package_text):
    """Compile the model and its testbench with Verilator in folder and return the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = folder / "maydel_corner.sv"
    corner.write_text(package_text)
    command = [
        "verilator", "--binary", "--timing", "--no-sched-zero-delay", "-O2", "--build-jobs", "1",
        "--top-module", "model_tb", "--Mdir", str(folder / "obj"), "-o", "model",
        str(corner), *map(str, SOURCES), str(TESTBENCH),
    ]
    code, seconds = spice.timed(command, folder, folder / "build.log")
    print(f"model: build took {seconds:.1f} s of CPU", flush=True)
    if code != 0:
        raise ModelError(f"model build failed, see {folder / 'build.log'}")
    binary = folder / "obj" / "model"
    if not binary.is_file():
        raise ModelError(f"model build left no binary in {folder / 'obj'}")
    return binary


def run(binary, folder, cycles, amplitude=0.0, frequency=0.0, offset=0.0, duty=modulator.DUTY, seed=1,
        name="bits", noise=1.0, prefix=0.0, prefix_cycles=0, extra=(), x2=False):
    """Run the model for cycles clock periods and return DOUT as +-1 at each rising edge.

    noise scales the input noise (0 turns it off). The input is prefix in
    place of the offset for the first prefix_cycles periods. With x2, the
    mean of x2 over the period before each rising edge is returned too.
    """
    folder = Path(folder)
    path = folder / f"{name}.txt"
    states = folder / f"{name}_x2.txt"
    if not math.isfinite(noise) or noise < 0:
        raise ModelError(f"noise scale {noise!r} is not a number of zero or more")
    if int(prefix_cycles) != prefix_cycles or prefix_cycles < 0:
        raise ModelError(f"prefix cycles {prefix_cycles!r} is not a whole number of zero or more")
    arguments = [
        str(binary), f"+cycles={cycles}", f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}",
        f"+offset={offset:.12g}", f"+duty={duty:.12g}", f"+maydel_noise_seed={seed}",
        f"+maydel_noise_scale={noise:.12g}", f"+prefix={prefix:.12g}", f"+prefix_cycles={int(prefix_cycles)}",
        f"+bits={path}", *([f"+states={states}"] if x2 else []), *extra,
    ]
    code, seconds = spice.timed(arguments, folder, folder / f"{name}.log")
    print(f"model: {name} took {seconds:.1f} s of CPU", flush=True)
    if code != 0:
        raise ModelError(f"model run {name} exited {code}, see {folder / (name + '.log')}")
    if x2:
        return read_bits(path, cycles), read_x2(states, cycles)
    return read_bits(path, cycles)


def pulse_response(binary, folder, index, cycles=pulse.CYCLES):
    """l1, l2, l3 and error_pct of the model's loop opened at the retimer's input.

    The retimer takes the transistor bench's pattern, once as it is and once
    with bit index inverted, and the summing node is read at the model's
    sampling instant after each of the next three rising edges.
    """
    polarity = pulse.pattern(cycles)[index]
    runs = []
    for label, inverted in (("base", -1), ("inverted", index)):
        path = Path(folder) / f"pulse_{label}_{index}_sums.txt"
        # one cycle more, since the run stops ahead of the last sampling instant
        run(binary, folder, cycles + 1, noise=0.0, name=f"pulse_{label}_{index}",
            extra=[f"+sums={path}", f"+invert={inverted}"])
        runs.append(read_sums(path, cycles))
    times = runs[0][0][index + 1:index + 4]
    if not np.allclose(runs[0][0], runs[1][0]):
        raise ModelError("the two pulse runs sampled at different times")
    return measure.pulse_response_error(runs[0][:2], runs[1][:2], times, 2 * polarity * pulse.UNIT_VOLTS)


def _numbers(path, dimensions):
    """A file of numbers as an array of at least the given dimensions, failing where it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        return np.loadtxt(path, ndmin=dimensions)
    except ValueError as error:
        raise ModelError(f"{path}: unparsed line ({error})") from None


def read_sums(path, cycles):
    """Sampling times in seconds and summing-node values of a pulse run, then x1 and x2 there."""
    values = _numbers(path, 2)
    if values.shape != (cycles, 4) or not np.all(np.isfinite(values)):
        raise ModelError(f"{path} does not hold {cycles} rows of time, summing node, x1 and x2")
    return values[:, 0] * 1e-9, values[:, 1], values[:, 2], values[:, 3]


def read_bits(path, cycles):
    """Read a model bitstream of 0 and 1 lines as +-1."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text().split()
    if len(text) != cycles:
        raise ModelError(f"{path} holds {len(text)} bits, not {cycles}")
    if any(bit not in ("0", "1") for bit in text):
        raise ModelError(f"{path} holds a value that is not 0 or 1")
    return np.array([1 if bit == "1" else -1 for bit in text])


def read_x2(path, cycles):
    """Read x2's mean over each clock period, one value a line, in volts."""
    values = _numbers(path, 1)
    if values.shape != (cycles,) or not np.all(np.isfinite(values)):
        raise ModelError(f"{path} does not hold {cycles} finite values of x2")
    return values


def lost_x2(params, level):
    """x2 that holds a DC input of level times full scale which the bitstream does not carry.

    With the feedback DAC's mean at zero, the first integrator's charge
    balance leaves g_in1 vin + g_res x2 = 0 (g_res is negative).
    """
    g_in, g_res = _number(params, "g_in1_s"), _number(params, "g_res_s")
    if g_in <= 0 or g_res >= 0:
        raise ModelError(f"g_in1 {g_in:g} S and g_res {g_res:g} S do not form a resonator")
    if not math.isfinite(level):
        raise ModelError("level is not finite")
    return level * modulator.FULL_SCALE * g_in / -g_res


def rescaled(params, result, scale):
    """Parameters of the same corner with every resistor scaled by scale and the trim of result.

    result is a trim search run with the resistors so scaled. Conductances
    scale by 1 / scale, capacitances stay, and each integrator takes the code
    and the RC that the search found.
    """
    if not math.isfinite(scale) or scale <= 0:
        raise ModelError(f"resistor scale {scale!r} is not a positive number")
    case = dict(params)
    for key, value in params.items():
        if key.startswith("g_") and key.endswith("_s"):
            case[key] = _number(params, key) / scale
    for index, key in ((1, "integrator1"), (2, "integrator2")):
        found = result[key]
        case[f"trim{index}_code"] = found["code"]
        case[f"trim{index}_ratios"] = list(found["ratios"])
        case[f"rc{index}_s"] = trim.NOMINAL_RC[key] * (1 + found["error_pct"] / 100)
    return case
