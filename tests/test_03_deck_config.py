"""Level 3, deck: the rule file loader (unleak/config.py) and bad rule files on the command line.

The unleak specification, section "Inputs": garbled YAML, an unknown key, a kit name that is not
installed get a clear one-line error and a non-zero exit, and no partial report.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from unleak import cli, config
from unleak.kit import rule
from cells_support import setup_env

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"

setup_env()


def base() -> dict:
    return yaml.safe_load(RULES.read_text())


def write(tmp_path: Path, data) -> Path:
    p = tmp_path / "rules.yaml"
    p.write_text(data if isinstance(data, str) else yaml.safe_dump(data))
    return p


def test_project_rule_file_loads():
    cfg = config.load(RULES)
    assert cfg.kit_name == "ihp-sg13g2"
    assert cfg.get("ring.mode") in ("full", "partial")
    assert cfg.get("nets.ground")
    assert cfg.kit_rule("Gat_d") == rule("Gat_d")


def test_schema_names_every_key_of_the_project_file():
    def keys(d, pre=""):
        for k, v in d.items():
            yield f"{pre}{k}"
            if isinstance(v, dict):
                yield from keys(v, f"{pre}{k}.")
    assert set(keys(base())) == set(keys(config.SCHEMA))


def _mutations():
    def unknown_top(d): d["colour"] = "red"
    def unknown_nested(d): d["ring"]["width"] = 0.3
    def missing_top(d): del d["nets"]
    def missing_nested(d): del d["ring"]["mode"]
    def wrong_mode(d): d["ring"]["mode"] = "half"
    def mode_number(d): d["ring"]["mode"] = 3
    def ground_string(d): d["nets"]["ground"] = "VSS"
    def ground_empty(d): d["nets"]["ground"] = []
    def multiple_three(d): d["nwell_distance"]["multiple"] = 3
    def width_text(d): d["narrow"]["min_width"] = "0.8"
    def width_bool(d): d["narrow"]["min_width"] = True
    def width_zero(d): d["narrow"]["min_width"] = 0
    def landings_float(d): d["pin_access"]["min_landings"] = 1.5
    def required_text(d): d["lvs_taps"]["required"] = "yes"
    def section_not_mapping(d): d["ring"] = "full"
    def kit_nokit(d): d["kit"] = "nokit"
    def tap_past_lu(d): d["tap_distance"]["max_distance"] = round(min(rule("LU_a"), rule("LU_b")) + rule("grid"), 4)
    # each value of deck rules 2 to 5 missing, negative or garbled
    def multiple_missing(d): del d["nwell_distance"]["multiple"]
    def multiple_negative(d): d["nwell_distance"]["multiple"] = -2
    def width_missing(d): del d["narrow"]["min_width"]
    def width_negative(d): d["narrow"]["min_width"] = -0.8
    def tap_missing(d): del d["tap_distance"]["max_distance"]
    def tap_negative(d): d["tap_distance"]["max_distance"] = -10.0
    def tap_text(d): d["tap_distance"]["max_distance"] = "10 um"
    def rows_missing(d): del d["thick_oxide"]["rows"]
    def rows_number(d): d["thick_oxide"]["rows"] = 3
    def rows_empty(d): d["thick_oxide"]["rows"] = []
    return {f.__name__: f for f in (unknown_top, unknown_nested, missing_top, missing_nested, wrong_mode, mode_number,
                                    ground_string, ground_empty, multiple_three, width_text, width_bool, width_zero,
                                    landings_float, required_text, section_not_mapping, kit_nokit, tap_past_lu,
                                    multiple_missing, multiple_negative, width_missing, width_negative, tap_missing,
                                    tap_negative, tap_text, rows_missing, rows_number, rows_empty)}


MUTATIONS = _mutations()


@pytest.mark.parametrize("name", list(MUTATIONS))
def test_bad_rule_file_is_refused(name, tmp_path):
    d = copy.deepcopy(base())
    MUTATIONS[name](d)
    p = write(tmp_path, d)
    with pytest.raises(config.ConfigError) as e:
        config.load(p)
    msg = str(e.value)
    assert "\n" not in msg and str(p) in msg


def test_tap_distance_at_the_kit_bound_is_accepted(tmp_path):
    """Just inside: tap_distance.max_distance equal to the kit's LU.a/LU.b bound loads."""
    d = base()
    d["tap_distance"]["max_distance"] = min(rule("LU_a"), rule("LU_b"))
    config.load(write(tmp_path, d))


@pytest.mark.parametrize("text,needle", [
    ("ring: [mode: full\n", "not valid YAML"),
    ("kit: ihp-sg13g2\nkit: ihp-sg13g2\n", "given twice"),
    ("", "is empty"),
    ("- a\n- b\n", "must be a mapping"),
    ("\x00\x01garbage: :\n  - ][", "not valid YAML"),
])
def test_garbled_yaml_is_refused(text, needle, tmp_path):
    with pytest.raises(config.ConfigError, match=needle):
        config.load(write(tmp_path, text))


def test_duplicate_key_in_the_project_file_text_is_refused(tmp_path):
    """A key given twice is refused even when both values are legal (PyYAML alone keeps the last)."""
    text = RULES.read_text().replace("mode: full", "mode: full\n  mode: partial")
    with pytest.raises(config.ConfigError, match="given twice"):
        config.load(write(tmp_path, text))


def test_missing_rule_file():
    with pytest.raises(config.ConfigError, match="not found"):
        config.load(ROOT / "config" / "no_such_rules.yaml")


@pytest.mark.parametrize("name", ["unknown_nested", "kit_nokit", "missing_top"])
def test_cli_bad_rule_file_exit_2_one_line_no_report(name, tmp_path, capsys):
    d = copy.deepcopy(base())
    MUTATIONS[name](d)
    p = write(tmp_path, d)
    out = tmp_path / "out"
    out.mkdir()
    # an earlier run's report of the same name must not survive a failed run
    (out / "x.summary.txt").write_text("stale\n")
    (out / "x.lyrdb").write_text("stale\n")
    rc = cli.main(["--gds", str(tmp_path / "any.gds"), "--cell", "c", "--rules", str(p), "--out", str(out),
                   "--name", "x"])
    err = capsys.readouterr().err
    assert rc == 2
    assert err.count("\n") == 1 and err.startswith("unleak: error: ")
    if name == "kit_nokit":
        assert "nokit" in err and "not installed" in err
    assert not (out / "x.summary.txt").exists() and not (out / "x.lyrdb").exists()


def test_cli_garbled_yaml_exit_2(tmp_path, capsys):
    p = write(tmp_path, "ring: {mode: full\n")
    rc = cli.main(["--gds", "g.gds", "--cell", "c", "--rules", str(p), "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 2 and "not valid YAML" in err and err.count("\n") == 1


@pytest.mark.parametrize("lu_a,lu_b", [(20.0, 15.0), (15.0, 20.0)], ids=["LU_a_greater", "LU_b_greater"])
def test_tap_distance_bound_is_the_lesser_of_lu_a_and_lu_b(lu_a, lu_b, tmp_path, monkeypatch):
    """Unequal kit values in both orders (the kit's own are equal): the bound is the lesser one, so a
    value just past it is refused and the value at it is accepted, whichever of LU.a and LU.b it is."""
    real = dict(config.kitmod.drc_rules("ihp-sg13g2"))
    monkeypatch.setattr(config.kitmod, "drc_rules", lambda name="ihp-sg13g2": {**real, "LU_a": lu_a, "LU_b": lu_b})
    grid = rule("grid")
    d = base()
    d["tap_distance"]["max_distance"] = 15.0
    config.load(write(tmp_path, d))
    d["tap_distance"]["max_distance"] = round(15.0 + grid, 4)
    with pytest.raises(config.ConfigError, match="exceeds the kit's LU.a/LU.b bound 15.0 um"):
        config.load(write(tmp_path, d))
