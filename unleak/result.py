"""What a rule hands back: its values, and per cell a verdict with markers and counts."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any

PASS = "pass"
FAIL = "fail"
ERROR = "error"
NOT_RUN = "not run"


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

    @property
    def ran(self) -> bool:
        return not self.not_run_reason

    @property
    def verdict(self) -> str:
        if not self.ran:
            return NOT_RUN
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
