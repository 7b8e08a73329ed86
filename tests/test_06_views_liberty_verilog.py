"""Verilog models: generated from the Liberty, committed text equal to the regenerated one, and the
models simulated with Icarus Verilog (both output levels, the specify delays)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from signoff.charlib import config, liberty, verilog
from signoff.charlib.config import CharError
from unleak import library

CELLS = library.names()           # config/library.yaml
COMB = library.names("comb")

ROOT = Path(__file__).resolve().parent.parent
pytestmark = pytest.mark.ci_stage(0)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_verilog_equals_regenerated(cell):
    path = ROOT / "cells" / cell / f"{cell}.v"
    assert path.is_file(), f"missing {path}"
    assert path.read_text() == verilog.model(cell)


def test_specify_delays_are_the_typical_table_values_at_the_stated_point():
    s = config.setup()
    vp = s["verilog_point"]
    corner = config.corners()[vp["corner"]]
    lib = liberty.read(config.liberty_path("hv_inv_1", corner))
    cell = [g for g in lib.groups("cell") if g.args == ["hv_inv_1"]][0]
    timing = [g for g in cell.groups("pin") if g.args == ["Y"]][0].groups("timing")[0]
    want = {}
    for kind in ("cell_rise", "cell_fall"):
        i1, i2, vals = liberty.table_values(timing.groups(kind)[0])
        want[kind] = vals[i1.index(float(vp["slew_ns"]))][i2.index(float(vp["load_pf"]))]
    text = (ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v").read_text()
    m = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert m
    assert float(m.group(1)) == pytest.approx(want["cell_rise"], abs=0.0005)
    assert float(m.group(2)) == pytest.approx(want["cell_fall"], abs=0.0005)
    # the block's input transition and output load (the unleak specification, section "The block")
    assert (float(vp["slew_ns"]), float(vp["load_pf"])) == (0.5, 0.02)


@pytest.mark.parametrize("cell", COMB)
def test_specify_delays_of_every_comb_cell_are_its_typical_table_at_the_stated_point(cell):
    """Where the cell's load index holds the point's load (every drive-1 cell), the delay is the table
    value; a cell of drive D > 1 whose loads are scaled by D (signoff.charlib.config.load_index) has the
    point between two of them and the delay is the table's linear interpolation there (as STA reads it)."""
    s = config.setup()
    vp = s["verilog_point"]
    lc = library.cells()[cell]
    corner = config.corners()[vp["corner"]]
    lib = liberty.read(config.liberty_path(cell, corner))
    c = [g for g in lib.groups("cell") if g.args == [cell]][0]
    timing = [g for g in c.groups("pin") if g.args == [lc.output]][0].groups("timing")[0]
    slew, load = float(vp["slew_ns"]), float(vp["load_pf"])
    want = {}
    for kind in ("cell_rise", "cell_fall"):
        i1, i2, vals = liberty.table_values(timing.groups(kind)[0])
        assert i2 == config.load_index(cell, s)
        row = vals[i1.index(slew)]
        if load in i2:
            want[kind] = row[i2.index(load)]
        else:
            assert lc.drive > 1 and i2[0] < load < i2[-1]
            k = max(j for j, x in enumerate(i2) if x < load)
            want[kind] = row[k] + (row[k + 1] - row[k]) * (load - i2[k]) / (i2[k + 1] - i2[k])
    text = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    m = re.search(rf"\({lc.input} => {lc.output}\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert m, text
    assert float(m.group(1)) == pytest.approx(want["cell_rise"], abs=0.0005)
    assert float(m.group(2)) == pytest.approx(want["cell_fall"], abs=0.0005)
    sign = "~" if lc.function.startswith("!") else ""
    assert f"assign {lc.output} = {sign}{lc.input};" in text


def test_verilog_writer_refuses_a_load_outside_the_table_or_off_a_drive1_index(tmp_path):
    """hv_buf_4's table loads with the point's load (0.02 pF) moved below the first one: refused; the
    inverter's table with its 0.02 pF load moved: refused (its set-up puts the point on its index)."""
    s = config.setup()
    vp = s["verilog_point"]
    src = config.liberty_path("hv_buf_4", config.corners()[vp["corner"]]).read_text()
    idx = ", ".join(f"{x:g}" for x in config.load_index("hv_buf_4", s))
    assert src.count(f'index_2 ("{idx}")') >= 2
    moved = ", ".join(f"{x:g}" for x in [0.03] + config.load_index("hv_buf_4", s)[1:])
    (tmp_path / "out.lib").write_text(src.replace(f'index_2 ("{idx}")', f'index_2 ("{moved}")'))
    with pytest.raises(CharError, match="outside the table loads"):
        verilog.model("hv_buf_4", tmp_path / "out.lib")
    inv = config.liberty_path("hv_inv_1", config.corners()[vp["corner"]]).read_text()
    i_idx = ", ".join(f"{x:g}" for x in config.load_index("hv_inv_1", s))
    i_moved = i_idx.replace("0.02", "0.03")
    assert i_moved != i_idx
    (tmp_path / "inv.lib").write_text(inv.replace(f'index_2 ("{i_idx}")', f'index_2 ("{i_moved}")'))
    with pytest.raises(CharError, match="not a table index"):
        verilog.model("hv_inv_1", tmp_path / "inv.lib")


def test_verilog_writer_fails_without_its_liberty(tmp_path):
    with pytest.raises(CharError):
        verilog.model("hv_inv_1", tmp_path / "absent.lib")
    src = config.liberty_path("hv_inv_1", config.corners()["tt"]).read_text()
    (tmp_path / "grid.lib").write_text(src.replace('index_1 ("0.05, 0.2, 0.5, 1, 1.5")', 'index_1 ("0.05, 0.2, 0.6, 1, 1.5")'))
    with pytest.raises(CharError, match="not a table index"):
        verilog.model("hv_inv_1", tmp_path / "grid.lib")
    (tmp_path / "cut.lib").write_text(src[:3000])
    with pytest.raises(CharError):
        verilog.model("hv_inv_1", tmp_path / "cut.lib")


def _testbench() -> str:
    """One instance of each comb cell of the library on one input, the tap and fill cells, and the
    time each output last changed; levels after each settle, edge times after each input edge."""
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg a;", "  real t_in;"]
    for k, c in enumerate(COMB):
        lc = library.cells()[c]
        lines += [f"  wire o{k};", f"  real t{k};", f"  {c} u{k} (.{lc.input}(a), .{lc.output}(o{k}));",
                  f"  always @(o{k}) t{k} = $realtime;"]
    for c in CELLS:
        if c not in COMB:
            lines.append(f"  {c} i_{c} (.VDD(), .VSS());")
    show = [f'    $display("LEVEL {c} A=%b OUT=%b", a, o{k});' for k, c in enumerate(COMB)]
    edge = [f'    $display("EDGE {c} %0.4f", t{k} - t_in);' for k, c in enumerate(COMB)]
    lines += ["  initial begin", "    a = 1'b0;", "    #10;"] + show
    for v in ("1'b1", "1'b0"):
        lines += [f"    t_in = $realtime; a = {v};", "    #10;"] + show + edge
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def test_verilog_models_simulate_both_levels_and_the_specify_delays(tmp_path):
    """Every cell's model compiles; each comb cell's output follows its function at both levels, and
    each output edge comes its specify delay after the input edge (an inverter's output falls on a
    rising input: the fall delay; a buffer's rises: the rise delay)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"
    (tmp_path / "tb.v").write_text(_testbench())
    models = [ROOT / "cells" / c / f"{c}.v" for c in CELLS]
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v")]
                   + [str(p) for p in models], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True).stdout
    for c in COMB:
        lc = library.cells()[c]
        inverting = lc.function.startswith("!")
        levels = re.findall(rf"LEVEL {c} A=(\S) OUT=(\S)", out)
        want = [(a, str(int(a == "0") if inverting else a)) for a in ("0", "1", "0")]
        assert levels == want, (c, out)
        edges = [float(x) for x in re.findall(rf"EDGE {c} ([0-9.]+)", out)]
        m = re.search(rf"\({lc.input} => {lc.output}\) = \(([0-9.]+), ([0-9.]+)\);",
                      (ROOT / "cells" / c / f"{c}.v").read_text())
        rise, fall = float(m.group(1)), float(m.group(2))
        # input rises, then falls
        assert edges == pytest.approx([fall, rise] if inverting else [rise, fall], abs=1e-4), (c, out)
