"""Real-number model, -6 dBFS tone, long record."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from sim import blocks, ideal_loop, idle, measure, model, modulator, spice, trim  # noqa: E402
from sim import pulse  # noqa: E402

RECORD = 262144
SETTLE = 256
TONE_BIN = 821
BAND_BINS = RECORD // 64
AMPLITUDE = 0.5
SEED = 1

# loop_tone's own stimulus: 3 tone cycles in a 1024-sample record after 32
SHORT_RECORD = 1024
SHORT_SETTLE = 32
SHORT_CYCLES = 3

# Dead zone: DC inputs of 0.25 to 6 mV of either sign, noiseless, each judged
# kept or lost by x2's mean over the record. Which pattern the loop falls into
# depends on where it starts, so each level runs from six start states: the
# first decision low or high, each from rest alone or with +-50 mV at the
# input for the first 8 cycles.
DEAD_ZONE_MV = np.arange(1, 25) * 0.25
DEAD_SETTLE = 64
DEAD_COUNT = 1024
DEAD_STARTS = tuple((first, prefix) for first in (0, 1) for prefix in (None, 0.05, -0.05))
DEAD_PREFIX_CYCLES = 8


def record(binary, folder, label):
    """SNDR and SFDR of one record of the -6 dBFS tone."""
    frequency = TONE_BIN / RECORD / modulator.PERIOD
    print(f"model_tone: {label}, {SETTLE + RECORD} cycles at {frequency:.6g} Hz", flush=True)
    bits = model.run(binary, folder, SETTLE + RECORD, amplitude=AMPLITUDE, frequency=frequency,
                     seed=SEED, name=label)[SETTLE:]
    return measure.band_sndr(bits, TONE_BIN, BAND_BINS), measure.band_sfdr(bits, TONE_BIN, BAND_BINS)


def transistor_response(params):
    """l1, l2, l3 of the transistors' loop at the model's duty, mean of both bit polarities.

    pulse_response's runs at the CLK duty that the model runs at, with the
    trim codes of the block benches, read at the sampling instant that the
    block benches found.
    """
    vdd, vddd = spice.parameter("vdd"), spice.parameter("vddd")
    codes = (params["trim1_code"], params["trim2_code"])
    figures = pulse.respond(vdd, vddd, codes, modulator.DUTY, params["clki_to_sample_s"])
    response = np.array([np.mean([value for name, value in figures if name == key]) for key in ("l1", "l2", "l3")])
    print("model_tone: transistors' pulse response, mean of both polarities: "
          + ", ".join(f"{value:.4f}" for value in response), flush=True)
    return response


def dead_zones(binary, folder, params, response):
    """Dead zones of the model and of the ideal loop with the transistors' pulse response, in mV.

    Returns each loop's dead zone for every start state and sign.
    """
    levels = DEAD_ZONE_MV * 1e-3 / modulator.FULL_SCALE
    k0, k1, k2 = ideal_loop.matched(response)
    print(f"model_tone: ideal loop matched to l1, l2, l3 = {response[0]:.4f}, {response[1]:.4f}, "
          f"{response[2]:.4f}: k0 {k0:.4f}, k1 {k1:.4f}, k2 {k2:.4f}", flush=True)

    def modelled(level, first, prefix):
        x2 = model.run(binary, folder, DEAD_SETTLE + DEAD_COUNT + 1, offset=level, noise=0.0, name="dead",
                       prefix=level if prefix is None else prefix, prefix_cycles=DEAD_PREFIX_CYCLES,
                       extra=[f"+first_decision={first}"], x2=True)[1]
        return idle.lost_share(x2[1:][DEAD_SETTLE:], model.lost_x2(params, level))

    def ideal(level, first, prefix):
        x2 = ideal_loop.trajectory(level, DEAD_SETTLE + DEAD_COUNT, k0, k1, k2, decision=1 if first else -1,
                                   prefix=level if prefix is None else prefix,
                                   prefix_cycles=DEAD_PREFIX_CYCLES)[1]
        return idle.lost_share(x2[DEAD_SETTLE:], ideal_loop.lost_x2(level))

    results = {}
    for name, share in (("model", modelled), ("ideal", ideal)):
        zones = []
        for sign in (1, -1):
            for first, prefix in DEAD_STARTS:
                shares = [share(sign * level, first, prefix) for level in levels]
                zones.append(idle.dead_zone(DEAD_ZONE_MV, shares))
                start = "rest" if prefix is None else f"{prefix * 1e3:+g} mV for {DEAD_PREFIX_CYCLES} cycles"
                print(f"model_tone: {name} loop, {'+' if sign > 0 else '-'}{DEAD_ZONE_MV[0]:g} to "
                      f"{DEAD_ZONE_MV[-1]:g} mV, first decision {'high' if first else 'low'}, {start}: "
                      + "".join("k" if value < idle.KEPT_SHARE else "." for value in shares)
                      + f", dead zone {zones[-1]:g} mV", flush=True)
        results[name] = zones
    return results


def run_case(label, case, folder, corner):
    """Build the model of one case and return its binary, SNDR and SFDR."""
    for index in (1, 2):
        error = 100 * (case[f"rc{index}_s"] / trim.NOMINAL_RC[f"integrator{index}"] - 1)
        print(f"model_tone: {label}, integrator {index} at code {case[f'trim{index}_code']}, "
              f"RC error {error:.2f}%", flush=True)
    title = (f"Maydel model parameters, corner {corner}, {label} case\n"
             "Generated by benches/model_tone.py from its block benches")
    binary = model.build(folder / label, model.package(case, title))
    sndr, sfdr = record(binary, folder / label, label)
    print(f"model_tone: {label}, SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB", flush=True)
    return binary, sndr, sfdr


def midway_case(params, folder, corner, colder):
    """Place the resistors midway between two trim codes, then run that case."""
    print("model_tone: resistors placed midway between two trim codes", flush=True)
    scale, result = trim.midway(params["trim1_ratios"], params["trim1_code"], colder)
    return scale, run_case("midway", model.rescaled(params, result, scale), folder, corner)


def main():
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    colder = spice.parameter("temp") < trim.SEARCH_TEMP

    # Measure the blocks at the corner
    print("model_tone: block benches", flush=True)
    params = blocks.extract()

    # Run the midway case and the transistors' pulse response beside the
    # trimmed case, one simulator or model each
    with ThreadPoolExecutor(max_workers=2) as pool:
        midway = pool.submit(midway_case, params, folder, corner, colder)
        response = pool.submit(transistor_response, params)
        binary, sndr, sfdr = run_case("trimmed", params, folder, corner)
        spice.figure("sndr_db", sndr)
        spice.figure("sfdr_db", sfdr)

        # Give the figure of loop_tone's short record beside the transistors'
        frequency = SHORT_CYCLES / SHORT_RECORD / modulator.PERIOD
        bits = model.run(binary, folder / "trimmed", SHORT_SETTLE + SHORT_RECORD, amplitude=AMPLITUDE,
                         frequency=frequency, seed=SEED, name="short")[SHORT_SETTLE:]
        spice.figure("short_sndr_db", measure.sndr(bits))
        report_dead_zone(binary, folder / "trimmed", params, response)
        scale, (_, sndr, sfdr) = midway.result()
    spice.figure("midway_res_scale", scale)
    spice.figure("sndr_db", sndr)
    spice.figure("sfdr_db", sfdr)
    return 0


def report_dead_zone(binary, folder, params, measuring):
    """Print the model's mean dead zone, the matched ideal loop's and the model's excess over it.

    measuring is the running measurement of the transistors' pulse response.
    A failure here leaves the excess unprinted, so that its row fails while
    the SNDR rows keep their values.
    """
    try:
        response = measuring.result()
        zones = dead_zones(binary, folder, params, response)
        step = DEAD_ZONE_MV[1] - DEAD_ZONE_MV[0]
        beyond = idle.excess(zones["model"], zones["ideal"], step)
    except (spice.SimulationError, model.ModelError, ValueError) as error:
        print(f"model_tone: dead zone not measured ({error})", flush=True)
        return
    for index, value in enumerate(response, 1):
        spice.figure(f"pulse_l{index}", value)
    if max(zones["model"]) > DEAD_ZONE_MV[-1]:
        print("model_tone: the model loses every level of the grid from some start", flush=True)
    spice.figure("dead_zone_mv", float(np.mean(zones["model"])))
    spice.figure("dead_zone_widest_mv", max(zones["model"]))
    spice.figure("ideal_dead_zone_mv", float(np.mean(zones["ideal"])))
    spice.figure("ideal_dead_zone_widest_mv", max(zones["ideal"]))
    spice.figure("dead_zone_excess_mv", beyond)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, blocks.BlockError, model.ModelError, idle.IdleError,
            ValueError) as error:
        print(f"model_tone failed: {error}", file=sys.stderr)
        sys.exit(1)
