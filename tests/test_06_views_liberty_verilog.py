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

ROOT = Path(__file__).resolve().parent.parent
pytestmark = pytest.mark.ci_stage(0)


@pytest.mark.parametrize("cell", ["hv_inv_1", "hv_tap", "hv_fill_1", "hv_fill_2"])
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


TB = """`timescale 1ns/1ps
module tb;
  reg a;
  wire y;
  hv_inv_1 dut (.A(a), .Y(y));
  hv_tap tap (.VDD(), .VSS());
  hv_fill_1 fill1 (.VDD(), .VSS());
  hv_fill_2 fill2 (.VDD(), .VSS());
  real t_in;
  initial begin
    a = 1'b0;
    #10 $display("LEVEL A=%b Y=%b", a, y);
    t_in = $realtime; a = 1'b1;
    @(y) $display("EDGE fall %0.4f", $realtime - t_in);
    #10 $display("LEVEL A=%b Y=%b", a, y);
    t_in = $realtime; a = 1'b0;
    @(y) $display("EDGE rise %0.4f", $realtime - t_in);
    #10 $display("LEVEL A=%b Y=%b", a, y);
    $finish;
  end
endmodule
"""


def test_verilog_models_simulate_both_levels_and_the_specify_delays(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"
    (tmp_path / "tb.v").write_text(TB)
    inv = ROOT / "cells" / "hv_inv_1" / "hv_inv_1.v"
    others = [ROOT / "cells" / c / f"{c}.v" for c in ("hv_tap", "hv_fill_1", "hv_fill_2")]
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(tmp_path / "tb.v"), str(inv)]
                   + [str(p) for p in others], check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True).stdout
    levels = re.findall(r"LEVEL A=(\S) Y=(\S)", out)
    assert levels == [("0", "1"), ("1", "0"), ("0", "1")], out
    edges = dict(re.findall(r"EDGE (rise|fall) ([0-9.]+)", out))
    m = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", inv.read_text())
    assert float(edges["rise"]) == pytest.approx(float(m.group(1)), abs=1e-4)
    assert float(edges["fall"]) == pytest.approx(float(m.group(2)), abs=1e-4)
