"""Testbench netlists around the whole modulator."""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 31.25e-9
RAMP = 100e-9
FIRST_EDGE = 150e-9
DUTY = 0.5
RISE = 200e-12
VREFP = 1.4
VREFN = 0.4
VCM = 0.9
IBIAS = 10e-6
FULL_SCALE = VREFP - VREFN

# integrator coefficients, Ts / (R C)
C1 = 0.36
C2 = 0.3

SUPPLY_PINS = ("vdda", "vddd", "vrefp", "vrefn", "vcm")

# Step limit of the whole-loop transients, chosen by runs recorded in
# doc/simulation.md. A loop is chaotic, so a looser step is judged on each
# row's figure, never on the bitstream.
LOOP_STEP = 100e-12


def include(name):
    """Return the .include line of a level above the cells."""
    return f".include {ROOT / 'cells' / name}\n"


def ramp(rise):
    """Length of the linear clock ramp whose 10-90% time is rise."""
    if not rise > 0 or rise >= PERIOD / 4:
        raise ValueError(f"clock rise time {rise} s is not between 0 and a quarter period")
    return rise / 0.8


EDGE = ramp(RISE)


def supplies(vdd, vddd, duty=DUTY, edge=EDGE):
    """Supplies, references, bias and clock, each ramped from zero through a real source impedance.

    edge is the length of the clock's linear ramp, from ramp().
    """
    if not 0.4 < duty < 0.6:
        raise ValueError(f"clock duty {duty} is outside 0.4 to 0.6")
    high = duty * PERIOD - edge
    return f"""
* supplies and references, ramped
Vvdda vdda_s 0 pwl(0 0 {RAMP} {vdd})
Rvdda vdda_s vdda 0.5
Vvddd vddd_s 0 pwl(0 0 {RAMP} {vddd})
Rvddd vddd_s vddd 0.5
Vvrefp vrefp_s 0 pwl(0 0 {RAMP} {VREFP})
Rvrefp vrefp_s vrefp 20
Vvrefn vrefn_s 0 pwl(0 0 {RAMP} {VREFN})
Rvrefn vrefn_s vrefn 20
Vvcm vcm_s 0 pwl(0 0 {RAMP} {VCM})
Rvcm vcm_s vcm 100
Ibias vdda_s ibias pwl(0 0 {RAMP} {IBIAS})

* clock, 32 MHz through 50 Ohm
Vclk clk_s 0 pulse(0 {vddd} {FIRST_EDGE} {edge:.6g} {edge:.6g} {high:.6g} {PERIOD})
Rclk clk_s clk 50
"""


def trim_pins(prefix, code):
    """Static trim pins tied to VDDA or ground through 1 kOhm."""
    lines = []
    for bit in range(3):
        level = "vdda" if (code >> bit) & 1 else "0"
        lines.append(f"R{prefix}{bit} {prefix}{bit} {level} 1k")
    return "\n".join(lines) + "\n"


def sample_times(cycles):
    """Rising clock edges, at the 50% point, from the first edge."""
    return [FIRST_EDGE + EDGE / 2 + n * PERIOD for n in range(cycles)]


def closed_loop(vdd, vddd, codes, stimulus, cycles, save=(), duty=DUTY, step=LOOP_STEP):
    """Netlist and analysis of the whole modulator for cycles clock periods, with step as the step limit."""
    stop = FIRST_EDGE + (cycles + 0.5) * PERIOD
    nodes = ["v(clk)", "v(dout)", "v(vdda)", "v(vddd)", "v(vrefp)", "v(vrefn)", "v(vcm)",
             "v(ibias)", "i(vvdda)", "i(vvddd)", "i(vvrefp)", "i(vvrefn)", "i(vvcm)"] + list(save)
    return (
        include("integrator.spice")
        + include("quantizer.spice")
        + include("maydel.spice")
        + supplies(vdd, vddd, duty)
        + trim_pins("t1_", codes[0])
        + trim_pins("t2_", codes[1])
        + stimulus
        + """
* modulator, DOUT loaded by the decimator's input
Xdut inp inn vrefp vrefn vcm ibias clk t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 dout vdda vddd 0 maydel
Cdout dout 0 10f
"""
        + transient(stop, nodes, "loop.txt", step)
    )


def transient(stop, nodes, output, step=LOOP_STEP):
    """Transient to stop with a step limit, writing nodes to output."""
    names = " ".join(nodes)
    return f"""
.tran 50p {stop:.6g} 0 {step:.6g}
.control
set wr_singlescale
set wr_vecnames
save {names}
run
wrdata {output} {names}
.endc
"""


def dc_input(value):
    """Differential DC input of value times full scale around VCM, through 1 kOhm per side."""
    half = value * FULL_SCALE / 2
    return f"""
* DC input, {value} of full scale
Vinp inp_s 0 pwl(0 0 {RAMP} {VCM + half})
Rinp inp_s inp 1k
Vinn inn_s 0 pwl(0 0 {RAMP} {VCM - half})
Rinn inn_s inn 1k
"""


def tone_input(amplitude, frequency, start):
    """Differential sine of amplitude times full scale, phase zero at start, through 1 kOhm per side."""
    half = amplitude * FULL_SCALE / 2
    return f"""
* tone input, {amplitude} of full scale at {frequency} Hz
Vinp inp_s 0 sin({VCM} {half} {frequency} {start} 0 0)
Rinp inp_s inp 1k
Vinn inn_s 0 sin({VCM} {-half} {frequency} {start} 0 0)
Rinn inn_s inn 1k
"""


def bits(data, cycles):
    """Bitstream as +-1, DOUT taken at each rising clock edge."""
    times = sample_times(cycles)
    level = np.interp(times, data["time"], data["v(dout)"])
    high = data["v(vddd)"].max() / 2
    return np.where(level > high, 1, -1)


def branches(data):
    """Supply, reference and bias branches for measure.average_power."""
    pins = {name: (data[f"v({name})"], data[f"i(v{name})"]) for name in SUPPLY_PINS}
    pins["ibias"] = (data["v(ibias)"], -IBIAS)
    return pins
