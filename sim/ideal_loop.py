"""Ideal loop of the plan, exact in continuous time."""

import math

import numpy as np

K0 = 1.157
K1 = 2.0
K2 = 1.0
RESONANCE = (math.pi / (32 * math.sqrt(3))) ** 2


class LoopError(ValueError):
    pass


def _half_period(resonance):
    """State and input matrices of half a clock period, from the augmented matrix exponential."""
    system = np.array([[0.0, -resonance, 1.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]]) * 0.5
    term = np.eye(3)
    total = np.eye(3)
    for order in range(1, 30):
        term = term @ system / order
        total = total + term
    return total[:2, :2], total[:2, 2]


def run(level, cycles, k0=K0, k1=K1, k2=K2, resonance=RESONANCE, first=0, decision=None):
    """Bitstream of +-1 for a DC input of level, in units of the DAC level.

    Time runs in clock periods. The integrators obey a' = u - d - resonance b
    and b' = a from rest, the quantizer takes the sign of
    k1 a + k2 b + k0 d at each sampling instant (d the DAC level then), and
    the DAC takes each decision half a period later. first is the DAC level
    before the first decision, 0 for a DAC held balanced until then, and
    decision, where it is given, replaces the first decision.
    """
    values = [level, k0, k1, k2, resonance]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise LoopError("loop input and coefficients must be finite numbers")
    if int(cycles) != cycles or cycles < 1:
        raise LoopError(f"cycles {cycles!r} is not a positive whole number")
    if first not in (-1, 0, 1):
        raise LoopError(f"the first DAC level {first!r} is not -1, 0 or 1")
    if decision not in (None, -1, 1):
        raise LoopError(f"the first decision {decision!r} is not +-1")
    if resonance < 0:
        raise LoopError("the resonance must not be negative")
    state_matrix, input_vector = _half_period(resonance)

    state = np.zeros(2)
    held = first
    bits = np.empty(int(cycles), dtype=int)
    for index in range(int(cycles)):
        # decide on the summing node
        bit = 1 if k1 * state[0] + k2 * state[1] - k0 * held >= 0 else -1
        if index == 0 and decision is not None:
            bit = decision
        bits[index] = bit

        # integrate half a period on the old level, then half on the new one
        state = state_matrix @ state + input_vector * (level - held)
        held = bit
        state = state_matrix @ state + input_vector * (level - held)
    return bits


def pulse_response(k0=K0, k1=K1, k2=K2, resonance=RESONANCE, samples=3):
    """Summing-node samples after one DAC pulse of the level decided at sample 0, sign turned.

    The plan's k0 = 0.875 without the resonator gives 2, 3, 4.
    """
    state_matrix, input_vector = _half_period(resonance)
    state = np.zeros(2)
    response = []
    for index in range(samples):
        # pulse from half a period after sample 0 to half a period after sample 1
        state = state_matrix @ state + input_vector * (-1.0 if index == 1 else 0.0)
        state = state_matrix @ state + input_vector * (-1.0 if index == 0 else 0.0)
        held = 1.0 if index == 0 else 0.0
        response.append(-(k1 * state[0] + k2 * state[1] - k0 * held))
    return np.array(response)
