"""The block's constraints against the unleak specification, section "The block".

Reads the text of that section (the specification lies in the shared folder beside the repository,
see SPEC below) and compares every number of its constraint list with block/constraints.yaml, the SDC
written from it, and the corner and RC-rule pairs of config/corners.yaml that the block's extraction
uses.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from block import constraints as cons

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT.parent / "shared" / "specification.md"

pytestmark = pytest.mark.ci_stage(0)


def block_section() -> str:
    assert SPEC.is_file(), f"specification missing: {SPEC}"
    text = SPEC.read_text()
    m = re.search(r"^## The block\s*\n(.*?)(?=^## )", text, re.M | re.S)
    assert m, "specification has no section 'The block'"
    return m.group(1)


def one(pattern: str, text: str) -> tuple[str, ...]:
    found = re.findall(pattern, text)
    assert len(found) == 1, f"pattern {pattern!r} found {len(found)} times in the section 'The block'"
    return found[0] if isinstance(found[0], tuple) else (found[0],)


@pytest.fixture(scope="module")
def spec() -> dict:
    s = block_section()
    clk = one(r"Clock:\s*(\d+(?:\.\d+)?)\s*MHz,\s*period\s*(\d+(?:\.\d+)?)\s*ns;\s*clock uncertainty\s*(\d+(?:\.\d+)?)\s*ns for setup and hold",
              s)
    io = one(r"input delay\s*(\d+(?:\.\d+)?)\s*ns,\s*output delay\s*(\d+(?:\.\d+)?)\s*ns,\s*both relative to the clock;\s*"
             r"input transition\s*(\d+(?:\.\d+)?)\s*ns;\s*output load\s*(\d+(?:\.\d+)?)\s*fF", s)
    der = one(r"Derates:\s*cell delays late\s*(\d+(?:\.\d+)?),\s*early\s*(\d+(?:\.\d+)?),\s*at both corners;\s*net delays\s*(\d+(?:\.\d+)?)",
              s)
    lim = one(r"max transition\s*(\d+(?:\.\d+)?)\s*ns on every net at both corners;\s*max capacitance per output pin as in "
              r"the Liberty;\s*max fanout\s*(\d+)", s)
    rc = one(r"typical with the kit's nominal extraction rules \(`([^`]+)`\);\s*slow with the kit's maximum rules "
             r"\(`([^`]+)`\)", s)
    return {"freq": float(clk[0]), "period": float(clk[1]), "unc": float(clk[2]),
            "in_delay": float(io[0]), "out_delay": float(io[1]), "in_tran": float(io[2]), "load_ff": float(io[3]),
            "late": float(der[0]), "early": float(der[1]), "net": float(der[2]),
            "max_tran": float(lim[0]), "max_fanout": int(lim[1]),
            "rc_typical": rc[0], "rc_slow": rc[1]}


@pytest.fixture(scope="module")
def c() -> cons.Constraints:
    return cons.load()


def test_clock(spec, c):
    assert c["clock"]["frequency_mhz"] == spec["freq"]
    assert c["clock"]["period"] == spec["period"]
    assert c["clock"]["uncertainty_setup"] == spec["unc"]
    assert c["clock"]["uncertainty_hold"] == spec["unc"]


def test_io(spec, c):
    assert c["io"]["input_delay"] == spec["in_delay"]
    assert c["io"]["output_delay"] == spec["out_delay"]
    assert c["io"]["input_transition"] == spec["in_tran"]
    assert c["io"]["output_load"] == pytest.approx(spec["load_ff"] * 1e-3, abs=1e-12)  # pF


def test_derates(spec, c):
    assert c["derate"]["cell_late"] == spec["late"]
    assert c["derate"]["cell_early"] == spec["early"]
    assert c["derate"]["net_late"] == spec["net"]
    assert c["derate"]["net_early"] == spec["net"]


def test_limits(spec, c):
    assert c["limits"]["max_transition"] == spec["max_tran"]
    assert c["limits"]["max_fanout"] == spec["max_fanout"]
    assert c["limits"]["max_capacitance"] == "liberty"


def test_rc_pairs(spec, c):
    import yaml

    corners = yaml.safe_load((ROOT / "config" / "corners.yaml").read_text())["corners"]
    by_model = {v["model_section"]: k for k, v in corners.items()}
    pairs = {cn.name: cn.rc_rules for cn in c.corners}
    # typical = mos_tt, slow = mos_ss (the unleak specification, section "The library")
    assert pairs[by_model["mos_tt"]] == spec["rc_typical"]
    assert Path(pairs[by_model["mos_ss"]]).name == spec["rc_slow"]
    assert set(pairs) == {by_model["mos_tt"], by_model["mos_ss"]}


def parse_sdc(text: str) -> dict:
    """The numbers of the SDC lines the block writes, read back from the SDC text."""
    def num(pat):
        m = re.findall(pat, text, re.M)
        assert len(m) == 1, f"SDC: {pat!r} found {len(m)} times"
        return float(m[0])
    return {
        "period": num(r"^create_clock -name \S+ -period ([\d.]+)"),
        "unc_setup": num(r"^set_clock_uncertainty -setup ([\d.]+)"),
        "unc_hold": num(r"^set_clock_uncertainty -hold ([\d.]+)"),
        "in_delay": num(r"^set_input_delay ([\d.]+) -clock"),
        "out_delay": num(r"^set_output_delay ([\d.]+) -clock"),
        "in_tran": num(r"^set_input_transition ([\d.]+)"),
        "load_pf": num(r"^set_load ([\d.]+)"),
        "max_tran": num(r"^set_max_transition ([\d.]+)"),
        "max_fanout": num(r"^set_max_fanout ([\d.]+)"),
        "late": num(r"^set_timing_derate -late -cell_delay ([\d.]+)"),
        "early": num(r"^set_timing_derate -early -cell_delay ([\d.]+)"),
        "net_late": num(r"^set_timing_derate -late -net_delay ([\d.]+)"),
        "net_early": num(r"^set_timing_derate -early -net_delay ([\d.]+)"),
    }


def test_sdc_matches_spec(spec, c):
    text = cons.sdc(c)
    assert re.search(r"^set_units -time ns -capacitance pF$", text, re.M)
    s = parse_sdc(text)
    assert s["period"] == spec["period"]
    assert s["unc_setup"] == spec["unc"] and s["unc_hold"] == spec["unc"]
    assert s["in_delay"] == spec["in_delay"] and s["out_delay"] == spec["out_delay"]
    assert s["in_tran"] == spec["in_tran"]
    assert s["load_pf"] == pytest.approx(spec["load_ff"] * 1e-3, abs=1e-12)
    assert s["max_tran"] == spec["max_tran"] and s["max_fanout"] == spec["max_fanout"]
    assert (s["late"], s["early"]) == (spec["late"], spec["early"])
    assert s["net_late"] == spec["net"] and s["net_early"] == spec["net"]
    assert "set_max_capacitance" not in text  # the Liberty's limit applies


def test_constraint_file_garbled(tmp_path):
    bad = tmp_path / "constraints.yaml"
    bad.write_text("clock: [unclosed\n")
    with pytest.raises(cons.ConstraintError):
        cons.load(bad)
    with pytest.raises(cons.ConstraintError):
        cons.load(tmp_path / "missing.yaml")
    import yaml

    raw = yaml.safe_load(cons.CONSTRAINTS_YAML.read_text())
    del raw["io"]["output_load"]
    p = tmp_path / "incomplete.yaml"
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(cons.ConstraintError):
        cons.load(p)
    raw = yaml.safe_load(cons.CONSTRAINTS_YAML.read_text())
    raw["clock"]["period"] = 25.1  # does not match 40 MHz
    p.write_text(yaml.safe_dump(raw))
    with pytest.raises(cons.ConstraintError):
        cons.load(p)
