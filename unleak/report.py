"""The deck's outputs: the KLayout report database (.lyrdb) and the text summary, and readers for both.

The unleak specification, section "Outputs":
  - a KLayout report database per run, one category per rule, readable in KLayout's marker browser;
  - a text summary: every check with its verdict, marker count and the values it judged with; every
    check not run, with its reason.
The readers fail (ReportError) on a file that is truncated, garbled or inconsistent with itself
(a category whose item count differs from the count written in its description).
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__
from .db import kdb, rdb
from .result import ERROR, FAIL, NOT_RUN, PASS, RuleOutcome

SUMMARY_END = "end of summary"
_DESC_COUNT = re.compile(r"\bverdict: (PASS|FAIL|ERROR); markers: (\d+)\b")


class ReportError(ValueError):
    """A report file cannot be read back in full."""


def overall(outcomes: list[RuleOutcome]) -> str:
    ran = [o for o in outcomes if o.ran]
    if not ran or any(o.verdict == ERROR for o in ran):
        return ERROR
    if any(o.verdict == FAIL for o in ran):
        return FAIL
    return PASS


def category_description(o: RuleOutcome) -> str:
    vals = "; ".join(v.text() for v in o.values) or "none"
    err = f"; error: {o.error or '; '.join(c.error for c in o.cells if c.error)}" if o.verdict == ERROR else ""
    return (f"{o.rule_id}: {o.section}: {o.text}. Values: {vals}. "
            f"verdict: {o.verdict.upper()}; markers: {o.marker_count}{err}")


def write_lyrdb(path: Path, outcomes: list[RuleOutcome], gds: Path, cells: list[str], dbu: float) -> None:
    db = rdb.ReportDatabase("unleak")
    db.description = f"unleak deck on {gds.name}: cells {', '.join(cells)}"
    db.generator = f"unleak {__version__}"
    db.original_file = str(gds)
    db.top_cell_name = cells[0]
    rcells = {c: db.create_cell(c) for c in cells}
    for o in outcomes:
        if not o.ran:
            continue
        cat = db.create_category(o.rule_id)
        cat.description = category_description(o)
        for co in o.cells:
            for m in co.markers:
                item = db.create_item(rcells[co.cell].rdb_id(), cat.rdb_id())
                for p in m.polygons:
                    item.add_value(p.to_dtype(dbu))
                item.add_value(m.message)
    tmp = path.with_name(path.name + ".part")
    db.save(str(tmp))
    tmp.replace(path)


@dataclass
class LyrdbContents:
    categories: dict[str, dict] = field(default_factory=dict)  # name -> {description, items, verdict, markers}
    cells: list[str] = field(default_factory=list)


def read_lyrdb(path: str | Path) -> LyrdbContents:
    """Parse a .lyrdb written by write_lyrdb; raise ReportError on any fault."""
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"report database not found: {p}")
    try:
        root = ET.parse(p).getroot()
    except (ET.ParseError, OSError) as e:
        raise ReportError(f"report database {p} is not well-formed XML: {e}") from None
    if root.tag != "report-database":
        raise ReportError(f"report database {p}: root element is <{root.tag}>, not <report-database>")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(p))
    except Exception as e:
        raise ReportError(f"report database {p} does not load in KLayout: {str(e).splitlines()[0]}") from None
    out = LyrdbContents(cells=[c.name() for c in db.each_cell()])
    for cat in db.each_category():
        desc = cat.description or ""
        m = _DESC_COUNT.search(desc)
        if not m:
            raise ReportError(f"report database {p}: category '{cat.name()}' has no verdict and marker count")
        verdict, count = m.group(1).lower(), int(m.group(2))
        items = cat.num_items()
        if items != count:
            raise ReportError(f"report database {p}: category '{cat.name()}' holds {items} markers, "
                              f"its description says {count}")
        out.categories[cat.name()] = {"description": desc, "items": items, "verdict": verdict}
    if not out.categories:
        raise ReportError(f"report database {p} holds no rule category")
    return out


def summary_text(outcomes: list[RuleOutcome], *, gds: Path, cells: list[str], rules_file: Path, kit: str,
                 kit_dir: Path, cdl: list[Path], lef: list[Path], lyrdb_name: str) -> str:
    ran = [o for o in outcomes if o.ran]
    res = overall(outcomes)
    lines = [
        "unleak deck summary",
        f"version: unleak {__version__}",
        f"gds: {gds}",
        f"cells: {', '.join(cells)}",
        f"rule file: {rules_file}",
        f"kit: {kit} ({kit_dir})",
        f"cdl: {', '.join(map(str, cdl)) if cdl else 'none given (no rule built in this release reads it)'}",
        f"lef: {', '.join(map(str, lef)) if lef else 'none given (no rule built in this release reads it)'}",
        f"report database: {lyrdb_name}",
        f"result: {res.upper()} (rules run: {len(ran)}, passed: {sum(o.verdict == PASS for o in ran)}, "
        f"failed: {sum(o.verdict == FAIL for o in ran)}, errors: {sum(o.verdict == ERROR for o in ran)}; "
        f"rules not run: {len(outcomes) - len(ran)})",
        "",
    ]
    for o in outcomes:
        if not o.ran:
            lines.append(f"rule {o.rule_id}: NOT RUN ({o.not_run_reason})")
            lines.append(f"  section: {o.section}")
            continue
        lines.append(f"rule {o.rule_id}: {o.verdict.upper()} markers={o.marker_count}")
        lines.append(f"  section: {o.section}")
        if o.text:
            lines.append(f"  rule text: {o.text}")
        for v in o.values:
            lines.append(f"  value: {v.text()}")
        if o.error:
            lines.append(f"  error: {o.error}")
        for c in o.cells:
            cnt = ", ".join(f"{k}={v}" for k, v in c.counts.items())
            lines.append(f"  cell {c.cell}: {c.verdict.upper()} markers={len(c.markers)}" + (f" ({cnt})" if cnt else ""))
            if c.error:
                lines.append(f"    error: {c.error}")
            for i, m in enumerate(c.markers, 1):
                lines.append(f"    marker {i}: {m.message}")
    lines.append(SUMMARY_END)
    return "\n".join(lines) + "\n"


def write_summary(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    tmp.replace(path)


_RULE_LINE = re.compile(r"^rule (\S+): (?:(PASS|FAIL|ERROR) markers=(\d+)|NOT RUN \((.+)\))$")


def read_summary(path: str | Path, expected_rules: list[str] | None = None) -> dict:
    """Parse a summary: {'result': ..., 'rules': {id: {'verdict', 'markers', 'reason'}}}.

    Raises ReportError when the file is cut short, a rule line is garbled, or a rule of
    `expected_rules` is missing.
    """
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"summary not found: {p}")
    lines = p.read_text().splitlines()
    if not lines or lines[0] != "unleak deck summary" or lines[-1] != SUMMARY_END:
        raise ReportError(f"summary {p} is not a complete unleak summary (first or last line missing)")
    out: dict = {"result": None, "rules": {}}
    if "" not in lines:
        raise ReportError(f"summary {p}: no blank line between the header and the rules")
    body_start = lines.index("")
    for ln in lines[:body_start]:
        if ln.startswith("result: "):
            out["result"] = ln.split()[1].lower()
    for ln in lines[body_start + 1:]:
        if ln.startswith("rule "):
            m = _RULE_LINE.match(ln)
            if not m:
                raise ReportError(f"summary {p}: rule line not understood: {ln!r}")
            rid = m.group(1)
            if m.group(2):
                out["rules"][rid] = {"verdict": m.group(2).lower(), "markers": int(m.group(3)), "reason": ""}
            else:
                out["rules"][rid] = {"verdict": NOT_RUN, "markers": None, "reason": m.group(4)}
    if out["result"] not in (PASS, FAIL, ERROR):
        raise ReportError(f"summary {p}: no result line")
    for rid in expected_rules or []:
        if rid not in out["rules"]:
            raise ReportError(f"summary {p}: rule '{rid}' is not listed")
    return out


__all__ = ["ReportError", "write_lyrdb", "read_lyrdb", "summary_text", "write_summary", "read_summary",
           "overall", "kdb"]
