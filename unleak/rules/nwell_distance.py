"""Rule nwell_distance: NMOS n+ Activ keeps a set multiple of the kit's NW.d1 away from NWell.

Rule text (the unleak specification, section "Rules of the deck", rule 2):
  "the distance from NMOS n+ Activ to NWell is at least a set multiple (YAML: 1 or 2) of the kit
  minimum (kit: NW.d1, NWell space to N+Activ inside ThickGateOx)"

Values, each read by key:
  multiple   rule file nwell_distance.multiple (1 or 2; unleak/config.py refuses any other value)
  minimum    kit NW_d1 ("NW.d1: Min. NWell space to external N+Activ inside ThickGateOx")
  limit      multiple x minimum, in database units

Method, on the flat merged view of the cell (layer names as in unleak.kit.LAYERS):
  n_activ    = Activ not pSD, merged (as the ring rule takes n+)
  judged n+  = polygons of n_activ not wholly inside NWell; n+ wholly inside NWell is a well tie,
               counted and not judged (an n+ well tie inside NWell is not an NMOS)
The distance of a judged n+ polygon to NWell is Euclidean, measured as the kit's own NW.d1 measures it
(the kit's rule deck libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc, output NW.d1:
`NWell.ext_separation(NActHV_ana, 0.62.um)`, a separation check with Euclidian metrics and an angle
limit of 90 degrees): KLayout's separation_check of the n+ polygon against the merged NWell. Each edge
pair it reports gives the exact distance between its two edges (computed here in floating point from
the edges' end points, not the rounded integer EdgePair.distance). An n+ polygon that touches or
overlaps NWell is at distance 0. A judged n+ region fails when its distance is below the limit
(compared in database units; a distance equal to the limit passes).
The kit's NW.d1 judges only n+ inside ThickGateOx and outside DigiBnd, with the value 0.62 written
into its deck; this rule judges every n+ polygon (no ThickGateOx or DigiBnd is read) and reads NW_d1
from the kit's sg13g2_tech_default.json.
One marker per failing n+ region: the n+ polygon, the part of the nearest NWell polygon within the
limit of it (for an overlap: the overlap), and the polygon of the edge pair of the nearest approach.
The nearest distance over the judged regions of the cell is counted (the search reach doubles from
twice the limit until an edge pair is found, so that it always ends at the nearest NWell); "none"
when the cell holds no NWell or no judged n+ region.
A cell holding a judged n+ region in a GDS that holds no NWell at all cannot be measured: the rule
raises (the cell's verdict is ERROR with that line).
"""
from __future__ import annotations

import math

from ..db import kdb
from ..kit import LAYERS
from ..result import FAIL, PASS, CellOutcome, Marker, Value

RULE_ID = "nwell_distance"
NUMBER = 2
SECTION = 'the unleak specification, section "Rules of the deck", rule 2 (nwell_distance)'
TEXT = ("the distance from NMOS n+ Activ to NWell is at least a set multiple (YAML: 1 or 2) of the kit "
        "minimum (kit: NW.d1, NWell space to N+Activ inside ThickGateOx)")
BLIND = {
    "Activ": "no n+ region to judge",
    "pSD": "no p+ Activ, so every Activ outside NWell (p+ rings and substrate ties too) is judged as n+",
    "NWell": "no NWell to measure to: a cell holding an n+ region outside NWell cannot be judged (ERROR)",
}
READS = tuple(BLIND)
KIT_KEY = "NW_d1"
KIT_NAME = "NW.d1"
MULTIPLE_KEY = "nwell_distance.multiple"
ANGLE = 90      # the kit's NW.d1: separation with an angle limit of 90 degrees (the default of KLayout)


def blind(absent) -> list[str]:
    """What the rule could not see, one statement per absent layer it reads (in READS order)."""
    return [f"{name} ({'/'.join(map(str, LAYERS[name]))}) absent: {BLIND[name]}" for name in READS if name in absent]


def values(cfg, mode: str, mode_source: str) -> list[Value]:
    m = cfg.get(MULTIPLE_KEY)
    nw = cfg.kit_rule(KIT_KEY)
    return [
        Value("multiple", m, f"rule file {MULTIPLE_KEY}"),
        Value("minimum", f"{nw} um", f"kit {KIT_KEY}, {KIT_NAME} NWell space to N+Activ inside ThickGateOx"),
        Value("limit", f"{_um(m * nw)} um", f"multiple x kit {KIT_KEY}"),
    ]


def _um(v: float) -> float:
    return round(v, 6)


def _point_segment(px, py, e) -> float:
    ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = bx - ax, by - ay
    ll = dx * dx + dy * dy
    t = 0.0 if ll == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / ll))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def edge_distance(a, b) -> float:
    """Exact Euclidean distance (database units, float) between two edges."""
    if a.intersects(b):
        return 0.0
    return min(_point_segment(a.p1.x, a.p1.y, b), _point_segment(a.p2.x, a.p2.y, b),
               _point_segment(b.p1.x, b.p1.y, a), _point_segment(b.p2.x, b.p2.y, a))


def _pairs(nr, nwell, reach: int):
    return nr.separation_check(nwell, reach, False, kdb.Metrics.Euclidian, ANGLE, None, None, True)


def _nearest_pair(nr, nwell, reach: int):
    """(distance, edge pair) of the nearest approach of nr to nwell within reach, or None."""
    best = None
    for ep in _pairs(nr, nwell, reach).each():
        d = edge_distance(ep.first, ep.second)
        if best is None or d < best[0]:
            best = (d, ep)
    return best


def _box_text(cv, b) -> str:
    return f"({cv.to_um(b.left)}, {cv.to_um(b.bottom)})-({cv.to_um(b.right)}, {cv.to_um(b.top)}) um"


def _dist_text(cv, d: float, limit: int) -> str:
    """A distance in um, with enough digits that one below the limit never prints as the limit."""
    for digits in (4, 6, 9):
        v = round(d * cv.dbu, digits)
        if (v < limit * cv.dbu) == (d < limit):
            return f"{v}"
    return f"{d * cv.dbu}"


def check(cv, cfg, mode: str) -> CellOutcome:
    multiple = cfg.get(MULTIPLE_KEY)
    nw_d1 = cfg.kit_rule(KIT_KEY)
    limit = multiple * cv.to_dbu(nw_d1)
    limit_text = f"{multiple} x {KIT_NAME} = {_um(multiple * nw_d1)} um"

    activ = cv.region("Activ")
    psd = cv.region("pSD")
    nwell = cv.region("NWell").merged()
    n_activ = (activ - psd).merged()
    judged = n_activ.not_inside(nwell)
    ties = n_activ.inside(nwell)
    counts = {"n+ regions judged": judged.count(), "well ties not judged": ties.count()}
    if not judged.is_empty() and not cv.design.holds("NWell"):
        raise RuntimeError(f"the cell holds {judged.count()} n+ region(s) outside NWell but the GDS holds no NWell "
                           f"({'/'.join(map(str, LAYERS['NWell']))}) at all: the distance to NWell cannot be measured")

    markers: list[Marker] = []
    nearest = None
    box = cv.bbox()
    # no two shapes of the cell lie farther apart than the diagonal of its box
    span = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    for n_poly in judged.each():
        nr = kdb.Region(n_poly)
        head = f"n+ Activ at {_box_text(cv, n_poly.bbox())}: "
        touching = nwell.interacting(nr)
        if not touching.is_empty():
            # distance 0: the n+ region touches or overlaps NWell
            nearest = 0.0
            shapes = [n_poly]
            over = nwell.overlapping(nr)
            parts = []
            for w in over.each():
                inside = (nr & kdb.Region(w)).merged()
                parts.append(f"lies partly inside NWell at {_box_text(cv, w.bbox())} (overlap at "
                             f"{_box_text(cv, inside.bbox())})")
                shapes.extend(inside.each())
            for w in touching.not_overlapping(nr).each():
                parts.append(f"touches NWell at {_box_text(cv, w.bbox())}")
                shapes.extend((kdb.Region(w) & nr.sized(limit)).merged().each())
            markers.append(Marker(head + "; ".join(parts) + f": distance 0 um, below {limit_text}", shapes))
            continue
        if nwell.is_empty():
            continue
        found = _nearest_pair(nr, nwell, limit) if limit > 0 else None
        if found is not None and found[0] < limit:
            d, ep = found
            w = nwell.interacting(kdb.Edges([ep.second]))
            wbox = w.bbox() if not w.is_empty() else ep.second.bbox()
            shapes = [n_poly]
            shapes.extend((w & nr.sized(limit)).merged().each())
            shapes.append(ep.polygon(0))
            markers.append(Marker(head + f"{_dist_text(cv, d, limit)} um from NWell at {_box_text(cv, wbox)}, "
                                  f"below {limit_text}", shapes))
        else:
            reach = max(2 * limit, 2)
            while found is None or found[0] >= reach:
                found = _nearest_pair(nr, nwell, reach)
                if found is not None or reach > span:
                    break
                reach *= 2
            if found is None:
                raise RuntimeError(f"no NWell edge found within {cv.to_um(reach)} um of n+ Activ at "
                                   f"{_box_text(cv, n_poly.bbox())}, though the cell holds NWell: the nearest "
                                   "distance cannot be measured")
            d = found[0]
        nearest = d if nearest is None else min(nearest, d)
    counts["nearest NWell distance um"] = "none" if nearest is None else _dist_text(cv, nearest, limit)
    return CellOutcome(cv.name, FAIL if markers else PASS, markers, counts)


__all__ = ["RULE_ID", "NUMBER", "SECTION", "TEXT", "BLIND", "READS", "blind", "values", "check", "edge_distance"]
