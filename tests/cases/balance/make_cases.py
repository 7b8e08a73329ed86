"""Generator of the balance gate's test inputs (signoff/balance.py): small Liberty files written as text,
with the library cell list that marks their clock cells.

  python tests/cases/balance/make_cases.py OUTDIR      writes OUTDIR/<case>/ for every case below

Each case folder holds lib/unleak_hv_<liberty_name>.lib for the corners of config/corners.yaml (those
the case writes) and library.yaml (the cell list in config/library.yaml's form); the gate is run as
`python -m signoff.balance --lib-dir OUTDIR/<case>/lib --library OUTDIR/<case>/library.yaml`.
CASES gives per case what the gate must do: its exit code (0 every point balanced, 1 a point out of
balance, 2 cannot judge), the verdict per (cell, corner), the worst point per (cell, corner, kind) as
(arc, slew ns, load pF), and for exit 2 a piece of the one error line.

Limit cases ("lim_<kind>_<term>_<side>_<inside|past>"): one table point of clk_a at both corners holds
a pair whose difference lies 0.01 ps inside or past the specification's allowance, the rest balanced:
  term rel: the mean is large enough that rel x mean is the larger term (delay mean 1 ns: 5 % = 50 ps;
            transition mean 1 ns: 10 % = 100 ps);
  term abs: the mean is small enough that 5 ps is the larger term (delay mean 50 ps: 5 % = 2.5 ps;
            transition mean 20 ps: 10 % = 2 ps);
  side rise / fall: the rise value is the larger (slower) one, or the fall value.
The allowances are computed here from the specification's numbers (copied below from the section "The
library" as the cases' own data; tests/test_06_balance.py checks the gate's YAML against the text).
Table sizes and values are plain test data, not limits.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt_3p30v_25c", "ss_3p00v_125c")      # liberty_name of config/corners.yaml
NOM = {"tt_3p30v_25c": (3.3, 25), "ss_3p00v_125c": (3.0, 125)}
SLEWS = [0.05, 0.5, 1.5]                          # ns
LOADS = [0.001, 0.02, 0.2]                        # pF
# the unleak specification, section "The library": (rel of the mean, abs in ns)
SPEC = {"delay": (0.05, 0.005), "transition": (0.10, 0.005)}
TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}
MARGIN = 1e-5                                     # ns: 0.01 ps inside or past the allowance
MEAN = {("delay", "rel"): 1.0, ("delay", "abs"): 0.05, ("transition", "rel"): 1.0, ("transition", "abs"): 0.02}
POINT = (1, 1)                                    # the table point a limit case sets


def base(kind: str) -> list[list[float]]:
    """Balanced test values (rise = fall) of a 3x3 table: plain numbers rising with slew and load."""
    if kind == "delay":
        return [[round(0.08 + 0.3 * s + 2.0 * c, 6) for c in LOADS] for s in SLEWS]
    return [[round(0.03 + 0.2 * s + 4.0 * c, 6) for c in LOADS] for s in SLEWS]


def allowance(kind: str, a: float, b: float) -> float:
    rel, ab = SPEC[kind]
    return max(rel * abs((a + b) / 2), ab)


def pair(kind: str, mean: float, diff: float, side: str) -> tuple[float, float]:
    """(rise, fall) around ``mean`` differing by ``diff``, the ``side`` value the larger."""
    hi, lo = round(mean + diff / 2, 9), round(mean - diff / 2, 9)
    return (hi, lo) if side == "rise" else (lo, hi)


# --- the Liberty text --------------------------------------------------------------------------------

@dataclass
class Arc:
    related: str = "A"
    output: str = "X"
    # kind name (cell_rise, ...) -> values; absent kinds are written from base(); None drops the table
    values: dict = field(default_factory=dict)
    index: dict = field(default_factory=dict)     # kind name -> (index_1, index_2) instead of SLEWS/LOADS


@dataclass
class Cell:
    arcs: list
    inputs: tuple = ("A",)
    output: str = "X"
    capacitance: float = 0.005                    # pF
    leakage: dict = field(default_factory=lambda: {"!A": 10.0, "A": 20.0})   # when -> pW
    area: float = 10.0


def _nums(xs, scale=1.0) -> str:
    return ", ".join(f"{x * scale:.9g}" for x in xs)


def liberty_text(liberty_name: str, cells: dict, time_unit: str = "1ns", cap_unit: str = "pf",
                 template_vars=("input_net_transition", "total_output_net_capacitance"),
                 leak_unit: str = "1pW") -> str:
    """A small Liberty library; values given in ns, pF and pW, written in ``time_unit`` (1ns or 1ps),
    ``cap_unit`` (pf or ff) and ``leak_unit`` (1pW or 1nW). Also read by tests/test_06_cell_table.py."""
    ts = {"1ns": 1.0, "1ps": 1000.0}[time_unit]
    cs = {"pf": 1.0, "ff": 1000.0}[cap_unit]
    ls = {"1pW": 1.0, "1nW": 1e-3}[leak_unit]
    v, t = NOM[liberty_name]
    out = [f"/* balance gate test case (tests/cases/balance/make_cases.py) */",
           f"library (unleak_hv_{liberty_name}) {{",
           "  delay_model : table_lookup;", f'  time_unit : "{time_unit}";', '  voltage_unit : "1V";',
           f'  leakage_power_unit : "{leak_unit}";', f"  capacitive_load_unit (1, {cap_unit});",
           f"  nom_voltage : {v};", f"  nom_temperature : {t};",
           *(f"  {k}_threshold_pct_{e} : {p};" for k, p in (("input", 50), ("output", 50), ("slew_lower", 20),
                                                           ("slew_upper", 80)) for e in ("rise", "fall")),
           "  lu_table_template (delay_3x3) {", f"    variable_1 : {template_vars[0]};",
           f"    variable_2 : {template_vars[1]};", f'    index_1 ("{_nums(SLEWS, ts)}");',
           f'    index_2 ("{_nums(LOADS, cs)}");', "  }"]
    for name, c in cells.items():
        out += [f"  cell ({name}) {{", f"    area : {c.area};"]
        for when, pw in c.leakage.items():
            out += ["    leakage_power () {", f'      when : "{when}";', f"      value : {pw * ls:.9g};", "    }"]
        for p in c.inputs:
            out += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {c.capacitance * cs:.9g};",
                    "    }"]
        out += [f"    pin ({c.output}) {{", "      direction : output;", f'      function : "{c.inputs[0]}";']
        for a in c.arcs:
            out += ["      timing () {", f'        related_pin : "{a.related}";', "        timing_sense : positive_unate;",
                    "        timing_type : combinational;"]
            for kind, names in TABLES.items():
                for tn in names:
                    vals = a.values.get(tn, base(kind))
                    if vals is None:
                        continue
                    i1, i2 = a.index.get(tn, (SLEWS, LOADS))
                    out += [f"        {tn} (delay_3x3) {{", f'          index_1 ("{_nums(i1, ts)}");',
                            f'          index_2 ("{_nums(i2, cs)}");', "          values ( \\"]
                    rows = [f'            "{_nums(r, ts)}"' for r in vals]
                    out += [",\\\n".join(rows) + " \\", "          );", "        }"]
            out += ["      }"]
        out += ["    }", "  }"]
    out += ["}"]
    return "\n".join(out) + "\n"


def library_yaml(cells: dict) -> str:
    """The cell list in config/library.yaml's form: name -> clock flag."""
    lines = ["cells:"]
    for name, clock in cells.items():
        lines += [f"  {name}:", "    kind: comb", "    input: A", "    output: X", '    function: "A"', "    drive: 1"]
        if clock:
            lines.append("    clock: true")
    return "\n".join(lines) + "\n"


# --- the cases ---------------------------------------------------------------------------------------

@dataclass
class Case:
    about: str
    exit: int
    cells: dict                      # corner -> {cell name -> Cell}; a corner absent: no file
    clock: dict                      # cell name -> clock flag (library.yaml)
    verdicts: dict = field(default_factory=dict)    # (cell, corner) -> True (pass) / False
    worst: dict = field(default_factory=dict)       # (cell, corner, kind) -> (arc label, slew, load)
    error: str = ""                  # piece of the one error line (exit 2)
    time_unit: str = "1ns"
    cap_unit: str = "pf"
    template_vars: tuple = ("input_net_transition", "total_output_net_capacitance")
    edit: object = None              # text -> text, applied to the ss file (garbling)


ARC = "A->X (timing_type combinational)"


def _set(vals: list[list[float]], i: int, j: int, x: float) -> list[list[float]]:
    out = [list(r) for r in vals]
    out[i][j] = x
    return out


def _arc_with(kind: str, points: dict) -> Arc:
    """An arc whose ``kind`` tables hold base() with the given points {(i, j): (rise, fall)}."""
    r, f = TABLES[kind]
    rv, fv = base(kind), base(kind)
    for (i, j), (a, b) in points.items():
        rv, fv = _set(rv, i, j, a), _set(fv, i, j, b)
    return Arc(values={r: rv, f: fv})


def _both(cells: dict) -> dict:
    return {c: cells for c in CORNERS}


def limit_cases() -> dict[str, Case]:
    out = {}
    for kind in TABLES:
        for term in ("rel", "abs"):
            mean = MEAN[(kind, term)]
            rel, ab = SPEC[kind]
            allowed = max(rel * mean, ab)
            assert (rel * mean > ab) == (term == "rel"), (kind, term)
            for side in ("rise", "fall"):
                for where, sign in (("inside", -1), ("past", +1)):
                    a, b = pair(kind, mean, allowed + sign * MARGIN, side)
                    cells = _both({"clk_a": Cell([_arc_with(kind, {POINT: (a, b)})])})
                    ok = where == "inside"
                    name = f"lim_{kind}_{term}_{side}_{where}"
                    pt = (ARC, SLEWS[POINT[0]], LOADS[POINT[1]])
                    out[name] = Case(f"{kind}, {term} term, {side} slower, {MARGIN * 1e3:g} ps {where} the allowance",
                                     0 if ok else 1, cells, {"clk_a": True},
                                     {("clk_a", c): ok for c in CORNERS},
                                     {("clk_a", c, kind): pt for c in CORNERS})
    return out


def _near(kind: str, i: int, j: int, frac: float, side: str = "rise") -> tuple[float, float]:
    """A pair at table point (i, j) of base(kind) whose difference is ``frac`` of its allowance."""
    mean = base(kind)[i][j]
    return pair(kind, mean, frac * allowance(kind, mean, mean), side)


def other_cases() -> dict[str, Case]:
    out: dict[str, Case] = {}
    # every point near its allowance (inside, sides alternating), one point past
    pts = {(i, j): _near("delay", i, j, 0.98, "rise" if (i + j) % 2 else "fall")
           for i in range(3) for j in range(3)}
    pts[(2, 0)] = _near("delay", 2, 0, 1.02, "fall")
    out["one_point_past"] = Case(
        "every delay point 2 % inside its allowance but (2, 0) 2 % past", 1,
        _both({"clk_a": Cell([_arc_with("delay", pts)])}), {"clk_a": True},
        {("clk_a", c): False for c in CORNERS}, {("clk_a", c, "delay"): (ARC, SLEWS[2], LOADS[0]) for c in CORNERS})
    # one corner failing, the other passing
    good = {"clk_a": Cell([_arc_with("transition", {(0, 2): _near("transition", 0, 2, 0.99)})])}
    bad = {"clk_a": Cell([_arc_with("transition", {(0, 2): _near("transition", 0, 2, 1.01)})])}
    out["one_corner_past"] = Case(
        "transition at (0, 2) 1 % inside at tt, 1 % past at ss", 1,
        {"tt_3p30v_25c": good, "ss_3p00v_125c": bad}, {"clk_a": True},
        {("clk_a", "tt_3p30v_25c"): True, ("clk_a", "ss_3p00v_125c"): False},
        {("clk_a", c, "transition"): (ARC, SLEWS[0], LOADS[2]) for c in CORNERS})
    # one arc of a cell past, the other inside
    a_ok = _arc_with("delay", {(1, 2): _near("delay", 1, 2, 0.99)})
    b_bad = _arc_with("delay", {(0, 1): _near("delay", 0, 1, 1.01, "fall")})
    b_bad.related = "B"
    out["one_arc_past"] = Case(
        "clk_a: arc A->X 1 % inside, arc B->X 1 % past", 1,
        _both({"clk_a": Cell([a_ok, b_bad], inputs=("A", "B"))}), {"clk_a": True},
        {("clk_a", c): False for c in CORNERS},
        {("clk_a", c, "delay"): ("B->X (timing_type combinational)", SLEWS[0], LOADS[1]) for c in CORNERS})
    # one cell past, another inside; a non-clock cell far out of balance is not judged
    out["one_cell_past"] = Case(
        "clk_a 1 % inside, clk_b 1 % past; buf_x (no clock: true) 10x past, not judged", 1,
        _both({"clk_a": Cell([_arc_with("delay", {(2, 2): _near("delay", 2, 2, 0.99)})]),
               "clk_b": Cell([_arc_with("delay", {(2, 2): _near("delay", 2, 2, 1.01)})]),
               "buf_x": Cell([_arc_with("delay", {(2, 2): _near("delay", 2, 2, 10.0)})])}),
        {"clk_a": True, "clk_b": True, "buf_x": False},
        {**{("clk_a", c): True for c in CORNERS}, **{("clk_b", c): False for c in CORNERS}})
    out["non_clock_not_judged"] = Case(
        "clk_a balanced; buf_x (no clock: true) 10x past: passes", 0,
        _both({"clk_a": Cell([Arc()]),
               "buf_x": Cell([_arc_with("delay", {(2, 2): _near("delay", 2, 2, 10.0)})])}),
        {"clk_a": True, "buf_x": False}, {("clk_a", c): True for c in CORNERS})
    # the worst point: unequal points in both orders. (0, 0) has the larger fraction of its allowance
    # (absolute term) but the smaller difference; (2, 2) the larger difference (relative term).
    for name, first, last, worst_at in (("worst_first", 0.9, 0.6, (0, 0)), ("worst_last", 0.6, 0.9, (2, 2)),
                                        ("worst_first_past", 1.3, 1.1, (0, 0)),
                                        ("worst_last_past", 1.1, 1.3, (2, 2))):
        for kind in TABLES:
            pts = {(0, 0): _near(kind, 0, 0, first, "fall"), (2, 2): _near(kind, 2, 2, last, "rise")}
            ok = max(first, last) <= 1
            out[f"{name}_{kind}"] = Case(
                f"{kind}: (0, 0) at {first} and (2, 2) at {last} of the allowance", 0 if ok else 1,
                _both({"clk_a": Cell([_arc_with(kind, pts)])}), {"clk_a": True},
                {("clk_a", c): ok for c in CORNERS},
                {("clk_a", c, kind): (ARC, SLEWS[worst_at[0]], LOADS[worst_at[1]]) for c in CORNERS})
    # units: the same figures written in ps and fF
    for where, frac in (("inside", 0.998), ("past", 1.002)):
        pts = {(0, 0): _near("delay", 0, 0, frac)}
        out[f"units_ps_ff_{where}"] = Case(
            f"time_unit 1ps, capacitive_load_unit (1, ff): delay at (0, 0) {where} the 5 ps term", 0 if frac < 1 else 1,
            _both({"clk_a": Cell([_arc_with("delay", pts)])}), {"clk_a": True},
            {("clk_a", c): frac < 1 for c in CORNERS},
            {("clk_a", c, "delay"): (ARC, SLEWS[0], LOADS[0]) for c in CORNERS}, time_unit="1ps", cap_unit="ff")
    # inputs the gate cannot judge
    ok_cells = _both({"clk_a": Cell([Arc()])})
    out["missing_file"] = Case("no ss file", 2, {"tt_3p30v_25c": ok_cells["tt_3p30v_25c"]}, {"clk_a": True},
                               error="missing Liberty file")
    out["garbled_file"] = Case("ss file cut before its last brace", 2, ok_cells, {"clk_a": True},
                               error="garbled Liberty file", edit=lambda t: t.rstrip().rstrip("}"))
    out["garbled_number"] = Case("a table value that is not a number", 2, ok_cells, {"clk_a": True},
                                 error="not a list of numbers",
                                 edit=lambda t: t.replace('            "', '            "zz', 1))
    out["missing_table"] = Case("clk_a has no cell_fall", 2,
                                _both({"clk_a": Cell([Arc(values={"cell_fall": None})])}), {"clk_a": True},
                                error="0 cell_fall tables")
    out["unequal_size"] = Case("cell_fall 3x2, cell_rise 3x3", 2,
                               _both({"clk_a": Cell([Arc(values={"cell_fall": [r[:2] for r in base("delay")]},
                                                         index={"cell_fall": (SLEWS, LOADS[:2])})])}),
                               {"clk_a": True}, error="unequal size")
    out["unequal_index"] = Case("fall_transition's load index differs", 2,
                                _both({"clk_a": Cell([Arc(index={"fall_transition": (SLEWS, [0.001, 0.03, 0.2])})])}),
                                {"clk_a": True}, error="unequal index")
    out["values_do_not_fit"] = Case("cell_rise has 2 rows for 3 slews", 2,
                                    _both({"clk_a": Cell([Arc(values={"cell_rise": base("delay")[:2]})])}),
                                    {"clk_a": True}, error="do not fit")
    out["no_arc"] = Case("clk_a has no timing group", 2, _both({"clk_a": Cell([])}), {"clk_a": True},
                         error="no timing arc")
    out["no_clock_cell"] = Case("no cell has clock: true", 2, ok_cells, {"clk_a": False}, error="no clock cell")
    out["clock_cell_missing"] = Case("clk_b (clock: true) is not in the files", 2, ok_cells,
                                     {"clk_a": True, "clk_b": True}, error="0 cell groups named clk_b")
    out["template_swapped"] = Case("the template gives load as variable_1", 2, ok_cells, {"clk_a": True},
                                   error="template delay_3x3 has variables",
                                   template_vars=("total_output_net_capacitance", "input_net_transition"))
    return out


CASES: dict[str, Case] = {**limit_cases(), **other_cases()}


def write(name: str, outdir: Path) -> Path:
    """Writes case ``name`` into outdir/<name>/ and returns that folder."""
    c = CASES[name]
    d = Path(outdir) / name
    (d / "lib").mkdir(parents=True, exist_ok=True)
    for corner, cells in c.cells.items():
        text = liberty_text(corner, cells, c.time_unit, c.cap_unit, c.template_vars)
        if c.edit and corner == "ss_3p00v_125c":
            text = c.edit(text)
        (d / "lib" / f"unleak_hv_{corner}.lib").write_text(text)
    (d / "library.yaml").write_text(library_yaml(c.clock))
    return d


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: make_cases.py OUTDIR")
        return 2
    for name in CASES:
        write(name, Path(argv[0]))
    print(f"wrote {len(CASES)} cases into {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
