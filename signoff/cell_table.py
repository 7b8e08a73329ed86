"""The README cell table: per cell and corner, the cell's area, input capacitance, delays, output
transitions and leakage, beside the same figures of three of the kit's own 1.2 V cells.

    python -m signoff.cell_table --lib-dir DIR --lef LEF [--out FILE] [--per-cell] [--library YAML]
                                 [--corners YAML]

Figures (all read by signoff/libtables.py on the parse of signoff/resim/libread.py):
  area               the SIZE of the cell's MACRO in the LEF (um^2); the kit cells: the kit's LEF
  input capacitance  the input pin's `capacitance` (fF), converted from the file's capacitive_load_unit
  cell_rise, cell_fall, rise_transition, fall_transition
                     at one input transition and one output load: the block's, block/constraints.yaml
                     io.input_transition (0.5 ns) and io.output_load (0.02 pF) (the unleak
                     specification, section "The block"); bilinear interpolation of the NLDM tables
                     inside their index range (a point outside the range is an error, never an
                     extrapolation); ps, converted from the file's time_unit
  leakage            of the cell's leakage_power states (pW, converted from the file's
                     leakage_power_unit): their mean (every state equally likely) and the greatest state.
                     The files' own cell_leakage_power is not used: the kit writes the mean of its states
                     there, this library the greatest, so the states are read for both.
The library's cells come from config/library.yaml (every kind; tap and fill cells have no input pin,
timing arc or leakage state in their Liberty, shown as "-"), at every corner of config/corners.yaml;
their Liberty files are DIR/unleak_hv_<liberty_name>.lib (the flow's RUN/lib), or with --per-cell
DIR/<cell>/<cell>__<liberty_name>.lib. The kit cells (KIT_CELLS) are read from the kit's typical
Liberty file (KIT_LIBERTY: the typical file of the kit's LibreLane configuration; the kit also ships a
typical file at 1.50 V); its voltage and temperature are stated from the file's nom_voltage and
nom_temperature.

Writes the Markdown table (to --out, or stdout), naming the command and the files it read. Exit 0 on a
complete table; 2 with one line on a missing or garbled file, a missing cell, pin, table or figure, or a
point outside a table's range.
"""
from __future__ import annotations

import argparse
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from signoff import libtables as lt
from signoff.resim.libread import Node, ResimError

ROOT = Path(__file__).resolve().parent.parent
# The kit's typical Liberty: the one its LibreLane configuration (libs.tech/librelane/config.tcl) lists
# for its typical corner (the kit ships a second typical file, at 1.50 V).
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"      # relative to the kit
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_buf_8")
TIMING = lt.DELAY + lt.TRANSITION


class CellTableError(RuntimeError):
    """The table cannot be written; the message is one line."""


@dataclass
class Figures:
    """One row: area um^2; capacitance pF; times ns; leakage pW. None: the cell has no such figure."""
    cell: str
    corner: str
    area: float
    capacitance: float | None
    timing: dict[str, float] | None
    leak_mean: float | None
    leak_greatest: float | None


def greatest(values: list[float]) -> float:
    """The largest of the values (the leakage state that leaks most)."""
    if not values:
        raise CellTableError("no value to take the greatest of")
    best = values[0]
    for v in values[1:]:
        if v > best:
            best = v
    return best


def mean(values: list[float]) -> float:
    if not values:
        raise CellTableError("no value to take the mean of")
    return sum(values) / len(values)


def figures(lib: Node, path: Path, cell: str, corner: str, area: float, slew_ns: float, load_pf: float,
            required: bool = True) -> Figures:
    """The figures of one cell in one parsed Liberty file, at input transition ``slew_ns`` and output load
    ``load_pf``. With ``required`` the cell must have one input pin, one timing arc and leakage states;
    without it (tap, fill) figures the file lacks are None."""
    where = f"{path}: cell {cell}"
    node = lt.cell(lib, cell, path)
    to_ns, to_pf, to_pw = lt.time_ns(lib, path), lt.cap_pf(lib, path), lt.leakage_pw(lib, path)
    inputs = [p for p in node.sub("pin") if p.simple.get("direction", "").strip('"') == "input"]
    arcs = lt.arcs(lib, node, where)
    states = node.sub("leakage_power")
    if required or inputs or arcs:
        if len(inputs) != 1 or len(arcs) != 1:
            raise CellTableError(f"{where}: wants one input pin and one timing arc, has {len(inputs)} and {len(arcs)}")
        arc = arcs[0]
        if arc.related != inputs[0].args[0]:
            raise CellTableError(f"{where}: arc {arc.label} is not related to the input pin {inputs[0].args[0]}")
        if "capacitance" not in inputs[0].simple:
            raise CellTableError(f"{where}: input pin {inputs[0].args[0]} has no capacitance")
        try:
            cap = float(inputs[0].simple["capacitance"].strip('"')) * to_pf
        except ValueError:
            raise CellTableError(f"{where}: capacitance of pin {inputs[0].args[0]} is not a number") from None
        # index_1 in the file's time unit, index_2 in its capacitance unit
        timing = {k: lt.bilinear(arc.table(k, where), slew_ns / to_ns, load_pf / to_pf, f"{where}: {k}") * to_ns
                  for k in TIMING}
    else:
        cap, timing = None, None
    if required or states:
        try:
            vals = [float(s.simple["value"].strip('"')) * to_pw for s in states]
        except (KeyError, ValueError):
            raise CellTableError(f"{where}: a leakage_power group without a numeric value") from None
        if not vals:
            raise CellTableError(f"{where}: no leakage_power state")
        lm, lg = mean(vals), greatest(vals)
    else:
        lm = lg = None
    return Figures(cell, corner, area, cap, timing, lm, lg)


def lef_area(cell: str, lef: Path) -> float:
    """um^2 from the SIZE of the cell's MACRO (the characterizer's reader)."""
    from signoff.charlib import config
    try:
        return config.lef_area(cell, Path(lef))
    except config.CharError as e:
        raise CellTableError(str(e)) from None


def point() -> tuple[float, float]:
    """(input transition ns, output load pF): the block's, from block/constraints.yaml."""
    from block import constraints
    try:
        c = constraints.load()
    except constraints.ConstraintError as e:
        raise CellTableError(str(e)) from None
    return float(c["io"]["input_transition"]), float(c["io"]["output_load"])


def show(p: Path) -> str:
    """A path as the table names it: relative to the repository, or under $PDK_ROOT; never a machine path."""
    p = Path(p)
    q = p.resolve()
    root = os.environ.get("PDK_ROOT")
    if root and q.is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(q.relative_to(Path(root).resolve()))
    if q.is_relative_to(ROOT):
        return str(q.relative_to(ROOT))
    return p.name if p.is_absolute() else str(p)


def thresholds(lib: Node, path: Path) -> str:
    """The file's measurement thresholds (slews and delays), as the table states them for each file read."""
    keys = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall")
    try:
        v = {k: lib.num(k) for k in keys}
        derate = lib.num("slew_derate_from_library") if "slew_derate_from_library" in lib.simple else 1.0
    except ResimError as e:
        raise CellTableError(f"{path}: {e}") from None
    slews = sorted({(v[f"slew_lower_threshold_pct_{e}"], v[f"slew_upper_threshold_pct_{e}"]) for e in ("rise", "fall")})
    delays = sorted({v[k] for k in keys[4:]})
    return (f"slews {', '.join(f'{a:g}-{b:g} %' for a, b in slews)} (slew_derate_from_library {derate:g}), "
            f"delays at {', '.join(f'{d:g}' for d in delays)} %")


def _f(x: float | None, scale: float, fmt: str) -> str:
    return "-" if x is None else format(x * scale, fmt)


def row(fg: Figures, library_label: str) -> str:
    t = fg.timing or {}
    cells = [f"`{fg.cell}`", library_label, _f(fg.area, 1, ".2f"), _f(fg.capacitance, 1e3, ".3g"),
             *(_f(t.get(k), 1e3, ".1f") for k in TIMING), _f(fg.leak_mean, 1, ".4g"), _f(fg.leak_greatest, 1, ".4g")]
    return "| " + " | ".join(cells) + " |"


HEADER = ("| cell | corner | area (um^2) | input capacitance (fF) | cell_rise (ps) | cell_fall (ps) | "
          "rise_transition (ps) | fall_transition (ps) | leakage, mean of states (pW) | "
          "leakage, greatest state (pW) |")


def build(lib_dir: Path, lef: Path, per_cell: bool = False, library_yaml: Path | None = None,
          corners_yaml: Path | None = None, command: str = "python -m signoff.cell_table") -> str:
    from signoff.charlib import config
    from unleak import kit, library
    try:
        cells = library.load(library_yaml) if library_yaml else library.load()
        corners = config.corners(corners_yaml) if corners_yaml else config.corners()
        kit_lib_path, kit_lef = kit.kit_file(KIT_LIBERTY), kit.kit_file(KIT_LEF)
    except (library.LibraryError, config.CharError, kit.KitError) as e:
        raise CellTableError(str(e)) from None
    if not Path(lef).is_file():
        raise CellTableError(f"missing LEF: {lef}")
    slew, load = point()
    rows, read = [], []
    loaded: dict[Path, Node] = {}
    for name, c in cells.items():
        area = lef_area(name, lef)
        for corner in corners.values():
            path = lt.library_file(lib_dir, corner.liberty_name, name, per_cell)
            if path not in loaded:
                loaded[path] = lt.load(path)
                read.append(path)
            fg = figures(loaded[path], path, name, corner.liberty_name, area, slew, load, required=c.kind == "comb")
            rows.append(row(fg, corner.liberty_name))
    kit_lib = lt.load(kit_lib_path)
    try:
        kv, kt = kit_lib.num("nom_voltage"), kit_lib.num("nom_temperature")
    except ResimError as e:
        raise CellTableError(f"{kit_lib_path}: {e}") from None
    klabel = f"kit typical, {kv:g} V, {kt:g} C"
    for name in KIT_CELLS:
        fg = figures(kit_lib, kit_lib_path, name, klabel, lef_area(name, kit_lef), slew, load)
        rows.append(row(fg, klabel))
    lines = [
        "# unleak cell table",
        "",
        f"Written by `{command}`; regenerate, do not edit.",
        "",
        f"Figures at input transition {slew:g} ns and output load {load:g} pF (the block's: block/constraints.yaml "
        f"io.input_transition and io.output_load, the unleak specification, section \"The block\"), by bilinear "
        f"interpolation of each cell's NLDM tables inside their index range. Area: the LEF SIZE. Input "
        f"capacitance: the input pin's `capacitance`. Leakage: the cell's `leakage_power` states, their mean "
        f"(every state equally likely) and the greatest; the files' `cell_leakage_power` is not used (the kit "
        f"writes the mean of its states there, this library the greatest). Units converted from each file's "
        f"`time_unit`, `capacitive_load_unit` and `leakage_power_unit`. \"-\": the cell's Liberty has no input "
        f"pin, timing arc or leakage state (tap and fill cells).",
        "",
        HEADER,
        "|" + "---|" * HEADER.count(" | ") + "---|",
        *rows,
        "",
        "Files read:",
        "",
        *(f"- `{show(p)}` (this library; {thresholds(loaded[p], p)})" for p in read),
        f"- `{show(lef)}` (this library's LEF)",
        f"- `{show(kit_lib_path)}` (the kit's sg13g2_stdcell: the typical file that the kit's LibreLane "
        f"configuration lists; its "
        f"nom_voltage {kv:g} V and nom_temperature {kt:g} C; units time_unit {kit_lib.get('time_unit')}, "
        f"capacitive_load_unit ({', '.join(kit_lib.complex['capacitive_load_unit'][0])}), leakage_power_unit "
        f"{kit_lib.get('leakage_power_unit')}; {thresholds(kit_lib, kit_lib_path)})",
        f"- `{show(kit_lef)}` (the kit's LEF)",
    ]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.cell_table", description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, required=True, help="folder of unleak_hv_<liberty_name>.lib (RUN/lib)")
    ap.add_argument("--lef", type=Path, required=True, help="the library's LEF (RUN/lef/unleak_hv.lef)")
    ap.add_argument("--out", type=Path, help="Markdown file (default: stdout)")
    ap.add_argument("--per-cell", action="store_true", help="read DIR/<cell>/<cell>__<liberty_name>.lib")
    ap.add_argument("--library", type=Path, help="the library's cell list (default config/library.yaml)")
    ap.add_argument("--corners", type=Path, help="corners (default config/corners.yaml)")
    a = ap.parse_args(argv)
    words = ["python", "-m", "signoff.cell_table", "--lib-dir", show(a.lib_dir), "--lef", show(a.lef)]
    if a.out:
        words += ["--out", show(a.out)]
    if a.per_cell:
        words.append("--per-cell")
    for opt, v in (("--library", a.library), ("--corners", a.corners)):
        if v:
            words += [opt, show(v)]
    try:
        text = build(a.lib_dir, a.lef, a.per_cell, a.library, a.corners, shlex.join(words))
    except (CellTableError, lt.TableError) as e:
        print(" ".join(f"signoff.cell_table: error: {e}".split()))
        return 2
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
        print(f"wrote {a.out}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
