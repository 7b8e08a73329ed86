"""Liberty text of the characterizer: a small tree (groups, simple and complex attributes), its writer,
a reader for the files it writes, and the per-cell and library-wide files.

Units, stated in each library: time ns, capacitance pF, voltage V, current mA, leakage power pW,
internal power as energy per transition in pJ (capacitive_load_unit x voltage_unit^2).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config, select
from .config import CharError, Corner

NUM_DIGITS = 6
NO_LOGIC = ("tap", "fill")   # cell kinds with no pins but the supplies: area, dont_touch, dont_use, pg_pins


@dataclass
class Attr:
    name: str
    value: str | list[str]     # simple: a string; complex: the argument list
    complex: bool = False


@dataclass
class Group:
    kind: str
    args: list[str] = field(default_factory=list)
    items: list["Attr | Group"] = field(default_factory=list)

    def add(self, name: str, value, quote: bool = False) -> None:
        self.items.append(Attr(name, f'"{value}"' if quote else str(value)))

    def cx(self, name: str, *args: str) -> None:
        self.items.append(Attr(name, list(args), True))

    def group(self, kind: str, *args: str) -> "Group":
        g = Group(kind, list(args))
        self.items.append(g)
        return g

    def groups(self, kind: str) -> list["Group"]:
        return [g for g in self.items if isinstance(g, Group) and g.kind == kind]

    def attr(self, name: str) -> str:
        for a in self.items:
            if isinstance(a, Attr) and a.name == name and not a.complex:
                return a.value
        raise CharError(f"Liberty group {self.kind}({', '.join(self.args)}): no attribute '{name}'")


def num(x: float) -> str:
    s = f"{x:.{NUM_DIGITS}g}"
    return "0" if s in ("-0", "0") else s


def nums(xs: list[float]) -> str:
    return '"' + ", ".join(num(x) for x in xs) + '"'


# --- writer ---------------------------------------------------------------------------------------

def write(g: Group, indent: int = 0) -> str:
    pad = "  " * indent
    out = [f"{pad}{g.kind} ({', '.join(g.args)}) {{"]
    for it in g.items:
        if isinstance(it, Group):
            out.append(write(it, indent + 1))
        elif it.complex:
            if it.name == "values" and len(it.value) > 1:
                inner = ", \\\n".join(f"{pad}    {v}" for v in it.value)
                out.append(f"{pad}  values ( \\\n{inner} \\\n{pad}  );")
            else:
                out.append(f"{pad}  {it.name} ({', '.join(it.value)});")
        else:
            out.append(f"{pad}  {it.name} : {it.value};")
    out.append(f"{pad}}}")
    return "\n".join(out)


# --- reader (for the files this module writes; also used to assemble libraries) ----------------------

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str) -> list[str]:
    pos, out = 0, []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise CharError(f"Liberty: unreadable text at offset {pos}: {text[pos:pos + 30]!r}")
        t = m.group(0)
        pos = m.end()
        if t.isspace() or t.startswith("/*") or t == "\\\n":
            continue
        out.append(t)
    return out


def parse(text: str) -> Group:
    toks = _tokens(text)
    i = 0

    def expect(t: str) -> None:
        nonlocal i
        if i >= len(toks) or toks[i] != t:
            raise CharError(f"Liberty: expected '{t}' at token {i}, found '{toks[i] if i < len(toks) else 'end'}'")
        i += 1

    def args() -> list[str]:
        nonlocal i
        expect("(")
        a: list[str] = []
        while toks[i] != ")":
            if toks[i] == ",":
                i += 1
                continue
            a.append(toks[i])
            i += 1
        i += 1
        return a

    def body(g: Group) -> None:
        nonlocal i
        while True:
            if i >= len(toks):
                raise CharError(f"Liberty: group {g.kind} not closed")
            if toks[i] == "}":
                i += 1
                return
            name = toks[i]
            i += 1
            if toks[i] == ":":
                i += 1
                val = toks[i]
                i += 1
                expect(";")
                g.items.append(Attr(name, val))
            elif toks[i] == "(":
                a = args()
                if i < len(toks) and toks[i] == "{":
                    i += 1
                    sub = Group(name, a)
                    body(sub)
                    g.items.append(sub)
                else:
                    expect(";")
                    g.items.append(Attr(name, a, True))
            else:
                raise CharError(f"Liberty: unexpected '{toks[i]}' after '{name}'")

    name = toks[0] if toks else ""
    if name != "library":
        raise CharError("Liberty: the file does not start with a library group")
    i = 1
    a = args()
    expect("{")
    lib = Group("library", a)
    body(lib)
    if i != len(toks):
        raise CharError("Liberty: text after the library group")
    return lib


def read(path: Path) -> Group:
    if not path.is_file():
        raise CharError(f"missing Liberty file: {path}")
    return parse(path.read_text())


def table_values(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values[index_1][index_2]) of a table group."""
    def cxv(name: str) -> list[str]:
        for a in g.items:
            if isinstance(a, Attr) and a.complex and a.name == name:
                return a.value
        raise CharError(f"Liberty table {g.kind}: no {name}")

    def row(s: str) -> list[float]:
        return [float(x) for x in s.strip('"').split(",")]
    i1, i2 = row(cxv("index_1")[0]), row(cxv("index_2")[0])
    vals = [row(v) for v in cxv("values")]
    if len(vals) != len(i1) or any(len(v) != len(i2) for v in vals):
        raise CharError(f"Liberty table {g.kind}: values do not match its indices")
    return i1, i2, vals


# --- library and cell groups -----------------------------------------------------------------------

def library_group(corner: Corner, max_transition: float, supply: str, ground: str) -> Group:
    th = config.thresholds()
    lib = Group("library", [config.library_name(corner)])
    lib.add("comment", f"unleak 3.3 V thick-oxide cells at {corner.model_section} {num(corner.vdd)} V "
            f"{num(corner.temperature)} C (kit cornerMOShv), characterised with ngspice by signoff.charlib on the "
            "extracted netlist of each built cell (klayout-pex 2.5D, R and C). "
            "Units: time ns, capacitance pF, voltage V, current mA, leakage pW, internal power pJ per "
            "transition. Internal power: supply energy per output edge, less C*VDD^2 on a rising output. "
            "cell_leakage_power: the state that leaks most.", quote=True)
    lib.add("delay_model", "table_lookup")
    lib.add("time_unit", "1ns", quote=True)
    lib.add("voltage_unit", "1V", quote=True)
    lib.add("current_unit", "1mA", quote=True)
    lib.add("pulling_resistance_unit", "1kohm", quote=True)
    lib.add("leakage_power_unit", "1pW", quote=True)
    lib.cx("capacitive_load_unit", "1", "pf")
    for edge in ("rise", "fall"):
        lib.add(f"input_threshold_pct_{edge}", num(th.delay * 100))
        lib.add(f"output_threshold_pct_{edge}", num(th.delay * 100))
        lib.add(f"slew_lower_threshold_pct_{edge}", num(th.lower * 100))
        lib.add(f"slew_upper_threshold_pct_{edge}", num(th.upper * 100))
    lib.add("slew_derate_from_library", "1")
    lib.add("nom_process", "1")
    lib.add("nom_voltage", num(corner.vdd))
    lib.add("nom_temperature", num(corner.temperature))
    lib.cx("voltage_map", supply, num(corner.vdd))
    lib.cx("voltage_map", ground, "0")
    oc = lib.group("operating_conditions", corner.liberty_name)
    oc.add("process", "1")
    oc.add("voltage", num(corner.vdd))
    oc.add("temperature", num(corner.temperature))
    lib.add("default_operating_conditions", corner.liberty_name)
    lib.add("default_max_transition", num(max_transition))
    lib.add("default_fanout_load", "1")
    lib.add("default_cell_leakage_power", "0")
    lib.add("default_inout_pin_cap", "0")
    lib.add("default_input_pin_cap", "0")
    lib.add("default_output_pin_cap", "0")
    lib.add("default_leakage_power_density", "0")
    return lib


def templates(r) -> list[Group]:
    d = Group("lu_table_template", [f"delay_{r.cell}"])
    d.add("variable_1", "input_net_transition")
    d.add("variable_2", "total_output_net_capacitance")
    d.cx("index_1", nums(r.slews))
    d.cx("index_2", nums(r.loads))
    p = Group("power_lut_template", [f"power_{r.cell}"])
    p.add("variable_1", "input_transition_time")
    p.add("variable_2", "total_output_net_capacitance")
    p.cx("index_1", nums(r.slews))
    p.cx("index_2", nums(r.loads))
    return [d, p]


def _table(parent: Group, kind: str, template: str, r, values: list[list[float]]) -> None:
    t = parent.group(kind, template)
    t.cx("index_1", nums(r.slews))
    t.cx("index_2", nums(r.loads))
    t.cx("values", *[nums(row) for row in values])


def cell_group(r) -> Group:
    c = Group("cell", [r.cell])
    c.add("area", num(r.area))
    if r.kind in NO_LOGIC:
        c.add("dont_touch", "true")
        c.add("dont_use", "true")
    for pin, typ in ((r.supply, "primary_power"), (r.ground, "primary_ground")):
        g = c.group("pg_pin", pin)
        g.add("voltage_name", pin)
        g.add("pg_type", typ)
    if r.kind in NO_LOGIC:
        return c
    _, worst = select.worst_leakage(r.leakage)
    c.add("cell_leakage_power", num(worst))
    for when in sorted(r.leakage):
        lp = c.group("leakage_power")
        lp.add("when", when, quote=True)
        lp.add("value", num(r.leakage[when]))
        lp.add("related_pg_pin", r.supply)
    a = c.group("pin", r.input)
    a.add("direction", "input")
    a.add("related_power_pin", r.supply)
    a.add("related_ground_pin", r.ground)
    a.add("capacitance", num((r.rise_capacitance + r.fall_capacitance) / 2))
    a.add("rise_capacitance", num(r.rise_capacitance))
    a.add("fall_capacitance", num(r.fall_capacitance))
    a.add("max_transition", num(r.max_transition))
    y = c.group("pin", r.output)
    y.add("direction", "output")
    y.add("function", r.function, quote=True)
    y.add("related_power_pin", r.supply)
    y.add("related_ground_pin", r.ground)
    y.add("max_capacitance", num(r.max_capacitance))
    y.add("max_transition", num(r.max_transition))
    t = y.group("timing")
    t.add("related_pin", r.input, quote=True)
    t.add("timing_sense", "negative_unate" if r.negative else "positive_unate")
    t.add("timing_type", "combinational")
    for n in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        _table(t, n, f"delay_{r.cell}", r, r.tables[n])
    ip = y.group("internal_power")
    ip.add("related_pin", r.input, quote=True)
    for n in ("rise_power", "fall_power"):
        _table(ip, n, f"power_{r.cell}", r, r.tables[n])
    return c


def cell_library(r) -> str:
    """A whole library holding one cell (the committed per-cell, per-corner file)."""
    lib = library_group(r.corner, r.max_transition, r.supply, r.ground)
    if r.kind not in NO_LOGIC:
        lib.items += templates(r)
    lib.items.append(cell_group(r))
    return banner(r.corner) + write(lib) + "\n"


def banner(corner: Corner) -> str:
    return (f"/* {config.library_name(corner)}: written by signoff.charlib; regenerate, do not edit. */\n")


def assemble(files: list[Path], corner: Corner, max_transition: float, supply: str, ground: str) -> str:
    """The library-wide file of a corner from per-cell files of that corner. Each per-cell file's
    library attributes must equal the ones this corner writes; templates of equal name must be equal."""
    lib = library_group(corner, max_transition, supply, ground)
    head = write(lib)
    names: dict[str, str] = {}
    cells: list[Group] = []
    tpl: list[Group] = []
    for f in files:
        g = read(f)
        if g.args != lib.args:
            raise CharError(f"{f}: library {g.args} is not {lib.args}")
        own = Group("library", g.args, [it for it in g.items
                                        if not (isinstance(it, Group) and it.kind in
                                                ("cell", "lu_table_template", "power_lut_template"))])
        if write(own) != head:
            raise CharError(f"{f}: library attributes differ from those of corner {corner.key}; regenerate it")
        for it in g.items:
            if isinstance(it, Group) and it.kind in ("lu_table_template", "power_lut_template"):
                text = write(it)
                key = f"{it.kind}:{','.join(it.args)}"
                if key in names and names[key] != text:
                    raise CharError(f"{f}: template {it.args} differs from one of the same name")
                if key not in names:
                    names[key] = text
                    tpl.append(it)
            elif isinstance(it, Group) and it.kind == "cell":
                if any(c.args == it.args for c in cells):
                    raise CharError(f"{f}: cell {it.args} twice")
                cells.append(it)
    if not cells:
        raise CharError(f"no cells for corner {corner.key}")
    lib.items += tpl + cells
    return banner(corner) + write(lib) + "\n"
