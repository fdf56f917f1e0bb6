"""Loop pulse response at the summing node, loop opened at the retimer's input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, modulator, pulse, spice, trim  # noqa: E402

SETTLE = 32
CYCLES = 40
LATCH_DELAY = 2e-9
SAMPLE_LEVEL = 0.1
STATES = ("x1p", "x1n", "x2p", "x2n", "sump", "sumn")

# Summer conductances per side, for the unit of the ideal 2, 3, 4 response
RS1 = 31.5e3
RS2 = 18.9e3
UNIT = 175e3
RS0 = 166e3
C1 = 0.36
UNIT_VOLTS = pulse.unit_volts((1 / RS1, 1 / RS2, 1 / RS0), 1 / UNIT, modulator.FULL_SCALE)


def drive(bits, vddd):
    """PWL sources on D and DB, each bit settling 2 ns after its sampling edge."""
    points = {"d": [(0, 0)], "db": [(0, 0)]}
    for index, bit in enumerate(bits):
        at = modulator.FIRST_EDGE + index * modulator.PERIOD + LATCH_DELAY
        for node, level in (("d", bit > 0), ("db", bit < 0)):
            previous = points[node][-1][1]
            value = vddd if level else 0.0
            if index == 0:
                points[node] = [(0, value)]
            elif value != previous:
                points[node] += [(at, previous), (at + modulator.EDGE, value)]
    lines = []
    for node, series in points.items():
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in series)
        lines.append(f"V{node} {node}_s 0 pwl({text})\nR{node} {node}_s {node} 200")
    return "\n".join(lines) + "\n"


def netlist(vdd, vddd, codes, bits, output):
    """The loop built from its blocks, with the retimer driven by the bench."""
    stop = modulator.FIRST_EDGE + (CYCLES + 0.5) * modulator.PERIOD
    nodes = ["v(clk)", "v(xdac.drvp)", "v(xcmp.clki)"] + [f"v({node})" for node in STATES]
    return (
        modulator.include("integrator.spice")
        + modulator.supplies(vdd, vddd)
        + modulator.trim_pins("t1_", codes[0])
        + modulator.trim_pins("t2_", codes[1])
        + modulator.dc_input(0)
        + drive(bits, vddd)
        + f"""
* loop opened at the retimer's input
XBIAS ibias ib1 ib2 vdda 0 bias
XINT1 inp inn vg1p vg1n x2p x2n x1p x1n t1_0 t1_1 t1_2 vcm ib1 vdda 0 integrator1
XINT2 x1p x1n x2p x2n t2_0 t2_1 t2_2 vcm ib2 vdda 0 integrator2
XSUM x1p x1n x2p x2n sump sumn 0 summer
XCMP sump sumn clk cmpp cmpn vddd 0 comparator
XRET d db clk q qb vddd 0 retimer
XDAC q qb vg1p vg1n vrefp vrefn vdda 0 dac
XDK0 q qb sump sumn vrefp vrefn vdda 0 dac_k0

* retimer input load that the comparator would see
XLOAD cmpp cmpn clk lq lqb vddd 0 retimer

.tran 50p {stop:.6g} 0 100p
.control
set wr_singlescale
set wr_vecnames
save {' '.join(nodes)}
run
wrdata {output} {' '.join(nodes)}
.endc
"""
    )


def differential(data, name):
    return data[f"v({name}p)"] - data[f"v({name}n)"]


def clock_edges(data, level):
    """Rising crossings of the comparator's internal clock, from the first CLK edge on."""
    edges = measure.crossings(data["time"], data["v(xcmp.clki)"], level, "rising")
    return edges[edges > modulator.FIRST_EDGE - modulator.PERIOD / 2]


def simulate(label, vdd, vddd, codes, bits):
    """Run the opened loop with one bit pattern and return its waveforms."""
    print(f"pulse_response: run {label}", flush=True)
    spice.run(f"pulse_{label}", netlist(vdd, vddd, codes, bits, f"pulse_{label}.txt"))
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    return spice.read_wrdata(folder / f"pulse_{label}.txt")


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")

    # Trim both integrators
    print("pulse_response: trim search", flush=True)
    codes = trim.report(trim.search())

    # Run the pattern alone
    base = simulate("base", vdd, vddd, codes, pulse.pattern(CYCLES))
    # Sample where the internal clock starts to rise, because the latch's kickback
    # reaches the summing node before the clock's midpoint at fast corners
    edges = clock_edges(base, SAMPLE_LEVEL * vddd)
    if edges.size < CYCLES:
        raise ValueError(f"{edges.size} sampling edges in {CYCLES} cycles")
    x1, x2 = differential(base, "x1"), differential(base, "x2")
    print(f"pulse_response: base x1 {x1.min():.3f} to {x1.max():.3f} V, "
          f"x2 {x2.min():.3f} to {x2.max():.3f} V", flush=True)

    # Invert one bit of each polarity, the first response sample against half the third
    errors = []
    for polarity, label in ((1, "up"), (-1, "down")):
        candidates = range(SETTLE, SETTLE + len(pulse.PATTERN))
        index = pulse.choose_inverted(base["time"], x1, edges, pulse.pattern(CYCLES), candidates,
                                      polarity, C1 * modulator.FULL_SCALE, modulator.PERIOD)
        inverted = simulate(label, vdd, vddd, codes, pulse.pattern(CYCLES, index))
        times = edges[index + 1:index + 4]
        step = 2 * polarity * UNIT_VOLTS
        result = measure.pulse_response_error(
            (base["time"], differential(base, "sum")),
            (inverted["time"], differential(inverted, "sum")),
            times, step)
        print(f"pulse_response: bit {index} inverted ({label})", flush=True)
        for name in ("l1", "l2", "l3", "error_pct"):
            spice.figure(name, result[name])

        # Check both runs' states from one pattern before the bit to the third sample
        window = (base["time"] >= edges[index - len(pulse.PATTERN)]) & (base["time"] <= times[-1])
        window_b = (inverted["time"] >= edges[index - len(pulse.PATTERN)]) & (inverted["time"] <= times[-1])
        peaks = [measure.peak_states(differential(run, "x1")[mask], differential(run, "x2")[mask])
                 for run, mask in ((base, window), (inverted, window_b))]
        for run_label, peak in zip(("base", label), peaks):
            spice.figure(f"x1_peak_{run_label}", peak["x1_peak"])
            spice.figure(f"x2_peak_{run_label}", peak["x2_peak"])
        if any(peak["exceeded"] for peak in peaks):
            raise ValueError("a state passed its peak limit, so the response includes compression")
        errors.append(result["error_pct"])

    # Report the DAC edge and the agreement of both polarities
    dac_edges = measure.crossings(base["time"], base["v(xdac.drvp)"], modulator.VCM, "rising")
    midpoints = clock_edges(base, vddd / 2)
    spice.figure("dac_edge_ns", measure.edge_delays(midpoints, dac_edges[-1:])[0] * 1e9)
    spice.figure("polarity_gap_pct", abs(errors[0] - errors[1]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        print(f"pulse_response failed: {error}", file=sys.stderr)
        sys.exit(1)
