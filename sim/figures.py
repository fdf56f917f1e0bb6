"""Figures from tool logs."""

import math
import re


class FigureError(ValueError):
    pass


def read(text, name, kind=float, largest=None):
    """Return the one value that TEXT prints as a line 'NAME = VALUE'.

    kind is float or int. A value beyond +-largest fails, because OpenSTA
    prints a slack of 1e30 where no path is constrained.
    """
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times")
    try:
        value = kind(found[0])
    except ValueError:
        raise FigureError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} is not finite: {found[0]!r}")
    if largest is not None and abs(value) > largest:
        raise FigureError(f"{name} = {found[0]} is beyond {largest}")
    return value


def count(text, name):
    """Return the one count that TEXT prints as 'NAME = N'."""
    value = read(text, name, kind=int)
    if value < 0:
        raise FigureError(f"{name} is a negative count: {value}")
    return value
