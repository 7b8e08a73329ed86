"""Timing arcs, NLDM tables and units of Liberty files, on the parse of signoff/resim/libread.py (the
project's Liberty parser; this module parses nothing itself).

Shared by the balance gate (signoff/balance.py) and the README cell table (signoff/cell_table.py):
  - where a cell's Liberty file lies: the flow's library-wide files DIR/unleak_hv_<liberty_name>.lib
    (RUN/lib), or with ``per_cell`` the committed per-cell files DIR/<cell>/<cell>__<liberty_name>.lib
    (cells/);
  - a file's units from its own time_unit, capacitive_load_unit and leakage_power_unit, as factors to
    ns, pF and pW;
  - a cell's timing arcs (every timing group of every output pin) with their delay and transition
    tables, checked for complete, strictly rising indices that fit the values;
  - bilinear interpolation inside a table's index range (outside it is an error, never an
    extrapolation).
Every problem raises ``TableError`` with one line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from signoff.resim.libread import Node, ResimError, Table, read

DELAY = ("cell_rise", "cell_fall")
TRANSITION = ("rise_transition", "fall_transition")
TIMING_TABLES = DELAY + TRANSITION


class TableError(RuntimeError):
    """A Liberty file, cell, arc or table that cannot be used; the message is one line."""


# --- files --------------------------------------------------------------------------------------------

def library_file(lib_dir: Path, liberty_name: str, cell: str, per_cell: bool = False) -> Path:
    """The Liberty file holding ``cell`` at the corner ``liberty_name``."""
    lib_dir = Path(lib_dir)
    if per_cell:
        return lib_dir / cell / f"{cell}__{liberty_name}.lib"
    return lib_dir / f"unleak_hv_{liberty_name}.lib"


def load(path: Path) -> Node:
    """The parsed library group of a Liberty file (missing or garbled: TableError)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing Liberty file: {path}")
    try:
        return read(path)
    except ResimError as e:
        raise TableError(f"garbled Liberty file {path}: {e}") from None
    except (UnicodeDecodeError, OSError) as e:
        raise TableError(f"unreadable Liberty file {path}: {e}") from None


def cell(lib: Node, name: str, path: Path) -> Node:
    found = lib.sub("cell", name)
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} cell groups named {name} (one wanted)")
    return found[0]


# --- units ----------------------------------------------------------------------------------------------

_TIME_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
_CAP_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
_LEAK_PW = {"pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}


def _scaled(text: str, table: dict[str, float], what: str, path: Path) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*([a-zA-Z]+)\s*", text.strip('"'))
    if not m or m.group(2).lower() not in table:
        raise TableError(f"{path}: {what} {text!r} is not one this reader converts ({', '.join(table)})")
    return float(m.group(1)) * table[m.group(2).lower()]


def time_ns(lib: Node, path: Path) -> float:
    """ns per Liberty time unit (the file's ``time_unit``)."""
    if "time_unit" not in lib.simple:
        raise TableError(f"{path}: no time_unit")
    return _scaled(lib.simple["time_unit"], _TIME_NS, "time_unit", path)


def cap_pf(lib: Node, path: Path) -> float:
    """pF per Liberty capacitance unit (the file's ``capacitive_load_unit (N, unit)``)."""
    got = lib.complex.get("capacitive_load_unit")
    if not got or len(got) != 1 or len(got[0]) != 2:
        raise TableError(f"{path}: no single capacitive_load_unit (N, unit)")
    n, unit = got[0]
    return _scaled(f"{n}{unit}", _CAP_PF, "capacitive_load_unit", path)


def leakage_pw(lib: Node, path: Path) -> float:
    """pW per Liberty leakage power unit (the file's ``leakage_power_unit``)."""
    if "leakage_power_unit" not in lib.simple:
        raise TableError(f"{path}: no leakage_power_unit")
    return _scaled(lib.simple["leakage_power_unit"], _LEAK_PW, "leakage_power_unit", path)


# --- arcs and tables ----------------------------------------------------------------------------------

@dataclass
class Arc:
    """One timing group: related (input) pin -> output pin, with its tables in the file's units."""
    related: str
    output: str
    node: Node
    label: str
    lib: Node

    def table(self, kind: str, where: str) -> Table:
        """One of the arc's delay or transition tables (index_1 input transition, index_2 output load)."""
        found = self.node.sub(kind)
        if len(found) != 1:
            raise TableError(f"{where}: arc {self.label}: {len(found)} {kind} tables (one wanted)")
        if len(found[0].args) != 1:
            raise TableError(f"{where}: arc {self.label}: {kind} names no lu_table_template")
        check_template(self.lib, found[0].args[0], f"{where}: arc {self.label}: {kind}")
        try:
            t = Table(found[0])
        except ResimError as e:
            raise TableError(f"{where}: arc {self.label}: {e}") from None
        for name, idx in (("index_1", t.index_1), ("index_2", t.index_2)):
            if not idx or any(b <= a for a, b in zip(idx, idx[1:])):
                raise TableError(f"{where}: arc {self.label}: {kind} {name} does not rise strictly: {idx}")
        return t


def arcs(lib: Node, cell_node: Node, where: str) -> list[Arc]:
    """Every timing group of every output (or inout) pin of a cell of library ``lib``, in file order."""
    out = []
    for pin in cell_node.sub("pin"):
        if pin.simple.get("direction", "").strip('"') not in ("output", "inout"):
            continue
        for t in pin.sub("timing"):
            rel = t.simple.get("related_pin", "").strip('"')
            if not rel:
                raise TableError(f"{where}: a timing group of pin {pin.args[0]} has no related_pin")
            label = f"{rel}->{pin.args[0]}"
            for k in ("timing_type", "when"):
                if k in t.simple:
                    label += f" ({k} {t.simple[k].strip(chr(34))})"
            out.append(Arc(rel, pin.args[0], t, label, lib))
    return out


def same_grid(a: Table, b: Table, what: str, where: str) -> None:
    """Two tables judged point by point must share their size and indices."""
    if (len(a.index_1), len(a.index_2)) != (len(b.index_1), len(b.index_2)):
        raise TableError(f"{where}: {what}: tables of unequal size "
                         f"{len(a.index_1)}x{len(a.index_2)} and {len(b.index_1)}x{len(b.index_2)}")
    if a.index_1 != b.index_1 or a.index_2 != b.index_2:
        raise TableError(f"{where}: {what}: tables of unequal index ({a.kind} {a.index_1} / {a.index_2}, "
                         f"{b.kind} {b.index_1} / {b.index_2})")


# --- interpolation ------------------------------------------------------------------------------------

def _bracket(index: list[float], x: float, name: str, where: str) -> tuple[int, float]:
    """(i, t): x lies between index[i] and index[i+1], at fraction t; x outside the index is an error."""
    lo, hi = min(index), max(index)
    if not lo <= x <= hi:
        raise TableError(f"{where}: {name} {x:g} outside the table's range [{lo:g}, {hi:g}]: "
                         f"no extrapolation")
    if len(index) == 1:
        return 0, 0.0
    for i in range(len(index) - 1):
        a, b = index[i], index[i + 1]
        if a <= x <= b:
            return i, (x - a) / (b - a)
    raise TableError(f"{where}: {name} index does not rise: {index}")


def bilinear(t: Table, x1: float, x2: float, where: str = "table") -> float:
    """The table's value at (index_1 = x1, index_2 = x2): bilinear inside the index range, exact at index
    points; outside the range is an error."""
    i, u = _bracket(t.index_1, x1, "index_1", where)
    j, v = _bracket(t.index_2, x2, "index_2", where)
    i1 = i + 1 if len(t.index_1) > 1 else i
    j1 = j + 1 if len(t.index_2) > 1 else j
    q = t.values
    # (1-u)*a + u*b is exactly a at u = 0 and exactly b at u = 1
    low = (1 - v) * q[i][j] + v * q[i][j1]
    high = (1 - v) * q[i1][j] + v * q[i1][j1]
    return (1 - u) * low + u * high


def check_template(lib: Node, template: str, where: str) -> None:
    """The tools read a delay or transition table's index_1 as the input transition and index_2 as the
    output load: the table's lu_table_template must say so (variable_1 input_net_transition,
    variable_2 total_output_net_capacitance); anything else is an error."""
    tmpl = [g for g in lib.children if g.kind == "lu_table_template" and g.args and g.args[0] == template]
    if len(tmpl) != 1:
        raise TableError(f"{where}: {len(tmpl)} lu_table_template groups named {template!r} (one wanted)")
    v1 = tmpl[0].simple.get("variable_1", "").strip('"')
    v2 = tmpl[0].simple.get("variable_2", "").strip('"')
    if (v1, v2) != ("input_net_transition", "total_output_net_capacitance"):
        raise TableError(f"{where}: template {template} has variables {v1 or '-'}, {v2 or '-'}; these tools "
                         f"read input_net_transition, total_output_net_capacitance")
