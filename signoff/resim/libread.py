"""A Liberty reader of the re-simulation bench (its own; the characterizer's is not used)."""
from __future__ import annotations

import re
from pathlib import Path


class ResimError(RuntimeError):
    """The re-simulation cannot run or gives no decided result."""


class Node:
    """A Liberty group: kind, its arguments, simple attributes, complex attributes, sub-groups."""

    def __init__(self, kind: str, args: list[str]):
        self.kind = kind
        self.args = args
        self.simple: dict[str, str] = {}
        self.complex: dict[str, list[list[str]]] = {}
        self.children: list[Node] = []

    def sub(self, kind: str, arg: str | None = None) -> list["Node"]:
        return [c for c in self.children if c.kind == kind and (arg is None or (c.args and c.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Node":
        found = self.sub(kind, arg)
        if len(found) != 1:
            raise ResimError(f"Liberty: {len(found)} groups {kind}({arg or ''}) in {self.kind}({','.join(self.args)})")
        return found[0]

    def get(self, name: str) -> str:
        if name not in self.simple:
            raise ResimError(f"Liberty: no '{name}' in {self.kind}({','.join(self.args)})")
        return self.simple[name].strip('"')

    def num(self, name: str) -> float:
        try:
            return float(self.get(name))
        except ValueError:
            raise ResimError(f"Liberty: '{name}' of {self.kind}({','.join(self.args)}) is not a number") from None


_LEX = re.compile(r'(?P<ws>\s+|\\\r?\n)|(?P<com>/\*.*?\*/|//[^\n]*)|(?P<str>"[^"]*")|(?P<p>[{}():;,])|(?P<w>[^\s{}():;,"]+)', re.S)


def lex(text: str) -> list[str]:
    out = []
    for m in _LEX.finditer(text):
        if m.lastgroup in ("ws", "com"):
            continue
        out.append(m.group(0))
    joined = sum(len(m.group(0)) for m in _LEX.finditer(text))
    if joined != len(text):
        raise ResimError("Liberty: text the reader cannot split into tokens")
    return out


def parse(text: str) -> Node:
    toks = lex(text)
    stack: list[Node] = []
    root = None
    i = 0
    n = len(toks)
    while i < n:
        t = toks[i]
        if t == "}":
            if not stack:
                raise ResimError("Liberty: '}' without a group")
            done = stack.pop()
            if not stack:
                root = done
                if i + 1 != n:
                    raise ResimError("Liberty: text after the library group")
            i += 1
            continue
        if i + 1 >= n:
            raise ResimError(f"Liberty: file ends after '{t}'")
        if toks[i + 1] == ":":
            if i + 3 >= n or toks[i + 3] != ";":
                raise ResimError(f"Liberty: attribute '{t}' not ended by ';'")
            if not stack:
                raise ResimError("Liberty: attribute outside the library")
            stack[-1].simple[t] = toks[i + 2]
            i += 4
            continue
        if toks[i + 1] == "(":
            j = i + 2
            args = []
            while j < n and toks[j] != ")":
                if toks[j] != ",":
                    args.append(toks[j])
                j += 1
            if j >= n:
                raise ResimError(f"Liberty: '(' of '{t}' not closed")
            j += 1
            if j < n and toks[j] == "{":
                node = Node(t, [a.strip('"') for a in args])
                if stack:
                    stack[-1].children.append(node)
                elif t != "library":
                    raise ResimError("Liberty: the outer group is not a library")
                stack.append(node)
                i = j + 1
            elif j < n and toks[j] == ";":
                if not stack:
                    raise ResimError("Liberty: complex attribute outside the library")
                stack[-1].complex.setdefault(t, []).append(args)
                i = j + 1
            else:
                raise ResimError(f"Liberty: '{t}(...)' followed by neither '{{' nor ';'")
            continue
        raise ResimError(f"Liberty: unexpected token '{t}'")
    if stack or root is None:
        raise ResimError("Liberty: library group not closed")
    return root


def read(path: Path) -> Node:
    if not Path(path).is_file():
        raise ResimError(f"missing Liberty file: {path}")
    return parse(Path(path).read_text())


def floats(s: str) -> list[float]:
    try:
        return [float(x) for x in s.strip('"').split(",")]
    except ValueError:
        raise ResimError(f"Liberty: not a list of numbers: {s}") from None


class Table:
    def __init__(self, node: Node):
        try:
            self.index_1 = floats(node.complex["index_1"][0][0])
            self.index_2 = floats(node.complex["index_2"][0][0])
            self.values = [floats(v) for v in node.complex["values"][0]]
        except (KeyError, IndexError):
            raise ResimError(f"Liberty: table {node.kind} lacks index_1, index_2 or values") from None
        if len(self.values) != len(self.index_1) or any(len(r) != len(self.index_2) for r in self.values):
            raise ResimError(f"Liberty: table {node.kind} values do not fit its indices")
        self.kind = node.kind

    def at(self, i: int, j: int) -> tuple[float, float, float]:
        """(index_1[i], index_2[j], value)."""
        return self.index_1[i], self.index_2[j], self.values[i][j]


class CellView:
    """What the re-simulation needs of one combinational cell (or a tap) in a Liberty library."""

    def __init__(self, lib: Node, cell: str):
        self.lib = lib
        self.cell = lib.one("cell", cell)
        self.name = cell
        pg = {g.args[0]: g.get("pg_type") for g in self.cell.sub("pg_pin")}
        self.supply = [p for p, t in pg.items() if t == "primary_power"]
        self.ground = [p for p, t in pg.items() if t == "primary_ground"]
        if len(self.supply) != 1 or len(self.ground) != 1:
            raise ResimError(f"{cell}: wants one primary_power and one primary_ground pg_pin, found {pg}")
        self.supply, self.ground = self.supply[0], self.ground[0]
        pins = {p.args[0]: p for p in self.cell.sub("pin")}
        self.inputs = [p for p, g in pins.items() if g.get("direction") == "input"]
        self.outputs = [p for p, g in pins.items() if g.get("direction") == "output"]
        self.pins = pins
        self.th = {k: lib.num(k) / 100.0 for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
            "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
        self.vdd = lib.num("nom_voltage")
        self.temperature = lib.num("nom_temperature")
        for k in ("time_unit", "voltage_unit", "leakage_power_unit"):
            lib.get(k)
        units = (lib.get("time_unit"), lib.get("voltage_unit"), lib.get("leakage_power_unit"),
                 tuple(a for a in lib.complex.get("capacitive_load_unit", [[]])[0]))
        if units != ("1ns", "1V", "1pW", ("1", "pf")):
            raise ResimError(f"Liberty units {units} are not the ns/V/pW/pF this bench reads")

    def one_arc(self) -> tuple[str, str]:
        if len(self.inputs) != 1 or len(self.outputs) != 1:
            raise ResimError(f"{self.name}: the bench handles one input and one output, "
                             f"found inputs {self.inputs} outputs {self.outputs}")
        return self.inputs[0], self.outputs[0]

    def table(self, kind: str) -> Table:
        _, out = self.one_arc()
        y = self.pins[out]
        host = y.one("internal_power") if kind.endswith("_power") else y.one("timing")
        return Table(host.one(kind))

    def timing_sense(self) -> str:
        _, out = self.one_arc()
        return self.pins[out].one("timing").get("timing_sense")

    def function(self) -> str:
        _, out = self.one_arc()
        return self.pins[out].get("function")

    def input_cap(self, kind: str) -> float:
        a, _ = self.one_arc()
        return self.pins[a].num(kind)

    def max_capacitance(self) -> float:
        _, out = self.one_arc()
        return self.pins[out].num("max_capacitance")

    def leakage(self) -> dict[str, float]:
        return {g.get("when"): g.num("value") for g in self.cell.sub("leakage_power")}

    def cell_leakage(self) -> float:
        return self.cell.num("cell_leakage_power")
