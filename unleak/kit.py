"""Access to the installed process kit: paths, rule values and layers.

Every kit value is read from the kit at run time (the layout rules as the kit's KLayout DRC deck
holds them in ``sg13g2_tech_default.json``), never retyped here.
"""
from __future__ import annotations

import json
import os
import re
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    """The kit, or a file or value of it, is not where it must be."""


# GDS layer/datatype of the kit layers the project draws or reads (kit: sg13g2.map / the LVS deck's
# layers_definitions.lvs). Checked against the kit's layer map by tests/test_01_template.py.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "DigiBnd": (16, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "TEXT": (63, 0),
    "RadHard": (68, 0),
    "prBoundary": (189, 0),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(name: str = "ihp-sg13g2") -> Path:
    d = pdk_root() / name
    if not d.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root()}")
    return d


def kit_file(rel: str, name: str = "ihp-sg13g2") -> Path:
    p = kit_dir(name) / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


DRC_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
NGSPICE_MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


@lru_cache(maxsize=None)
def drc_rules(name: str = "ihp-sg13g2") -> dict:
    """The kit's rule values, keyed as in the JSON (``Gat_a3``, ``NW_d1``, ...)."""
    data = json.loads(kit_file(DRC_JSON, name).read_text())
    rules = data.get("drc_rules")
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"no 'drc_rules' table in {kit_file(DRC_JSON, name)}")
    return rules


def rule(key: str, name: str = "ihp-sg13g2") -> float:
    """One kit rule value by its JSON key, e.g. ``rule('Gat_a3')``."""
    rules = drc_rules(name)
    if key not in rules:
        raise KitError(f"kit rule '{key}' not in {DRC_JSON}")
    return float(rules[key])


@lru_cache(maxsize=None)
def tech_lef_pitch(layer: str, name: str = "ihp-sg13g2") -> float:
    """PITCH of a routing layer in the kit's tech LEF."""
    text = kit_file(TECH_LEF, name).read_text()
    m = re.search(rf"LAYER\s+{re.escape(layer)}\b(.*?)END\s+{re.escape(layer)}\b", text, re.S)
    if not m:
        raise KitError(f"layer {layer} not in the kit tech LEF")
    p = re.search(r"\bPITCH\s+([0-9.]+)", m.group(1))
    if not p:
        raise KitError(f"layer {layer} has no PITCH in the kit tech LEF")
    return float(p.group(1))


@lru_cache(maxsize=None)
def core_site(name: str = "ihp-sg13g2") -> tuple[float, float]:
    """(width, height) of the kit's CoreSite, from its standard-cell LEF."""
    text = kit_file(STDCELL_LEF, name).read_text()
    m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise KitError("SITE CoreSite not found in the kit standard-cell LEF")
    return float(m.group(1)), float(m.group(2))
