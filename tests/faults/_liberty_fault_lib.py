# DELIBERATE TEST BUG helpers: shared code of the Liberty fault scripts in this folder, which change
# figures in a COPY of a Liberty file on purpose, so that the Liberty gates (regenerated-vs-committed
# comparison, Liberty-vs-simulation check, re-simulation of one arc) must catch them, or, for changes
# inside an allowance, must let them pass. Nothing here is product code; the product never imports it.
"""Text edits on a copy of a Liberty file as signoff.charlib writes it (one group per line opening)."""
from __future__ import annotations

import re


def _group_span(text: str, start: int) -> tuple[int, int]:
    """(index of '{', index after the matching '}') of the group whose header starts at start."""
    op = text.index("{", start)
    depth = 0
    for k in range(op, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return op, k + 1
    raise ValueError("group not closed")


def cell_span(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf"^\s*cell \({re.escape(cell)}\) \{{", text, re.M)
    if not m:
        raise ValueError(f"no cell {cell}")
    return _group_span(text, m.start())


def table_span(text: str, cell: str, table: str) -> tuple[int, int]:
    c0, c1 = cell_span(text, cell)
    m = re.compile(rf"^\s*{re.escape(table)} \(\w+\) \{{", re.M).search(text, c0, c1)
    if not m:
        raise ValueError(f"no table {table} in cell {cell}")
    return _group_span(text, m.start())


def _rows(text: str, t0: int, t1: int) -> list[re.Match]:
    v = text.index("values (", t0, t1)
    return list(re.compile(r'"([^"]*)"').finditer(text, v, t1))


def get_value(text: str, cell: str, table: str, i: int, j: int) -> float:
    t0, t1 = table_span(text, cell, table)
    return float(_rows(text, t0, t1)[i].group(1).split(",")[j])


def set_value(text: str, cell: str, table: str, i: int, j: int, value: float) -> str:
    t0, t1 = table_span(text, cell, table)
    row = _rows(text, t0, t1)[i]
    vals = [x.strip() for x in row.group(1).split(",")]
    vals[j] = f"{value:.9g}"
    return text[:row.start(1)] + ", ".join(vals) + text[row.end(1):]


def scale_value(text: str, cell: str, table: str, i: int, j: int, factor: float) -> str:
    return set_value(text, cell, table, i, j, get_value(text, cell, table, i, j) * factor)


def scale_table(text: str, cell: str, table: str, factor: float) -> str:
    t0, t1 = table_span(text, cell, table)
    rows = _rows(text, t0, t1)
    for row in reversed(rows):
        vals = [float(x) * factor for x in row.group(1).split(",")]
        text = text[:row.start(1)] + ", ".join(f"{x:.9g}" for x in vals) + text[row.end(1):]
    return text


def swap_tables(text: str, cell: str, a: str, b: str) -> str:
    """Give table a the values of table b and b those of a (headers stay)."""
    ta, tb = table_span(text, cell, a), table_span(text, cell, b)
    va, vb = text[ta[0]:ta[1]], text[tb[0]:tb[1]]
    first, second = sorted([(ta, vb), (tb, va)], key=lambda p: p[0][0])
    out = text[:first[0][0]] + first[1] + text[first[0][1]:second[0][0]] + second[1] + text[second[0][1]:]
    return out


def get_attr(text: str, cell: str, name: str, occurrence: int = 0) -> float:
    c0, c1 = cell_span(text, cell)
    found = list(re.compile(rf"^(\s*{re.escape(name)} : )([^;]+);", re.M).finditer(text, c0, c1))
    return float(found[occurrence].group(2))


def set_attr(text: str, cell: str, name: str, value: float, occurrence: int = 0) -> str:
    c0, c1 = cell_span(text, cell)
    found = list(re.compile(rf"^(\s*{re.escape(name)} : )([^;]+);", re.M).finditer(text, c0, c1))
    if len(found) <= occurrence:
        raise ValueError(f"cell {cell}: no attribute {name} (occurrence {occurrence})")
    m = found[occurrence]
    return text[:m.start(2)] + f"{value:.9g}" + text[m.end(2):]


def leakage_states(text: str, cell: str) -> dict[str, float]:
    c0, c1 = cell_span(text, cell)
    return {m.group(1): float(m.group(2)) for m in re.compile(
        r'leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([^;]+);', re.S).finditer(text, c0, c1)}


def set_leakage_state(text: str, cell: str, when: str, value: float) -> str:
    c0, c1 = cell_span(text, cell)
    m = re.compile(rf'leakage_power \(\) \{{\s*when : "{re.escape(when)}";\s*value : ([^;]+);', re.S).search(text, c0, c1)
    if not m:
        raise ValueError(f"no leakage state {when}")
    return text[:m.start(1)] + f"{value:.9g}" + text[m.end(1):]
