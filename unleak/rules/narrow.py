"""Rule narrow: transistors narrower than the rule file's floor are flagged.

Rule text (the unleak specification, section "Rules of the deck", rule 3):
  "transistors narrower than the YAML floor are flagged, for the radiation-induced narrow-channel
  threshold shift"

Values, each read by key:
  floor   rule file narrow.min_width (um; the rule file's comment cites the reference document)

Method: every gate of the cell's flat view, NMOS and PMOS, as unleak.rules.devices.gates finds it
(one polygon of GatPoly and Activ; each finger of a multi-finger device is its own gate; the kind
from the implant: NMOS on Activ not pSD, PMOS on Activ and pSD). W is measured as KLayout's MOS
extractor measures it (half the length of the gate's edges that border source/drain), L as the
gate's area over W. A gate fails when W is below the floor, compared in database units (W equal to
the floor passes). A gate with no source/drain edge (GatPoly covering its Activ whole) has W 0 and
fails, with that said. One marker per failing gate: the gate polygon. No kit rule equals this floor.
A cell that holds GatPoly in a GDS that holds no Activ at all has gates the rule cannot find: it
raises (the cell's verdict is ERROR with that line).
"""
from __future__ import annotations

from ..kit import LAYERS
from ..result import FAIL, PASS, CellOutcome, Marker, Value
from .devices import NMOS, PMOS, gates

RULE_ID = "narrow"
NUMBER = 3
SECTION = 'the unleak specification, section "Rules of the deck", rule 3 (narrow)'
TEXT = ("transistors narrower than the YAML floor are flagged, for the radiation-induced narrow-channel "
        "threshold shift")
BLIND = {
    "Activ": "no gate (GatPoly over Activ) to judge: a cell holding GatPoly cannot be judged (ERROR)",
    "pSD": "no p+ Activ, so every gate is typed NMOS",
    "GatPoly": "no gate to judge",
}
READS = tuple(BLIND)
FLOOR_KEY = "narrow.min_width"
KIND_TEXT = {NMOS: "NMOS", PMOS: "PMOS"}


def blind(absent) -> list[str]:
    """What the rule could not see, one statement per absent layer it reads (in READS order)."""
    return [f"{name} ({'/'.join(map(str, LAYERS[name]))}) absent: {BLIND[name]}" for name in READS if name in absent]


def values(cfg, mode: str, mode_source: str) -> list[Value]:
    return [Value("floor", f"{cfg.get(FLOOR_KEY)} um", f"rule file {FLOOR_KEY}")]


def check(cv, cfg, mode: str) -> CellOutcome:
    floor_um = cfg.get(FLOOR_KEY)
    floor = cv.to_dbu(floor_um)
    if not cv.region("GatPoly").is_empty() and not cv.design.holds("Activ"):
        raise RuntimeError(f"the cell holds GatPoly but the GDS holds no Activ ({'/'.join(map(str, LAYERS['Activ']))}) "
                           "at all: its gates cannot be found, so their widths cannot be judged")
    found = gates(cv)
    markers: list[Marker] = []
    counts: dict = {}
    for kind in (NMOS, PMOS):
        mine = [g for g in found if g.kind == kind]
        counts[f"{KIND_TEXT[kind]} gates judged"] = len(mine)
        counts[f"narrowest {KIND_TEXT[kind]} W um"] = cv.to_um(min(g.w for g in mine)) if mine else "none"
    for g in found:
        if g.w >= floor:
            continue
        head = f"{KIND_TEXT[g.kind]} gate at {g.box_text(cv)}: "
        if g.w <= 0:
            msg = (head + f"no source/drain edge (GatPoly covers its Activ whole), so W = 0 um, below the floor "
                   f"{floor_um} um")
        else:
            msg = head + f"W = {cv.to_um(g.w)} um, below the floor {floor_um} um (L = {cv.to_um(g.l)} um)"
        markers.append(Marker(msg, [g.polygon]))
    return CellOutcome(cv.name, FAIL if markers else PASS, markers, counts)


__all__ = ["RULE_ID", "NUMBER", "SECTION", "TEXT", "BLIND", "READS", "blind", "values", "check"]
