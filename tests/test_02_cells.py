"""Level 2: the generated cells of the library (config/library.yaml), measured on the GDS that
generators.build wrote. The buffers' own checks (fingers, sizes): tests/test_02_buffers.py.

The unleak specification, sections "The library" (central cells; core cells: fill) and "Rules of the
deck" (ring, narrow, thick_oxide, lvs_taps, pin_access). No cell equal to a kit cell (section
"Sign-off"): tests/test_02_kit_xor.py.
"""
from __future__ import annotations

import re
import subprocess

import klayout.db as kdb
import pytest

from cells_support import PY, ROOT, built, env, setup_env, gds_cell, gds_region

setup_env()

from generators.arrays import tap_row_name  # noqa: E402
from generators.row import RowError, nm, r, row  # noqa: E402
from template.template import load  # noqa: E402
from unleak.cdl import cell_cdl  # noqa: E402
from unleak.config import DEFAULT_RULES, load as load_rules  # noqa: E402
from unleak.kit import rule  # noqa: E402
from unleak.layers import layer, layer_map  # noqa: E402
from unleak import library  # noqa: E402

CELLS = library.names()  # config/library.yaml
FILLS = library.names("fill")
COMB = library.names("comb")            # cells with logic: a guard ring around their NMOS, signal pins
TIE_CELLS = tuple(c for c in CELLS if c not in FILLS)      # cells with tie devices (ptap1, ntap1)
ARRAYS = sorted(["abut_array", "row_tap_fill_inv_tap"] + [tap_row_name(c) for c in COMB])
RULES = load_rules(DEFAULT_RULES).values   # the rule file, through the deck's loader
GRID = nm(rule("grid"))                    # the kit's manufacturing grid, nm


@pytest.fixture(scope="module")
def bdir(tmp_path_factory):
    return built(tmp_path_factory)


_cell, _reg = gds_cell, gds_region   # tests/cells_support.py


def _labels(ly, c):
    li = ly.find_layer(*layer("Metal1.text"))
    out = {}
    for s in c.shapes(li).each():
        if s.is_text():
            d = s.text.trans.disp
            out[s.text.string] = kdb.Point(d.x, d.y)
    return out


def test_build_writes_every_file(bdir):
    for f in [f"{c}.gds" for c in CELLS] + ["unleak_hv.gds", "arrays.gds", "geometry.yaml"] + [f"{a}.cdl" for a in ARRAYS]:
        assert (bdir / f).is_file(), f
    ly = kdb.Layout()
    ly.read(str(bdir / "unleak_hv.gds"))
    assert sorted(c.name for c in ly.top_cells()) == sorted(CELLS)
    ly = kdb.Layout()
    ly.read(str(bdir / "arrays.gds"))
    assert sorted(c.name for c in ly.top_cells()) == ARRAYS


def test_build_cli_fails_with_one_line_on_bad_output(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    p = subprocess.run([PY, "-m", "generators.build", "--out", str(blocker / "sub")], cwd=ROOT, env=env(),
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert p.stderr.strip().count("\n") == 0 and "error" in p.stderr


@pytest.mark.parametrize("name", CELLS)
def test_boundary_rails_and_site_grid(bdir, name):
    t = load()
    rw = row()
    ly, c = _cell(bdir / f"{name}.gds", name)
    bnd = _reg(ly, c, "prBoundary.boundary")
    assert bnd.count() == 1 and _reg(ly, c, "prBoundary").count() == 1
    bb = bnd.bbox()
    assert (bb.left, bb.bottom) == (0, 0)
    assert bb.height() == nm(t.height)
    assert bb.width() % rw.site == 0
    m1 = _reg(ly, c, "Metal1")
    half = nm(t.rail_width) // 2
    for y in (0, rw.height):                       # rails centred on the row edges, full width
        rail = kdb.Region(kdb.Box(0, y - half, bb.width(), y + half))
        assert (rail - m1).is_empty(), f"rail at y={y} not drawn"
    lab = _labels(ly, c)
    assert lab["VSS"].y == 0 and lab["VDD"].y == rw.height


@pytest.mark.parametrize("name", CELLS)
def test_shapes_on_grid_inside_the_row(bdir, name):
    rw = row()
    ly, c = _cell(bdir / f"{name}.gds", name)
    W = _reg(ly, c, "prBoundary.boundary").bbox().width()
    act = _reg(ly, c, "Activ")
    if name in FILLS:
        assert act.is_empty(), "a fill cell draws no Activ"
    else:
        bb = act.bbox()
        assert bb.left >= rw.act_in_x and W - bb.right >= rw.act_in_x  # Activ never touches a neighbour's
        assert bb.bottom >= r("TGO_a") and rw.height - bb.top >= r("TGO_a")
    tgo = _reg(ly, c, "ThickGateOx").bbox()
    assert tgo.bottom == 0 and tgo.top == rw.height   # thick oxide ends at the row edges
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_box():
                b = s.box
                assert all(v % GRID == 0 for v in (b.left, b.bottom, b.right, b.top)), (ly.get_info(li), b)


def _devices(ly, c):
    """(kind, L, W) of each gate: GatPoly & Activ; PMOS inside NWell, NMOS outside."""
    gates = _reg(ly, c, "GatPoly") & _reg(ly, c, "Activ")
    nw = _reg(ly, c, "NWell")
    tgo = _reg(ly, c, "ThickGateOx")
    out = []
    for g in gates.each():
        b = g.bbox()
        kind = "pmos" if not (kdb.Region(g) & nw).is_empty() else "nmos"
        covered = (kdb.Region(g) - tgo).is_empty()
        out.append((kind, b.width(), b.height(), covered))
    return sorted(out)


def test_inverter_devices_match_kit_lengths_and_cdl(bdir):
    ly, c = _cell(bdir / "hv_inv_1.gds", "hv_inv_1")
    devs = _devices(ly, c)
    assert [d[0] for d in devs] == ["nmos", "pmos"]
    floor = nm(RULES["narrow"]["min_width"])
    _, sub = cell_cdl("hv_inv_1", ROOT / "cells")
    cdl = {}
    for line in sub.lines:
        m = re.match(r"^(M\S+)\s+.*\s(sg13_hv_[np]mos)\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", line)
        if m:
            cdl["nmos" if "nmos" in m.group(2) else "pmos"] = (nm(float(m.group(4))), nm(float(m.group(3))))
    for kind, L, W, covered in devs:
        assert covered, f"{kind} gate not under ThickGateOx"
        assert L == r("Gat_a3" if kind == "nmos" else "Gat_a4")
        assert W >= floor
        assert cdl[kind] == (L, W), f"{kind}: layout L/W {(L, W)} vs CDL {cdl[kind]}"


def test_tap_has_no_transistor_and_is_as_narrow_as_the_rules_allow(bdir):
    from generators.hv_tap import hv_tap

    ly, c = _cell(bdir / "hv_tap.gds", "hv_tap")
    assert _reg(ly, c, "GatPoly").is_empty()
    rw = row()
    W = c.bbox_per_layer(ly.find_layer(*layer("prBoundary.boundary"))).width()
    # one site less cannot hold a tie strip with one Cont (Cnt.a + 2 Cnt.c) inset act_in_x each side
    assert W - rw.site < 2 * rw.act_in_x + r("Cnt_a") + 2 * r("Cnt_c") <= W
    with pytest.raises(RowError):
        hv_tap(sites=W // rw.site - 1)


FILL_LAYERS = {"Metal1", "Metal1.pin", "Metal1.text", "NWell", "ThickGateOx", "pSD", "prBoundary",
               "prBoundary.boundary"}


def _drawn(ly, c):
    """Project names of the layers holding a shape or text in the cell or below."""
    names = {v: k for k, v in layer_map().items()}
    out = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if not c.begin_shapes_rec(li).at_end():
            out.add(names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"))
    return out


@pytest.mark.parametrize("name,sites", [("hv_fill_1", 1), ("hv_fill_2", 2)])
def test_fill_draws_the_row_bands_of_its_neighbours_and_nothing_else(bdir, name, sites):
    """A fill cell draws only the row's continuous layers (no Activ, GatPoly, Cont, Substrate or tie
    text), each over the same rows as hv_tap draws it, so that it continues its neighbours' bands."""
    rw = row()
    ly, c = _cell(bdir / f"{name}.gds", name)
    assert _drawn(ly, c) == FILL_LAYERS
    W = _reg(ly, c, "prBoundary.boundary").bbox().width()
    assert W == sites * rw.site
    tly, tap = _cell(bdir / "hv_tap.gds", "hv_tap")
    TW = _reg(tly, tap, "prBoundary.boundary").bbox().width()

    def y_bands(reg):
        return sorted((p.bbox().bottom, p.bbox().top) for p in reg.merged().each())

    # Metal1 rails, pSD bands: the same y extents as the tap's, over the fill's full width
    for layer_name in ("Metal1", "pSD"):
        want = [(b, t) for b, t in y_bands(_reg(tly, tap, layer_name) & kdb.Region(kdb.Box(0, -10 ** 6, TW, 10 ** 6)))]
        got = _reg(ly, c, layer_name).merged()
        assert y_bands(got) == want, layer_name
        assert got.area() == sum((t - b) * W for b, t in want), f"{layer_name} not over the full width"
    # NWell: the tap's y extent and side overhang
    nw, tnw = _reg(ly, c, "NWell").bbox(), _reg(tly, tap, "NWell").bbox()
    assert (nw.bottom, nw.top) == (tnw.bottom, tnw.top)
    assert (nw.left, W - nw.right) == (tnw.left, TW - tnw.right)
    # ThickGateOx: the full row height; the tap's side overhang, or wider where the fill alone would be
    # narrower than the kit's TGO.f
    tgo, ttgo = _reg(ly, c, "ThickGateOx").bbox(), _reg(tly, tap, "ThickGateOx").bbox()
    assert (tgo.bottom, tgo.top) == (0, rw.height) and _reg(ly, c, "ThickGateOx").count() == 1
    ov = -tgo.left
    assert tgo.right - W == -tgo.left and ov >= -ttgo.left
    assert tgo.width() >= r("TGO_f")
    assert ov == -ttgo.left or tgo.width() - 10 < r("TGO_f"), "overhang wider than TGO.f needs"
    # pins: the supplies only, labels on the rail centre lines
    lab = _labels(ly, c)
    assert sorted(lab) == ["VDD", "VSS"] and lab["VSS"].y == 0 and lab["VDD"].y == rw.height
    # CDL: the supply and body ports, no device line
    _, sub = cell_cdl(name, ROOT / "cells")
    assert sub.ports == ["VDD", "VSS", "VNW", "VSUB"] and sub.lines == []


def test_fill_generator_widths():
    """One and two sites make every gap of one site or more; no fill narrower than a site."""
    from generators.hv_fill import hv_fill

    rw = row()
    assert round(hv_fill(sites=3).info["width_um"] * 1000) == 3 * rw.site
    for bad in (0, -1):
        with pytest.raises(RowError):
            hv_fill(sites=bad)


@pytest.mark.parametrize("name", COMB)
def test_guard_ring_is_closed_and_not_crossed_by_poly(bdir, name):
    ly, c = _cell(bdir / f"{name}.gds", name)
    act, sub, psd = _reg(ly, c, "Activ"), _reg(ly, c, "Substrate"), _reg(ly, c, "pSD")
    ring = (act & sub & psd).merged()
    assert ring.count() == 1
    poly = list(ring.each())[0]
    assert poly.holes() == 1, "the p+ ring is not closed"
    hole = kdb.Region(kdb.Polygon([p for p in poly.each_point_hole(0)]))
    nact = (act - psd) - _reg(ly, c, "NWell")
    assert not nact.is_empty() and (nact - hole).is_empty(), "NMOS n+ Activ not inside the ring"
    assert (_reg(ly, c, "GatPoly") & ring).is_empty(), "GatPoly crosses the ring"
    # between the NMOS and the NWell: the ring's top edge lies below the NWell
    assert ring.bbox().top <= _reg(ly, c, "NWell").bbox().bottom
    # tied: the Cont of the ring's bottom segment under VSS Metal1; any other Cont on the ring (the
    # buffers' top segment) under a Metal1 island that holds no label and no Cont off the ring
    cont = _reg(ly, c, "Cont")
    cont_on_ring = cont & ring
    m1 = _reg(ly, c, "Metal1").merged()
    vss = kdb.Region([p for p in m1.each() if p.inside(_labels(ly, c)["VSS"])])
    bottom = kdb.Region([p for p in cont_on_ring.each() if p.bbox().top <= row().ring_bot[1]])
    assert bottom.count() >= 1 and (bottom - vss).is_empty()
    labels = list(_labels(ly, c).values())
    for p in (cont_on_ring - vss).each():
        isl = [q for q in m1.each() if not (kdb.Region(q) & kdb.Region(p)).is_empty()]
        assert len(isl) == 1 and not any(isl[0].inside(pt) for pt in labels), f"ring Cont {p} not under an island"
        assert ((cont & kdb.Region(isl[0])) - ring).is_empty(), f"the island over {p} reaches a Cont off the ring"


def _tap_ap(ly, c):
    act, sub, psd, nw = (_reg(ly, c, n) for n in ("Activ", "Substrate", "pSD", "NWell"))
    ptap = (act & sub & psd).merged()
    ntap = ((act - psd) & nw).merged()
    ntap = kdb.Region([p for p in ntap.each() if (kdb.Region(p) & _reg(ly, c, "GatPoly")).is_empty()])
    return ((ptap.area(), ptap.perimeter()), (ntap.area(), ntap.perimeter()))


def _si(v: str) -> float:
    m = re.match(r"^([\d.eE+-]+)([pu]?)$", v)
    assert m, v
    return float(m.group(1)) * {"p": 1e-12, "u": 1e-6, "": 1.0}[m.group(2)]


@pytest.mark.parametrize("name", TIE_CELLS)
def test_cdl_tap_devices_equal_drawn_area_and_perimeter(bdir, name):
    ly, c = _cell(bdir / f"{name}.gds", name)
    (pa, pp), (na, np_) = _tap_ap(ly, c)
    _, sub = cell_cdl(name, ROOT / "cells")
    got = {}
    for line in sub.lines:
        m = re.match(r"^R\S*\s+(\S+)\s+(\S+)\s+(ptap1|ntap1)\s+A=(\S+)\s+P=(\S+)", line)
        if m:
            got[m.group(3)] = (m.group(1), m.group(2), _si(m.group(4)), _si(m.group(5)))
    assert got["ptap1"][:2] == ("VSS", "VSUB")
    assert got["ntap1"][:2] == ("VDD", "VNW")
    dbu2 = 1e-18  # nm^2 -> m^2
    assert got["ptap1"][2] == pytest.approx(pa * dbu2, rel=1e-9)
    assert got["ptap1"][3] == pytest.approx(pp * 1e-9, rel=1e-9)
    assert got["ntap1"][2] == pytest.approx(na * dbu2, rel=1e-9)
    assert got["ntap1"][3] == pytest.approx(np_ * 1e-9, rel=1e-9)


def _landings(pin: kdb.Region, tracks: list[int]) -> list[int]:
    """Track x positions where one Via1 (V1.a) with kit Metal1 enclosure (V1.c on two opposite sides,
    V1.c1 on the other two) fits inside the pin's Metal1."""
    a, c, c1 = r("V1_a"), r("V1_c"), r("V1_c1")
    bb = pin.bbox()
    hits = []
    for x in tracks:
        ok = False
        for ex, ey in ((c, c1), (c1, c)):
            for y in range(bb.bottom, bb.top + 1, GRID):
                b = kdb.Box(x - a // 2 - ex, y - a // 2 - ey, x + a // 2 + ex, y + a // 2 + ey)
                if (kdb.Region(b) - pin).is_empty():
                    ok = True
                    break
            if ok:
                break
        if ok:
            hits.append(x)
    return hits


@pytest.mark.parametrize("cell", COMB)
def test_signal_pins_reach_two_metal2_tracks(bdir, cell):
    rw = row()
    ly, c = _cell(bdir / f"{cell}.gds", cell)
    pins = _reg(ly, c, "Metal1.pin").merged()
    lab = _labels(ly, c)
    need = int(RULES["pin_access"]["min_landings"])
    lc = library.cells()[cell]
    assert sorted(lab) == sorted([lc.input, lc.output, "VDD", "VSS"]), lab
    for name in (lc.input, lc.output):
        pin = kdb.Region([p for p in pins.each() if p.inside(lab[name])])
        assert not pin.is_empty()
        assert (pin - _reg(ly, c, "Metal1")).is_empty(), "pin shape not on drawn Metal1"
        hits = _landings(pin, rw.tracks(c.bbox().width()))
        assert len(hits) >= need, f"{name}: landings on tracks {hits}"


def test_generator_refuses_narrow_and_unknown_drive():
    from generators.hv_inv import hv_inv

    with pytest.raises(RowError):
        hv_inv(drive=1, wn=round(RULES["narrow"]["min_width"] - rule("grid"), 3))
    with pytest.raises(RowError):
        hv_inv(drive=2)


def test_generator_widths_at_the_narrow_floor_pass_one_grid_step_below_fails(tmp_path):
    """The rule file's narrow.min_width (the unleak specification, rule 3) on each transistor: one
    kit grid step below it is refused, for the NMOS and for the PMOS alone; at the floor on both the
    inverter is drawn with that W (one build: the generator names every drive-1 inverter hv_inv_1)."""
    from generators.hv_inv import hv_inv

    floor = RULES["narrow"]["min_width"]
    below = round(floor - rule("grid"), 3)
    for side, widths in (("wn", {"wn": below, "wp": 2.0}), ("wp", {"wn": 1.0, "wp": below})):
        with pytest.raises(RowError, match=f"{side} .* below the rule file's narrow.min_width"):
            hv_inv(drive=1, **widths)
    c = hv_inv(drive=1, wn=floor, wp=floor)
    c.write_gds(tmp_path / "floor.gds")
    ly, cell = _cell(tmp_path / "floor.gds", c.name)
    assert sorted((kind, w) for kind, _, w, _ in _devices(ly, cell)) == [("nmos", nm(floor)), ("pmos", nm(floor))]


ROW_ORIENTS = {"bottom": ("R0", "MY"), "top": ("MX", "R180")}   # the two rows share the VDD rail at y = H


def array_pairings(ly: kdb.Layout, top: kdb.Cell, H: int) -> tuple[dict[int, list], set]:
    """Rows of ``top`` by bottom y, each a list of (left, right, cell, orientation) in x order, and the
    set of (left cell, its orientation, right cell, its orientation) of the neighbours in each row;
    fails where two neighbours do not abut."""
    bl = ly.find_layer(*layer("prBoundary.boundary"))
    rows: dict[int, list] = {}
    for i in top.each_inst():
        t = i.trans
        orient = {(0, False): "R0", (2, True): "MY", (0, True): "MX", (2, False): "R180"}[(t.angle, t.is_mirror())]
        b = kdb.Box(0, 0, i.cell.bbox_per_layer(bl).width(), H).transformed(t)
        rows.setdefault(b.bottom, []).append((b.left, b.right, i.cell.name, orient))
    pairs = set()
    for lst in rows.values():
        lst.sort()
        for (l0, r0, n0, o0), (l1, r1, n1, o1) in zip(lst, lst[1:]):
            assert r0 == l1, f"{n0} {o0} and {n1} {o1} not abutted at x {r0} / {l1}"
            pairs.add((n0, o0, n1, o1))
    return rows, pairs


def missing_pairings(pairs: set) -> list[str]:
    """Each (left cell, right cell) of CELLS, a cell with itself included, in each pair of the row's
    orientations, that does not stand side by side in ``pairs``."""
    return [f"{a} {o0} | {b} {o1} ({row} row)" for row, orients in ROW_ORIENTS.items()
            for a in CELLS for b in CELLS for o0 in orients for o1 in orients if (a, o0, b, o1) not in pairs]


def test_arrays_hold_every_orientation_pairing(bdir):
    ly = kdb.Layout()
    ly.read(str(bdir / "arrays.gds"))
    H = row().height
    rows, pairs = array_pairings(ly, ly.cell("abut_array"), H)
    assert sorted(rows) == [0, H], "two rows sharing the VDD rail at y = H"
    assert {o for *_, o in rows[0]} == set(ROW_ORIENTS["bottom"])
    assert {o for *_, o in rows[H]} == set(ROW_ORIENTS["top"])
    missing = missing_pairings(pairs)
    assert not missing, f"{len(missing)} pairings not in abut_array: {', '.join(missing)}"
    n = sum(len(v) for v in rows.values())
    cdl = (bdir / "abut_array.cdl").read_text()
    assert len(re.findall(r"^X\d+ ", cdl, re.M)) == n


@pytest.mark.parametrize("drop", [None, ("hv_inv_1", "R0", "hv_inv_1", "R0"), ("hv_fill_1", "R180", "hv_tap", "MX")],
                         ids=["all", "inv_R0_inv_R0", "fill1_R180_tap_MX"])
def test_orientation_pairing_check_names_a_missing_pair(bdir, drop):
    """The pairing check itself: with every neighbour pair of abut_array it finds nothing missing; with
    one pairing taken out of the set it names exactly that pairing and its row."""
    ly = kdb.Layout()
    ly.read(str(bdir / "arrays.gds"))
    _, pairs = array_pairings(ly, ly.cell("abut_array"), row().height)
    if drop is None:
        assert missing_pairings(pairs) == []
    else:
        row_name = "bottom" if drop[1] in ROW_ORIENTS["bottom"] else "top"
        assert missing_pairings(pairs - {drop}) == [f"{drop[0]} {drop[1]} | {drop[2]} {drop[3]} ({row_name} row)"]


def test_fill_row_fills_gaps_of_one_two_and_three_sites(bdir):
    """row_tap_fill_inv_tap: taps and inverters with gaps of one, two and three sites between them,
    every gap covered by fill cells, the row abutted from end to end."""
    ly = kdb.Layout()
    ly.read(str(bdir / "arrays.gds"))
    rw = row()
    top = ly.cell("row_tap_fill_inv_tap")
    bl = ly.find_layer(*layer("prBoundary.boundary"))
    spans = sorted((i.bbox_per_layer(bl).left, i.bbox_per_layer(bl).right, i.cell.name) for i in top.each_inst())
    assert all(a[1] == b[0] for a, b in zip(spans, spans[1:])), "cells not abutted"
    gaps, run = [], 0
    for left, right, name in spans:
        if name in FILLS:
            run += (right - left) // rw.site
        else:
            if run:
                gaps.append(run)
            run = 0
    assert sorted(gaps) == [1, 2, 3], gaps
    assert {n for *_, n in spans} == set(CELLS)
    cdl = (bdir / "row_tap_fill_inv_tap.cdl").read_text()
    assert len(re.findall(r"^X\d+ ", cdl, re.M)) == len(spans)
