"""The choices of a worst, least or greatest value the characterizer writes to Liberty (each one small
and tested on its own, in both orders of unequal inputs)."""
from __future__ import annotations

import math

from .config import CharError


def worst_transition(rise: float, fall: float) -> float:
    """The output transition that judges a load: the slower of the two edges."""
    return max(rise, fall)


def worst_leakage(states: dict[str, float]) -> tuple[str, float]:
    """cell_leakage_power: the state that leaks most (conservative; the states are written too)."""
    if not states:
        raise CharError("no leakage states")
    when = max(states, key=lambda k: states[k])
    return when, states[when]


def largest_passing(loads: list[float], worst: list[float], limit: float) -> float | None:
    """The largest load whose worst output transition stays within limit, among loads sorted from
    smallest to largest; every smaller load must pass too (a pass beyond a failing load is refused as
    an undecided result). None when the smallest load fails."""
    if len(loads) != len(worst) or not loads:
        raise CharError("largest_passing: loads and transitions differ in number")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise CharError("largest_passing: loads must rise strictly")
    best = None
    failed = False
    for c, t in zip(loads, worst):
        if t <= limit:
            if failed:
                raise CharError(f"output transition not monotonic in load: {c} passes after a smaller load failed")
            best = c
        else:
            failed = True
    return best


def smallest_failing(loads: list[float], worst: list[float], limit: float) -> float | None:
    """The smallest load whose worst output transition exceeds limit; None when all pass."""
    for c, t in zip(loads, worst):
        if t > limit:
            return c
    return None


def floor_sig(x: float, digits: int) -> float:
    """x rounded down to `digits` significant digits (a max_capacitance never rounds up past its search)."""
    if x <= 0:
        raise CharError("floor_sig: x must be positive")
    e = math.floor(math.log10(x)) - digits + 1
    q = math.floor(x / 10 ** e + 1e-9)
    return round(q * 10 ** e, 15)
