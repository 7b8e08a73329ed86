"""Level 2: the two-stage buffers hv_buf_4 and hv_clkbuf_8 (generators/hv_buf.py), measured on the GDS
that generators.build wrote, against the generator's size table and the cells' CDL.

The unleak specification, sections "The library" (central cells hv_buf_4, hv_clkbuf_8; a schematic
not derived from the layout) and "Rules of the deck" (ring: a closed p+ ring around every NMOS;
narrow: W at or above the rule file's floor; thick_oxide: L at the sg13_hv minimum read from the kit).
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from cells_support import ROOT, built, setup_env, gds_cell, gds_region

setup_env()

from generators.hv_buf import SIZES, Stage, hv_buf, max_finger_widths, plan  # noqa: E402
from generators.row import RowError, nm, r, row  # noqa: E402
from unleak import library  # noqa: E402
from unleak.cdl import cell_cdl  # noqa: E402
from unleak.config import DEFAULT_RULES, load as load_rules  # noqa: E402
from unleak.kit import rule  # noqa: E402
from unleak.layers import layer  # noqa: E402

BUFFERS = tuple(c for c in library.names("comb") if library.cells()[c].function == "A")
FLOOR = nm(load_rules(DEFAULT_RULES).values["narrow"]["min_width"])   # the rule file's narrow floor, nm


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


_cell, _reg = gds_cell, gds_region   # tests/cells_support.py


def _gates(ly, c):
    """Gates (GatPoly & Activ), by kind: [(x centre, L, W, under ThickGateOx)], x order."""
    gates = (_reg(ly, c, "GatPoly") & _reg(ly, c, "Activ")).merged()
    nw, tgo = _reg(ly, c, "NWell"), _reg(ly, c, "ThickGateOx")
    out = {"nmos": [], "pmos": []}
    for g in gates.each():
        b = g.bbox()
        kind = "pmos" if not (kdb.Region(g) & nw).is_empty() else "nmos"
        out[kind].append((b.center().x, b.width(), b.height(), (kdb.Region(g) - tgo).is_empty()))
    return {k: sorted(v) for k, v in out.items()}


def _cdl_devices(cell):
    """(name, drain, gate, model, w nm, l nm, ng, m) of each M line of the cell's CDL."""
    _, sub = cell_cdl(cell, ROOT / "cells")
    out = []
    for line in sub.lines:
        if not line.startswith("M"):
            continue
        tok = line.split()
        par = dict(t.split("=", 1) for t in tok[6:])
        um = lambda v: nm(float(v.rstrip("u")))  # noqa: E731
        out.append((tok[0], tok[1], tok[2], tok[5], um(par["w"]), um(par["l"]), int(par["ng"]), int(par["m"])))
    return out


def test_the_library_lists_both_buffers_and_the_generator_sizes_them():
    assert BUFFERS == ("hv_buf_4", "hv_clkbuf_8")
    assert set(SIZES) == set(BUFFERS)
    assert library.cells()["hv_clkbuf_8"].clock and not library.cells()["hv_buf_4"].clock
    for cell in BUFFERS:
        s1, s2 = SIZES[cell]
        # drive: the output stage's multiple of hv_inv_1's devices (config/library.yaml)
        assert library.cells()[cell].drive == {"hv_buf_4": 4, "hv_clkbuf_8": 8}[cell]
        assert s2.fingers == library.cells()[cell].drive


@pytest.mark.parametrize("cell", BUFFERS)
def test_fingers_widths_and_lengths_as_planned(bdir, cell):
    """Every finger of both stages is drawn: W per finger as the size table says and at or above the
    rule file's narrow floor, L the kit's sg13_hv minimum (Gat.a3 NMOS, Gat.a4 PMOS), every gate under
    ThickGateOx; the NMOS and PMOS gates of each finger on one centre line, at one pitch."""
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    g = _gates(ly, c)
    s1, s2 = SIZES[cell]
    assert len(g["nmos"]) == len(g["pmos"]) == s1.fingers + s2.fingers
    for kind, L in (("nmos", r("Gat_a3")), ("pmos", r("Gat_a4"))):
        for i, (x, gl, gw, covered) in enumerate(g[kind]):
            st = s1 if i < s1.fingers else s2
            assert covered, f"{kind} gate at x {x} not under ThickGateOx"
            assert gl == L, f"{kind} gate at x {x}: L {gl} nm, kit minimum {L} nm"
            assert gw == nm(st.wn if kind == "nmos" else st.wp) and gw >= FLOOR
    assert [x for x, *_ in g["nmos"]] == [x for x, *_ in g["pmos"]], "NMOS and PMOS gates off one centre line"
    xs = [x for x, *_ in g["nmos"]]
    steps = {b - a for a, b in zip(xs, xs[1:])}
    pitch = r("Gat_a3") + 2 * r("Cnt_f") + r("Cnt_a")
    # one pitch, except where stage 1 ends on its drain and stage 2 starts its own Activ
    assert steps <= {pitch, 2 * (r("Cnt_c") + r("Cnt_a") + r("Cnt_f")) + r("Act_b") + r("Gat_a3")}, steps


@pytest.mark.parametrize("cell", BUFFERS)
def test_activ_shared_or_apart_as_planned(bdir, cell):
    """hv_buf_4's single stage-1 finger ends on its drain: two NMOS Activ (and two PMOS), Act.b apart;
    hv_clkbuf_8's two stage-1 fingers end on a source shared with stage 2: one of each."""
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    act, psd, nw = _reg(ly, c, "Activ"), _reg(ly, c, "pSD"), _reg(ly, c, "NWell")
    gp = _reg(ly, c, "GatPoly")
    nmos = [p for p in ((act - psd) - nw).merged().each() if not (kdb.Region(p) & gp).is_empty()]
    pmos = [p for p in (act & nw).merged().each() if not (kdb.Region(p) & gp).is_empty()]
    s1, s2 = SIZES[cell]
    shared = s1.fingers % 2 == 0 and (s1.wn, s1.wp) == (s2.wn, s2.wp)
    assert len(nmos) == len(pmos) == (1 if shared else 2)
    if not shared:
        xs = sorted((p.bbox().left, p.bbox().right) for p in nmos)
        assert xs[1][0] - xs[0][1] == r("Act_b")


@pytest.mark.parametrize("cell", BUFFERS)
def test_cdl_states_the_size_table_and_the_layout(bdir, cell):
    """The CDL (written as text) states each stage as one device of the total W with ng = fingers and
    m = 1 (the kit LVS combines the layout's parallel fingers and compares W exactly), L the kit
    minimum; stage 1 from A to n1, stage 2 from n1 to X; the drawn gate widths add up to the same W."""
    s1, s2 = SIZES[cell]
    devs = {(d[3], d[2]): d for d in _cdl_devices(cell)}
    assert sorted(devs) == sorted([("sg13_hv_nmos", "A"), ("sg13_hv_pmos", "A"),
                                   ("sg13_hv_nmos", "n1"), ("sg13_hv_pmos", "n1")])
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    g = _gates(ly, c)
    for gate, drain, st, sl in (("A", "n1", s1, slice(0, s1.fingers)), ("n1", "X", s2, slice(s1.fingers, None))):
        for model, kind, w, L in (("sg13_hv_nmos", "nmos", st.wn, r("Gat_a3")), ("sg13_hv_pmos", "pmos", st.wp, r("Gat_a4"))):
            name, d, gg, _, W, l_, ng, m = devs[(model, gate)]
            assert (d, gg, ng, m) == (drain, gate, st.fingers, 1), devs[(model, gate)]
            assert W == st.fingers * nm(w) and l_ == L
            assert W == sum(gw for _, _, gw, _ in g[kind][sl])


@pytest.mark.parametrize("cell", BUFFERS)
def test_one_ring_around_the_nmos_of_both_stages(bdir, cell):
    """One closed p+ ring (ptap1: Activ & Substrate & pSD) whose hole holds every NMOS gate of both
    stages and every n+ Activ of the cell outside the NWell; GatPoly touches no part of it."""
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    act, sub, psd, nw = (_reg(ly, c, n) for n in ("Activ", "Substrate", "pSD", "NWell"))
    ring = (act & sub & psd).merged()
    assert ring.count() == 1
    poly = list(ring.each())[0]
    assert poly.holes() == 1, "the p+ ring is not closed"
    hole = kdb.Region(kdb.Polygon([p for p in poly.each_point_hole(0)]))
    ngates = (_reg(ly, c, "GatPoly") & act) - nw
    s1, s2 = SIZES[cell]
    assert ngates.merged().count() == s1.fingers + s2.fingers
    assert (ngates - hole).is_empty(), "an NMOS gate outside the ring"
    assert (((act - psd) - nw) - hole).is_empty(), "n+ Activ outside the ring"
    assert (_reg(ly, c, "GatPoly") & ring).is_empty(), "GatPoly crosses the ring"
    assert ring.bbox().top <= nw.bbox().bottom


@pytest.mark.parametrize("cell", BUFFERS)
def test_each_stage_gate_poly_has_one_contact_on_each_side(bdir, cell):
    """The NMOS gates of a stage are one GatPoly shape with one Cont, the PMOS gates another one with
    one Cont: four gate polys, four gate Cont (NMOS and PMOS gates separate, joined in Metal1)."""
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    polys = list(_reg(ly, c, "GatPoly").merged().each())
    cont = _reg(ly, c, "Cont")
    act = _reg(ly, c, "Activ")
    assert len(polys) == 4
    fingers = sorted(((kdb.Region(p) & act).merged().count(), (cont & kdb.Region(p)).count()) for p in polys)
    s1, s2 = SIZES[cell]
    assert fingers == sorted([(s1.fingers, 1), (s1.fingers, 1), (s2.fingers, 1), (s2.fingers, 1)])


@pytest.mark.parametrize("cell", BUFFERS)
def test_width_is_the_plan_in_whole_sites(bdir, cell):
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    W = _reg(ly, c, "prBoundary.boundary").bbox().width()
    assert W == plan(SIZES[cell]).width and W % row().site == 0
    assert W == {"hv_buf_4": 13, "hv_clkbuf_8": 22}[cell] * row().site


def test_largest_finger_widths_fit_and_one_grid_step_more_does_not():
    """The largest NMOS and PMOS W per finger the plan fits in the row windows: at that W the plan is
    drawn, one kit grid step wider it is refused (NMOS: the gate bar and its Cont below the ring's top
    segment; PMOS: the PMOS window)."""
    wn, wp = max_finger_widths()
    g = rule("grid")
    base = SIZES["hv_buf_4"]
    assert nm(wp) == row().pmos_win[1] - row().pmos_win[0]
    assert nm(wn) <= row().nmos_win[1] - row().nmos_win[0]
    plan((Stage(base[0].fingers, wn, base[0].wp), Stage(base[1].fingers, wn, base[1].wp)))
    plan((Stage(base[0].fingers, base[0].wn, wp), Stage(base[1].fingers, base[1].wn, wp)))
    with pytest.raises(RowError, match="NMOS gate bar"):
        plan((Stage(base[0].fingers, round(wn + g, 3), base[0].wp), Stage(base[1].fingers, round(wn + g, 3), base[1].wp)))
    with pytest.raises(RowError, match="does not fit the row windows"):
        plan((Stage(base[0].fingers, base[0].wn, round(wp + g, 3)), Stage(base[1].fingers, base[1].wn, round(wp + g, 3))))


@pytest.mark.parametrize("side", ["wn", "wp"])
def test_generator_refuses_a_width_one_grid_step_below_the_narrow_floor(side):
    below = round(FLOOR / 1000 - rule("grid"), 3)
    at = FLOOR / 1000
    for stage in (0, 1):
        st = list(SIZES["hv_buf_4"])
        st[stage] = Stage(st[stage].fingers, below if side == "wn" else st[stage].wn,
                          below if side == "wp" else st[stage].wp)
        with pytest.raises(RowError, match=f"stage {stage + 1} {side} .* below the rule file's narrow.min_width"):
            plan(tuple(st))
        st[stage] = Stage(st[stage].fingers, at if side == "wn" else SIZES["hv_buf_4"][stage].wn,
                          at if side == "wp" else SIZES["hv_buf_4"][stage].wp)
        plan(tuple(st))


def test_generator_refuses_an_unknown_buffer():
    with pytest.raises(RowError, match="no sizes"):
        hv_buf("hv_buf_99")


@pytest.mark.parametrize("cell", BUFFERS)
def test_ring_top_contacts_are_covered_and_tied_through_the_ring(bdir, cell):
    """Every Cont on the ring lies under Metal1; those on its top segment sit under Metal1 islands
    that touch no other Metal1 (they are on VSS through the ring only)."""
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    act, sub, psd = _reg(ly, c, "Activ"), _reg(ly, c, "Substrate"), _reg(ly, c, "pSD")
    ring = (act & sub & psd).merged()
    cont = _reg(ly, c, "Cont") & ring
    m1 = _reg(ly, c, "Metal1").merged()
    assert (cont - m1).is_empty()
    top = row().ring_top
    on_top = kdb.Region([p for p in cont.each() if p.bbox().bottom >= top[0]])
    for isl in m1.each():
        if (kdb.Region(isl) & on_top).is_empty():
            continue
        b = isl.bbox()
        assert (b.bottom, b.top) == top and b.width() * b.height() >= round(rule("M1_d") * 1e6)
    lab = {s.text.string for s in c.shapes(ly.find_layer(*layer("Metal1.text"))).each() if s.is_text()}
    assert lab == {"A", "X", "VDD", "VSS"}
