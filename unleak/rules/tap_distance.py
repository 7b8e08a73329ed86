"""Rule tap_distance: every Activ within a set distance of a tie of its own well, for latch-up.

Rule text (the unleak specification, section "Rules of the deck", rule 4):
  "tap_distance: no Activ lies farther than a YAML distance from a substrate tie or well tie of its
  own well, for latch-up. The kit's LU.a/LU.b value is an upper bound on the YAML value."

Values, each read by key:
  distance        rule file tap_distance.max_distance; unleak.config refuses a value above the kit's
                  LU_a or LU_b (sg13g2_tech_default.json) when the rule file loads
  substrate reach how the kit's LU.b grows p+ substrate ties, read from the kit's rule deck
                  libs.tech/klayout/tech/drc/rule_decks/feol/7_2_latchup.drc at run time: repeated
                  `sized(STEP.um, LIMIT)` (0.5 um, octagon_limit in the kit read here)
  well reach      how the kit's LU.a grows n+ well ties, read from the kit's extra deck
                  libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc at run time:
                  `all_ntie.ext_enlarge_inside(NWell, 20.0.um, STEP.um)`, whose method sizes by STEP
                  with `@engine.LIMIT` (acute_limit) and ANDs each step with NWell
The KLayout sizing modes of the limit names (diamond_limit 0, octagon_limit 1, square_limit 2,
acute_limit 3, no_limit 4) are KLayout's own: printed by KLayout 0.30.8's DRC engine
(`klayout -b -r` printing `octagon_limit.value` and the others).

Method, on the flat merged view of the cell (layer names as in unleak.kit.LAYERS):
  p_activ = Activ and pSD        n_activ = Activ not pSD
  substrate ties = p_activ not NWell          well ties = n_activ and NWell
  judged n+      = polygons of (n_activ not NWell)   judged p+ = polygons of (p_activ and NWell)
  The judged regions are merged polygons of Activ, clipped at the NWell edge, as the kit takes them
  (its nact_fet = nactiv and pwell; its PAct_NWell = PAct and NWell): a transistor's source, gate and
  drain are one region, and an Activ polygon across an NWell edge is judged on its part on the judged
  side (its part on the other side is a tie of that side).
  reach(ties, D, step, mode, clip): the ties sized by `step` in KLayout sizing mode `mode`, floor(D /
  step) times, then once by the remainder D - floor(D / step) x step when it is not zero, each result
  ANDed with `clip` when there is one. So the reach is D itself, never more (the kit's LU.b loop
  `while sz < value` would add a whole step for a value that is not a whole number of steps; its LU.a
  method rounds the number of steps to the nearest). At the kit's value (20 um, a whole number of
  both steps) the polygons are the kit's own: along x and y a tie reaches D; at a tie's corner the
  substrate reach is an octagon's cut (about D along the diagonal, farther than D off it), the well
  reach a square corner (D along x and y at once), kept inside the NWell at every step.
  substrate reach = reach(substrate ties, D, LU.b step, LU.b mode, no clip)
  well reach      = reach(well ties, D, LU.a step, LU.a mode, clip NWell)
A judged n+ region passes when no portion of it lies outside the substrate reach; a judged p+ region
when no portion lies outside the well reach (the rule text: "any portion", as the kit's LU.a/LU.b
text says). A tie of the wrong kind (n+ in NWell for an n+ region, p+ outside NWell for a p+ region)
does not count. No Cont is asked of a tie: whether a tie is tied to a net is rule 6 (lvs_taps).
The kit's LU.b code departs from its text here: it flags only an n+ region that does not touch the
grown ties at all (`nact_fet.not_interacting(grown)`), so an n+ region partly beyond the distance
passes the kit; the deck follows the text (UNMET.md lists the cases).
A growth is skipped when its side has nothing to judge, and it stops early (a pass) once every judged
region of its side lies inside the reach, or once a step adds nothing (the clip holds it).
One marker per judged region with a portion out of reach: the region and the part out of reach; the
message names the kind, the distance, the measure and the box of the part out of reach.
A cell that holds Activ in a GDS that holds no pSD or no NWell cannot be judged (no tie can be told
from a device): an error, one line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

from .. import kit as kitmod
from ..db import kdb
from ..kit import LAYERS
from ..result import FAIL, PASS, CellOutcome, Marker, Value

RULE_ID = "tap_distance"
NUMBER = 4
SECTION = 'the unleak specification, section "Rules of the deck", rule 4 (tap_distance)'
TEXT = ("no Activ lies farther than a YAML distance from a substrate tie or well tie of its own well, for "
        "latch-up; the kit's LU.a/LU.b value is an upper bound on the YAML value")
BLIND = {
    "Activ": "no Activ to judge and no tie",
    "pSD": "no p+ Activ, so no substrate tie can be told from an NMOS and no PMOS from a well tie: a cell "
           "holding Activ is an error",
    "NWell": "no NWell, so no well tie can be told from an NMOS and no PMOS from a substrate tie: a cell "
             "holding Activ is an error",
}
READS = tuple(BLIND)
DISTANCE_KEY = "tap_distance.max_distance"
BOUND_KEYS = ("LU_a", "LU_b")

LATCHUP_DECK = "libs.tech/klayout/tech/drc/rule_decks/feol/7_2_latchup.drc"
MAXIMAL_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
# KLayout's sizing modes by the DRC engine's names (see the module text for how they were read)
SIZING_MODES = {"diamond_limit": 0, "octagon_limit": 1, "square_limit": 2, "acute_limit": 3, "no_limit": 4}


@dataclass(frozen=True)
class Measure:
    """How the kit grows one kind of tie: a step (um), a KLayout sizing mode, clipped to NWell or not."""
    rule: str          # the kit rule that grows the ties this way (LU.a or LU.b)
    step_um: float
    limit: str         # the kit deck's name of the sizing limit
    mode: int          # KLayout's sizing mode number of that limit
    clip_nwell: bool
    source: str        # the kit file it was read from

    def steps(self, distance_um: float) -> tuple[int, float]:
        """(whole steps, remainder in um) for a distance, in nanometres to keep the arithmetic exact."""
        d, s = int(round(distance_um * 1000)), int(round(self.step_um * 1000))
        n, rest = divmod(d, s)
        return n, rest / 1000

    def text(self, distance_um: float) -> str:
        n, rest = self.steps(distance_um)
        out = f"{n} steps of {self.step_um} um"
        if rest:
            out += f" and one of {rest} um"
        out += f", KLayout sizing mode {self.mode} ({self.limit})"
        if self.clip_nwell:
            out += ", each step kept inside NWell"
        return out


def _mode(name: str, where: str) -> int:
    if name not in SIZING_MODES:
        raise kitmod.KitError(f"{where}: sizing limit '{name}' is not one of KLayout's ({', '.join(SIZING_MODES)})")
    return SIZING_MODES[name]


@lru_cache(maxsize=None)
def measures(kit_name: str) -> dict[str, Measure]:
    """{'substrate': LU.b's growth, 'well': LU.a's growth}, read from the kit's rule decks."""
    lu_b = kitmod.kit_file(LATCHUP_DECK, kit_name)
    text = lu_b.read_text()
    m = re.search(r"lu_b_ptap_sized\s*=\s*ptap\b.*?lu_b_ptap_sized\s*=\s*lu_b_ptap_sized\.sized\(\s*([0-9.]+)\.um\s*,"
                  r"\s*(\w+)\s*\)", text, re.S)
    if not m or "nact_fet.not_interacting(lu_b_ptap_sized)" not in text:
        raise kitmod.KitError(f"{lu_b}: LU.b's growth of ptap (sized(STEP.um, LIMIT) repeated, then "
                              "nact_fet.not_interacting) not found")
    sub = Measure("LU.b", float(m.group(1)), m.group(2), _mode(m.group(2), str(lu_b)), False, LATCHUP_DECK)
    maxi = kitmod.kit_file(MAXIMAL_DECK, kit_name)
    text = maxi.read_text()
    call = re.search(r"x\s*=\s*all_ntie\.ext_enlarge_inside\(\s*NWell\s*,\s*([0-9.]+)\.um\s*,\s*([0-9.]+)\.um\s*\)"
                     r"\s*\n\s*PAct_NWell\.ext_not\(x\)", text)
    body = re.search(r"def ext_enlarge_inside\(other, distance, step\)(.*?)\n\s*end\s*\n", text, re.S)
    limit = re.findall(r"enlarged_layer\.sized\(step,\s*@engine\.(\w+)\)\s*&\s*other", body.group(1)) if body else []
    if not call or len(limit) != 1:
        raise kitmod.KitError(f"{maxi}: LU.a's growth of all_ntie (ext_enlarge_inside(NWell, D.um, STEP.um), each "
                              "step sized with @engine.LIMIT and ANDed with NWell) not found")
    well = Measure("LU.a", float(call.group(2)), limit[0], _mode(limit[0], str(maxi)), True, MAXIMAL_DECK)
    return {"substrate": sub, "well": well}


def reach(ties, distance_dbu: int, step_dbu: int, mode: int, clip=None, judged=None):
    """The ties grown to `distance_dbu` in steps of `step_dbu` (then the remainder), sizing mode `mode`,
    each step ANDed with `clip` when given; returns (region, whether `judged` lies inside it).

    With `judged` given, the growth stops early once every judged region lies inside it (the region
    returned is then the growth so far), or once a clipped step adds nothing (a fixed point: every
    later step, the smaller remainder too, adds nothing either, so the region is the full reach).
    Otherwise the region returned is the full reach."""
    grown = ties.merged()
    n, rest = divmod(distance_dbu, step_dbu)
    sizes = [step_dbu] * n + ([rest] if rest else [])
    if judged is not None and (judged - grown).is_empty():
        return grown, True
    for s in sizes:
        nxt = grown.sized(s, mode)
        if clip is not None:
            nxt &= clip
        nxt.merge()
        if judged is not None:
            if (judged - nxt).is_empty():
                return nxt, True
            if clip is not None and nxt.area() == grown.area():
                return nxt, False
        grown = nxt
    return grown, judged is None or (judged - grown).is_empty()


def blind(absent) -> list[str]:
    return [f"{name} ({'/'.join(map(str, LAYERS[name]))}) absent: {BLIND[name]}" for name in READS if name in absent]


def values(cfg, mode: str, mode_source: str) -> list[Value]:
    d = float(cfg.get(DISTANCE_KEY))
    bounds = ", ".join(f"{k} = {cfg.kit_rule(k)} um" for k in BOUND_KEYS)
    ms = measures(cfg.kit_name)
    return [
        Value("max distance", f"{d} um", f"rule file {DISTANCE_KEY}; upper bound kit {bounds} (checked when the "
              "rule file loads)"),
        Value("substrate tie reach", ms["substrate"].text(d),
              f"as the kit's {ms['substrate'].rule} grows p+ substrate ties, read from the kit's {ms['substrate'].source}"),
        Value("well tie reach", ms["well"].text(d),
              f"as the kit's {ms['well'].rule} grows n+ well ties, read from the kit's {ms['well'].source}"),
    ]


def _box_text(cv, b) -> str:
    return f"({cv.to_um(b.left)}, {cv.to_um(b.bottom)})-({cv.to_um(b.right)}, {cv.to_um(b.top)}) um"


def check(cv, cfg, mode: str) -> CellOutcome:
    d_um = float(cfg.get(DISTANCE_KEY))
    ms = measures(cfg.kit_name)
    activ = cv.region("Activ")
    if not activ.is_empty():
        missing = [n for n in ("pSD", "NWell") if not cv.design.holds(n)]
        if missing:
            raise RuntimeError(f"the GDS holds no {' and no '.join(missing)} ("
                               + ", ".join('/'.join(map(str, LAYERS[n])) for n in missing)
                               + "): the rule cannot tell ties from devices")
    psd = cv.region("pSD")
    nwell = cv.region("NWell").merged()
    p_activ = (activ & psd).merged()
    n_activ = (activ - psd).merged()
    sub_ties = (p_activ - nwell).merged()
    well_ties = (n_activ & nwell).merged()
    judged = {"n": (n_activ - nwell).merged(), "p": (p_activ & nwell).merged()}
    counts = {"n+ regions judged": judged["n"].count(), "p+ regions judged": judged["p"].count(),
              "p+ substrate ties": sub_ties.count(), "n+ well ties": well_ties.count()}
    d = cv.to_dbu(d_um)
    kinds = {
        "n": (sub_ties, ms["substrate"], None, "n+ Activ outside NWell",
              "every p+ substrate tie (p+ Activ outside NWell)", "the cell holds no p+ substrate tie"),
        "p": (well_ties, ms["well"], nwell, "p+ Activ inside NWell",
              "every n+ well tie in its NWell (n+ Activ inside NWell)", "the cell holds no n+ well tie"),
    }
    markers: list[Marker] = []
    for kind in ("n", "p"):
        regions = judged[kind]
        if regions.is_empty():
            continue
        ties, meas, clip, what, of_ties, no_ties = kinds[kind]
        if ties.is_empty():
            grown, inside = kdb.Region(), False
        else:
            grown, inside = reach(ties, d, cv.to_dbu(meas.step_um), meas.mode, clip, judged=regions)
        if inside:
            continue
        for poly in regions.each():
            out = (kdb.Region(poly) - grown).merged()
            if out.is_empty():
                continue
            msg = (f"{what} at {_box_text(cv, poly.bbox())}: its part out of reach (box {_box_text(cv, out.bbox())}) "
                   f"lies farther than {d_um} um from {of_ties}, measured as the kit's {meas.rule} grows those "
                   f"ties ({meas.text(d_um)})")
            if ties.is_empty():
                msg += f"; {no_ties}"
            markers.append(Marker(msg, [poly, *out.each()]))
    counts["regions out of reach"] = len(markers)
    return CellOutcome(cv.name, FAIL if markers else PASS, markers, counts)


__all__ = ["RULE_ID", "NUMBER", "SECTION", "TEXT", "BLIND", "READS", "blind", "values", "check", "measures",
           "reach", "Measure"]
