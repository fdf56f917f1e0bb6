"""Whole modulator and model at small DC inputs."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import blocks, idle, model, modulator, spice, trim  # noqa: E402

SETTLE = 64
COUNT = 2048
CYCLES = SETTLE + COUNT
WORKERS = 3

# One transistor run of 2112 cycles takes about 24 minutes of one core, so
# the three levels and the three start states share three runs: each level
# starts from its own state, rest or rest with +-50 mV at the input for the
# first 8 cycles. The toggle rate of a kept input hardly depends on its level,
# so the three runs also give the spread that the start state makes. 1 mV,
# the level nearest the ideal loop's dead zone, starts from rest.
PREFIX = 0.05
PREFIX_CYCLES = 8
RUNS = (("rest", 1.0, None), ("above", 0.5, PREFIX), ("below", 3.0, -PREFIX))

# Integrators held at rest until one period ahead of the first rising edge.
# The retimer holds no decision until the first falling edge, so both DACs
# stay balanced until then, in the transistors and in the model alike. The
# comparator's first decision after the supply ramp is not the loop's, so the
# model is given the one that the transistors took.
RELEASE = modulator.FIRST_EDGE - modulator.PERIOD
RELEASE_EDGE = 0.1e-9
REST_TOLERANCE = 1e-3

SAVED = ("v(clk)", "v(dout)", "v(vddd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")


def label(level_mv):
    return f"{level_mv:g}".replace(".", "p") + "mv"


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
    """Bits of one transistor run from the first decision on, and both states at release."""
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
    states = [np.interp(RELEASE, data["time"], data[f"v(xdut.{node}p)"] - data[f"v(xdut.{node}n)"])
              for node in ("x1", "x2")]
    print(f"small_input: {name} took {(time.monotonic() - start) / 60:.1f} min, x1 {states[0] * 1e3:+.3f} mV "
          f"and x2 {states[1] * 1e3:+.3f} mV at release", flush=True)
    return bits, states


def pattern(bits, count=32):
    return "".join("1" if bit > 0 else "0" for bit in bits[:count])


def main():
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = spice.environment()["SIGNOFF_CORNER"]
    started = time.monotonic()

    # Trim both integrators
    print("small_input: trim search", flush=True)
    codes = trim.report(trim.search())

    # Run the transistors and the block benches, at most three ngspice runs at once
    runs = [(f"{state}_{label(level)}", level, prefix) for state, level, prefix in RUNS]
    print(f"small_input: {len(runs)} transistor runs of {CYCLES} cycles, {WORKERS} at once: "
          + ", ".join(f"{level:g} mV from {state}" for state, level, _ in RUNS)
          + f", where above and below add +-{PREFIX * 1e3:g} mV for the first {PREFIX_CYCLES} cycles", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(transistors, name, vdd, vddd, codes, level * 1e-3,
                                  level * 1e-3 if prefix is None else prefix)
                for name, level, prefix in runs}
        extraction = pool.submit(blocks.extract)
        results = {name: job.result() for name, job in jobs.items()}
        params = extraction.result()
    children = os.times()
    print(f"small_input: transistors and block benches took {(time.monotonic() - started) / 60:.1f} min, "
          f"{(children.children_user + children.children_system) / 60:.1f} min of ngspice CPU", flush=True)

    # Check that every transistor run started at rest
    for name, (_, states) in results.items():
        if max(map(abs, states)) > REST_TOLERANCE:
            raise spice.SimulationError(f"{name}: an integrator is not at rest at release")

    # Build the model and run it from the same states, without its input noise
    title = f"Maydel model parameters, corner {corner}\nGenerated by benches/small_input.py from its block benches"
    binary = model.build(folder / "model", model.package(params, title))
    model_bits = {}
    for name, level, prefix in runs:
        first = int(results[name][0][0] > 0)
        model_bits[name] = model.run(binary, folder / "model", CYCLES + 1, offset=level * 1e-3, noise=0.0,
                                     prefix=level * 1e-3 if prefix is None else prefix,
                                     prefix_cycles=PREFIX_CYCLES, name=name,
                                     extra=[f"+first_decision={first}"])[1:]

    # Check that both took the same first decision, then drop the settling cycles
    for name in results:
        first, other = pattern(results[name][0]), pattern(model_bits[name])
        print(f"small_input: {name}, transistors {first}, model {other}", flush=True)
        if first[0] != other[0]:
            raise spice.SimulationError(f"{name}: the model's first decision differs from the transistors'")
    bits = {name: results[name][0][SETTLE:] for name in results}
    model_bits = {name: model_bits[name][SETTLE:] for name in model_bits}

    # Print each level's means and toggle rates
    gaps, rates, model_rates = [], [], []
    for name, level, _ in runs:
        tag = label(level)
        record, model_record = bits[name], model_bits[name]
        spice.figure(f"mean_{tag}", idle.mean(record))
        spice.figure(f"toggle_{tag}", idle.toggle_rate(record))
        spice.figure(f"model_mean_{tag}", idle.mean(model_record))
        spice.figure(f"model_toggle_{tag}", idle.toggle_rate(model_record))
        gaps.append(idle.mean_gap_steps(record, model_record))
        spice.figure(f"mean_gap_steps_{tag}", gaps[-1])
        rates.append(idle.toggle_rate(record))
        model_rates.append(idle.toggle_rate(model_record))
    spice.figure("mean_gap_steps", max(gaps))

    # Compare the toggle rates over the three start states
    spice.figure("toggle_least", min(rates))
    spice.figure("toggle_greatest", max(rates))
    spice.figure("model_toggle_states", float(np.mean(model_rates)))
    spice.figure("model_toggle_outside", idle.outside(float(np.mean(model_rates)), rates))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, blocks.BlockError, model.ModelError, idle.IdleError,
            ValueError) as error:
        print(f"small_input failed: {error}", file=sys.stderr)
        sys.exit(1)
