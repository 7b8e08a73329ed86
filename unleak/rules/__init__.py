"""The rules of the deck: one module per rule, listed in the order of the unleak specification,
section "Rules of the deck". A rule whose module is None is not built in this release; the text
summary still lists it, as "NOT BUILT", with that reason.

Which rules a run judges (the rules asked) comes from the command line (--rules-only ring,narrow)
or else from the rule file's `run` key (`all`, or a list of rule ids). A run that asks for a rule
that is not built stops before judging anything (one line, exit 2): it cannot be a pass. A built
rule that was not asked is listed as "NOT ASKED".
"""
from __future__ import annotations

from . import narrow, nwell_distance, ring, tap_distance, thick_oxide
from ..errors import InputError

NOT_BUILT = "not built in this release"
ALL = "all"

# (rule id, number in the specification's list, module or None)
CATALOGUE = [
    ("ring", 1, ring),
    ("nwell_distance", 2, nwell_distance),
    ("narrow", 3, narrow),
    ("tap_distance", 4, tap_distance),
    ("thick_oxide", 5, thick_oxide),
    ("lvs_taps", 6, None),
    ("pin_access", 7, None),
    ("antenna", 8, None),
]

RULE_IDS = [rid for rid, _, _ in CATALOGUE]
# The rules built in this release, in the specification's order.
BUILT = [rid for rid, _, mod in CATALOGUE if mod is not None]


def section(number: int, rule_id: str) -> str:
    return f'the unleak specification, section "Rules of the deck", rule {number} ({rule_id})'


def selection(names: list[str] | str, source: str) -> list[str]:
    """The rules asked, in catalogue order, from `all` or a list of rule ids.

    Raises InputError (one line naming `source`) on an empty list, an unknown id or an id given twice.
    """
    if names == ALL:
        return list(RULE_IDS)
    if isinstance(names, str) or not isinstance(names, list) or not names:
        raise InputError(f"{source}: the rules asked must be '{ALL}' or a non-empty list of rule ids "
                         f"({', '.join(RULE_IDS)}), got {names!r}")
    seen: set[str] = set()
    for n in names:
        if not isinstance(n, str) or n not in RULE_IDS:
            raise InputError(f"{source}: unknown rule {n!r} (rules of the deck: {', '.join(RULE_IDS)})")
        if n in seen:
            raise InputError(f"{source}: rule '{n}' is given twice")
        seen.add(n)
    return [rid for rid in RULE_IDS if rid in seen]


def parse_names(text: str, source: str) -> list[str]:
    """`ring,narrow` (or `all`) from a command line -> the rules asked (see selection)."""
    t = text.strip()
    if t == ALL:
        return selection(ALL, source)
    return selection([x.strip() for x in t.split(",")] if t else [], source)


def not_built(asked: list[str]) -> list[str]:
    return [rid for rid in asked if rid not in BUILT]


def module(rule_id: str):
    for rid, _, mod in CATALOGUE:
        if rid == rule_id:
            return mod
    raise KeyError(rule_id)
