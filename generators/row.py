"""Row geometry of the unleak 3.3 V thick-oxide row, shared by every cell generator.

All coordinates are integers in database units (1 nm), y from the cell origin (VSS row edge), on
the kit's manufacturing grid (the kit's ``grid`` rule). Kit rule values come from ``unleak.kit.rule``
at run time; the rule file (config/unleak.yaml) is read through the deck's loader
``unleak.config.load``, so that a rule file the deck refuses stops the generators with the same
line; the row numbers (height, site, rail width, NWell and pSD edges) come from the template
(template/template.yaml). Each template edge is checked here against the kit rules it must meet; a
template number that breaks one raises ``RowError``.

Row structure, bottom to top (every cell draws the same bands, so that cells abut in R0, MY, MX and
R180 and the flipped row shares a rail):
  VSS Metal1 rail centred on y = 0, widened upwards to cover the ring contacts;
  the p+ guard ring of each cell (ptap1 device), its bottom segment carrying the VSS contacts;
  the NMOS region inside the ring;
  the NWell from ``nwell.bottom`` to ``height + nwell.top_overhang``;
  the PMOS region in the pSD band ``psd.pmos_bottom``..``psd.pmos_top``;
  the n+ well tie strip (ntap1 device) under the VDD rail, the VDD rail centred on y = height.
Every Activ shape stays ``act_in_x`` from the cell's left/right edge, so that Activ of neighbouring
cells never touches (each cell's tie devices keep their own area and perimeter in LVS), and
``act_in_y`` = TGO.a from the row edges, where ThickGateOx ends (ThickGateOx spans exactly the
row height and overhangs the left/right edges by TGO.a - act_in_x, merging with neighbours).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from template.template import Template, load as load_template
from unleak.config import DEFAULT_RULES, Config, load as load_rules
from unleak.kit import rule

RULE_FILE = DEFAULT_RULES


class RowError(ValueError):
    """A template number breaks a kit rule, or a request does not fit the row."""


def nm(um: float) -> int:
    """Micrometres to integer nanometres (exact for the kit's values)."""
    return int(round(um * 1000))


def r(key: str) -> int:
    """Kit rule value in nm."""
    return nm(rule(key))


def grid() -> int:
    """The kit's manufacturing grid in nm (its ``grid`` rule)."""
    return r("grid")


def up(v: int, g: int | None = None) -> int:
    """``v`` rounded up to a multiple of ``g`` (default: the kit's grid)."""
    g = grid() if g is None else g
    return int(math.ceil(v / g) * g)


def down(v: int, g: int | None = None) -> int:
    """``v`` rounded down to a multiple of ``g`` (default: the kit's grid)."""
    g = grid() if g is None else g
    return int(math.floor(v / g) * g)


def rules() -> Config:
    """The rule file, read and checked by the deck's loader; raises ``unleak.config.ConfigError``
    (one line) on a rule file the deck refuses."""
    return load_rules(RULE_FILE)


@dataclass(frozen=True)
class Row:
    tpl: Template
    height: int
    site: int
    m2_pitch: int
    m2_offset: int
    rail_w: int
    act_in_x: int
    act_in_y: int
    tie_w: int          # width of a tie / ring strip of Activ that holds one row of Cont
    ring_bot: tuple[int, int]
    ring_top: tuple[int, int]
    ntap: tuple[int, int]
    vss_m1_top: int
    vdd_m1_bot: int
    nwell_bot: int
    nwell_top: int
    nwell_ovx: int
    tgo_ovx: int
    psd_ring_top: int
    psd_pmos: tuple[int, int]
    nmos_win: tuple[int, int]
    pmos_win: tuple[int, int]

    def tracks(self, width: int) -> list[int]:
        """x of the Metal2 track positions inside a cell of this width."""
        out, x = [], self.m2_offset
        while x < width:
            out.append(x)
            x += self.m2_pitch
        return out

    def as_dict(self) -> dict:
        keys = ["height", "site", "rail_w", "act_in_x", "act_in_y", "tie_w", "ring_bot", "ring_top",
                "ntap", "vss_m1_top", "vdd_m1_bot", "nwell_bot", "nwell_top", "nwell_ovx", "tgo_ovx",
                "psd_ring_top", "psd_pmos", "nmos_win", "pmos_win"]
        return {k: getattr(self, k) for k in keys}


@lru_cache(maxsize=None)
def row() -> Row:
    """The row of the project's template (template/template.yaml)."""
    return row_from(load_template())


def row_from(tpl: Template) -> Row:
    """Row geometry from a template; raises RowError when a template number breaks a kit rule."""
    H = nm(tpl.height)
    raw = tpl.raw
    try:
        nwell_bot = nm(float(raw["nwell"]["bottom"]))
        nwell_ovy = nm(float(raw["nwell"]["top_overhang"]))
        psd_ring_top = nm(float(raw["psd"]["ring_top"]))
        psd_pmos = (nm(float(raw["psd"]["pmos_bottom"])), nm(float(raw["psd"]["pmos_top"])))
    except (KeyError, TypeError, ValueError) as e:
        raise RowError(f"template: nwell/psd edge missing or not a number: {e}") from e

    act_in_x = up(r("Act_b") // 2 + r("Act_b") % 2)          # half the Activ space, on grid
    act_in_y = r("TGO_a")                                      # ThickGateOx ends at the row edges
    tie_w = r("Cnt_a") + 2 * r("Cnt_c")
    ring_bot = (act_in_y, act_in_y + tie_w)
    ntap = (H - act_in_y - tie_w, H - act_in_y)
    vss_m1_top = max(nm(tpl.rail_width) // 2, ring_bot[0] + r("Cnt_c") + r("Cnt_a") + r("M1_c1"))
    vdd_m1_bot = min(H - nm(tpl.rail_width) // 2, ntap[0] + r("Cnt_c") - r("M1_c1"))

    # guard ring top segment: NW.f1 (NWell space to substrate tie in P+Activ inside ThickGateOx)
    ring_top_out = nwell_bot - r("NW_f1")
    ring_top = (ring_top_out - tie_w, ring_top_out)
    # NWell past the VDD edge: NW.e1 (NWell enclosure of the n+ tie inside ThickGateOx)
    if nwell_ovy < r("NW_e1") - act_in_y:
        raise RowError(f"template nwell.top_overhang {nwell_ovy} nm < NW.e1 - TGO.a = {r('NW_e1') - act_in_y} nm")
    nwell_top = H + nwell_ovy
    nwell_ovx = r("NW_e1") - act_in_x
    tgo_ovx = r("TGO_a") - act_in_x

    # pSD over the ring: encloses the ring Activ (pSD.c1), ends below the NWell-side pSD band (pSD.b)
    if psd_ring_top < ring_top_out + r("pSD_c1"):
        raise RowError(f"template psd.ring_top {psd_ring_top} nm < ring top {ring_top_out} + pSD.c1")
    # PMOS pSD band: below the n+ tie strip by pSD.d1 and by Cnt.g1 from its contacts
    psd_top_max = min(ntap[0] - r("pSD_d1"), ntap[0] + r("Cnt_c") - r("Cnt_g1"))
    if psd_pmos[1] > psd_top_max:
        raise RowError(f"template psd.pmos_top {psd_pmos[1]} nm > {psd_top_max} nm (pSD.d1 / Cnt.g1 to the n+ tie)")
    if psd_pmos[0] - psd_ring_top < r("pSD_b"):
        raise RowError("template psd.pmos_bottom - psd.ring_top < pSD.b")

    # NMOS Activ window inside the ring: pSD.j1 from the pSD that covers the ring (pSD.c1 past it)
    mult = float(rules().get("nwell_distance.multiple"))
    nmos_win = (ring_bot[1] + r("pSD_c1") + r("pSD_j1"),
                min(ring_top[0] - r("pSD_c1") - r("pSD_j1"), nwell_bot - up(int(round(mult * r("NW_d1"))))))
    # PMOS Activ window: NW.c1 inside the NWell, pSD.i1 inside the pSD band
    pmos_win = (max(nwell_bot + r("NW_c1"), psd_pmos[0] + r("pSD_i1")), psd_pmos[1] - r("pSD_i1"))
    if nmos_win[1] <= nmos_win[0] or pmos_win[1] <= pmos_win[0]:
        raise RowError(f"template edges leave no device window: nmos {nmos_win}, pmos {pmos_win}")

    return Row(tpl=tpl, height=H, site=nm(tpl.site_width), m2_pitch=nm(tpl.m2_pitch),
               m2_offset=nm(tpl.m2_offset), rail_w=nm(tpl.rail_width), act_in_x=act_in_x,
               act_in_y=act_in_y, tie_w=tie_w, ring_bot=ring_bot, ring_top=ring_top, ntap=ntap,
               vss_m1_top=vss_m1_top, vdd_m1_bot=vdd_m1_bot, nwell_bot=nwell_bot, nwell_top=nwell_top,
               nwell_ovx=nwell_ovx, tgo_ovx=tgo_ovx, psd_ring_top=psd_ring_top, psd_pmos=psd_pmos,
               nmos_win=nmos_win, pmos_win=pmos_win)


def contacts_1d(lo: int, hi: int) -> list[tuple[int, int]]:
    """Positions of as many Cont as fit along [lo, hi] with Cnt.c enclosure and Cnt.b space, centred."""
    a, b, e = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    span = hi - lo - 2 * e
    n = (span + b) // (a + b)
    if n < 1:
        raise RowError(f"no room for a contact in [{lo}, {hi}]")
    total = n * a + (n - 1) * b
    start = lo + e + down((span - total) // 2)
    return [(start + i * (a + b), start + i * (a + b) + a) for i in range(n)]
