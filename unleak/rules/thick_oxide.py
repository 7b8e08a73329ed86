"""Rule thick_oxide: every gate of a thick-oxide row is a 3.3 V device.

Rule text (the unleak specification, section "Rules of the deck", rule 5):
  "thick_oxide: every gate in a thick-oxide row is covered by ThickGateOx with L at or above the
  sg13_hv minimum (kit: Gat.a3 for NMOS, Gat.a4 for PMOS)."

Values, each read by key:
  rows               rule file thick_oxide.rows: `all`, or a list of cell-name patterns (fnmatch,
                     case-sensitive: `hv_*`). A cell is in a thick-oxide row when rows is `all` or its
                     name matches an entry; a cell in none is not judged by this rule (it passes, and
                     its counts say "in a thick-oxide row=no").
  NMOS L minimum     kit Gat_a3 ("Gat.a3: Min. GatPoly width for channel length of 3.3 V NFET")
  PMOS L minimum     kit Gat_a4 ("Gat.a4: Min. GatPoly width for channel length of 3.3 V PFET")
  gate extension     kit TGO_c ("TGO.c: Min. ThickGateOx extension over GatPoly over Activ")
  Activ extension    kit TGO_a ("TGO.a: Min. ThickGateOx extension over Activ")
The two extensions are the spacings the deck shares with the kit's own thick-oxide rules; each is
measured as the kit's rule_decks/sg13g2_maximal.drc measures it (below), so that the deck's verdict
agrees with the kit's run_drc.py on the same shapes (the unleak specification, section "Proof").

Method, on the flat merged view of the cell:
  gates      unleak.rules.devices.gates: one polygon of GatPoly and Activ each, typed by implant as
             the kit types NGate/PGate (nmos: Activ not pSD; pmos: Activ and pSD), W and L as
             KLayout's MOS extractor measures them (L = area / W).
  L          a gate fails when L < Gat_a3 (NMOS) or Gat_a4 (PMOS), compared in database units. A gate
             with no source/drain edge (W 0: poly covering its Activ whole) has no L and fails with
             that reason: an L that cannot be measured is never a pass.
  covered    tgo = ThickGateOx, merged. A gate that does not overlap tgo is not covered; one that
             overlaps it but is not inside it is partly covered (the part outside is in the marker).
             A gate inside tgo is covered when both extensions hold:
             - TGO.c, as the kit writes it: `a = Gate.ext_enclosed(ThickGateOx, 0.34.um,
               include_min_angle: false, polygon_output: true); a.ext_and(Activ)`. Its ext_enclosed
               replaces the metric it is given with the projection metric and runs KLayout's enclosed
               (inside) check with an angle limit of 90 degrees; the error area (between the gate edge
               and the ThickGateOx edge) is then kept only where it overlaps Activ. The deck runs the
               same check (Region.enclosed_check, projection, ignore_angle 90, shielded) on the gate
               with TGO_c and keeps the edge pairs whose area overlaps Activ: ThickGateOx nearer than
               TGO_c to the gate across its source/drain fails; past the gate's ends (outside Activ)
               the kit's TGO.c does not measure, and neither does the deck.
             - TGO.a, as the kit writes it: `Activ.ext_enclosed(ThickGateOx, 0.27.um)` (projection,
               angle limit 90). The deck runs that check with TGO_a on each Activ polygon that holds
               the gate; any edge pair fails every gate on that Activ (at a gate's end, this is the
               ThickGateOx extension past the gate).
             A corner of ThickGateOx that lies diagonally nearer than a limit, with no edge facing
             nearer, passes both (projection metric), as in the kit.
Markers, one per failing gate: the gate polygon, plus the part of it outside ThickGateOx (partly
covered) or the area between the gate or its Activ and the ThickGateOx edge nearer than the limit;
the message gives the kind, the gate's box, L with the limit and its kit key, and what is missing.
Cannot decide (raises, so the cell gets the verdict ERROR with one line): the cell holds GatPoly and
the GDS holds no Activ (no gate can be found, and no gate found would be a silent pass).
The GDS holding no ThickGateOx is not an error: every gate of a thick-oxide row then fails as not
covered, and BLIND says so.
"""
from __future__ import annotations

from fnmatch import fnmatchcase

from ..db import kdb
from ..kit import LAYERS
from ..result import FAIL, PASS, CellOutcome, Marker, Value
from . import devices

RULE_ID = "thick_oxide"
NUMBER = 5
SECTION = 'the unleak specification, section "Rules of the deck", rule 5 (thick_oxide)'
TEXT = ("every gate in a thick-oxide row is covered by ThickGateOx with L at or above the sg13_hv minimum "
        "(kit: Gat.a3 for NMOS, Gat.a4 for PMOS); covered: inside ThickGateOx, with the kit's TGO.c extension "
        "past the gate and TGO.a past its Activ, measured as the kit measures them")
BLIND = {
    "Activ": "no gate to judge (a cell holding GatPoly cannot be judged: ERROR)",
    "GatPoly": "no gate to judge",
    "pSD": "no p+ Activ, so every gate is taken as NMOS and judged against Gat.a3",
    "ThickGateOx": "no gate is covered by ThickGateOx, so every gate in a thick-oxide row fails as not covered",
}
READS = tuple(BLIND)
ALL = "all"
L_KEY = {devices.NMOS: "Gat_a3", devices.PMOS: "Gat_a4"}
GATE_EXT_KEY = "TGO_c"
ACTIV_EXT_KEY = "TGO_a"
KIND = {devices.NMOS: "NMOS", devices.PMOS: "PMOS"}


def _rule_name(key: str) -> str:
    """Gat_a3 -> Gat.a3, TGO_c -> TGO.c (the kit's category names)."""
    head, _, tail = key.partition("_")
    return f"{head}.{tail}"


def blind(absent) -> list[str]:
    """What the rule could not see, one statement per absent layer it reads (in READS order)."""
    return [f"{name} ({'/'.join(map(str, LAYERS[name]))}) absent: {BLIND[name]}" for name in READS if name in absent]


def values(cfg, mode: str, mode_source: str) -> list[Value]:
    rows = cfg.get("thick_oxide.rows")
    return [
        Value("rows", rows, "rule file thick_oxide.rows: " + ("every cell is in a thick-oxide row" if rows == ALL
                                                              else "cell-name patterns (fnmatch)")),
        Value("NMOS L minimum", f"{cfg.kit_rule(L_KEY[devices.NMOS])} um",
              "kit Gat_a3, Gat.a3 min. GatPoly width for channel length of 3.3 V NFET"),
        Value("PMOS L minimum", f"{cfg.kit_rule(L_KEY[devices.PMOS])} um",
              "kit Gat_a4, Gat.a4 min. GatPoly width for channel length of 3.3 V PFET"),
        Value("ThickGateOx extension past a gate", f"{cfg.kit_rule(GATE_EXT_KEY)} um",
              "kit TGO_c, TGO.c min. ThickGateOx extension over GatPoly over Activ; measured as the kit's "
              "sg13g2_maximal.drc: projection metric, kept where its area overlaps Activ"),
        Value("ThickGateOx extension past the gate's Activ", f"{cfg.kit_rule(ACTIV_EXT_KEY)} um",
              "kit TGO_a, TGO.a min. ThickGateOx extension over Activ; projection metric as the kit's "
              "sg13g2_maximal.drc"),
    ]


def in_row(name: str, rows) -> bool:
    """A cell is in a thick-oxide row when rows is `all` or its name matches an entry (fnmatch)."""
    return rows == ALL or any(fnmatchcase(name, pat) for pat in rows)


def _box_text(cv, b) -> str:
    return f"({cv.to_um(b.left)}, {cv.to_um(b.bottom)})-({cv.to_um(b.right)}, {cv.to_um(b.top)}) um"


def _enclosed_pairs(inner, tgo, limit: int) -> list:
    """[(distance, area polygon, box)] of KLayout's enclosed check of `inner` in ThickGateOx as the
    kit's ext_enclosed runs it (projection metric, angle limit 90 degrees, shielded); the area polygon
    is the edge pair normalized into a closed loop (zero area when the edges coincide), the box that
    of the edge pair."""
    pairs = inner.enclosed_check(tgo, limit, False, kdb.Region.Projection, 90, None, None, True)
    return [(p.distance(), p.normalized().polygon(0), p.bbox()) for p in pairs.each()]


def check(cv, cfg, mode: str) -> CellOutcome:
    rows = cfg.get("thick_oxide.rows")
    if not in_row(cv.name, rows):
        return CellOutcome(cv.name, PASS, [], {"in a thick-oxide row": "no (not judged by this rule)",
                                               "gates judged": 0})
    if not cv.region("GatPoly").is_empty() and not cv.design.holds("Activ"):
        raise RuntimeError(f"cell {cv.name} holds GatPoly but the GDS holds no Activ "
                           f"({'/'.join(map(str, LAYERS['Activ']))}): no gate can be found to judge")
    limit_um = {k: cfg.kit_rule(key) for k, key in L_KEY.items()}
    limit = {k: cv.to_dbu(v) for k, v in limit_um.items()}
    ext_um = {key: cfg.kit_rule(key) for key in (GATE_EXT_KEY, ACTIV_EXT_KEY)}
    ext = {key: cv.to_dbu(v) for key, v in ext_um.items()}
    tgo = cv.region("ThickGateOx").merged()
    activ = cv.region("Activ").merged()

    gates = devices.gates(cv)
    judged = {devices.NMOS: 0, devices.PMOS: 0}
    shortest: dict = {devices.NMOS: None, devices.PMOS: None}
    n_not, n_partly, n_ext, n_short = 0, 0, 0, 0
    activ_pairs: dict = {}   # Activ polygon -> its TGO.a pairs (one check per Activ polygon)
    markers: list[Marker] = []
    for g in gates:
        judged[g.kind] += 1
        reasons: list[str] = []
        shapes = [g.polygon]
        key = L_KEY[g.kind]
        if g.l is None:
            reasons.append("it has no source/drain edge (GatPoly covers its Activ whole), so its L cannot be "
                           "measured")
            n_short += 1
        else:
            if shortest[g.kind] is None or g.l < shortest[g.kind]:
                shortest[g.kind] = g.l
            if g.l < limit[g.kind]:
                reasons.append(f"L = {cv.to_um(g.l)} um, below {_rule_name(key)} = {limit_um[g.kind]} um")
                n_short += 1
        gr = kdb.Region(g.polygon)
        if gr.overlapping(tgo).is_empty():
            reasons.append("not covered by ThickGateOx")
            n_not += 1
        elif gr.inside(tgo).is_empty():
            outside = (gr - tgo).merged()
            reasons.append(f"only partly covered by ThickGateOx (the part at {_box_text(cv, outside.bbox())} "
                           "lies outside it)")
            shapes.extend(outside.each())
            n_partly += 1
        else:
            short_ext = False
            # TGO.c: the error area kept where it overlaps Activ, as the kit's `a.ext_and(Activ)`
            c_pairs = [(d, q) for d, q, _ in _enclosed_pairs(gr, tgo, ext[GATE_EXT_KEY])
                       if not (kdb.Region(q) & activ).is_empty()]
            if c_pairs:
                reasons.append(f"ThickGateOx extends {cv.to_um(min(d for d, _ in c_pairs))} um past it across "
                               f"its source/drain, below {_rule_name(GATE_EXT_KEY)} = {ext_um[GATE_EXT_KEY]} um")
                shapes.extend(q for _, q in c_pairs if q.area() > 0)
                short_ext = True
            # TGO.a on each Activ polygon holding the gate
            a_pairs = []
            for ap in activ.interacting(gr).each():
                if ap not in activ_pairs:
                    activ_pairs[ap] = _enclosed_pairs(kdb.Region(ap), tgo, ext[ACTIV_EXT_KEY])
                a_pairs.extend(activ_pairs[ap])
            if a_pairs:
                d = min(t[0] for t in a_pairs)
                where = kdb.Box()
                for _, _, b in a_pairs:
                    where += b
                reasons.append(f"ThickGateOx extends {cv.to_um(d)} um past its Activ (at {_box_text(cv, where)}), "
                               f"below {_rule_name(ACTIV_EXT_KEY)} = {ext_um[ACTIV_EXT_KEY]} um")
                shapes.extend(q for _, q, _ in a_pairs if q.area() > 0)
                short_ext = True
            n_ext += short_ext
        if reasons:
            markers.append(Marker(f"{KIND[g.kind]} gate at {g.box_text(cv)}: " + "; ".join(reasons), shapes))

    counts = {
        "in a thick-oxide row": "yes",
        "NMOS gates judged": judged[devices.NMOS],
        "PMOS gates judged": judged[devices.PMOS],
        "shortest NMOS L": f"{cv.to_um(shortest[devices.NMOS])} um" if shortest[devices.NMOS] is not None else "none",
        "shortest PMOS L": f"{cv.to_um(shortest[devices.PMOS])} um" if shortest[devices.PMOS] is not None else "none",
        "gates with L below the minimum or unmeasured": n_short,
        "gates not covered by ThickGateOx": n_not,
        "gates partly covered": n_partly,
        "gates with ThickGateOx extension below TGO.c or TGO.a": n_ext,
        "gates passed": len(gates) - len(markers),
    }
    return CellOutcome(cv.name, FAIL if markers else PASS, markers, counts)


__all__ = ["RULE_ID", "NUMBER", "SECTION", "TEXT", "BLIND", "READS", "blind", "values", "check", "in_row"]
