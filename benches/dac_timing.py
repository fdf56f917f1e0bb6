"""DAC timing after the sampling instant."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import aperture, blocks, measure, modulator, spice, trip  # noqa: E402

DUTIES = (0.492, 0.5, 0.508)
EDGES = (1, 2, 3)
EDGE_AFTER = 10e-9
STOP = 131e-9
STEP = 5e-12
NODES = ("v(clk)", "v(xq.xcmp.clki)", "v(xq.q)", "v(xq.qb)", "v(vdd_cr)",
         "v(xq.xdac.drvp)", "v(xq.xdac.drvn)", "v(xq.xdk0.drvp)", "v(xq.xdk0.drvn)",
         "i(vdd)", "i(vrefp)", "v(dout)")
DRIVES = NODES[5:9]
CURRENT_WINDOW = (35e-9, 97.5e-9)


def circuit(edge):
    """The quantizer under its modulator loads, with CLK's 10-90% edge set to edge."""
    text = blocks.deck("quantizer_load.spice")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().startswith(".param clk_edge")]
    if len(found) != 1:
        raise ValueError("quantizer_load.spice has no single clk_edge parameter")
    lines[found[0]] = f".param clk_edge={edge:.6g}"
    return "\n".join(lines) + "\n"


def control():
    """One transient at each CLK duty, each written to its own file."""
    names = " ".join(NODES)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {names}"]
    for duty in DUTIES:
        lines += [f"alterparam duty={duty}", "reset", f"tran {STEP:g} {STOP:g}",
                  f"wrdata {tag(duty)}.txt {names}", "destroy all"]
    return "\n".join(lines + [".endc"]) + "\n"


def tag(duty):
    return f"duty_{duty * 1000:.0f}"


def first_crossing(time, values, level, after):
    """First crossing of level after the time after, in either direction."""
    found = []
    for direction in ("rising", "falling"):
        try:
            times = measure.crossings(time, values, level, direction)
        except ValueError:
            continue
        times = times[times > after]
        if times.size:
            found.append(times[0])
    if not found:
        raise ValueError(f"no crossing of {level:g} V after {after * 1e9:.3f} ns")
    return min(found)


def edge_times(data, instant, vddd):
    """Each DAC drive's edge after sampling edges 2 to 4, from the sampling instant and from the CLK pin."""
    time = data["time"]
    clki = measure.crossings(time, data["v(xq.xcmp.clki)"], vddd / 2, "rising")
    pins = measure.crossings(time, data["v(clk)"], vddd / 2, "rising")
    if clki.size <= max(EDGES) or pins.size <= max(EDGES):
        raise ValueError(f"{clki.size} internal and {pins.size} pin clock edges in the record")
    sampled, pinned = [], []
    for k in EDGES:
        sample = clki[k] + instant
        pin = pins[pins <= clki[k]][-1]
        for node in DRIVES:
            edge = first_crossing(time, data[node], modulator.VCM, sample + EDGE_AFTER)
            sampled.append(edge - sample)
            pinned.append(edge - pin)
    return np.array(sampled), np.array(pinned)


def dout_times(data, vddd):
    """DOUT's edge at VDDD/2 after sampling edges 2 to 4, from the CLK pin."""
    time = data["time"]
    clki = measure.crossings(time, data["v(xq.xcmp.clki)"], vddd / 2, "rising")
    pins = measure.crossings(time, data["v(clk)"], vddd / 2, "rising")
    if clki.size <= max(EDGES) or pins.size <= max(EDGES):
        raise ValueError(f"{clki.size} internal and {pins.size} pin clock edges in the record")
    edges = []
    for k in EDGES:
        pin = pins[pins <= clki[k]][-1]
        edges.append(first_crossing(time, data["v(dout)"], vddd / 2, clki[k] + EDGE_AFTER) - pin)
    return np.array(edges)


def q_skews(data, vddd):
    """Q against QB at VDDD/2 after each falling CLK edge that moves them."""
    time = data["time"]
    clki = measure.crossings(time, data["v(xq.xcmp.clki)"], vddd / 2, "rising")
    skews = []
    for k in EDGES:
        after = clki[k] + EDGE_AFTER
        skews.append(abs(first_crossing(time, data["v(xq.q)"], vddd / 2, after)
                         - first_crossing(time, data["v(xq.qb)"], vddd / 2, after)))
    return np.array(skews)


def levels(data, vddd):
    """Feedback DAC levels after edges 3 and 4, and the quantizer's supply currents."""
    time = data["time"]
    clki = measure.crossings(time, data["v(xq.xcmp.clki)"], vddd / 2, "rising")
    held = np.interp([clki[2] + 30e-9, clki[2] + 61.25e-9], time, data["v(xq.xdac.drvp)"])
    window = (time >= CURRENT_WINDOW[0]) & (time <= CURRENT_WINDOW[1])
    return {
        "dac_high_v": float(held.max()),
        "dac_low_v": float(held.min()),
        "dac_swing_v": float(held.max() - held.min()),
        "comparator_retimer_ua": -float(np.trapezoid(data["i(vdd)"][window], time[window])
                                        / np.ptp(time[window])) * 1e6,
        "dac_refp_ua": -float(np.trapezoid(data["i(vrefp)"][window], time[window])
                              / np.ptp(time[window])) * 1e6,
    }


def main():
    vddd = spice.parameter("vddd")
    rise = spice.parameter("clk_edge", modulator.RISE)
    low, high = (spice.locked_limit("dac_timing.edge_ns", bound) for bound in ("min", "max"))

    # Find the comparator's sampling instant
    found = aperture.find()
    spice.figure("instant_ps", found["clki_s"] * 1e12)
    spice.figure("instant_pin_ps", found["pin_s"] * 1e12)

    # Run the quantizer at three CLK duties
    print(f"dac_timing: CLK 10-90% edge {rise * 1e12:.0f} ps, duties " + ", ".join(f"{d:g}" for d in DUTIES),
          flush=True)
    spice.run("dac_timing", circuit(rise) + control())
    folder = Path(spice.environment()["SIGNOFF_DIR"])

    worst = None
    for duty in DUTIES:
        data = spice.read_wrdata(folder / f"{tag(duty)}.txt")
        sampled, pinned = edge_times(data, found["clki_s"], vddd)
        print(f"dac_timing: duty {duty:g}, edges {sampled.min() * 1e9:.3f} to {sampled.max() * 1e9:.3f} ns "
              f"after the sampling instant", flush=True)
        for value in sampled:
            spice.figure("edge_ns", value * 1e9)
        for value in pinned:
            spice.figure("edge_pin_ns", value * 1e9)
        dout = dout_times(data, vddd)
        print(f"dac_timing: duty {duty:g}, DOUT {dout.min() * 1e9:.3f} to {dout.max() * 1e9:.3f} ns "
              f"after the CLK pin", flush=True)
        for value in dout:
            spice.figure("dout_pin_ns", value * 1e9)
        margin = min(sampled.min() * 1e9 - low, high - sampled.max() * 1e9)
        worst = margin if worst is None else min(worst, margin)
        for value in q_skews(data, vddd):
            spice.figure("q_skew_ps", value * 1e12)

        # Report levels and currents at nominal duty
        if duty == 0.5:
            for name, value in levels(data, vddd).items():
                spice.figure(name, value)
            edge = measure.transition_times(data["time"], data["v(clk)"], 0.1 * vddd, 0.9 * vddd, "rising")
            spice.figure("clk_rise_ps", np.median(edge) * 1e12)
    spice.figure("edge_margin_ns", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trip.TripError, aperture.ApertureError, blocks.BlockError, ValueError) as error:
        print(f"dac_timing failed: {error}", file=sys.stderr)
        sys.exit(1)
