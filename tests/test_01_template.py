"""Level 1: the row template (template/template.yaml) against the kit and the generators' row.

The unleak specification, section "The parts", item 3: the template fixes the cell height in its
own Metal1 track pitch, the SITE width, the Metal1 rail width, the Metal2 track pitch, the NWell and
pSD edges; the height is a whole multiple of the kit's core site height.
"""
from __future__ import annotations

import copy
import re

import pytest

from cells_support import setup_env

setup_env()

from generators.row import RowError, nm, r, row, row_from  # noqa: E402
from template.template import Template, load  # noqa: E402
from unleak.config import DEFAULT_RULES, load as load_rules  # noqa: E402
from unleak.kit import LAYERS, core_site, kit_file, rule, tech_lef_pitch  # noqa: E402
from unleak.layers import layer_map  # noqa: E402


def test_height_is_whole_kit_core_sites_and_m1_tracks():
    t = load()
    _, site_h = core_site()
    assert t.height == pytest.approx(t.raw["height_metal1_tracks"] * t.m1_pitch)
    k = t.height / site_h
    assert abs(k - round(k)) < 1e-9 and round(k) == t.raw["kit_core_sites_per_row"]


def test_pitches_are_the_kit_tech_lef_pitches():
    t = load()
    assert t.m1_pitch == pytest.approx(tech_lef_pitch("Metal1"))
    assert t.m2_pitch == pytest.approx(tech_lef_pitch("Metal2"))
    assert t.site_width == pytest.approx(t.m2_pitch)
    assert t.m2_offset == pytest.approx(t.m2_pitch / 2)


def test_rail_width_is_legal_metal1():
    t = load()
    assert nm(t.rail_width) >= r("M1_a")


def test_project_layers_match_the_kit_layer_properties():
    """unleak/kit.py LAYERS and the generators' layer map against the kit's sg13g2.lyp names."""
    text = kit_file("libs.tech/klayout/tech/sg13g2.lyp").read_text()
    kit = {}
    for name, src in re.findall(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)", text):
        a, b = src.split("/")
        kit[name.strip()] = (int(a), int(b))
    assert kit, "no layer entries read from the kit's layer properties"
    want = {"Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text", "Metal2.pin": "Metal2.pin",
            "Metal2.text": "Metal2.text", "prBoundary.boundary": "prBoundary.boundary"}
    for ours, ld in list(LAYERS.items()) + list(layer_map().items()):
        kname = want.get(ours, f"{ours}.drawing")
        assert kname in kit, f"{kname} not in the kit's layer properties"
        assert kit[kname] == ld, f"{ours}: project {ld}, kit {kit[kname]}"


def test_generators_read_the_template_edges():
    t = load()
    rw = row()
    assert rw.nwell_bot == nm(t.raw["nwell"]["bottom"])
    assert rw.nwell_top == rw.height + nm(t.raw["nwell"]["top_overhang"])
    assert rw.psd_ring_top == nm(t.raw["psd"]["ring_top"])
    assert rw.psd_pmos == (nm(t.raw["psd"]["pmos_bottom"]), nm(t.raw["psd"]["pmos_top"]))


def test_template_edges_meet_the_kit_rules():
    rw = row()
    # NWell past the n+ tie (NW.e1) and the guard ring below the NWell (NW.f1)
    assert rw.nwell_top - rw.ntap[1] >= r("NW_e1")
    assert rw.nwell_bot - rw.ring_top[1] >= r("NW_f1")
    # NMOS window: twice NW.d1 from the NWell (rule file nwell_distance.multiple = 2)
    mult = load_rules(DEFAULT_RULES).get("nwell_distance.multiple")
    assert rw.nwell_bot - rw.nmos_win[1] >= mult * r("NW_d1")
    # PMOS window inside the NWell by NW.c1 and inside the pSD band by pSD.i1
    assert rw.pmos_win[0] - rw.nwell_bot >= r("NW_c1")
    assert rw.pmos_win[0] - rw.psd_pmos[0] >= r("pSD_i1")
    assert rw.psd_pmos[1] - rw.pmos_win[1] >= r("pSD_i1")
    # windows hold the inverter's devices (W 1.0 / 2.0 um) and nothing is narrower than the floor
    assert rw.nmos_win[1] - rw.nmos_win[0] >= nm(1.0)
    assert rw.pmos_win[1] - rw.pmos_win[0] >= nm(2.0)


def _tpl_with(**edits) -> Template:
    raw = copy.deepcopy(load().raw)
    for path, v in edits.items():
        node = raw
        keys = path.split("__")
        for k in keys[:-1]:
            node = node[k]
        if v is None:
            del node[keys[-1]]
        else:
            node[keys[-1]] = v
    return Template(raw)


def test_template_edge_just_inside_passes_and_just_past_fails():
    t = load()
    # top_overhang: the kit minimum NW.e1 - TGO.a passes, one grid step less fails
    lim = (r("NW_e1") - r("TGO_a")) / 1000
    row_from(_tpl_with(nwell__top_overhang=lim))
    with pytest.raises(RowError):
        row_from(_tpl_with(nwell__top_overhang=round(lim - rule("grid"), 3)))
    # pmos_top: at most pSD.d1 below the n+ tie strip
    top = float(t.raw["psd"]["pmos_top"])
    with pytest.raises(RowError):
        row_from(_tpl_with(psd__pmos_top=round(top + rule("grid"), 3)))


def test_template_missing_edge_fails():
    with pytest.raises(RowError):
        row_from(_tpl_with(psd__ring_top=None))


def test_garbled_template_file_fails(tmp_path):
    p = tmp_path / "t.yaml"
    p.write_text("- just\n- a list\n")
    with pytest.raises(ValueError):
        load(p)
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "missing.yaml")


def test_kit_access_fails_on_a_missing_kit_file_or_rule(tmp_path, monkeypatch):
    """unleak.kit: a rule key the kit's table lacks, a missing kit, an unset PDK_ROOT are errors,
    never a default value."""
    from unleak import kit as k

    with pytest.raises(k.KitError, match="not in"):
        k.rule("No_such_rule")
    with pytest.raises(k.KitError, match="not installed"):
        k.kit_dir("nokit")
    with pytest.raises(k.KitError, match="missing"):
        k.kit_file("libs.tech/no_such_file")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(k.KitError, match="PDK_ROOT"):
        k.pdk_root()
