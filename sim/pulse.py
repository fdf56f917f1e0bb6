"""Loop pulse response, loop opened at the retimer's input."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import measure, modulator, spice

PATTERN = (1, -1, -1, 1)
SETTLE = 16
CYCLES = 24
LATCH_DELAY = 2e-9
DUTIES = (0.492, 0.508)
FIT_WINDOW = (1.0e-9, 0.4e-9)

# The line fit reads the simulator's own points, and a 250 ps limit moved
# the error by 0.036% at tt, near a tenth of the least margin, so the
# pulse benches keep 100 ps
STEP = 100e-12
STATES = ("x1p", "x1n", "x2p", "x2n", "sump", "sumn")

# Summer resistors per side, for the unit of the ideal 2, 3, 4 response. They
# follow cells/summer.spice and cells/dac_k0.spice.
RS1 = 31.5e3
RS2 = 18.9e3
UNIT = 175e3
RS0 = 148.8e3


def pattern(cycles, inverted=None):
    """Retimer input bits: the repeated zero-integral pattern, with one bit inverted."""
    if cycles < 1:
        raise ValueError("no cycles")
    bits = [PATTERN[index % len(PATTERN)] for index in range(cycles)]
    if inverted is not None:
        if not 0 <= inverted < cycles:
            raise ValueError(f"bit {inverted} is outside {cycles} cycles")
        bits[inverted] = -bits[inverted]
    return bits


def unit_volts(conductances, unit, full_scale):
    """Differential summing-node voltage of one unit of the ideal response.

    conductances are the summer's per-side branch conductances (x1, x2, direct
    path), unit is the direct-path conductance that stands for k0 = 1.
    """
    total = sum(conductances)
    if total <= 0 or unit <= 0 or full_scale <= 0:
        raise ValueError("conductances, unit and full scale must be positive")
    return unit / total * full_scale


def choose_inverted(time, x1, edges, bits, candidates, polarity, step, period):
    """Return the candidate bit of this polarity whose inverted run keeps x1 nearest zero.

    The inverted run is predicted from the base run's x1 plus the ideal integrator
    ramp of the changed DAC level, from half a period after the bit's sampling edge
    to the third sample after it. step is the change of x1 over one period.
    """
    time, x1, edges = (np.asarray(a, dtype=float) for a in (time, x1, edges))
    if time.size < 2 or time.shape != x1.shape or not np.all(np.isfinite(x1)):
        raise ValueError("x1 is empty, garbled or not on the time grid")
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")

    best = None
    for index in candidates:
        if bits[index] != polarity:
            continue
        if index + 3 >= edges.size:
            raise ValueError(f"bit {index} has no third sample in the record")
        start, stop = edges[index] + period / 2, edges[index + 3]
        window = (time >= edges[index]) & (time <= stop)
        ramp = np.clip((time[window] - start) / period, 0, 1)
        peak = np.abs(x1[window] + 2 * polarity * step * ramp).max()
        if best is None or peak < best[1]:
            best = (index, peak)
    if best is None:
        raise ValueError(f"no candidate bit of polarity {polarity}")
    return best[0]


UNIT_VOLTS = unit_volts((1 / RS1, 1 / RS2, 1 / RS0), 1 / UNIT, modulator.FULL_SCALE)


def drive(bits, vddd):
    """PWL sources on D and DB, each bit settling 2 ns after its sampling edge."""
    lines = []
    for node, sign in (("d", 1), ("db", -1)):
        levels = [vddd if bit * sign > 0 else 0.0 for bit in bits]
        points = [(0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                at = modulator.FIRST_EDGE + index * modulator.PERIOD + LATCH_DELAY
                points += [(at, levels[index - 1]), (at + modulator.EDGE, levels[index])]
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"V{node} {node}_s 0 pwl({text})\nR{node} {node}_s {node} 200")
    return "\n".join(lines) + "\n"


def netlist(vdd, vddd, codes, bits, output, duty, edge=modulator.EDGE):
    """The loop built from its blocks, with the retimer driven by the bench."""
    stop = modulator.FIRST_EDGE + (CYCLES + 0.5) * modulator.PERIOD
    nodes = ["v(clk)", "v(xq.xdac.drvp)", "v(xq.xcmp.clki)"] + [f"v({node})" for node in STATES]
    return (
        modulator.include("integrator.spice")
        + modulator.include("quantizer.spice")
        + modulator.supplies(vdd, vddd, duty, edge)
        + modulator.trim_pins("t1_", codes[0])
        + modulator.trim_pins("t2_", codes[1])
        + modulator.dc_input(0)
        + drive(bits, vddd)
        + """
* loop opened at the retimer's input
XBIAS ibias ib1 ib2 vdda 0 bias
XWB ibias ib1 ib2 0 bias_wires
XINT1 inp inn vg1p vg1n x2p x2n x1p x1n t1_0 t1_1 t1_2 vcm ib1 vdda 0 integrator1
XINT2 x1p x1n x2p x2n t2_0 t2_1 t2_2 vcm ib2 vdda 0 integrator2
XSUM x1p x1n x2p x2n sump sumn 0 summer
XWSUM sump sumn 0 summer_wires
XQ sump sumn clk cmpp cmpn d db dout vg1p vg1n vrefp vrefn vdda vddd 0 quantizer
Cdout dout 0 10f

* retimer input load that the comparator would see
XLOAD cmpp cmpn clk lq lqb ldout vddd 0 retimer
"""
        + modulator.transient(stop, nodes, output, step=STEP)
    )


def differential(data, name):
    return data[f"v({name}p)"] - data[f"v({name}n)"]


def clock_edges(data, node, level):
    """Rising crossings of a clock node, from the first CLK edge on."""
    edges = measure.crossings(data["time"], data[node], level, "rising")
    return edges[edges > modulator.FIRST_EDGE - modulator.PERIOD / 2]


def simulate(label, vdd, vddd, codes, bits, duty, res_scale=None, edge=modulator.EDGE):
    """Run the opened loop with one bit pattern and return its waveforms."""
    print(f"pulse_response: run {label}", flush=True)
    spice.run(f"pulse_{label}", netlist(vdd, vddd, codes, bits, f"pulse_{label}.txt", duty, edge),
              res_scale=res_scale)
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    return spice.read_wrdata(folder / f"pulse_{label}.txt")


def respond(vdd, vddd, codes, duty, instant, res_scale=None, edge=modulator.EDGE):
    """Measure the pulse response in both bit polarities and return the figures as (name, value).

    instant is the comparator's sampling instant after its internal clock's
    crossing, and edge the length of the CLK pin's linear ramp.
    """
    tag = f"{duty * 1000:.0f}"
    figures = []
    print(f"pulse_response: CLK duty {duty * 100:.1f}%", flush=True)

    # Run the pattern alone
    base = simulate(f"base_{tag}", vdd, vddd, codes, pattern(CYCLES), duty, res_scale, edge)

    # Report the CLK edge at the pin, 10-90%
    rise = measure.transition_times(base["time"], base["v(clk)"], 0.1 * vddd, 0.9 * vddd, "rising")
    figures.append(("clk_rise_ps", np.median(rise) * 1e12))

    # Sample at the comparator's sampling instant. The latch's kickback depends
    # on its decision and reaches the summing node within the clock edge, so each
    # value is extrapolated from a line fitted ahead of the internal clock edge.
    edges = clock_edges(base, "v(xq.xcmp.clki)", vddd / 2)
    if edges.size < CYCLES:
        raise ValueError(f"{edges.size} sampling edges in {CYCLES} cycles")
    x1, x2 = differential(base, "x1"), differential(base, "x2")
    print(f"pulse_response: {tag} base x1 {x1.min():.3f} to {x1.max():.3f} V, "
          f"x2 {x2.min():.3f} to {x2.max():.3f} V", flush=True)

    # Invert one bit of each polarity, the first response sample against half the third
    limit = spice.locked_limit("pulse_response.error_pct", "max")
    errors = []
    for polarity, label in ((1, "up"), (-1, "down")):
        candidates = range(SETTLE, SETTLE + len(PATTERN))
        index = choose_inverted(base["time"], x1, edges, pattern(CYCLES), candidates,
                                polarity, modulator.C1 * modulator.FULL_SCALE, modulator.PERIOD)
        inverted = simulate(f"{label}_{tag}", vdd, vddd, codes, pattern(CYCLES, index), duty, res_scale, edge)
        times = edges[index + 1:index + 4]
        step = 2 * polarity * UNIT_VOLTS
        result = measure.pulse_response_error(
            (base["time"], differential(base, "sum")),
            (inverted["time"], differential(inverted, "sum")),
            times, step, window=FIT_WINDOW, ahead=instant)
        print(f"pulse_response: {tag} bit {index} inverted ({label})", flush=True)
        for name in ("l1", "l2", "l3", "error_pct"):
            figures.append((name, result[name]))
        figures.append(("error_margin_pct", limit - abs(result["error_pct"])))

        # Check both runs' states from one pattern before the bit to the third sample
        peaks = []
        for run in (base, inverted):
            mask = (run["time"] >= edges[index - len(PATTERN)]) & (run["time"] <= times[-1])
            peaks.append(measure.peak_states(differential(run, "x1")[mask],
                                             differential(run, "x2")[mask]))
        for run_label, peak in zip(("base", label), peaks):
            figures.append((f"x1_peak_{run_label}", peak["x1_peak"]))
            figures.append((f"x2_peak_{run_label}", peak["x2_peak"]))
        if any(peak["exceeded"] for peak in peaks):
            raise ValueError("a state passed its peak limit, so the response includes compression")
        errors.append(result["error_pct"])

    # Report the DAC edge and the agreement of both polarities
    dac_edges = measure.crossings(base["time"], base["v(xq.xdac.drvp)"], modulator.VCM, "rising")
    figures.append(("dac_edge_ns", (measure.edge_delays(edges, dac_edges[-1:])[0] - instant) * 1e9))
    figures.append(("polarity_gap_pct", abs(errors[0] - errors[1])))
    return figures


def respond_both(vdd, vddd, codes, instant, res_scale=None, edge=modulator.EDGE):
    """Measure both ends of the CLK duty side by side, one simulator each, and print the figures in order."""
    with ThreadPoolExecutor(max_workers=len(DUTIES)) as pool:
        jobs = [pool.submit(respond, vdd, vddd, codes, duty, instant, res_scale, edge) for duty in DUTIES]
        results = [job.result() for job in jobs]
    for figures in results:
        for name, value in figures:
            spice.figure(name, value)
