"""Gates of the routed block, each on small inputs: the router-result reader, the merge step, the LVS
schematic writer, the STA report reader, the row coverage check and the block netlist. (The DRC and LVS
verdicts are the project's kit gates signoff.drc and signoff.lvs, with their own tests.)

Each gate: its input removed or garbled fails; a case just past its limit fails and one just inside
passes. Inputs are the own cases in tests/cases/block/ or written here into tmp_path.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from block import constraints as cons
from block import lvs, merge, netlist, pnr, rows, sta
from unleak import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
pytestmark = pytest.mark.ci_stage(0)


# ---------------------------------------------------------------- router result
@pytest.fixture()
def route_log() -> str:
    return (CASES / "route_log_pass.txt").read_text()


def test_route_pass(route_log, tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    assert pnr.route_result(route_log, rpt) == (0, 0)
    assert pnr.route_ok(route_log, rpt)


def test_route_one_violation_fails(route_log, tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    past = route_log.replace("Number of violations = 0.", "Number of violations = 1.").replace(
        "detailed_route_num_drvs 0", "detailed_route_num_drvs 1")
    assert pnr.route_result(past, rpt)[0] == 1
    assert not pnr.route_ok(past, rpt)


def test_route_count_line_missing_fails(route_log, tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    no_count = "\n".join(ln for ln in route_log.splitlines() if "DRT-0199" not in ln)
    with pytest.raises(pnr.PnrError):
        pnr.route_result(no_count, rpt)
    no_drvs = "\n".join(ln for ln in route_log.splitlines() if "num_drvs" not in ln)
    with pytest.raises(pnr.PnrError):
        pnr.route_result(no_drvs, rpt)
    with pytest.raises(pnr.PnrError):
        pnr.route_result("", rpt)


def test_route_log_disagreeing_fails(route_log, tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("")
    with pytest.raises(pnr.PnrError):
        pnr.route_result(route_log.replace("detailed_route_num_drvs 0", "detailed_route_num_drvs 2"), rpt)


def test_route_report_missing_or_not_empty_fails(route_log, tmp_path):
    with pytest.raises(pnr.PnrError):
        pnr.route_result(route_log, tmp_path / "absent.rpt")
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("violation type: Short\n")
    assert not pnr.route_ok(route_log, rpt)


# ---------------------------------------------------------------- merge
LEF_TEXT = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE case_site
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END case_site
MACRO case_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_cell 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SITE case_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 3.0 0.58 4.0 ;
    END
  END A
END case_cell
END LIBRARY
"""

DEF_TEXT = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 15120 ) ;
COMPONENTS 2 ;
    - u0 case_cell + PLACED ( 960 0 ) N ;
    - u1 case_cell + PLACED ( 2400 7560 ) FS ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 1440 100 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1440 100 ) ( * 3500 ) ;
END NETS
END DESIGN
"""


def _case_gds(path: Path, with_cell: bool = True) -> Path:
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("case_cell" if with_cell else "other_cell")
    c.shapes(ly.layer(*kit.LAYERS["Metal1"])).insert(db.DBox(0.38, 3.0, 0.58, 4.0))
    c.shapes(ly.layer(*kit.LAYERS["prBoundary"])).insert(db.DBox(0, 0, 0.96, 7.56))
    ly.write(str(path))
    return path


@pytest.fixture()
def merge_case(tmp_path):
    lef = tmp_path / "case.lef"
    lef.write_text(LEF_TEXT)
    d = tmp_path / "case.def"
    d.write_text(DEF_TEXT)
    gds = _case_gds(tmp_path / "cells.gds")
    return {"def": d, "lefs": [kit.kit_file(kit.TECH_LEF), lef], "gds": gds, "out": tmp_path / "merged.gds"}


def test_merge_case_passes(merge_case):
    m = merge.merge(merge_case["def"], merge_case["lefs"], merge_case["gds"], merge_case["out"])
    assert m["instances"] == 2 and m["masters"] == ["case_cell"] and m["pins"] == 1
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(merge_case["out"]))
    top = ly.top_cell()
    assert top.name == "case_top"
    m1 = ly.find_layer(*kit.LAYERS["Metal1"])
    assert not ly.cell("case_cell").shapes(m1).is_empty()  # the GDS content, not the LEF abstract


def test_merge_missing_def_fails(merge_case, tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge(tmp_path / "absent.def", merge_case["lefs"], merge_case["gds"], merge_case["out"])


@pytest.mark.parametrize("cut", ["END DESIGN", "END COMPONENTS", "    - u1 case_cell"])
def test_merge_garbled_def_fails(merge_case, cut):
    text = DEF_TEXT
    if cut.startswith("END"):
        text = text.replace(cut, "")
    else:  # one component line lost: the count no longer matches
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith(cut))
    merge_case["def"].write_text(text)
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], merge_case["lefs"], merge_case["gds"], merge_case["out"])


def test_merge_def_syntax_error_fails(merge_case):
    merge_case["def"].write_text(DEF_TEXT.replace("+ PLACED ( 960 0 ) N ;", "+ PLACED ( 960 ) N ;"))
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], merge_case["lefs"], merge_case["gds"], merge_case["out"])


def test_merge_missing_or_garbled_gds_fails(merge_case, tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], merge_case["lefs"], tmp_path / "absent.gds", merge_case["out"])
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], merge_case["lefs"], bad, merge_case["out"])
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], merge_case["lefs"], empty, merge_case["out"])


def test_merge_cell_absent_from_gds_fails(merge_case, tmp_path):
    other = _case_gds(tmp_path / "other.gds", with_cell=False)
    with pytest.raises(merge.MergeError, match="absent"):
        merge.merge(merge_case["def"], merge_case["lefs"], other, merge_case["out"])


def test_merge_missing_lef_fails(merge_case, tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge(merge_case["def"], [tmp_path / "absent.lef"], merge_case["gds"], merge_case["out"])


# ---------------------------------------------------------------- LVS schematic
DEF_BLOCK = """VERSION 5.8 ;
DESIGN case_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 30240 ) ;
ROW r0 unleak_hv_site 0 0 N DO 4 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - t0 hv_tap + FIXED ( 0 0 ) N ;
    - fill_0_7 hv_fill_1 + SOURCE DIST + PLACED ( 3360 0 ) N ;
    - u0 hv_inv_1 + PLACED ( 960 0 ) N ;
    - u1 hv_inv_1 + PLACED ( 960 7560 ) FS ;
    - u2 hv_inv_1 + PLACED ( 960 15120 ) N ;
END COMPONENTS
PINS 4 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 3 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL ;
    - n1 ( u0 Y ) ( u1 A ) ( u2 A ) + USE SIGNAL ;
    - y ( PIN y ) ( u1 Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def test_lvs_schematic_case(tmp_path):
    from template import template as tpl

    d = tmp_path / "b.def"
    d.write_text(DEF_BLOCK)
    h = round(tpl.load().height * 1000)
    with pytest.raises(lvs.LvsError, match="u2"):  # u2/Y drives no net: the schematic is not written
        lvs.schematic(d, ROOT / "cells", h, tmp_path / "b.cdl")
    d.write_text(DEF_BLOCK.replace("NETS 3 ;", "NETS 4 ;").replace(
        "END NETS", "    - n2 ( u2 Y ) + USE SIGNAL ;\nEND NETS"))
    text = lvs.schematic(d, ROOT / "cells", h, tmp_path / "b.cdl").read_text()
    from unleak.cdl import cell_cdl, port_order

    order = {c: port_order(cell_cdl(c, ROOT / "cells")[1]) for c in ("hv_inv_1", "hv_tap", "hv_fill_1")}
    x = {}
    for ln in text.splitlines():
        if ln.startswith("X"):
            f = ln.split()
            x[f[0]] = dict(zip(order[f[-1]], f[1:-1]))
    # rows 0 (N) and 1 (FS) share the VDD edge at y = h: one NWell net; row 2 (N) has its own
    assert x["Xu0"]["VNW"] == x["Xu1"]["VNW"] == x["Xt0"]["VNW"] == x["Xfill_0_7"]["VNW"] != x["Xu2"]["VNW"]
    # a fill instance (written with "+ SOURCE DIST" by OpenROAD): supplies and body nets only
    assert x["Xfill_0_7"] == {"VDD": "VDD", "VSS": "VSS", "VNW": x["Xu0"]["VNW"], "VSUB": "VSUB"}
    assert {v["VSUB"] for v in x.values()} == {"VSUB"}
    assert (x["Xu0"]["A"], x["Xu0"]["Y"], x["Xu0"]["VDD"], x["Xu0"]["VSS"]) == ("a", "n1", "VDD", "VSS")
    assert (x["Xu2"]["A"], x["Xu2"]["Y"]) == ("n1", "n2")


def test_lvs_schematic_cell_with_other_pin_names(tmp_path):
    """A buffer whose output pin is X (not the inverter's Y) beside an hv_inv_1: each X line takes the
    nets of its own cell's ports, in the order of that cell's *.PININFO."""
    from template import template as tpl

    cells = tmp_path / "cells"
    for c in ("hv_inv_1", "hv_tap", "hv_fill_1"):
        (cells / c).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / c / f"{c}.cdl", cells / c / f"{c}.cdl")
    (cells / "case_buf").mkdir()
    (cells / "case_buf" / "case_buf.cdl").write_text(
        ".SUBCKT case_buf VDD X A VSS VNW VSUB\n*.PININFO A:I X:O VDD:B VSS:B VNW:B VSUB:B\n"
        "XI0 A n VDD VSS VNW VSUB hv_inv_1\nXI1 n X VDD VSS VNW VSUB hv_inv_1\n.ENDS\n"
        + (cells / "hv_inv_1" / "hv_inv_1.cdl").read_text())
    d = tmp_path / "b.def"
    d.write_text(DEF_BLOCK.replace("    - u2 hv_inv_1 + PLACED", "    - u2 case_buf + PLACED").replace(
        "NETS 3 ;", "NETS 4 ;").replace("END NETS", "    - n2 ( u2 X ) + USE SIGNAL ;\nEND NETS"))
    h = round(tpl.load().height * 1000)
    text = lvs.schematic(d, cells, h, tmp_path / "b.cdl").read_text()
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    assert lines["Xu2"][-1] == "case_buf"
    assert lines["Xu2"][1:-1] == ["n1", "n2", "VDD", "VSS", lines["Xu2"][5], "VSUB"]   # A X VDD VSS VNW VSUB
    assert lines["Xu0"][1:3] == ["a", "n1"] and lines["Xu0"][-1] == "hv_inv_1"
    # the buffer's X left unconnected: refused, naming the port
    d.write_text(d.read_text().replace("    - n2 ( u2 X ) + USE SIGNAL ;\n", "").replace("NETS 4 ;", "NETS 3 ;"))
    with pytest.raises(lvs.LvsError, match="port X of u2"):
        lvs.schematic(d, cells, h, tmp_path / "b.cdl")


def test_lvs_schematic_missing_or_truncated_def_fails(tmp_path):
    with pytest.raises(merge.MergeError):
        lvs.schematic(tmp_path / "absent.def", ROOT / "cells", 7560, tmp_path / "b.cdl")
    d = tmp_path / "b.def"
    d.write_text(DEF_BLOCK.replace("END DESIGN", ""))
    with pytest.raises(merge.MergeError):
        lvs.schematic(d, ROOT / "cells", 7560, tmp_path / "b.cdl")
    d.write_text(DEF_BLOCK.replace("SPECIALNETS 2 ;", "SPECIALNETZ 2 ;"))
    with pytest.raises(lvs.LvsError):
        lvs.schematic(d, ROOT / "cells", 7560, tmp_path / "b.cdl")


# ---------------------------------------------------------------- STA report
LIMITS = cons.load()["limits"]
SUPPLY = ["VDD", "VSS"]
CLOCK = ("clk_in", [f"clk_out{k}" for k in range(8)])   # the clock input and outputs of the report case


@pytest.fixture()
def sta_text() -> str:
    return (CASES / "sta_report_pass.txt").read_text()


def _set_worst(text: str, kind: str, value: str) -> str:
    """The worst slack line and the slack of the one reported path of that kind, both set to value."""
    t = re.sub(rf"^worst slack {kind} \S+$", f"worst slack {kind} {value}", text, flags=re.M)
    sec = "setup" if kind == "max" else "hold"
    a = t.index(f"unleak: section {sec}\n")
    b = t.index("unleak: section ", a + 1)
    verdict = "MET" if float(value) >= 0 else "VIOLATED"
    body = re.sub(r"^(\s*)\S+(\s+)slack \((MET|VIOLATED)\)", rf"\g<1>{value}\g<2>slack ({verdict})", t[a:b],
                  flags=re.M)
    return t[:a] + body + t[b:]


def _two_paths(text: str, kind: str, other: str, first: bool) -> str:
    """The report's one path of this kind (setup or hold) and a copy of it with slack `other`, the copy
    placed first or last."""
    a = text.index(f"unleak: section {kind}\n") + len(f"unleak: section {kind}\n")
    b = text.index("unleak: section ", a)
    path = text[a:b]
    copy = re.sub(r"^(\s*)\S+(\s+)slack \((MET|VIOLATED)\)",
                  rf"\g<1>{other}\g<2>slack ({'MET' if float(other) >= 0 else 'VIOLATED'})", path, flags=re.M)
    assert copy != path
    return text[:a] + (copy + path if first else path + copy) + text[b:]


def test_sta_case_passes(sta_text):
    r = sta.judge(sta_text, LIMITS, SUPPLY, *CLOCK)
    assert r["pass"], r["fails"]
    assert r["worst_setup"] > 0 and r["worst_hold"] > 0


@pytest.mark.parametrize("kind", ["max", "min"])
def test_sta_worst_slack_limit(sta_text, kind):
    assert sta.judge(_set_worst(sta_text, kind, "0.0000"), LIMITS, SUPPLY, *CLOCK)["pass"]       # just inside
    assert not sta.judge(_set_worst(sta_text, kind, "-0.0001"), LIMITS, SUPPLY, *CLOCK)["pass"]  # just past


@pytest.mark.parametrize("first", [True, False], ids=["smaller_first", "smaller_last"])
@pytest.mark.parametrize("kind,worst", [("setup", "max"), ("hold", "min")])
def test_sta_worst_slack_is_the_least_of_several_paths(sta_text, kind, worst, first):
    """Two paths of one kind with unequal slacks, in both orders: a worst slack line giving the smaller
    passes; one giving the greater (max taken for min) is refused; a negative smaller one fails."""
    t = _two_paths(sta_text, kind, "1.2345", first)
    assert sta.judge(_set_worst_line(t, worst, "1.2345"), LIMITS, SUPPLY, *CLOCK)["pass"]
    greater = re.search(rf"^worst slack {worst} (\S+)$", sta_text, re.M).group(1)
    assert float(greater) > 1.2345
    with pytest.raises(sta.StaError, match="least"):
        sta.judge(_set_worst_line(t, worst, greater), LIMITS, SUPPLY, *CLOCK)
    t = _two_paths(sta_text, kind, "-0.0001", first)
    r = sta.judge(_set_worst_line(t, worst, "-0.0001"), LIMITS, SUPPLY, *CLOCK)
    assert not r["pass"] and any("violated path" in f for f in r["fails"]), r["fails"]


def _set_worst_line(text: str, kind: str, value: str) -> str:
    return re.sub(rf"^worst slack {kind} \S+$", f"worst slack {kind} {value}", text, flags=re.M)


def test_sta_violated_path_fails(sta_text):
    t = sta_text.replace("slack (MET)", "slack (VIOLATED)", 1)
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


@pytest.mark.parametrize("check", ["max_slew", "max_capacitance", "max_fanout"])
def test_sta_limit_violation_count(sta_text, check):
    t = sta_text.replace(f"unleak: {check}_violations 0", f"unleak: {check}_violations 1")
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


def test_sta_limit_slack_negative_fails(sta_text):
    t = re.sub(r"(max slew\n\nPin .*\n.*\n.*\n-+\nSlack\s+)\S+ \(MET\)", r"\g<1>-0.0001 (VIOLATED)", sta_text)
    assert t != sta_text
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


@pytest.mark.parametrize("check,inside,past", [("max slew", "0.0000", "-0.0001"),
                                               ("max capacitance", "0.0000", "-0.0001"),
                                               ("max fanout", "0", "-1")])
def test_sta_limit_slack_just_inside_and_past(sta_text, check, inside, past):
    """One of the three limit checks (the others untouched) at slack 0 passes; just below 0 fails."""
    def with_slack(value):
        verdict = "MET" if float(value) >= 0 else "VIOLATED"
        t = re.sub(rf"(^{check}\n\nPin .*\n.*\n.*\n-+\nSlack\s+)\S+ \((?:MET|VIOLATED)\)",
                   rf"\g<1>{value} ({verdict})", sta_text, flags=re.M)
        assert t != sta_text
        return t
    assert sta.judge(with_slack(inside), LIMITS, SUPPLY, *CLOCK)["pass"]
    r = sta.judge(with_slack(past), LIMITS, SUPPLY, *CLOCK)
    assert not r["pass"] and r["fails"] == [f"{check} violated (slack {float(past)})"], r["fails"]


def test_sta_no_liberty_cap_limit_fails(sta_text):
    """Without max_capacitance in the Liberty, OpenSTA prints no 'max capacitance' check: undecided."""
    t = re.sub(r"^max capacitance\n.*?(?=^max (?:slew|fanout)\n|^unleak: section violations)", "", sta_text,
               flags=re.M | re.S)
    assert t != sta_text
    with pytest.raises(sta.StaError, match="max capacitance"):
        sta.judge(t, LIMITS, SUPPLY, *CLOCK)


def test_sta_warning_fails(sta_text):
    t = sta_text.replace("unleak: section setup\n", "unleak: section setup\nWarning: liberty cell hv_inv_1 ...\n")
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


def test_sta_limit_value_differs_fails(sta_text):
    t = re.sub(r"^max slew(\s+)1\.5000$", r"max slew\g<1>1.6000", sta_text, flags=re.M)
    assert t != sta_text
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


@pytest.mark.parametrize("section", sta.SECTIONS)
def test_sta_missing_section_fails(sta_text, section):
    t = sta_text.replace(f"unleak: section {section}\n", "")
    with pytest.raises(sta.StaError):
        sta.judge(t, LIMITS, SUPPLY, *CLOCK)


def test_sta_empty_or_garbled_fails(sta_text):
    with pytest.raises(sta.StaError):
        sta.judge("", LIMITS, SUPPLY, *CLOCK)
    with pytest.raises(sta.StaError):
        sta.judge(re.sub(r"^worst slack max .*$", "worst slack max n/a", sta_text, flags=re.M), LIMITS, SUPPLY, *CLOCK)
    with pytest.raises(sta.StaError):
        sta.judge(sta_text.replace("unleak: max_slew_violations 0", "unleak: max_slew_violations"), LIMITS, SUPPLY, *CLOCK)


def _unannotated(text: str, names: list[str]) -> str:
    t = re.sub(r"^Found \d+ unannotated drivers\.\n(?: \S+\n)*",
               f"Found {len(names)} unannotated drivers.\n" + "".join(f" {n}\n" for n in names), text, flags=re.M)
    assert t != text or not names
    return t


def _unconstrained(text: str, names: list[str]) -> str:
    t = text.replace("unleak: section check_setup\n", "unleak: section check_setup\n"
                     f"Warning: There are {len(names)} unconstrained endpoints.\n" + "".join(f"  {n}\n" for n in names))
    assert t != text
    return t


def test_sta_unannotated_supply_passes_signal_fails(sta_text):
    assert sta.judge(_unannotated(sta_text, ["VDD", "VSS"]), LIMITS, SUPPLY, *CLOCK)["pass"]
    assert not sta.judge(_unannotated(sta_text, ["VDD", "u_clk0/Y"]), LIMITS, SUPPLY, *CLOCK)["pass"]


def test_sta_unconstrained_supply_passes_signal_fails(sta_text):
    assert sta.judge(_unconstrained(sta_text, ["VDD", "VSS"]), LIMITS, SUPPLY, *CLOCK)["pass"]
    assert not sta.judge(_unconstrained(sta_text, ["VDD", "clk_out0"]), LIMITS, SUPPLY, *CLOCK)["pass"]


def test_sta_other_check_setup_warning_fails(sta_text):
    t = sta_text.replace("unleak: section check_setup\n",
                         "unleak: section check_setup\nWarning: There is 1 combinational loop in the design.\n")
    assert not sta.judge(t, LIMITS, SUPPLY, *CLOCK)["pass"]


def test_sta_missing_input_fails(tmp_path):
    with pytest.raises(sta.StaError):
        sta.run("tt", [tmp_path / "absent.lib"], tmp_path / "n.v", "top", tmp_path / "s.sdc", tmp_path / "x.spef",
                tmp_path / "log", clock=CLOCK)


def test_sta_without_clock_outputs_fails(tmp_path):
    """Inputs present but no clock port or no clock outputs to report: refused before sta runs."""
    ins = []
    for f in ("a.lib", "n.v", "s.sdc", "x.spef"):
        (tmp_path / f).write_text("input\n")
        ins.append(tmp_path / f)
    for clock in (("clk_in", []), ("", ["clk_out0"])):
        with pytest.raises(sta.StaError, match="clock"):
            sta.run("tt", [ins[0]], ins[1], "top", ins[2], ins[3], tmp_path / "log", clock=clock)


# ---------------------------------------------------------------- clock arrival section of the STA report
ARRIVALS = """clock_arrival ck_a from rise start clk_in 5.0000 end ck_a ^ 5.8120
clock_arrival ck_a from fall start clk_in 5.0000 end ck_a v 5.8400
clock_arrival ck_b from rise start clk_in 5.0000 end ck_b v 5.9000
clock_arrival ck_b from fall start clk_in 5.0000 end ck_b ^ 5.8500
"""
ARR_OUTS = ["ck_a", "ck_b"]


def test_clock_arrival_made_up_section_reads():
    """A made-up section (not a run's): each output's delay from the clock input's rising and falling
    edge, the output's edges, and the difference rise - fall with its sign (ck_a's rising edge is the
    faster, ck_b's the slower)."""
    r = sta.clock_arrivals(ARRIVALS, "clk_in", ARR_OUTS)
    assert sorted(r) == ARR_OUTS
    assert r["ck_a"]["rise"] == pytest.approx(0.812) and r["ck_a"]["fall"] == pytest.approx(0.840)
    assert r["ck_a"]["difference"] == pytest.approx(-0.028)
    assert (r["ck_a"]["rise_edge"], r["ck_a"]["fall_edge"]) == ("rise", "fall")
    assert r["ck_b"]["difference"] == pytest.approx(0.050)
    assert (r["ck_b"]["rise_edge"], r["ck_b"]["fall_edge"]) == ("fall", "rise")
    assert sta.clock_line("ck_a", "tt", r["ck_a"]) == (
        "clock ck_a tt: rise 0.8120 ns, fall 0.8400 ns, difference -0.0280 ns (rise - fall; output edges rise / fall)")
    assert sta.clock_line("ck_b", "ss", r["ck_b"]) == (
        "clock ck_b ss: rise 0.9000 ns, fall 0.8500 ns, difference +0.0500 ns (rise - fall; output edges fall / rise)")


@pytest.mark.parametrize("rise,fall", [(0.9, 0.7), (0.7, 0.9)], ids=["rise_slower", "fall_slower"])
def test_clock_arrival_difference_is_rise_minus_fall(rise, fall):
    """Unequal rise and fall, in both orders: the difference is rise minus fall, its sign kept (not the
    absolute value, not fall minus rise), read from a section and stated with its sign."""
    assert sta.difference(rise, fall) == pytest.approx(rise - fall)
    assert sta.difference(fall, rise) == pytest.approx(-(rise - fall))
    sec = (f"clock_arrival ck from rise start clk_in 5.0000 end ck ^ {5 + rise:.4f}\n"
           f"clock_arrival ck from fall start clk_in 5.0000 end ck v {5 + fall:.4f}\n")
    a = sta.clock_arrivals(sec, "clk_in", ["ck"])["ck"]
    assert a["difference"] == pytest.approx(rise - fall, abs=1e-9)
    want = f"{rise - fall:+.4f}"
    assert want[0] == ("+" if rise > fall else "-")
    assert f"difference {want} ns (rise - fall;" in sta.clock_line("ck", "tt", a)


@pytest.mark.parametrize("drop", range(4))
def test_clock_arrival_missing_line_fails(drop):
    lines = ARRIVALS.splitlines()
    del lines[drop]
    with pytest.raises(sta.StaError, match="no line for"):
        sta.clock_arrivals("\n".join(lines) + "\n", "clk_in", ARR_OUTS)


@pytest.mark.parametrize("bad", ["5.8x20", "n/a", "5.81.2", "", "-"])
def test_clock_arrival_garbled_number_fails(bad):
    t = ARRIVALS.replace("end ck_a ^ 5.8120", f"end ck_a ^ {bad}")
    assert t != ARRIVALS
    with pytest.raises(sta.StaError, match="unparsed line"):
        sta.clock_arrivals(t, "clk_in", ARR_OUTS)


def test_clock_arrival_one_output_missing_fails():
    """ck_b's two lines gone, or a third clock output of the netlist with no line: undecided."""
    only_a = "".join(ln + "\n" for ln in ARRIVALS.splitlines() if " ck_b " not in ln)
    with pytest.raises(sta.StaError, match="ck_b"):
        sta.clock_arrivals(only_a, "clk_in", ARR_OUTS)
    with pytest.raises(sta.StaError, match="ck_c"):
        sta.clock_arrivals(ARRIVALS, "clk_in", ARR_OUTS + ["ck_c"])
    with pytest.raises(sta.StaError):
        sta.clock_arrivals("", "clk_in", ARR_OUTS)
    with pytest.raises(sta.StaError):
        sta.clock_arrivals(ARRIVALS, "clk_in", [])


@pytest.mark.parametrize("change", [
    ("clock_arrival ck_b from fall start clk_in 5.0000 end ck_b ^ 5.8500",
     "clock_arrival ck_b from fall paths 0"),                                   # no path found
    ("start clk_in 5.0000 end ck_a ^", "start ctrl_in0 5.0000 end ck_a ^"),     # not from the clock input
    ("end ck_a v 5.8400", "end ck_b v 5.8400"),                                 # ends at another port
    ("end ck_a v 5.8400", "end ck_a ^ 5.8400"),                                 # one output edge for both
    ("end ck_a v 5.8400", "end ck_a v 5.0000"),                                 # no delay
    ("from fall start clk_in 5.0000 end ck_a", "from rise start clk_in 5.0000 end ck_a"),  # two rise lines
    ("clock_arrival ck_a from rise", "clock_arrival ck_z from rise"),           # not a clock output
    ("clock_arrival ck_a from rise", "Clock_arrival ck_a from rise"),           # unknown line
])
def test_clock_arrival_wrong_lines_fail(change):
    t = ARRIVALS.replace(*change)
    assert t != ARRIVALS
    with pytest.raises(sta.StaError):
        sta.clock_arrivals(t, "clk_in", ARR_OUTS)


def test_clock_arrival_through_the_judge(sta_text):
    """The recorded report: the judge returns every clock output's arrivals; a line dropped, a number
    garbled, or the netlist's clock outputs not those of the report, and the judge refuses."""
    r = sta.judge(sta_text, LIMITS, SUPPLY, *CLOCK)
    assert sorted(r["clock"]) == sorted(CLOCK[1])
    lines = [ln for ln in sta_text.splitlines() if ln.startswith("clock_arrival ")]
    assert len(lines) == 2 * len(CLOCK[1])
    with pytest.raises(sta.StaError, match="no line"):
        sta.judge(sta_text.replace(lines[3] + "\n", ""), LIMITS, SUPPLY, *CLOCK)
    garbled = re.sub(r" (\d+\.\d+)$", " 5.7x", lines[0])
    with pytest.raises(sta.StaError, match="unparsed"):
        sta.judge(sta_text.replace(lines[0], garbled), LIMITS, SUPPLY, *CLOCK)
    with pytest.raises(sta.StaError):
        sta.judge(sta_text, LIMITS, SUPPLY, "clk_in", CLOCK[1] + ["clk_out99"])
    with pytest.raises(sta.StaError):
        sta.judge(sta_text, LIMITS, SUPPLY, "clk_in", CLOCK[1][1:])


# ---------------------------------------------------------------- row coverage
FILLS = ("hv_fill_2", "hv_fill_1")


def _row(*spans, sites=None) -> rows.Row:
    """A row of (name, master, x, w) spans; its length the end of the last span unless given."""
    insts = [rows.Inst(n, m, x, w, "FIRM" if m == "hv_tap" else "PLACED") for n, m, x, w in spans]
    return rows.Row(sites if sites is not None else max(x + w for _, _, x, w in spans), insts)


FULL = [("t0", "hv_tap", 0, 2), ("u0", "hv_inv_1", 2, 5), ("fill_0_7", "hv_fill_1", 7, 1),
        ("u1", "hv_inv_1", 8, 5), ("fill_0_13", "hv_fill_2", 13, 2), ("fill_0_15", "hv_fill_1", 15, 1),
        ("t1", "hv_tap", 16, 2)]


def test_rows_covered_once_pass_with_their_counts():
    got = rows.check({0: _row(*FULL), 1: _row(*FULL)}, FILLS, "fill_")
    assert got == {"hv_tap": 4, "hv_inv_1": 4, "hv_fill_1": 4, "hv_fill_2": 2}


@pytest.mark.parametrize("drop", ["fill_0_7", "fill_0_13", "fill_0_15"])
def test_rows_one_fill_missing_fails(drop):
    """A gap of one or two sites (a fill left out) fails, and names the free sites."""
    spans = [sp for sp in FULL if sp[0] != drop]
    with pytest.raises(rows.RowsError, match=r"row 0: sites \d+\.\.\d+ free"):
        rows.check({0: _row(*spans, sites=18)}, FILLS, "fill_")


def test_rows_free_row_end_overlap_and_overrun_fail():
    assert rows.problems({0: _row(*FULL, sites=19)}) == ["row 0: sites 18..18 free (1 sites) at the row end"]
    over = FULL[:2] + [("u9", "hv_inv_1", 6, 5)] + FULL[4:]
    assert any("overlaps" in p for p in rows.problems({0: _row(*over, sites=18)}))
    assert any("past the row end" in p for p in rows.problems({0: _row(*FULL, sites=17)}))
    assert rows.problems({0: _row(*FULL, sites=18)}) == []


def test_rows_fill_name_and_master_must_agree():
    """A fill-prefixed instance of another master (a tap used as fill), or a fill cell without the prefix,
    fails."""
    tap_as_fill = [sp if sp[0] != "fill_0_13" else ("fill_0_13", "hv_tap", 13, 2) for sp in FULL]
    with pytest.raises(rows.RowsError, match="fill_0_13 of hv_tap"):
        rows.check({0: _row(*tap_as_fill)}, FILLS, "fill_")
    unnamed = [sp if sp[0] != "fill_0_7" else ("x7", "hv_fill_1", 7, 1) for sp in FULL]
    with pytest.raises(rows.RowsError, match="x7 of hv_fill_1"):
        rows.check({0: _row(*unnamed)}, FILLS, "fill_")


def test_rows_dump_reader(tmp_path):
    d = tmp_path / "dump.txt"
    lines = ["dbu 1000", "row 0 4800 7560 R0 18 480", "row 1 4800 15120 MX 18 480"]
    for y in (7560, 15120):
        for n, m, x, w in FULL:
            lines.append(f"inst {n}_{y} {m} {4800 + x * 480} {y} {w * 480} {'FIRM' if m == 'hv_tap' else 'PLACED'}")
    d.write_text("\n".join(lines) + "\n")
    placed, geo = rows.read_dump(d)
    assert sorted(placed) == [0, 1] and geo[1]["orient"] == "MX"
    assert rows.problems(placed) == []
    d.write_text("\n".join(lines + ["inst off hv_fill_1 4805 7560 480 PLACED"]) + "\n")
    with pytest.raises(rows.RowsError, match="off the site grid"):
        rows.read_dump(d)
    d.write_text("\n".join(lines + ["inst up hv_fill_1 4800 100 480 PLACED"]) + "\n")
    with pytest.raises(rows.RowsError, match="on no row"):
        rows.read_dump(d)
    d.write_text("\n".join(lines + ["garbage"]) + "\n")
    with pytest.raises(rows.RowsError, match="unparsed line"):
        rows.read_dump(d)
    d.write_text("dbu 1000\n")
    with pytest.raises(rows.RowsError, match="lacks"):
        rows.read_dump(d)


def test_fill_cells_of_the_block_are_the_library_fill_cells():
    """The cells OpenROAD fills with are the library's fill cells, widest first, and the LEF of each
    is CLASS CORE SPACER."""
    from signoff.lef import parse_lef

    assert netlist.fill_cells() == FILLS
    for c in netlist.fill_cells():
        lef = parse_lef((ROOT / "cells" / c / f"{c}.lef").read_text())
        assert lef.macros[c].cls == "CORE SPACER"
    widths = [parse_lef((ROOT / "cells" / c / f"{c}.lef").read_text()).macros[c].size[0]
              for c in netlist.fill_cells()]
    assert widths == sorted(widths, reverse=True)
    assert netlist.tap_cell() == "hv_tap"


# ---------------------------------------------------------------- netlist
def test_block_netlist_shape():
    b = netlist.build(cons.load()["clock"]["port"])
    fo = netlist.fanout(b)
    assert max(fo.values()) <= cons.load()["limits"]["max_fanout"]
    assert 12 <= len(b.insts) <= 60
    drivers = [i.y for i in b.insts]
    assert len(drivers) == len(set(drivers))
    assert set(b.outputs) <= set(drivers)
    assert set(b.inputs) <= set(fo)
    assert "clk_in" in b.inputs and len(b.clock_outputs) >= 4
    assert b.clock_outputs == [o for o in b.outputs if o.startswith("clk_out")]
    names = [i.name for i in b.insts]
    assert len(names) == len(set(names))


def test_block_netlist_uses_every_comb_cell_of_the_library():
    """The unleak specification, section "The block": a block that uses every row cell of the library.
    Every comb cell of config/library.yaml is an instance of the netlist (the tap and fill cells are
    placed by OpenROAD), and its pins in the Verilog are the library's."""
    from unleak import library

    b = netlist.build()
    comb = library.names("comb")
    assert set(b.masters()) == set(comb)
    v = netlist.verilog(b)
    for name in comb:
        c = library.cells()[name]
        lines = [ln for ln in v.splitlines() if ln.strip().startswith(f"{name} ")]
        assert lines and all(f".{c.input}(" in ln and f".{c.output}(" in ln for ln in lines), (name, lines)


def _lib(**cells):
    from unleak import library

    out = {}
    for name, kw in cells.items():
        out[name] = library.LibCell(name=name, **kw)
    return out


CASE_LIB = dict(
    case_inv_1=dict(kind="comb", input="A", output="Y", function="!A", drive=1),
    case_buf_4=dict(kind="comb", input="A", output="X", function="A", drive=4),
    case_clk_2=dict(kind="comb", input="CI", output="CO", function="A", drive=2, clock=True),
    case_clk_8=dict(kind="comb", input="A", output="X", function="A", drive=8, clock=True),
    case_tap=dict(kind="tap"),
    case_fill_1=dict(kind="fill", sites=1),
    case_fill_3=dict(kind="fill", sites=3),
)


def test_block_netlist_made_up_library_cells_and_pins():
    """A made-up cell list with two clock buffers of other pin names: the root is the strongest clock
    buffer, the leaves take the clock buffers in drive order round by round, the inverter and the buffer
    carry the control channels, each instance is written with its own cell's pins, and the shape is
    the same on every call."""
    cells = _lib(**CASE_LIB)
    b = netlist.build("clk_in", cells)
    insts = {i.name: i for i in b.insts}
    assert insts["u_clk0"].cell == "case_clk_8" and insts["u_clk0"].a == "clk_in"
    leaves = [insts[f"u_clk1_{k}"] for k in range(netlist.CLOCK_OUTPUTS)]
    assert [i.cell for i in leaves] == ["case_clk_2", "case_clk_8"] * (netlist.CLOCK_OUTPUTS // 2)
    assert [i.y for i in leaves] == b.clock_outputs and {i.a for i in leaves} == {"n_clk0"}
    ctrl = [i for i in b.insts if i.name.startswith("u_ctrl")]
    assert {i.cell for i in ctrl} == {"case_inv_1", "case_buf_4"}
    assert netlist.fanout(b)["n_clk0"] == netlist.CLOCK_OUTPUTS
    v = netlist.verilog(b)
    assert "  case_clk_2 u_clk1_0 (.CI(n_clk0), .CO(clk_out0));" in v
    assert "  case_clk_8 u_clk0 (.A(clk_in), .X(n_clk0));" in v
    assert re.search(r"^  case_inv_1 u_ctrl\d+_\d+ \(\.A\(\S+\), \.Y\(\S+\)\);$", v, re.M)
    assert re.search(r"^  case_buf_4 u_ctrl\d+_\d+ \(\.A\(\S+\), \.X\(\S+\)\);$", v, re.M)
    assert not re.search(r"case_(inv|buf)_\d+ u_clk", v)
    assert netlist.verilog(netlist.build("clk_in", cells)) == v
    assert netlist.tap_cell(cells) == "case_tap"
    assert netlist.fill_cells(cells) == ("case_fill_3", "case_fill_1")


def test_block_netlist_without_clock_buffer_uses_the_logic_cells():
    """A library without a clock buffer (the first release before the buffers): the same tree of the
    inverters and buffers, the strongest at the root."""
    cells = _lib(**{k: v for k, v in CASE_LIB.items() if not v.get("clock")})
    b = netlist.build("clk_in", cells)
    insts = {i.name: i for i in b.insts}
    assert insts["u_clk0"].cell == "case_buf_4"
    assert [insts[f"u_clk1_{k}"].cell for k in range(2)] == ["case_inv_1", "case_buf_4"]


def test_block_netlist_refuses_a_library_it_has_no_place_for():
    """A comb cell of another function, a library with clock buffers only, no tap or two taps, no fill
    of one site: NetlistError, never a block that leaves a cell out."""
    odd = dict(CASE_LIB, case_and=dict(kind="comb", input="A", output="Y", function="A&A", drive=1))
    with pytest.raises(netlist.NetlistError, match="case_and"):
        netlist.build("clk_in", _lib(**odd))
    only_clock = {k: v for k, v in CASE_LIB.items() if v.get("clock") or v["kind"] != "comb"}
    with pytest.raises(netlist.NetlistError, match="control"):
        netlist.build("clk_in", _lib(**only_clock))
    two_taps = dict(CASE_LIB, case_tap2=dict(kind="tap"))
    with pytest.raises(netlist.NetlistError, match="tap"):
        netlist.tap_cell(_lib(**two_taps))
    with pytest.raises(netlist.NetlistError, match="tap"):
        netlist.tap_cell(_lib(**{k: v for k, v in CASE_LIB.items() if v["kind"] != "tap"}))
    with pytest.raises(netlist.NetlistError, match="one site"):
        netlist.fill_cells(_lib(**{k: v for k, v in CASE_LIB.items() if k != "case_fill_1"}))


# ---------------------------------------------------------------- the block summary's DRC figures
@pytest.mark.parametrize("order", [["M1.b", "M2.b", "Act.b"], ["Act.b", "M2.b", "M1.b"]])
def test_drc_worst_counts_greatest_first(order):
    """block.run writes the categories with the most DRC errors into its summary: unequal counts given
    in both orders come out greatest first, and only the n greatest."""
    from block.run import worst_counts
    counts = {"M1.b": 7, "M2.b": 2, "Act.b": 30}
    given = {k: counts[k] for k in order}
    assert worst_counts(given) == "Act.b 30, M1.b 7, M2.b 2"
    assert worst_counts(given, 1) == "Act.b 30"
    assert worst_counts({}) == ""


def test_block_extraction_fails_without_its_database(tmp_path):
    """The block's RC extraction (block.run.extract, OpenROAD) on a missing database: an error, never
    an empty SPEF taken as extracted."""
    from block.run import extract
    rules = kit.kit_file(cons.load().corners[0].rc_rules)
    with pytest.raises(RuntimeError, match="extraction"):
        extract(tmp_path / "absent.odb", rules, tmp_path / "x.spef", tmp_path / "extract.log")
    assert not (tmp_path / "x.spef").exists() or (tmp_path / "x.spef").stat().st_size == 0


def test_block_run_stops_at_inputs_on_a_library_it_has_no_place_for(tmp_path, monkeypatch):
    """The library's cell list is an input of the block: a comb cell the netlist has no place for stops
    the run at the inputs step with the cell named, and the block verdict is FAIL."""
    from block import run as block_run
    from unleak import library

    d = tmp_path / "run"
    for sub, name in (("gds", "unleak_hv.gds"), ("lef", "unleak_hv.lef")):
        (d / sub).mkdir(parents=True)
        (d / sub / name).write_text("stand-in, never read\n")
    (d / "lib").mkdir()
    for cn in cons.load().corners:
        (d / "lib" / f"unleak_hv_{cn.liberty_name}.lib").write_text("stand-in, never read\n")
    odd = dict(library.cells())
    odd["case_and"] = library.LibCell(name="case_and", kind="comb", input="A", output="Y", function="A&A", drive=1)
    monkeypatch.setattr(library, "cells", lambda: odd)
    assert block_run.main(["--run", str(d)]) == 1
    text = (d / "block_summary.txt").read_text()
    assert re.search(r"^step inputs: FAIL .*case_and", text, re.M), text
    assert re.search(r"^verdict: FAIL$", text, re.M) and "step netlist" not in text
