"""The rules of the deck: one module per rule, listed in the order of the unleak specification,
section "Rules of the deck". A rule whose module is None is not built in this release; the text
summary still lists it, as "not run", with that reason.
"""
from __future__ import annotations

from . import ring

NOT_BUILT = "not built in this release"

# (rule id, number in the specification's list, module or None)
CATALOGUE = [
    ("ring", 1, ring),
    ("nwell_distance", 2, None),
    ("narrow", 3, None),
    ("tap_distance", 4, None),
    ("thick_oxide", 5, None),
    ("lvs_taps", 6, None),
    ("pin_access", 7, None),
    ("antenna", 8, None),
]

RULE_IDS = [rid for rid, _, _ in CATALOGUE]


def section(number: int, rule_id: str) -> str:
    return f'the unleak specification, section "Rules of the deck", rule {number} ({rule_id})'
