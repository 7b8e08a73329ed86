"""Verilog models of the unleak cells, their specify delays taken from the Liberty.

    python -m signoff.charlib.verilog --cell hv_inv_1 --out FILE     one model
    python -m signoff.charlib.verilog --all --update-cells           cells/<cell>/<cell>.v for every cell
    python -m signoff.charlib.verilog --all --out DIR                DIR/<cell>.v

A one-input cell gets `assign` of its Liberty function and a specify path whose rise and fall delays
are the Liberty cell_rise and cell_fall values at the point charlib.yaml's `verilog_point` names (a
corner, an input slew and a load), rounded to 1 ps. The slew must be a table index. The load is a table
index of a drive-1 cell, and where the cell's load index (signoff.charlib.config.load_index) holds it,
the table must hold it too. A cell of drive D has its table loads scaled by D (charlib.yaml,
load_index_pf_drive1), so for D > 1 the point's load lies between two table loads and the value is the
table's linear interpolation between them at the slew index (a table_lookup table as STA reads it);
a load outside the table's loads is refused. A tap or fill cell gets an empty module with its supply pins.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from unleak.kit import KitError

from . import config, liberty
from .config import CharError


def _function(expr: str, pin: str) -> str:
    f = expr.replace(" ", "")
    if f in (f"!{pin}", f"!({pin})"):
        return f"~{pin}"
    if f in (pin, f"({pin})"):
        return pin
    raise CharError(f"function '{expr}' is not a one-input buffer or inverter of '{pin}'")


def _grid_index(values: list[float], x: float, what: str) -> int:
    for k, v in enumerate(values):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise CharError(f"verilog_point {what} {x} is not a table index {values}")


def _at_load(loads: list[float], row: list[float], x: float) -> tuple[float, tuple[float, float] | None]:
    """The row's value at load ``x``: exact at a table load, else linear between the two table loads
    around it (returned with the value); a load outside the table's loads raises CharError."""
    for k, v in enumerate(loads):
        if abs(v - x) <= 1e-9 * max(1.0, abs(x)):
            return row[k], None
    for k in range(len(loads) - 1):
        lo, hi = loads[k], loads[k + 1]
        if lo < x < hi:
            return row[k] + (row[k + 1] - row[k]) * (x - lo) / (hi - lo), (lo, hi)
    raise CharError(f"verilog_point load_pf {x} lies outside the table loads {loads}")


def model(cell: str, lib_file: Path | None = None) -> str:
    s = config.setup()
    cs = config.cell_setup(cell, s)
    supply, ground = config.supply_nets()
    if cs["kind"] in ("tap", "fill"):
        return (f"// {cell}: no logic; supply pins only. Written by signoff.charlib.verilog; regenerate, do not edit.\n"
                f"`timescale 1ns/1ps\n`celldefine\nmodule {cell} (\n    inout {supply},\n    inout {ground}\n);\n"
                f"endmodule\n`endcelldefine\n")
    vp = s["verilog_point"]
    corner = config.corners()[str(vp["corner"])]
    lib_file = lib_file or config.liberty_path(cell, corner)
    lib = liberty.read(lib_file)
    cells = [g for g in lib.groups("cell") if g.args == [cell]]
    if len(cells) != 1:
        raise CharError(f"{lib_file}: {len(cells)} cells named {cell}")
    c = cells[0]
    pins = {g.args[0]: g for g in c.groups("pin")}
    a, y = str(cs["input"]), str(cs["output"])
    if a not in pins or y not in pins:
        raise CharError(f"{lib_file}: cell {cell} lacks pin {a} or {y}")
    func = pins[y].attr("function").strip('"')
    timing = pins[y].groups("timing")
    if len(timing) != 1:
        raise CharError(f"{lib_file}: {cell} pin {y} has {len(timing)} timing groups")
    delays = {}
    between = set()
    for kind in ("cell_rise", "cell_fall"):
        tabs = timing[0].groups(kind)
        if len(tabs) != 1:
            raise CharError(f"{lib_file}: {cell} has {len(tabs)} {kind} tables")
        i1, i2, vals = liberty.table_values(tabs[0])
        i = _grid_index(i1, float(vp["slew_ns"]), "slew_ns")
        if any(abs(v - float(vp["load_pf"])) <= 1e-9 for v in config.load_index(cell, s)):
            # the cell's set-up puts the point on its load index: the table must hold it
            delays[kind], span = vals[i][_grid_index(i2, float(vp["load_pf"]), "load_pf")], None
        else:
            delays[kind], span = _at_load(i2, vals[i], float(vp["load_pf"]))
        between.add(span)
    if len(between) != 1:
        raise CharError(f"{lib_file}: {cell} cell_rise and cell_fall have different load indices")
    span = between.pop()
    how = "" if span is None else f"\n// linear between the table loads {span[0]:g} and {span[1]:g} pF (drive-scaled),"
    rel = lib_file.relative_to(config.ROOT) if lib_file.is_relative_to(config.ROOT) else lib_file.name
    return (
        f"// {cell}: functional model; specify delays from the Liberty {config.library_name(corner)}\n"
        f"// ({rel}): cell_rise and cell_fall at input slew {vp['slew_ns']} ns, load {vp['load_pf']} pF,{how}\n"
        f"// rounded to 1 ps. Written by signoff.charlib.verilog; regenerate, do not edit.\n"
        f"`timescale 1ns/1ps\n`celldefine\n"
        f"module {cell} (\n"
        f"`ifdef USE_POWER_PINS\n    inout {supply},\n    inout {ground},\n`endif\n"
        f"    input {a},\n    output {y}\n);\n"
        f"  assign {y} = {_function(func, a)};\n"
        f"  specify\n"
        f"    ({a} => {y}) = ({delays['cell_rise']:.3f}, {delays['cell_fall']:.3f});\n"
        f"  endspecify\n"
        f"endmodule\n`endcelldefine\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m signoff.charlib.verilog", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append")
    ap.add_argument("--all", action="store_true")
    ap.add_argument("--out", type=Path, help="a file (one --cell) or a folder (--all)")
    ap.add_argument("--update-cells", action="store_true", help="write cells/<cell>/<cell>.v")
    ap.add_argument("--liberty", type=Path, help="Liberty to read (one --cell; default the committed typical file)")
    a = ap.parse_args(argv)
    try:
        s = config.setup()
        cells = list(s["cells"]) if a.all else (a.cell or [])
        if not cells:
            raise CharError("name a --cell or give --all")
        for c in cells:
            text = model(c, a.liberty)
            if a.update_cells:
                path = config.CELLS_DIR / c / f"{c}.v"
            elif a.out and (a.all or len(cells) > 1):
                path = a.out / f"{c}.v"
            elif a.out:
                path = a.out
            else:
                raise CharError("give --out or --update-cells")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
        return 0
    except (CharError, KitError, OSError) as e:
        print(f"signoff.charlib.verilog: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
