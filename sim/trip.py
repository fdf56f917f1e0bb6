"""Comparator trip-point search and edge timing."""

import math
import re
import textwrap
from collections import namedtuple

import numpy as np


class TripError(RuntimeError):
    pass


Decision = namedtuple("Decision", "level preset_outp preset_outn outp outn")


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TripError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TripError(f"{what} is not finite: {value!r}")
    return number


def decision(outp, outn, vddd):
    """Return True when the SR latch holds OUTP high, False when it holds OUTN high.

    Both outputs must sit within 20% of opposite rails, else the latch is
    unresolved or the data are garbled and the decision fails.
    """
    outp = _finite(outp, "OUTP")
    outn = _finite(outn, "OUTN")
    vddd = _finite(vddd, "VDDD")
    if vddd <= 0:
        raise TripError(f"VDDD must be positive, not {vddd}")
    high, low = 0.8 * vddd, 0.2 * vddd
    if outp > high and outn < low:
        return True
    if outn > high and outp < low:
        return False
    raise TripError(f"unresolved decision: OUTP {outp:.3f} V, OUTN {outn:.3f} V")


def bisect(decide, low, high, decisions=12, report=None):
    """Find the input at which decide(input) turns from False to True.

    decide must return False at the lower end of the bracket and True at the
    upper end; the two checks count among the decisions. The bracket may be
    given in either order. Returns (trip, resolution), the centre and the
    half-width of the last bracket.
    """
    low = _finite(low, "bracket end")
    high = _finite(high, "bracket end")
    if low == high:
        raise TripError("bracket has zero width")
    low, high = min(low, high), max(low, high)
    if decisions < 3:
        raise TripError("a search needs at least three decisions")

    # check the bracket ends
    def ask(value):
        answer = decide(value)
        if not isinstance(answer, (bool, np.bool_)):
            raise TripError(f"decision at {value:g} is not a boolean: {answer!r}")
        if report:
            report(value, bool(answer))
        return bool(answer)

    if ask(low):
        raise TripError(f"decision is high at the lower end {low:g}: sense flipped or trip below the bracket")
    if not ask(high):
        raise TripError(f"decision is low at the upper end {high:g}: sense flipped or trip above the bracket")

    # halve the bracket with the remaining decisions
    for _ in range(decisions - 2):
        middle = 0.5 * (low + high)
        if ask(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), 0.5 * (high - low)


def read_decisions(log, tag):
    """Return the decisions that a search deck echoed as lines starting with TAG.

    Each line holds the decision's index, the input level, OUTP and OUTN after
    the preset edge, and OUTP and OUTN after the decision edge. The indices
    must run 0, 1, 2 and so on.
    """
    decisions = []
    for line in re.findall(rf"(?m)^{re.escape(tag)}\b(.*)$", log):
        fields = line.split()
        if len(fields) != 6:
            raise TripError(f"garbled {tag} line: {line.strip()!r}")
        index = _finite(fields[0], f"{tag} index")
        if index != len(decisions):
            raise TripError(f"{tag} {fields[0]} out of order, expected {len(decisions)}")
        decisions.append(Decision(*(_finite(field, f"{tag} field") for field in fields[1:])))
    if not decisions:
        raise TripError(f"no {tag} lines in the log")
    return decisions


def search(tag, low, high, count, run, outputs, preset_at, above=True):
    """Return control lines that run a whole bisection inside the simulator.

    Each decision runs the lines of run, which set the circuit for the vector
    level and run one transient. The preset decision is read at preset_at and
    the new one at the end of the transient, from the nodes outputs (OUTP side
    first). above is True where OUTP high means that the level lies above the
    trip point, False where OUTN high means it. Every decision is echoed under
    tag for replay.
    """
    positive, negative = outputs
    higher = "outp gt outn" if above else "outn gt outp"
    body = textwrap.indent(run.strip("\n"), "  ")
    return f"""let low = {low}
let high = {high}
let count = 0
while count lt {count}
  * bracket ends first, then midpoints
  let level = (low + high) / 2
  if count = 0
    let level = low
  end
  if count = 1
    let level = high
  end

  * apply the level and run
{body}

  * read both decisions and halve the bracket
  meas tran preset_outp find v({positive}) at={preset_at}
  meas tran preset_outn find v({negative}) at={preset_at}
  let outp = v({positive})[length(v({positive})) - 1]
  let outn = v({negative})[length(v({negative})) - 1]
  echo {tag} $&count $&level $&preset_outp $&preset_outn $&outp $&outn
  if count gt 1
    if {higher}
      let const.high = level
    else
      let const.low = level
    end
  end
  let const.count = count + 1
  destroy all
  setplot const
end
"""


def replay(decisions, low, high, vddd, count=12, preset=False, above=True, report=None):
    """Check a search that ran inside the simulator and return (trip, resolution).

    The search is bisect's, so bisect is run again on the recorded decisions.
    Every preset must have left OUTP high (preset True) or OUTN high (False),
    every output must be resolved, and each recorded level must be the one
    that bisect asks for, to the six digits that the log prints. above is
    search's. A missing or extra decision fails.
    """
    pending = list(decisions)
    span = abs(_finite(high, "bracket end") - _finite(low, "bracket end"))

    def decide(value):
        if not pending:
            raise TripError(f"the search stopped after {len(decisions)} decisions")
        step = pending.pop(0)
        if abs(step.level - value) > 1e-5 * abs(value) + 1e-9 * span:
            raise TripError(f"the search decided at {step.level:g} where bisection asks for {value:g}")
        if decision(step.preset_outp, step.preset_outn, vddd) != preset:
            raise TripError(f"the preset before the decision at {value:g} did not leave "
                            f"{'OUTP' if preset else 'OUTN'} high")
        return decision(step.outp, step.outn, vddd) == above

    result = bisect(decide, low, high, decisions=count, report=report)
    if pending:
        raise TripError(f"{len(pending)} decisions beyond the {count} of the search")
    return result


def margin(limit, delays):
    """Return LIMIT less the longest of DELAYS."""
    limit = _finite(limit, "limit")
    delays = [_finite(value, "delay") for value in delays]
    if not delays:
        raise TripError("no delays to compare with the limit")
    return limit - max(delays)


def crossing(time, values, level, after, direction):
    """Return the first time after AFTER at which VALUES cross LEVEL in DIRECTION.

    direction is +1 for a rising crossing and -1 for a falling one. The time
    is interpolated linearly between samples.
    """
    if direction not in (1, -1):
        raise TripError(f"direction must be +1 or -1, not {direction!r}")
    level = _finite(level, "level")
    after = _finite(after, "start time")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise TripError("time and values must be equal-length vectors of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TripError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise TripError("time is not monotonic")

    # find the first sample pair that straddles the level
    start = int(np.searchsorted(time, after))
    shifted = direction * (values[start:] - level)
    below = shifted[:-1] < 0
    reached = shifted[1:] >= 0
    hits = np.nonzero(below & reached)[0]
    if len(hits) == 0:
        raise TripError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after:g}")
    index = start + hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
