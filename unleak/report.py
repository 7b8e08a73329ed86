"""The deck's outputs: the KLayout report database (.lyrdb) and the text summary, and readers for both.

The unleak specification, section "Outputs":
  - a KLayout report database per run, one category per rule, readable in KLayout's marker browser;
  - a text summary: every check with its verdict, marker count and the values it judged with; every
    check not run, with its reason (NOT ASKED: built but not among the rules asked; NOT BUILT: not
    built in this release); what each rule could not see because a layer is absent from the GDS;
    the cells judged and the cells not judged with the reason.
The readers fail (ReportError) on a file that is truncated, garbled or inconsistent with itself
(a category whose item count differs from the count written in its description; a summary line the
reader does not understand, a rule missing, or counts and verdicts that disagree).
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__
from .db import kdb, rdb
from .result import ERROR, FAIL, NOT_ASKED, NOT_BUILT, PASS, RuleOutcome

SUMMARY_END = "end of summary"
_DESC_COUNT = re.compile(r"\bverdict: (PASS|FAIL|ERROR); markers: (\d+)\b")


class ReportError(ValueError):
    """A report file cannot be read back in full."""


def overall(outcomes: list[RuleOutcome]) -> str:
    """PASS only when every rule asked ran and passed; a rule asked that did not run is an ERROR."""
    ran = [o for o in outcomes if o.ran]
    if not ran or any(o.asked and not o.ran for o in outcomes) or any(o.verdict == ERROR for o in ran):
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


HEADER_KEYS = ("version", "gds", "cells", "cell selection", "cells not judged", "rule file", "rules asked", "kit",
               "cdl", "lef", "layers absent", "report database", "result")


def one_line(text: str) -> str:
    """Messages from KLayout may span lines; the summary keeps one record per line."""
    return " / ".join(part.strip() for part in str(text).splitlines() if part.strip())


def _counts_text(counts: dict) -> str:
    return ", ".join(f"{k}={v}" for k, v in counts.items())


def summary_text(outcomes: list[RuleOutcome], *, gds: Path, cells: list[str], cell_selection: str,
                 cells_not_judged: str, rules_file: Path, rules_asked: str, kit: str, kit_dir: Path,
                 cdl: list[Path], lef: list[Path], layers_absent: str, blind: dict[str, list[str]],
                 lyrdb_name: str) -> str:
    """The text summary. `blind` gives, per rule that ran, what it could not see (absent layers)."""
    ran = [o for o in outcomes if o.ran]
    res = overall(outcomes)
    lines = [
        "unleak deck summary",
        f"version: unleak {__version__}",
        f"gds: {gds}",
        f"cells: {', '.join(cells)}",
        f"cell selection: {cell_selection}",
        f"cells not judged: {cells_not_judged}",
        f"rule file: {rules_file}",
        f"rules asked: {rules_asked}",
        f"kit: {kit} ({kit_dir})",
        f"cdl: {', '.join(map(str, cdl)) if cdl else 'none given (no rule built in this release reads it)'}",
        f"lef: {', '.join(map(str, lef)) if lef else 'none given (no rule built in this release reads it)'}",
        f"layers absent: {layers_absent}",
        f"report database: {lyrdb_name}",
        f"result: {res.upper()} (rules asked: {sum(o.asked for o in outcomes)}, run: {len(ran)}, "
        f"passed: {sum(o.verdict == PASS for o in ran)}, failed: {sum(o.verdict == FAIL for o in ran)}, "
        f"errors: {sum(o.verdict == ERROR for o in ran)}; not asked: {sum(o.verdict == NOT_ASKED for o in outcomes)}, "
        f"not built: {sum(o.verdict == NOT_BUILT for o in outcomes)})",
        "",
    ]
    for o in outcomes:
        if not o.ran:
            word = {NOT_ASKED: "NOT ASKED", NOT_BUILT: "NOT BUILT"}.get(o.verdict, "NOT RUN")
            lines.append(f"rule {o.rule_id}: {word} ({one_line(o.not_run_reason)})")
            lines.append(f"  section: {o.section}")
            continue
        lines.append(f"rule {o.rule_id}: {o.verdict.upper()} markers={o.marker_count}")
        lines.append(f"  section: {o.section}")
        if o.text:
            lines.append(f"  rule text: {o.text}")
        for v in o.values:
            lines.append(f"  value: {one_line(v.text())}")
        seen = blind.get(o.rule_id, [])
        lines.append("  could not see: " + ("; ".join(map(one_line, seen)) if seen
                                           else "nothing (every layer it reads holds shapes in the GDS)"))
        if o.error:
            lines.append(f"  error: {one_line(o.error)}")
        for c in o.cells:
            cnt = _counts_text(c.counts)
            lines.append(f"  cell {c.cell}: {c.verdict.upper()} markers={len(c.markers)}" + (f" ({cnt})" if cnt else ""))
            if c.error:
                lines.append(f"    error: {one_line(c.error)}")
            for i, m in enumerate(c.markers, 1):
                lines.append(f"    marker {i}: {one_line(m.message)}")
    lines.append(SUMMARY_END)
    return "\n".join(lines) + "\n"


def write_summary(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    tmp.replace(path)


_RULE_RUN = re.compile(r"^rule (\S+): (PASS|FAIL|ERROR) markers=(\d+)$")
_RULE_NOT = re.compile(r"^rule (\S+): (NOT ASKED|NOT BUILT) \((\S.*)\)$")
_CELL = re.compile(r"^  cell (\S+): (PASS|FAIL|ERROR) markers=(\d+)(?: \((.+)\))?$")
_MARKER = re.compile(r"^    marker (\d+): \S.*$")
_RULE_ATTR = re.compile(r"^  (section|rule text|value|could not see|error): \S.*$")
_CELL_ERROR = re.compile(r"^    error: \S.*$")
_COUNT = re.compile(r"(.+?)=([^,=]+)(?:, |$)")
_RESULT = re.compile(r"^(PASS|FAIL|ERROR) \(")
_ASKED = re.compile(r"^(.+?) \((.+)\)$")


def _parse_counts(text: str, where: str) -> dict:
    out, pos = {}, 0
    for m in _COUNT.finditer(text):
        if m.start() != pos:
            break
        v = m.group(2)
        out[m.group(1)] = int(v) if v.isdigit() else v
        pos = m.end()
    if pos != len(text):
        raise ReportError(f"{where}: counts not understood: {text!r}")
    return out


def read_summary(path: str | Path, expected_rules: list[str] | None = None) -> dict:
    """Parse a summary written by summary_text.

    Returns {'result', 'cells', 'cells_not_judged', 'rules_asked', 'header': {key: text},
    'rules': {id: {'verdict', 'markers', 'reason'}}, 'cells_of': {id: {cell: {'verdict', 'markers',
    'counts'}}}, 'could_not_see': {id: text or None}} (verdict: pass, fail, error, not asked, not built). Raises ReportError when the file is cut short, a line is not understood, a
    header key is missing or out of place, the counts disagree (a rule's markers against its cells',
    a cell's against its marker lines, the result against the rules' verdicts, the rules asked
    against the rules run), or a rule of `expected_rules` (default: every rule of the deck) is
    missing or a rule not of it is listed.
    """
    from .rules import RULE_IDS  # the rules of the deck, in the specification's order
    expected = list(RULE_IDS if expected_rules is None else expected_rules)
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"summary not found: {p}")
    lines = p.read_text().splitlines()
    if not lines or lines[0] != "unleak deck summary" or lines[-1] != SUMMARY_END:
        raise ReportError(f"summary {p} is not a complete unleak summary (first or last line missing)")
    if "" not in lines:
        raise ReportError(f"summary {p}: no blank line between the header and the rules")
    body_start = lines.index("")
    header_lines = lines[1:body_start]
    keys = [ln.split(": ", 1)[0] if ": " in ln else ln for ln in header_lines]
    if tuple(keys) != HEADER_KEYS:
        raise ReportError(f"summary {p}: header lines {keys} are not {list(HEADER_KEYS)}")
    header = {k: ln.split(": ", 1)[1] for k, ln in zip(keys, header_lines)}
    m = _RESULT.match(header["result"])
    if not m:
        raise ReportError(f"summary {p}: result line not understood: {header['result']!r}")
    out: dict = {"result": m.group(1).lower(), "header": header, "rules": {},
                 "cells": [c for c in header["cells"].split(", ") if c]}
    out["cells_not_judged"] = header["cells not judged"]
    am = _ASKED.match(header["rules asked"])
    if not am:
        raise ReportError(f"summary {p}: rules asked line not understood: {header['rules asked']!r}")
    out["rules_asked"] = am.group(1).split(", ")
    if not out["cells"]:
        raise ReportError(f"summary {p}: no cell judged")

    rule = cell = None
    for n, ln in enumerate(lines[body_start + 1:-1], body_start + 2):
        where = f"summary {p} line {n}"
        if m := _RULE_RUN.match(ln):
            rule = {"verdict": m.group(2).lower(), "markers": int(m.group(3)), "reason": "", "cells": {},
                    "could_not_see": None}
            cell = None
        elif m := _RULE_NOT.match(ln):
            rule = {"verdict": m.group(2).lower(), "markers": None, "reason": m.group(3), "cells": {},
                    "could_not_see": None}
            cell = None
        elif rule is not None and (m := _CELL.match(ln)) and rule["reason"] == "":
            if m.group(1) in rule["cells"] or m.group(1) not in out["cells"]:
                raise ReportError(f"{where}: cell line repeated or of a cell not judged: {ln!r}")
            cell = {"verdict": m.group(2).lower(), "markers": int(m.group(3)),
                    "counts": _parse_counts(m.group(4), where) if m.group(4) else {}, "marker_lines": 0}
            rule["cells"][m.group(1)] = cell
            continue
        elif rule is not None and cell is not None and (m := _MARKER.match(ln)):
            cell["marker_lines"] += 1
            if int(m.group(1)) != cell["marker_lines"]:
                raise ReportError(f"{where}: marker numbered out of order: {ln!r}")
            continue
        elif rule is not None and cell is not None and _CELL_ERROR.match(ln):
            continue
        elif rule is not None and cell is None and (m := _RULE_ATTR.match(ln)):
            if rule["reason"] and m.group(1) != "section":
                raise ReportError(f"{where}: a rule that did not run has no {m.group(1)}: {ln!r}")
            if m.group(1) == "could not see":
                rule["could_not_see"] = ln.split(": ", 1)[1]
            continue
        else:
            raise ReportError(f"{where}: line not understood: {ln!r}")
        rid = ln.split()[1].rstrip(":")
        if rid in out["rules"]:
            raise ReportError(f"{where}: rule '{rid}' listed twice")
        out["rules"][rid] = rule

    ran = {}
    for rid, r in out["rules"].items():
        if r["reason"]:
            if rid in out["rules_asked"]:
                raise ReportError(f"summary {p}: rule '{rid}' was asked but is listed as {r['verdict'].upper()}")
            continue
        ran[rid] = r
        if rid not in out["rules_asked"]:
            raise ReportError(f"summary {p}: rule '{rid}' ran but is not among the rules asked")
        if r["could_not_see"] is None:
            raise ReportError(f"summary {p}: rule '{rid}' has no 'could not see' line")
        for c, cr in r["cells"].items():
            if cr["marker_lines"] != cr["markers"]:
                raise ReportError(f"summary {p}: rule '{rid}' cell {c}: markers={cr['markers']} but "
                                  f"{cr['marker_lines']} marker lines")
            del cr["marker_lines"]
        if sum(cr["markers"] for cr in r["cells"].values()) != r["markers"]:
            raise ReportError(f"summary {p}: rule '{rid}': markers={r['markers']} is not the sum over its cells")
        if r["verdict"] != ERROR and list(r["cells"]) != out["cells"]:
            raise ReportError(f"summary {p}: rule '{rid}' judged cells {list(r['cells'])}, not the cells "
                              f"{out['cells']}")
        verdicts = {cr["verdict"] for cr in r["cells"].values()}
        want = ERROR if (ERROR in verdicts or not r["cells"]) else FAIL if FAIL in verdicts else PASS
        if r["verdict"] != want:
            raise ReportError(f"summary {p}: rule '{rid}' is {r['verdict'].upper()} but its cells make it "
                              f"{want.upper()}")
    for rid in out["rules_asked"]:
        if rid not in out["rules"]:
            raise ReportError(f"summary {p}: rule '{rid}' was asked but is not listed")
    for rid in expected:
        if rid not in out["rules"]:
            raise ReportError(f"summary {p}: rule '{rid}' is not listed")
    for rid in out["rules"]:
        if rid not in expected:
            raise ReportError(f"summary {p}: rule '{rid}' is not a rule of the deck")
    verdicts = {r["verdict"] for r in ran.values()}
    want = ERROR if (not ran or ERROR in verdicts) else FAIL if FAIL in verdicts else PASS
    if out["result"] != want:
        raise ReportError(f"summary {p}: result {out['result'].upper()} disagrees with the rules' verdicts "
                          f"({want.upper()})")
    out["cells_of"] = {rid: r.pop("cells") for rid, r in out["rules"].items()}
    out["could_not_see"] = {rid: r.pop("could_not_see") for rid, r in out["rules"].items()}
    return out


__all__ = ["ReportError", "write_lyrdb", "read_lyrdb", "summary_text", "write_summary", "read_summary",
           "overall", "kdb"]
