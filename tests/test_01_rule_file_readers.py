"""Level 1: every reader of the rule file (config/unleak.yaml) goes through the deck's loader
(unleak.config.load), and the generators' grid is the kit's.

The unleak specification, section "Inputs": a rule file that cannot be used gets a clear one-line
error. The readers besides the deck: the row geometry and the inverter generator (generators/row.py,
generators/hv_inv.py: nwell_distance.multiple, narrow.min_width), the LEF writer (signoff/lef.py:
nets), the characterizer's supply nets (signoff/charlib/config.py: nets) and the block's tap policy
(block/pnr.py -> the template's tap column pitch: tap_distance.max_distance). Each is given garbled
copies of the project's rule file (not YAML, an unknown key, a missing key, a key given twice) and
must stop with the loader's own line; given the project's file, it reads the loader's values.
"""
from __future__ import annotations

import re

import pytest

from cells_support import setup_env

setup_env()

import generators.row as grow  # noqa: E402
from block import pnr  # noqa: E402
from signoff import lef  # noqa: E402
from signoff.charlib import config as cconfig  # noqa: E402
from template.template import load as load_template  # noqa: E402
from unleak import config  # noqa: E402
from unleak.kit import rule  # noqa: E402

TEXT = config.DEFAULT_RULES.read_text()


def _garbles() -> dict[str, str]:
    assert "\nnets:\n" in TEXT and "  min_width: 0.8" in TEXT and "\nantenna:\n" in TEXT
    return {
        "not_yaml": TEXT.replace("\nnets:\n", "\nnets: [\n", 1),
        "unknown_key": TEXT + "\ncolour: red\n",
        "missing_key": TEXT[: TEXT.index("\nantenna:\n")] + "\n",   # the last section cut off
        "key_twice": TEXT.replace("  min_width: 0.8", "  min_width: 0.8\n  min_width: 0.9", 1),
    }


GARBLES = _garbles()


@pytest.fixture(params=sorted(GARBLES))
def garbled(request, tmp_path) -> tuple:
    """(path of a garbled copy of the rule file, the loader's one line for it)."""
    p = tmp_path / "unleak.yaml"
    p.write_text(GARBLES[request.param])
    with pytest.raises(config.ConfigError) as e:
        config.load(p)
    line = str(e.value)
    assert line and "\n" not in line
    return p, line


def test_garbles_are_refused_by_the_loader_each_for_its_reason(tmp_path):
    want = {"not_yaml": "not valid YAML", "unknown_key": "unknown key 'colour'",
            "missing_key": "missing key 'antenna'", "key_twice": "'min_width' is given twice"}
    for name, text in GARBLES.items():
        p = tmp_path / f"{name}.yaml"
        p.write_text(text)
        with pytest.raises(config.ConfigError, match=want[name]):
            config.load(p)


def test_row_geometry_stops_with_the_loader_line(garbled, monkeypatch):
    path, line = garbled
    monkeypatch.setattr(grow, "RULE_FILE", path)
    with pytest.raises(config.ConfigError) as e:
        grow.row_from(load_template())
    assert str(e.value) == line


def test_inverter_generator_stops_with_the_loader_line(garbled, monkeypatch):
    from generators.hv_inv import hv_inv

    path, line = garbled
    grow.row()  # the row itself from the project's rule file (cached), so the generator's own read is tried
    monkeypatch.setattr(grow, "RULE_FILE", path)
    with pytest.raises(config.ConfigError) as e:
        hv_inv(drive=1, wn=1.05, wp=2.05)
    assert str(e.value) == line


def test_lef_writer_stops_with_the_loader_line(garbled, monkeypatch, tmp_path, capsys):
    path, line = garbled
    monkeypatch.setattr(lef, "RULE_FILE", path)
    with pytest.raises(config.ConfigError) as e:
        lef.measure(tmp_path / "any.gds")
    assert str(e.value) == line
    rc = lef.main(["--gds", str(tmp_path / "any.gds"), "--out", str(tmp_path / "out.lef")])
    err = capsys.readouterr().err
    assert rc == 1 and err == f"signoff.lef: error: ConfigError: {line}\n"
    assert not (tmp_path / "out.lef").exists()


def test_characterizer_supply_nets_stop_with_the_loader_line(garbled):
    path, line = garbled
    with pytest.raises(cconfig.CharError) as e:
        cconfig.supply_nets(path)
    assert str(e.value) == line


def test_block_tap_policy_stops_with_the_loader_line(garbled, monkeypatch, tmp_path):
    path, line = garbled
    monkeypatch.setattr(pnr, "RULES_YAML", path)
    with pytest.raises(pnr.PnrError) as e:
        pnr.config(tmp_path, [], [], tmp_path / "b.v", tmp_path / "b.sdc")
    assert str(e.value) == line


def test_a_missing_rule_file_stops_every_reader(tmp_path, monkeypatch):
    absent = tmp_path / "absent.yaml"
    with pytest.raises(config.ConfigError) as e:
        config.load(absent)
    line = str(e.value)
    monkeypatch.setattr(grow, "RULE_FILE", absent)
    monkeypatch.setattr(lef, "RULE_FILE", absent)
    monkeypatch.setattr(pnr, "RULES_YAML", absent)
    with pytest.raises(config.ConfigError, match=re.escape(line)):
        grow.row_from(load_template())
    with pytest.raises(config.ConfigError, match=re.escape(line)):
        lef.measure(tmp_path / "any.gds")
    with pytest.raises(cconfig.CharError, match=re.escape(line)):
        cconfig.supply_nets(absent)
    with pytest.raises(pnr.PnrError, match=re.escape(line)):
        pnr.config(tmp_path, [], [], tmp_path / "b.v", tmp_path / "b.sdc")


def test_readers_use_the_loaders_values():
    cfg = config.load(config.DEFAULT_RULES)
    assert grow.RULE_FILE == lef.RULE_FILE == cconfig.RULES_YAML == pnr.RULES_YAML == config.DEFAULT_RULES
    assert grow.rules().values == cfg.values
    assert cconfig.supply_nets() == (cfg.get("nets.supply")[0], cfg.get("nets.ground")[0])
    t = load_template()
    sites = int((t.raw["tap_policy"]["column_pitch_factor"] * cfg.get("tap_distance.max_distance")) // t.site_width)
    assert t.tap_column_pitch(cfg.values) == round(sites * t.site_width, 4)


def test_the_generators_grid_is_the_kits(monkeypatch):
    """generators.row rounds on the kit's grid rule: with the kit's value and with another one."""
    assert grow.grid() == round(rule("grid") * 1000)
    g = grow.grid()
    assert grow.up(g + 1) == 2 * g and grow.down(2 * g - 1) == g and grow.up(g) == grow.down(g) == g
    real = grow.rule
    monkeypatch.setattr(grow, "rule", lambda key: 2 * real(key) if key == "grid" else real(key))
    assert grow.grid() == 2 * g
    assert grow.up(g + 1) == 2 * g and grow.up(2 * g + 1) == 4 * g and grow.down(4 * g - 1) == 2 * g


# --- the library's cell list (config/library.yaml, unleak/library.py) --------------------------------

from unleak import library  # noqa: E402

LIB_TEXT = library.LIBRARY_YAML.read_text()


@pytest.mark.parametrize("garble, message", [
    ("missing", "missing library cell list"),
    ("not_yaml", "is not valid YAML"),
    ("no_cells", "must hold one key 'cells'"),
    ("unknown_key", "unknown key\\(s\\) colour"),
    ("missing_key", "missing key\\(s\\) function"),
    ("bad_kind", "kind must be one of comb, tap, fill"),
    ("bad_drive", "drive must be a whole number"),
])
def test_library_list_refuses_garbled_copies(tmp_path, garble, message):
    """The library's cell list, read by the generators, characterizer, flow and tests: a copy that
    cannot be used stops with one line, never a partial list."""
    assert '    function: "!A"\n' in LIB_TEXT and "    drive: 1\n" in LIB_TEXT and "    kind: tap\n" in LIB_TEXT
    texts = {
        "not_yaml": LIB_TEXT.replace("cells:\n", "cells: [\n", 1),
        "no_cells": "cells: {}\n",
        "unknown_key": LIB_TEXT.replace("    drive: 1\n", "    drive: 1\n    colour: red\n", 1),
        "missing_key": LIB_TEXT.replace('    function: "!A"\n', "", 1),
        "bad_kind": LIB_TEXT.replace("    kind: tap\n", "    kind: decap\n", 1),
        "bad_drive": LIB_TEXT.replace("    drive: 1\n", "    drive: 0\n", 1),
    }
    path = tmp_path / "library.yaml"
    if garble != "missing":
        path.write_text(texts[garble])
    with pytest.raises(library.LibraryError, match=message) as e:
        library.load(path)
    assert "\n" not in str(e.value)
    if garble != "missing":
        with pytest.raises(cconfig.CharError, match=message):
            cconfig.setup(library_yaml=path)


def test_library_list_as_read():
    cells = library.load()
    assert list(cells)[:4] == ["hv_inv_1", "hv_buf_4", "hv_clkbuf_8", "hv_tap"]
    assert all(c.central for c in list(cells.values())[:4])
    inv = cells["hv_inv_1"]
    assert (inv.kind, inv.input, inv.output, inv.function, inv.drive) == ("comb", "A", "Y", "!A", 1)
    for name, drive, clock in (("hv_buf_4", 4, False), ("hv_clkbuf_8", 8, True)):
        b = cells[name]
        assert (b.kind, b.input, b.output, b.function, b.drive, b.clock) == ("comb", "A", "X", "A", drive, clock)
    assert library.names("comb") == ("hv_inv_1", "hv_buf_4", "hv_clkbuf_8")
    assert library.names("fill") == ("hv_fill_1", "hv_fill_2")
    assert list(cconfig.setup()["cells"]) == list(cells)
