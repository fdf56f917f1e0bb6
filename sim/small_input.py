"""Whole modulator and model at a small DC input."""

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import idle, model, modulator, spice

# x2's mean over two periods of the resonance (110.9 cycles each) after 64
# settling cycles. In a 2112-cycle run of each start state at tt (b677ae2), the
# transistors kept 1 mV throughout, and their x2 read -0.22 to +0.04 of the
# lost value over these cycles and -0.55 to +0.40 over single periods, where
# a lost input reads one.
LEVEL = 1e-3
SETTLE = 64
COUNT = 222
CYCLES = SETTLE + COUNT
WORKERS = 3

# Three start states: rest, and rest with +-50 mV at the input for the first
# 8 cycles. Which pattern the loop falls into depends on where it starts, so
# the three give the spread that the start state makes.
PREFIX = 0.05
PREFIX_CYCLES = 8
STARTS = (("rest", None), ("above", PREFIX), ("below", -PREFIX))

# Integrators held at rest until one period ahead of the first rising edge.
# The retimer holds no decision until the first falling edge, so both DACs
# stay balanced until then, in the transistors and in the model alike. The
# comparator's first decision after the supply ramp is not the loop's, so the
# model is given the one that the transistors took.
RELEASE = modulator.FIRST_EDGE - modulator.PERIOD
RELEASE_EDGE = 0.1e-9
REST_TOLERANCE = 1e-3

SAVED = ("v(clk)", "v(dout)", "v(vddd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")


def stimulus(level, prefix):
    """DC input of level times full scale, after prefix for PREFIX_CYCLES periods from release."""
    lines = ["* DC input with its prefix"]
    end = RELEASE + (PREFIX_CYCLES + 0.5) * modulator.PERIOD
    for pin, sign in (("inp", 1), ("inn", -1)):
        first = modulator.VCM + sign * prefix * modulator.FULL_SCALE / 2
        then = modulator.VCM + sign * level * modulator.FULL_SCALE / 2
        lines.append(f"V{pin} {pin}_s 0 pwl(0 0 {modulator.RAMP:.6g} {first:.9g} {end:.9g} {first:.9g} "
                     f"{end + 1e-9:.9g} {then:.9g})")
        lines.append(f"R{pin} {pin}_s {pin} 1k")
    return "\n".join(lines) + "\n" + hold()


def hold():
    """Bench switches across each integrating capacitor, open from RELEASE on."""
    pairs = (("x1p", "vg1n"), ("x1n", "vg1p"), ("x2p", "xint2.vgn"), ("x2n", "xint2.vgp"))
    lines = ["* integrators held at rest until release",
             f"Vhold hold 0 pwl(0 1 {RELEASE:.6g} 1 {RELEASE + RELEASE_EDGE:.6g} 0)",
             ".model rest sw(vt=0.5 vh=0 ron=100 roff=1e14)"]
    for index, (output, ground) in enumerate(pairs):
        lines.append(f"Shold{index} xdut.{output} xdut.{ground} hold 0 rest")
    return "\n".join(lines) + "\n"


def transistors(name, vdd, vddd, codes, level, prefix):
    """Bits and cycle means of x2 of one transistor run from the first decision on, and both states at release."""
    body = modulator.closed_loop(vdd, vddd, codes, stimulus(level, prefix), CYCLES + 1)

    # Save only the clock, DOUT and the states, since the run is long
    if body.count("\n.tran ") != 1:
        raise spice.SimulationError("the modulator deck has no single .tran line")
    stop = modulator.FIRST_EDGE + (CYCLES + 1.5) * modulator.PERIOD
    body = body.split("\n.tran ")[0] + modulator.transient(stop, SAVED, f"{name}.txt")

    start = time.monotonic()
    spice.run(name, body)
    data = spice.read_wrdata(Path(spice.environment()["SIGNOFF_DIR"]) / f"{name}.txt")
    bits = modulator.bits(data, CYCLES + 1)[1:]
    x2 = data["v(xdut.x2p)"] - data["v(xdut.x2n)"]
    means = idle.cycle_means(data["time"], x2, modulator.sample_times(CYCLES + 1))
    states = [np.interp(RELEASE, data["time"], data[f"v(xdut.{node}p)"] - data[f"v(xdut.{node}n)"])
              for node in ("x1", "x2")]
    print(f"small_input: {name} took {(time.monotonic() - start) / 60:.1f} min, x1 {states[0] * 1e3:+.3f} mV "
          f"and x2 {states[1] * 1e3:+.3f} mV at release", flush=True)
    return bits, means, states


def pattern(bits, count=32):
    return "".join("1" if bit > 0 else "0" for bit in bits[:count])


def save(path, bits, x2):
    """Keep each cycle's bit and x2 mean beside the run."""
    np.savetxt(path, np.column_stack([np.arange(len(bits)), bits, x2]), fmt=["%d", "%d", "%.6e"],
               header="cycle bit x2_mean_v")


def transistor_runs(vdd, vddd, codes):
    """The three start states' transistor runs side by side, as {start: (bits, x2 cycle means, states)}."""
    print(f"small_input: {len(STARTS)} transistor runs of {CYCLES} cycles at {LEVEL * 1e3:g} mV, {WORKERS} at once, "
          f"from rest and from rest with +-{PREFIX * 1e3:g} mV for the first {PREFIX_CYCLES} cycles", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {start: pool.submit(transistors, f"small_{start}", vdd, vddd, codes, LEVEL,
                                   LEVEL if prefix is None else prefix)
                for start, prefix in STARTS}
        results = {start: job.result() for start, job in jobs.items()}

    # Check that every transistor run started at rest
    for start, (_, _, states) in results.items():
        if max(map(abs, states)) > REST_TOLERANCE:
            raise spice.SimulationError(f"{start}: an integrator is not at rest at release")
    return results


def compare(binary, params, results, folder):
    """Run the model from the transistors' start states and print the figures of both, each name led by small_."""
    modelled = {}
    for start, prefix in STARTS:
        first = int(results[start][0][0] > 0)
        bits, x2 = model.run(binary, folder / "model", CYCLES + 1, offset=LEVEL, noise=0.0,
                             prefix=LEVEL if prefix is None else prefix, prefix_cycles=PREFIX_CYCLES,
                             name=f"small_{start}", extra=[f"+first_decision={first}"], x2=True)
        modelled[start] = (bits[1:], x2[1:])

    # Check that both took the same first decision
    for start in results:
        first, other = pattern(results[start][0]), pattern(modelled[start][0])
        print(f"small_input: {start}, transistors {first}, model {other}", flush=True)
        if first[0] != other[0]:
            raise spice.SimulationError(f"{start}: the model's first decision differs from the transistors'")
        save(folder / f"small_{start}_cycles.txt", *results[start][:2])
        save(folder / "model" / f"small_{start}_cycles.txt", *modelled[start])

    # Judge each run kept or lost by x2's mean after the settling cycles
    lost = model.lost_x2(params, LEVEL)
    spice.figure("small_lost_x2_mv", lost * 1e3)
    figures = {key: [] for key in ("share", "model_share", "toggle", "model_toggle")}
    for start, _ in STARTS:
        for tag, (bits, x2) in (("", results[start][:2]), ("model_", modelled[start])):
            bits, x2 = bits[SETTLE:], x2[SETTLE:]
            share, rate = idle.lost_share(x2, lost), idle.toggle_rate(bits)
            spice.figure(f"small_{tag}x2_mv_{start}", float(np.mean(x2)) * 1e3)
            spice.figure(f"small_{tag}share_{start}", share)
            spice.figure(f"small_{tag}toggle_{start}", rate)
            spice.figure(f"small_{tag}mean_{start}", idle.mean(bits))
            print(f"small_input: {start}, {'model' if tag else 'transistors'} "
                  f"{'keep' if idle.kept(share) else 'lose'} {LEVEL * 1e3:g} mV", flush=True)
            figures[f"{tag}share"].append(share)
            figures[f"{tag}toggle"].append(rate)

    # Compare each model run with its own transistor run
    for name in ("share", "toggle"):
        gap, index = idle.worst_gap(figures[name], figures[f"model_{name}"])
        print(f"small_input: widest {name} gap {gap:.4f}, from {STARTS[index][0]}", flush=True)
        spice.figure(f"small_{name}_gap", gap)
    spice.figure("small_transistors_kept", sum(idle.kept(share) for share in figures["share"]))
    spice.figure("small_model_kept", sum(idle.kept(share) for share in figures["model_share"]))
