"""Ideal loop of the plan, exact in continuous time."""

import math

import numpy as np

K0 = 1.176
K1 = 2.0
K2 = 1.0
RESONANCE = (math.pi / (32 * math.sqrt(3))) ** 2


class LoopError(ValueError):
    pass


def _half_period(resonance):
    """State, input and integral terms of half a clock period, from the augmented matrix exponential.

    The state is (a, b). The integral of b over the half period is
    integral @ state + integral_input * input.
    """
    system = np.array([[0.0, -resonance, 0.0, 1.0], [1.0, 0.0, 0.0, 0.0],
                       [0.0, 1.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]) * 0.5
    term = np.eye(4)
    total = np.eye(4)
    for order in range(1, 30):
        term = term @ system / order
        total = total + term
    return total[:2, :2], total[:2, 3], total[2, :2], total[2, 3]


def _check(level, cycles, k0, k1, k2, resonance, first, decision, prefix=0.0, prefix_cycles=0):
    values = [level, k0, k1, k2, resonance, prefix]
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
    if int(prefix_cycles) != prefix_cycles or prefix_cycles < 0:
        raise LoopError(f"prefix cycles {prefix_cycles!r} is not a whole number of zero or more")


def trajectory(level, cycles, k0=K0, k1=K1, k2=K2, resonance=RESONANCE, first=0, decision=None,
               prefix=0.0, prefix_cycles=0):
    """Bitstream of +-1 for a DC input of level, and the mean of b over each cycle.

    level is in units of the DAC level and time runs in clock periods. The
    integrators obey a' = u - d - resonance b and b' = a from rest, the
    quantizer takes the sign of k1 a + k2 b + k0 d at each sampling instant
    (d the DAC level then), and the DAC takes each decision half a period
    later. first is the DAC level before the first decision, 0 for a DAC held
    balanced until then, and decision, where it is given, replaces the first
    decision. The input is prefix in place of level for the first
    prefix_cycles cycles. Cycle n runs from sampling instant n to n + 1.
    """
    _check(level, cycles, k0, k1, k2, resonance, first, decision, prefix, prefix_cycles)
    state_matrix, input_vector, integral, integral_input = _half_period(resonance)

    state = np.zeros(2)
    held = first
    bits = np.empty(int(cycles), dtype=int)
    means = np.empty(int(cycles))
    for index in range(int(cycles)):
        # decide on the summing node
        bit = 1 if k1 * state[0] + k2 * state[1] - k0 * held >= 0 else -1
        if index == 0 and decision is not None:
            bit = decision
        bits[index] = bit

        # integrate half a period on the old level, then half on the new one
        drive = prefix if index < prefix_cycles else level
        area = integral @ state + integral_input * (drive - held)
        state = state_matrix @ state + input_vector * (drive - held)
        held = bit
        area += integral @ state + integral_input * (drive - held)
        state = state_matrix @ state + input_vector * (drive - held)
        means[index] = area
    return bits, means


def run(level, cycles, k0=K0, k1=K1, k2=K2, resonance=RESONANCE, first=0, decision=None):
    """Bitstream of +-1 for a DC input of level, as trajectory() gives it."""
    return trajectory(level, cycles, k0, k1, k2, resonance, first, decision)[0]


def lost_x2(level, resonance=RESONANCE):
    """Mean of b that holds a DC input of level which the bitstream does not carry."""
    if not (math.isfinite(level) and math.isfinite(resonance)) or resonance <= 0:
        raise LoopError("a lost input's b needs a finite level and a positive resonance")
    return level / resonance


def pulse_response(k0=K0, k1=K1, k2=K2, resonance=RESONANCE, samples=3):
    """Summing-node samples after one DAC pulse of the level decided at sample 0, sign turned.

    The plan's k0 = 0.875 without the resonator gives 2, 3, 4.
    """
    state_matrix, input_vector = _half_period(resonance)[:2]
    state = np.zeros(2)
    response = []
    for index in range(samples):
        # pulse from half a period after sample 0 to half a period after sample 1
        state = state_matrix @ state + input_vector * (-1.0 if index == 1 else 0.0)
        state = state_matrix @ state + input_vector * (-1.0 if index == 0 else 0.0)
        held = 1.0 if index == 0 else 0.0
        response.append(-(k1 * state[0] + k2 * state[1] - k0 * held))
    return np.array(response)


def matched(response, resonance=RESONANCE):
    """k0, k1, k2 whose pulse response is the given l1, l2, l3 at this resonance.

    The response is linear in the coefficients, so each coefficient's own
    response forms the columns of a system solved exactly.
    """
    response = np.asarray(response, dtype=float)
    if response.shape != (3,) or not np.all(np.isfinite(response)):
        raise LoopError("a pulse response needs three finite samples, l1, l2 and l3")
    if not math.isfinite(resonance) or resonance < 0:
        raise LoopError("the resonance must be finite and not negative")
    columns = np.column_stack([pulse_response(*unit, resonance=resonance) for unit in np.eye(3)])
    k0, k1, k2 = np.linalg.solve(columns, response)
    if min(k0, k1, k2) <= 0:
        raise LoopError(f"the response {response} needs a coefficient of zero or less "
                        f"(k0 {k0:.3f}, k1 {k1:.3f}, k2 {k2:.3f})")
    return float(k0), float(k1), float(k2)
