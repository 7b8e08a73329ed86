"""What a rule hands back: its values, and per cell a verdict with markers and counts."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any

PASS = "pass"
FAIL = "fail"
ERROR = "error"
NOT_RUN = "not run"      # a rule asked that did not run: never a pass
NOT_ASKED = "not asked"  # a built rule that the run was not asked to judge
NOT_BUILT = "not built"  # a rule of the specification that this release does not have


@dataclass
class Value:
    """One value a rule judged with, and where it came from."""
    name: str
    value: Any
    source: str

    def text(self) -> str:
        v = ", ".join(map(str, self.value)) if isinstance(self.value, (list, tuple)) else str(self.value)
        return f"{self.name} = {v} ({self.source})"


@dataclass
class Marker:
    """One violation: a message and the shapes that show it (polygons in database units)."""
    message: str
    polygons: list = field(default_factory=list)


@dataclass
class CellOutcome:
    cell: str
    verdict: str
    markers: list[Marker] = field(default_factory=list)
    counts: dict[str, Any] = field(default_factory=dict)
    error: str = ""


@dataclass
class RuleOutcome:
    rule_id: str
    number: int
    section: str
    text: str = ""
    values: list[Value] = field(default_factory=list)
    cells: list[CellOutcome] = field(default_factory=list)
    not_run_reason: str = ""
    error: str = ""
    asked: bool = True   # the run was asked to judge this rule
    built: bool = True   # the rule is built in this release

    @property
    def ran(self) -> bool:
        return not self.not_run_reason

    @property
    def verdict(self) -> str:
        if not self.ran:
            if self.asked:
                return NOT_RUN
            return NOT_BUILT if not self.built else NOT_ASKED
        if self.error or not self.cells or any(c.verdict == ERROR for c in self.cells):
            return ERROR
        if any(c.verdict == FAIL for c in self.cells):
            return FAIL
        if all(c.verdict == PASS for c in self.cells):
            return PASS
        return ERROR  # a verdict this module does not know is never a pass

    @property
    def marker_count(self) -> int:
        return sum(len(c.markers) for c in self.cells)
