"""Level 4: the kit DRC gate (signoff/drc.py) on the cells, the 3-cell row, the row with fill cells and
the abutment array.

The unleak specification, section "Sign-off": the kit's run_drc.py with --no_density (the full rule
set, extra rules included) reports zero errors on each cell and on an abutment array; a damaged
copy with a spacing cut below the rule is caught. The fill cells: clean alone, between cells and in
the abutment array; a 1-site fill whose ThickGateOx overhang is one grid step short of the built one
fails TGO.f alone; a row whose fill cells are removed fails (the gaps the fill exists for). The gate's own failures: a missing or garbled
input or report, a missing tool, a run past its time-out, one category with an error among clean ones.
"""
from __future__ import annotations

import os
import subprocess
from collections import Counter

import pytest

from cells_support import PY, ROOT, built, env, fault, procs_in, setup_env

setup_env()

from signoff.drc import (DrcError, DrcResult, expected_categories, judge,  # noqa: E402
                         parse_lyrdb, run)
from unleak.kit import RUN_DRC, kit_file, rule  # noqa: E402
from unleak import library  # noqa: E402
from generators.arrays import tap_row_name  # noqa: E402

GRID_NM = int(round(rule("grid") * 1000))   # the kit's manufacturing grid, nm


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


# ---------------------------------------------------------------------------------------------
# the expected category set (stated derivation, see signoff/drc.py)
# ---------------------------------------------------------------------------------------------
def test_expected_set_holds_the_extra_deck_thick_oxide_rules():
    e = expected_categories().names
    for rid in ("tgo.a", "tgo.b", "tgo.c", "tgo.d", "tgo.e", "tgo.f", "gat.a3", "gat.a4", "nw.c1",
                "nw.d1", "nw.e1", "nw.f1", "psd.i1", "psd.j1", "lu.a", "lu.b", "m1.b", "act.b"):
        assert rid in e, rid
    assert not any(n.startswith("ant.") for n in e)
    assert "m1.j" not in e and "afil.g" not in e          # density rules are off under --no_density
    assert "activ_drw_offgrid" in e and "metal1_drw_angle45" in e   # per-layer geometry families


def test_expected_set_exclusions_are_the_stated_ones():
    ex = expected_categories().excluded
    reasons = Counter(ex.values())
    assert set(reasons) <= {"density rule (density.drc, off under --no_density)",
                            "antenna rule (antenna.drc, run only with --antenna)",
                            "written only when the design holds MIM",
                            "written only when the design holds a seal ring",
                            "documented, not written under this id by the deck"}
    not_written = sorted(k for k, v in ex.items() if v.startswith("documented"))
    # what the kit documents but writes under other ids (OffGrid.* per layer, EXT.* as EXTB.*) or
    # not at all (TSV_G.*, PWB.d); a kit change that alters this list must be looked at
    assert all(k.startswith(("OffGrid.", "EXT.", "TSV_G.")) or k == "PWB.d" for k in not_written), not_written
    assert len(expected_categories().names) > 700


# ---------------------------------------------------------------------------------------------
# the report parser and the verdict
# ---------------------------------------------------------------------------------------------
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><categories/></category>
  <category><name>Act.b</name><categories/></category>
 </categories>
 <cells><cell><name>top</name></cell></cells>
 <items>
  {items}
 </items>
</report-database>
"""
ITEM = "<item><category>'{c}'</category><cell>top</cell><values/></item>"


def test_parser_counts_items_per_category(tmp_path):
    p = tmp_path / "a.lyrdb"
    p.write_text(LYRDB.format(items=ITEM.format(c="M1.b") * 2))
    cats, counts = parse_lyrdb(p)
    assert cats == ["M1.b", "Act.b"] and counts == Counter({"M1.b": 2})


@pytest.mark.parametrize("damage", ["truncated", "not_xml", "no_items", "undeclared"])
def test_parser_fails_on_a_garbled_report(tmp_path, damage):
    p = tmp_path / "a.lyrdb"
    text = LYRDB.format(items=ITEM.format(c="M1.b"))
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "not_xml":
        text = "Rule M1.b: 0 error(s)\n"
    elif damage == "no_items":
        text = text.replace("<items>", "").replace("</items>", "")
    elif damage == "undeclared":
        text = LYRDB.format(items=ITEM.format(c="X.y"))
    p.write_text(text)
    with pytest.raises(DrcError):
        parse_lyrdb(p)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError):
        parse_lyrdb(tmp_path / "none.lyrdb")
    res = judge(DrcResult(gds=tmp_path / "x.gds", topcell="x", run_dir=tmp_path, exit_code=0),
                expected={"m1.b"})
    assert not res.passed and "no .lyrdb" in " ".join(res.errors)


def test_missing_category_fails(tmp_path):
    p = tmp_path / "a_full.lyrdb"
    p.write_text(LYRDB.format(items=""))
    ok = judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=0), expected={"m1.b", "act.b"})
    assert ok.passed
    bad = judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=0),
                expected={"m1.b", "act.b", "tgo.a"})
    assert not bad.passed and bad.missing == ["tgo.a"]


def test_exit_code_must_agree_with_the_items(tmp_path):
    p = tmp_path / "a_full.lyrdb"
    p.write_text(LYRDB.format(items=ITEM.format(c="M1.b")))
    r0 = judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=0), expected={"m1.b"})
    assert not r0.passed and any("exit code 0" in e for e in r0.errors)
    p.write_text(LYRDB.format(items=""))
    r1 = judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=1), expected={"m1.b"})
    assert not r1.passed and any("no item" in e for e in r1.errors)


# ---------------------------------------------------------------------------------------------
# kit runs
# ---------------------------------------------------------------------------------------------
# every cell of the library on its own, each comb cell between two taps, the row with fill cells and the
# abutment array
CLEAN = ([(f"{c}.gds", c) for c in library.names()]
         + [("arrays.gds", tap_row_name(c)) for c in library.names("comb")]
         + [("arrays.gds", "row_tap_fill_inv_tap"), ("arrays.gds", "abut_array")])


@pytest.mark.ci_stage(0)
@pytest.mark.parametrize("gds,top", CLEAN, ids=[t for _, t in CLEAN])
def test_clean_layouts_pass_the_kit_drc(bdir, tmp_path, gds, top):
    res = run(bdir / gds, top, tmp_path / top)
    print(res.summary())
    assert res.passed, res.summary()
    assert res.items == 0 and not res.missing and res.exit_code == 0
    assert (tmp_path / top / "drc_summary.txt").read_text().startswith(f"drc {top}: PASS")


@pytest.mark.parametrize("delta,passes", [(-GRID_NM, False), (0, True)], ids=["past_by_one_grid_step", "exactly_the_rule"])
def test_metal1_space_cut_below_the_rule_fails(bdir, tmp_path, delta, passes):
    out = tmp_path / "damaged.gds"
    msg = fault("drc_m1_space.py", bdir / "hv_inv_1.gds", "hv_inv_1", out, "--delta", delta).stdout
    assert f"space to Y {int(round(rule('M1_b') * 1000)) + delta} nm" in msg
    res = run(out, "hv_inv_1", tmp_path / "run")
    print(res.summary())
    assert res.passed is passes, res.summary()
    if not passes:
        assert res.counts.get("M1.b", 0) >= 1 and res.exit_code == 1


@pytest.mark.parametrize("delta,passes", [(-GRID_NM, False), (0, True)], ids=["past_by_one_grid_step", "as_built"])
def test_one_site_fill_thick_oxide_overhang(bdir, tmp_path, delta, passes):
    """hv_fill_1 alone: its ThickGateOx overhangs each side by more than the row's, just enough for the
    kit's TGO.f; one grid step (the kit's grid) less on each side fails TGO.f (and nothing else)."""
    import yaml

    from generators.hv_fill import fill_tgo_overhang
    from generators.row import row

    built_ov = round(yaml.safe_load((bdir / "geometry.yaml").read_text())["cells"]["hv_fill_1"]["tgo_overhang"] * 1000)
    assert built_ov == fill_tgo_overhang(row(), row().site) > row().tgo_ovx
    out = tmp_path / "damaged.gds"
    msg = fault("drc_fill_tgo.py", bdir / "hv_fill_1.gds", "hv_fill_1", out, "--overhang", built_ov + delta).stdout
    assert f"width {row().site + 2 * (built_ov + delta)} nm" in msg
    res = run(out, "hv_fill_1", tmp_path / "run")
    print(res.summary())
    assert res.passed is passes, res.summary()
    if not passes:
        assert set(res.counts) == {"TGO.f"} and res.exit_code == 1, res.summary()


@pytest.mark.parametrize("cell,index,rules", [("hv_fill_1", 0, {"TGO.e"}), (None, None, {"TGO.e", "NW.b1"})],
                         ids=["one_site_gap", "every_fill_removed"])
def test_fill_row_with_fill_removed_fails(bdir, tmp_path, cell, index, rules):
    """row_tap_fill_inv_tap with its first hv_fill_1 removed (a 1-site gap), or with every fill cell
    removed (gaps of 1, 2 and 3 sites): the kit DRC fails on the gaps."""
    src = bdir / "arrays.gds"
    for k, c in enumerate([cell] if cell else ["hv_fill_1", "hv_fill_2"]):
        out = tmp_path / f"damaged{k}.gds"
        args = ["--cell", c] + (["--index", index] if index is not None else [])
        fault("drc_fill_removed.py", src, "row_tap_fill_inv_tap", out, *args)
        src = out
    res = run(src, "row_tap_fill_inv_tap", tmp_path / "run")
    print(res.summary())
    assert not res.passed and res.exit_code == 1, res.summary()
    assert rules <= set(res.counts), res.summary()


def test_missing_gds_fails(tmp_path):
    res = run(tmp_path / "absent.gds", "hv_inv_1", tmp_path / "run")
    assert not res.passed and any("GDS missing" in e for e in res.errors)
    assert (tmp_path / "run" / "drc_summary.txt").read_text().startswith("drc hv_inv_1: FAIL")


def test_missing_topcell_fails(bdir, tmp_path):
    res = run(bdir / "hv_inv_1.gds", "no_such_cell", tmp_path / "run")
    assert not res.passed


def test_cli_exit_codes(bdir, tmp_path):
    p = subprocess.run([PY, "-m", "signoff.drc", "--gds", str(tmp_path / "absent.gds"), "--topcell", "x",
                        "--run-dir", str(tmp_path / "r")], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 1 and "FAIL" in p.stdout


def test_a_run_without_the_extra_deck_fails_the_completeness_check(bdir, tmp_path):
    """The same kit script run with --disable_extra_rules (which the gate never passes) leaves out
    the thick-oxide categories; the gate's judgement of that folder is FAIL."""
    rd = tmp_path / "noextra"
    cmd = [os.environ["PYTHON_EXE"], str(kit_file(RUN_DRC)), f"--path={bdir / 'hv_inv_1.gds'}",
           "--topcell=hv_inv_1", f"--run_dir={rd}", "--no_density", "--density_thr=1", "--disable_extra_rules"]
    p = subprocess.run(cmd, cwd=tmp_path, env=env(), capture_output=True, text=True)
    res = judge(DrcResult(gds=bdir / "hv_inv_1.gds", topcell="hv_inv_1", run_dir=rd, exit_code=p.returncode))
    assert not res.passed
    assert {"tgo.a", "gat.a3", "nw.d1", "psd.j1"} <= set(res.missing)


def test_missing_kit_python_fails(bdir, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    res = run(bdir / "hv_tap.gds", "hv_tap", tmp_path / "run")
    assert not res.passed and any("PYTHON_EXE" in e for e in res.errors)


def test_missing_klayout_fails(bdir, tmp_path, monkeypatch):
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    res = run(bdir / "hv_tap.gds", "hv_tap", tmp_path / "run")
    assert not res.passed and any("klayout is not on PATH" in e for e in res.errors), res.summary()


def test_a_run_past_its_time_out_fails_and_leaves_nothing_running(bdir, tmp_path):
    """A run of about 10 s cut at 2 s: FAIL, and the kit script and the KLayout it started are gone
    (signoff/proc.py kills the whole process group)."""
    res = run(bdir / "hv_tap.gds", "hv_tap", tmp_path / "run", timeout_s=2)
    assert not res.passed and any("did not finish within 2 s" in e for e in res.errors), res.summary()
    assert procs_in(tmp_path / "run", wait_s=5) == []


@pytest.mark.parametrize("where", ["first", "last"])
def test_one_category_with_an_item_among_clean_ones_fails(tmp_path, where):
    """Several declared categories, one item in exactly one of them (the first or the last declared),
    the kit script's exit 1: FAIL, with that one category counted."""
    cats = ["M1.b", "Act.b", "TGO.a", "NW.d1"]
    hit = cats[0] if where == "first" else cats[-1]
    p = tmp_path / "a_full.lyrdb"
    decl = "".join(f"<category><name>{c}</name><categories/></category>" for c in cats)
    p.write_text(LYRDB.format(items=ITEM.format(c=hit)).replace(
        "<category><name>M1.b</name><categories/></category>\n  <category><name>Act.b</name><categories/></category>",
        decl))
    exp = {c.lower() for c in cats}
    res = judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=1), expected=exp)
    assert not res.passed and res.counts == Counter({hit: 1}) and res.items == 1 and not res.errors
    assert f"violation {hit}: 1" in res.summary()
    p.write_text(LYRDB.format(items="").replace(
        "<category><name>M1.b</name><categories/></category>\n  <category><name>Act.b</name><categories/></category>",
        decl))
    assert judge(DrcResult(gds=p, topcell="t", run_dir=tmp_path, exit_code=0), expected=exp).passed
