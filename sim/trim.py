"""RC trim search for both integrators."""

import math
from pathlib import Path

import numpy as np

from sim import modulator, spice

NOMINAL_RC = {
    "integrator1": modulator.PERIOD / modulator.C1,
    "integrator2": modulator.PERIOD / modulator.C2,
}
CODES = range(8)
SEARCH_TEMP = 27

# input step and slope window
STEP_VOLTS = 0.1
RAMP_TIME = 0.2e-6
STEP_TIME = 0.5e-6
WINDOW = (STEP_TIME + 40e-9, STEP_TIME + 240e-9)
STOP_TIME = STEP_TIME + 250e-9
MIN_POINTS = 20


class TrimError(RuntimeError):
    pass


def slope(time, value, start, stop):
    """Least-squares slope of value against time over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise TrimError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise TrimError("waveform has values that are not finite")
    if not stop > start:
        raise TrimError("slope window is empty")
    if time.size == 0 or time[0] > start or time[-1] < stop:
        raise TrimError("waveform does not cover the slope window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise TrimError("too few points in the slope window")
    fit = np.polyfit(time[inside], value[inside], 1)
    return float(fit[0])


def rc_from_slopes(step, rising, falling):
    """RC product from the ramps for +step and -step of differential input.

    The difference of the two slopes cancels any drift from the amplifier's
    offset, which is the same in both runs.
    """
    values = (step, rising, falling)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise TrimError("slopes must be finite numbers")
    if step <= 0:
        raise TrimError("input step must be positive")
    spread = rising - falling
    if spread <= 0:
        raise TrimError("ramp has the wrong sign")
    return 2.0 * step / spread


def rc_ratio(rc, nominal):
    """Measured RC product over its nominal value."""
    if not (math.isfinite(rc) and math.isfinite(nominal)) or rc <= 0 or nominal <= 0:
        raise TrimError("RC products must be positive")
    return rc / nominal


def nearest_code(ratios):
    """Index of the ratio nearest 1; a tie goes to the lower code."""
    ratios = list(ratios)
    if len(ratios) != len(CODES):
        raise TrimError(f"expected {len(CODES)} ratios, got {len(ratios)}")
    for ratio in ratios:
        if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
            raise TrimError("ratios must be positive finite numbers")
    best = 0
    for code, ratio in enumerate(ratios):
        if abs(ratio - 1.0) < abs(ratios[best] - 1.0):
            best = code
    return best


def error_pct(ratio):
    """RC error in percent."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise TrimError("ratio must be a positive finite number")
    return 100.0 * (ratio - 1.0)


def bits(code):
    """Trim bits, LSB first."""
    if code not in CODES:
        raise TrimError(f"trim code {code} out of range")
    return [(code >> k) & 1 for k in range(3)]


def netlist():
    """Both integrators, each in two copies driven with opposite input steps."""
    vdd = spice.parameter("vdd")
    ramp = f"pwl(0 0 {RAMP_TIME} {{level}})"
    lines = [
        modulator.include("integrator.spice").rstrip(),
        f"VDDA vdda 0 {ramp.format(level=vdd)}",
        f"VCMS vcms 0 {ramp.format(level=0.9)}",
        "RCM vcms vcm 1k",
        f"VXR xr 0 {ramp.format(level=0.9)}",
    ]

    # trim pins follow VDDA, gains set per run
    for block in (1, 2):
        for bit in range(3):
            lines.append(f"ET{block}{bit} st{block}{bit} 0 vdda 0 0")
            lines.append(f"RT{block}{bit} st{block}{bit} t{block}{bit} 1k")

    # one copy per polarity
    for name, sign in (("p", 1), ("n", -1)):
        high = 0.9 + sign * STEP_VOLTS / 2
        low = 0.9 - sign * STEP_VOLTS / 2
        lines += [
            f"IBIAS{name} vdda ibias{name} {ramp.format(level='10u')}",
            f"XBIAS{name} ibias{name} ib1{name} ib2{name} vdda 0 bias",
            f"XWB{name} ibias{name} ib1{name} ib2{name} 0 bias_wires",
            f"VA{name} sa{name} 0 pwl(0 0 {RAMP_TIME} 0.9 {STEP_TIME} 0.9 {STEP_TIME + 1e-9} {high})",
            f"VB{name} sb{name} 0 pwl(0 0 {RAMP_TIME} 0.9 {STEP_TIME} 0.9 {STEP_TIME + 1e-9} {low})",
            f"RA{name} sa{name} a{name} 100",
            f"RB{name} sb{name} b{name} 100",
            f"XRDP{name} xr vg1p{name} 0 r100k",
            f"XRDN{name} xr vg1n{name} 0 r100k",
            f"XI1{name} a{name} b{name} vg1p{name} vg1n{name} xr xr o1p{name} o1n{name} "
            f"t10 t11 t12 vcm ib1{name} vdda 0 integrator1",
            f"XI2{name} a{name} b{name} o2p{name} o2n{name} "
            f"t20 t21 t22 vcm ib2{name} vdda 0 integrator2",
        ]
    return "\n".join(lines)


def control(runs):
    """Control block with one transient per (label, code1, code2)."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for label, code1, code2 in runs:
        for block, code in ((1, code1), (2, code2)):
            for bit, level in enumerate(bits(code)):
                lines.append(f"alter @et{block}{bit}[gain] = {level}")
        lines.append(f"tran 1n {STOP_TIME} 0 1n")
        lines.append(
            f"wrdata ramp_{label}.txt v(o1pp) v(o1np) v(o1pn) v(o1nn) "
            "v(o2pp) v(o2np) v(o2pn) v(o2nn)"
        )
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def ratios_from_file(path):
    """RC ratios of integrator1 and integrator2 from one run's waveforms."""
    data = spice.read_wrdata(path)
    if "time" not in data:
        raise TrimError(f"{path} has no time column")
    time = data["time"]
    result = {}
    for block, key in ((1, "integrator1"), (2, "integrator2")):
        try:
            rising = data[f"v(o{block}pp)"] - data[f"v(o{block}np)"]
            falling = data[f"v(o{block}pn)"] - data[f"v(o{block}nn)"]
        except KeyError as missing:
            raise TrimError(f"{path} lacks {missing}") from None
        rc = rc_from_slopes(
            STEP_VOLTS, slope(time, rising, *WINDOW), slope(time, falling, *WINDOW)
        )
        result[key] = rc_ratio(rc, NOMINAL_RC[key])
    return result


def measure(name, runs, temp, res_scale=None):
    """Run the transients and return {label: {integrator: ratio}}."""
    spice.run(name, netlist() + "\n" + control(runs), temp=temp, res_scale=res_scale)
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    return {label: ratios_from_file(folder / f"ramp_{label}.txt") for label, _, _ in runs}


def search(res_scale=None):
    """Choose each integrator's code at 27 C and measure its residual at the corner.

    Returns a dict per integrator with the code, the RC ratio of every code at
    27 C, and the residual error in percent at 27 C and at the corner's own
    temperature with the code kept.
    """
    print("trim search: 8 codes at 27 C", flush=True)
    runs = [(f"code{code}", code, code) for code in CODES]
    swept = measure("trim_search", runs, SEARCH_TEMP, res_scale)
    result = {}
    for key in NOMINAL_RC:
        ratios = [swept[f"code{code}"][key] for code in CODES]
        code = nearest_code(ratios)
        result[key] = {
            "code": code,
            "ratios": ratios,
            "search_error_pct": error_pct(ratios[code]),
        }
        print(f"{key}: code {code}, error {error_pct(ratios[code]):.2f}% at 27 C", flush=True)

    print("trim check: chosen codes at the corner temperature", flush=True)
    kept = measure(
        "trim_kept",
        [("kept", result["integrator1"]["code"], result["integrator2"]["code"])],
        None,
        res_scale,
    )["kept"]
    for key in NOMINAL_RC:
        result[key]["error_pct"] = error_pct(kept[key])
        print(f"{key}: error {result[key]['error_pct']:.2f}% at the corner", flush=True)
    return result


def report(result):
    """Print the codes and residuals as figures and return (code1, code2)."""
    for index, key in enumerate(NOMINAL_RC, start=1):
        spice.figure(f"trim{index}_code", result[key]["code"])
        spice.figure(f"trim{index}_search_error_pct", result[key]["search_error_pct"])
        spice.figure(f"trim{index}_error_pct", result[key]["error_pct"])
    return result["integrator1"]["code"], result["integrator2"]["code"]


def midway(ratios, code, colder, attempts=3):
    """Trim search with the resistors scaled so that integrator1's RC sits midway between two codes.

    ratios and code are integrator1's from a search at the corner's own passives.
    The scale is corrected where the search lands on the other code, because
    RC does not follow R exactly. Returns the scale and the search result.
    """
    pair = min(code, len(CODES) - 2)
    scale, expected = midway_scale(ratios, pair, colder)
    for _ in range(attempts):
        print(f"trim midway: resistors scaled by {scale:.4f}, code {expected} expected", flush=True)
        result = search(res_scale=scale)
        if result["integrator1"]["code"] == expected:
            return scale, result
        correction, _ = midway_scale(result["integrator1"]["ratios"], pair, colder)
        scale *= correction
    raise TrimError(f"no scale in {attempts} attempts puts the search on code {expected}")


def midway_scale(ratios, code, colder, margin=0.005):
    """Resistor scale that puts the RC product midway between code and the next one.

    ratios are the RC ratios of codes 0 to 7 at the search temperature, rising
    with the code because the capacitance does. The pair is code and code + 1
    (6 and 7 at the top). The scale leans by margin towards the code that the
    corner's temperature drift makes worse: the lower code, whose RC is low,
    when colder is true, else the higher one. Returns the scale and the code
    that the search will then choose.
    """
    ratios = [float(ratio) for ratio in ratios]
    if len(ratios) != len(CODES) or not all(math.isfinite(r) and r > 0 for r in ratios):
        raise TrimError("need eight positive RC ratios")
    if any(later <= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise TrimError("RC ratios do not rise with the code")
    if code not in CODES:
        raise TrimError(f"trim code {code} out of range")
    low = min(code, len(CODES) - 2)
    high = low + 1
    scale = 2 / (ratios[low] + ratios[high])
    if colder:
        return scale * (1 + margin), low
    return scale * (1 - margin), high
