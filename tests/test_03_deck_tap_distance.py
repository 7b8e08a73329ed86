"""Level 3, deck: rule tap_distance on the project's own generated cases (tests/cases/tap_distance/make_cases.py).

The unleak specification, section "Rules of the deck", rule 4: no Activ lies farther than the rule
file's distance from a tie of its own well. Section "Proof": every deck rule has generated cases, one
just inside and one just past each limit; where a deck rule equals a kit rule its verdict agrees with
run_drc.py on the same shapes; planted patches on copies must fail ("a tap removed from one buffer").

The cases are drawn for a distance, at run time: the project's (rule file tap_distance.max_distance)
and the kit's (LU_a = LU_b, read from the kit), each judged with the rule file's distance set to the
distance it was drawn for. Both kinds (n+ Activ outside NWell against p+ substrate ties, p+ Activ in
NWell against n+ well ties), placed along x, along y and diagonally, just inside and one kit grid
past; a tie of the wrong kind; an Activ partly beyond the distance; two devices, one failing, on
either side. The kit's own LU.a/LU.b are run once on all the kit-value cases (tests/kit_agreement.py).
"""
from __future__ import annotations

import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

import deck_support
import kit_agreement as ka
from cells_support import env, load_module, setup_env
from unleak import config, kit, report, rules
from unleak.db import kdb
from unleak.kit import LAYERS, rule
from unleak.rules import tap_distance

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "config" / "unleak.yaml"
RID = "tap_distance"
GAP_UM = 50.0   # atlas gap: wider than the farthest tie reach compared (the kit's 20 um), on both sides

setup_env()
CASES = load_module(ROOT / "tests" / "cases" / "tap_distance" / "make_cases.py", "tap_distance_cases")


def project_distance() -> float:
    return float(config.load(RULES).get(tap_distance.DISTANCE_KEY))


def kit_distance() -> float:
    a, b = rule("LU_a"), rule("LU_b")
    assert a == b, f"the kit's LU_a {a} and LU_b {b} differ: the kit-value cases need one value"
    return a


DISTANCES = {"project": project_distance, "kit_value": kit_distance}


def rule_file(tmp: Path, distance: float) -> Path:
    """A copy of the project's rule file with tap_distance.max_distance set to `distance`."""
    data = yaml.safe_load(RULES.read_text())
    data["tap_distance"]["max_distance"] = distance
    p = tmp / f"unleak.{distance}.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


@pytest.fixture(scope="module")
def case_sets(tmp_path_factory) -> dict[str, tuple[Path, Path, float]]:
    """{which: (case folder, rule file, distance)} for the project's and the kit's value."""
    out = {}
    for which, dist in DISTANCES.items():
        d = tmp_path_factory.mktemp(f"tap_cases_{which}")
        dist = dist()
        CASES.write_all(d / "cases", dist)
        out[which] = (d / "cases", RULES if which == "project" else rule_file(d, dist), dist)
    return out


def run_deck(gds: Path, cells: list[str], rules_path: Path, out: Path, name: str = "run") -> tuple[int, dict, Path]:
    return deck_support.run_deck(gds, cells, out, rules_file=rules_path, rules_only=RID, name=name)

markers = deck_support.markers

marker_boxes = deck_support.marker_boxes

def activ_boxes(gds: Path, cell: str, p: bool) -> list:
    """Boxes (um) of the judged Activ of a case read back from its GDS: p+ (under pSD) inside NWell
    when `p`, else n+ outside NWell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)

    def reg(name):
        li = ly.find_layer(kdb.LayerInfo(*LAYERS[name]))
        return kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()

    a, s, w = reg("Activ"), reg("pSD"), reg("NWell")
    judged = ((a & s) & w) if p else ((a - s) - w)
    boxes = [q.bbox().to_dtype(ly.dbu) for q in judged.merged().each()]
    return sorted((kdb.DBox(*(round(v, 4) for v in (b.left, b.bottom, b.right, b.top))) for b in boxes),
                  key=lambda b: (b.left, b.bottom))


# --- the cases -------------------------------------------------------------------------------------

@pytest.mark.parametrize("which", list(DISTANCES))
@pytest.mark.parametrize("case", list(CASES.CASES))
def test_tap_distance_case(case, which, case_sets, tmp_path):
    folder, rules_path, dist = case_sets[which]
    verdict, n = CASES.CASES[case][which]
    gds, cell = CASES.write_case(case, folder, dist)
    rc, summ, lyrdb = run_deck(gds, [cell], rules_path, tmp_path)
    assert summ is not None, "no summary written"
    r = summ["rules"][RID]
    assert (r["verdict"], r["markers"]) == (verdict, n), CASES.CASES[case]["text"]
    assert rc == (0 if verdict == "pass" else 1)
    counts = summ["cells_of"][RID][cell]["counts"]
    assert counts["regions out of reach"] == n
    assert counts["n+ regions judged"] + counts["p+ regions judged"] >= 1
    db = report.read_lyrdb(lyrdb)
    assert db.categories[RID]["items"] == n and db.categories[RID]["verdict"] == verdict
    assert f"value: max distance = {dist} um (rule file tap_distance.max_distance" in (
        tmp_path / "run.summary.txt").read_text()


@pytest.mark.parametrize("which", list(DISTANCES))
@pytest.mark.parametrize("case", list(CASES.ERROR_CASES))
def test_no_psd_or_no_nwell_is_an_error(case, which, case_sets, tmp_path):
    """A cell holding Activ in a GDS with no pSD (or no NWell): the rule cannot tell ties from devices.
    The cell's verdict is ERROR with one line, exit 3, never a pass."""
    folder, rules_path, dist = case_sets[which]
    gds, cell = CASES.write_case(case, folder, dist)
    rc, summ, _ = run_deck(gds, [cell], rules_path, tmp_path)
    assert rc == 3
    assert summ["rules"][RID]["verdict"] == "error" and summ["cells_of"][RID][cell]["verdict"] == "error"
    layer = {"no_psd": "pSD (14/0)", "no_nwell": "NWell (31/0)"}[case]
    text = (tmp_path / "run.summary.txt").read_text()
    errs = [ln.strip() for ln in text.splitlines() if ln.startswith("    error: ")]
    assert len(errs) == 1 and errs[0].startswith(
        f"error: RuntimeError: the GDS holds no {layer}: the rule cannot tell ties from devices (at tap_distance.py:"), errs
    assert f"{layer} absent:" in text   # the could-not-see line names it


@pytest.mark.parametrize("which", list(DISTANCES))
def test_placements_straddle_the_distance(which, case_sets):
    """Read back from the GDS: along x and y the just-inside Activ's far edge lies at the distance from
    the tie's edge and the just-past one a kit grid farther; on the diagonal the substrate measure (an
    octagon, LU.b) reaches about distance/sqrt(2) each way, a little more than a straight line (its
    cut lies on or outside the circle), and the well measure (a square corner, LU.a) the distance
    each way. The near-edge pair of the n kind straddles the edge of the reach along x and y."""
    # the octagon's corner: at least distance/sqrt(2) each way (KLayout's octagon cut lies on or outside
    # the circle; over 40 steps of 0.5 um its rounding adds about 0.02 um), less than the distance
    folder, _, dist = case_sets[which]
    grid = rule("grid")
    tie = CASES.TIE
    for kind in ("n", "p"):
        for direction in ("x", "y", "diag"):
            far = {}
            for side in ("in", "past"):
                gds, cell = CASES.write_case(f"{kind}_{direction}_{side}", folder, dist)
                [b] = activ_boxes(gds, cell, kind == "p")
                far[side] = (round(b.right - tie, 4), round(b.top - tie, 4))
            assert far["past"] == (round(far["in"][0] + grid, 4) if direction != "y" else far["in"][0],
                                   round(far["in"][1] + grid, 4) if direction != "x" else far["in"][1]), far
            if direction == "x":
                assert far["in"][0] == dist, far
            elif direction == "y":
                assert far["in"][1] == dist, far
            elif kind == "p":
                assert far["in"] == (dist, dist), far
            else:
                t = far["in"][0]
                assert far["in"][1] == t and dist / math.sqrt(2) <= t < dist, (far, dist)
    for direction, axis in (("x", 0), ("y", 1)):
        near = []
        for side in ("at", "past"):
            gds, cell = CASES.write_case(f"n_{direction}_clear_{side}", folder, dist)
            [b] = activ_boxes(gds, cell, False)
            near.append(round((b.left, b.bottom)[axis] - tie, 4))
        assert near == [dist, round(dist + grid, 4)], near


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("which", list(DISTANCES))
def test_one_of_two_devices_fails(kind, which, case_sets, tmp_path):
    """Two devices on either side of one tie: the one a grid past fails, the one just inside passes.
    One marker, on the failing Activ (left, then right), with the sliver out of reach."""
    folder, rules_path, dist = case_sets[which]
    grid = rule("grid")
    for side in ("left", "right"):
        gds, cell = CASES.write_case(f"{kind}_two_fail_{side}", folder, dist)
        boxes = activ_boxes(gds, cell, kind == "p")
        assert len(boxes) == 2
        bad = boxes[0] if side == "left" else boxes[1]
        rc, summ, lyrdb = run_deck(gds, [cell], rules_path, tmp_path / side)
        assert rc == 1 and summ["rules"][RID]["markers"] == 1
        counts = summ["cells_of"][RID][cell]["counts"]
        assert counts[f"{'n' if kind == 'n' else 'p'}+ regions judged"] == 2 and counts["regions out of reach"] == 1
        [m] = markers(tmp_path / side)
        sliver = (kdb.DBox(bad.left, bad.bottom, round(bad.left + grid, 4), bad.top) if side == "left"
                  else kdb.DBox(round(bad.right - grid, 4), bad.bottom, bad.right, bad.top))
        what = "n+ Activ outside NWell" if kind == "n" else "p+ Activ inside NWell"
        assert (f"{what} at ({bad.left}, {bad.bottom})-({bad.right}, {bad.top}) um: its part out of reach (box "
                f"({sliver.left}, {sliver.bottom})-({sliver.right}, {sliver.top}) um) lies farther than {dist} um") in m, m
        [polys] = marker_boxes(lyrdb)
        assert bad in polys and sliver in polys, polys


def test_wrong_kind_of_tie_does_not_count(case_sets, tmp_path):
    """n_wrong_tie: an NMOS beside an n+ well tie (and the PMOS it serves) fails, the PMOS passes;
    p_wrong_tie: a PMOS beside a p+ substrate tie fails. The marker says the cell holds no tie of the
    judged region's kind."""
    folder, rules_path, dist = case_sets["project"]
    for case, what, none in (("n_wrong_tie", "n+ Activ outside NWell", "the cell holds no p+ substrate tie"),
                             ("p_wrong_tie", "p+ Activ inside NWell", "the cell holds no n+ well tie")):
        gds, cell = CASES.write_case(case, folder, dist)
        rc, summ, _ = run_deck(gds, [cell], rules_path, tmp_path / case)
        assert rc == 1
        [m] = markers(tmp_path / case)
        assert m.split(": ", 1)[1].startswith(what) and m.endswith(none), m
    counts = summ["cells_of"][RID]["p_wrong_tie"]["counts"]
    assert counts == {"n+ regions judged": 0, "p+ regions judged": 1, "p+ substrate ties": 1, "n+ well ties": 0,
                      "regions out of reach": 1}


def test_partly_beyond_marks_the_far_part(case_sets, tmp_path):
    """An Activ from PARTLY um inside the distance to PARTLY um past it: the marker's part out of reach
    is the far end only (any portion counts)."""
    folder, rules_path, dist = case_sets["project"]
    for kind in ("n", "p"):
        gds, cell = CASES.write_case(f"{kind}_partly_beyond", folder, dist)
        [b] = activ_boxes(gds, cell, kind == "p")
        rc, _, lyrdb = run_deck(gds, [cell], rules_path, tmp_path / kind)
        assert rc == 1
        edge = CASES.TIE + dist
        far = kdb.DBox(edge, b.bottom, b.right, b.top)
        [polys] = marker_boxes(lyrdb)
        assert b in polys and far in polys, polys
        assert round(b.right - edge, 4) == CASES.PARTLY and round(edge - b.left, 4) == CASES.PARTLY


@pytest.mark.parametrize("kind", ["n", "p"])
def test_value_between_whole_steps_reaches_the_value_itself(kind, tmp_path):
    """A rule file value that is not a whole number of the kit's steps (the project's value plus 0.23 um:
    not a whole number of LU.b's 0.5 um nor of LU.a's 0.1 um steps): the rule grows whole steps and
    then the remainder, so the tie reaches the value itself along x (just inside passes, one grid past
    fails), never a step more."""
    dist = round(project_distance() + 0.23, 4)
    ms = tap_distance.measures(config.load(RULES).kit_name)
    for m in ms.values():
        n, rest = m.steps(dist)
        assert rest > 0 and round(n * m.step_um + rest, 6) == dist
    rules_path = rule_file(tmp_path, dist)
    for side, verdict in (("in", "pass"), ("past", "fail")):
        gds, cell = CASES.write_case(f"{kind}_x_{side}", tmp_path / "cases", dist)
        [b] = activ_boxes(gds, cell, kind == "p")
        rc, summ, _ = run_deck(gds, [cell], rules_path, tmp_path / side)
        assert summ["rules"][RID]["verdict"] == verdict, (side, b)
    text = (tmp_path / "in" / "run.summary.txt").read_text()
    sub, well = ms["substrate"], ms["well"]
    assert (f"value: substrate tie reach = {sub.steps(dist)[0]} steps of {sub.step_um} um and one of "
            f"{sub.steps(dist)[1]} um, KLayout sizing mode 1 (octagon_limit)") in text
    assert (f"value: well tie reach = {well.steps(dist)[0]} steps of {well.step_um} um and one of "
            f"{well.steps(dist)[1]} um, KLayout sizing mode 3 (acute_limit), each step kept inside NWell") in text


def test_values_in_the_summary(case_sets, tmp_path):
    folder, rules_path, dist = case_sets["project"]
    gds, cell = CASES.write_case("n_x_in", folder, dist)
    rc, _, _ = run_deck(gds, [cell], rules_path, tmp_path)
    assert rc == 0
    text = (tmp_path / "run.summary.txt").read_text()
    assert (f"value: max distance = {dist} um (rule file tap_distance.max_distance; upper bound kit "
            f"LU_a = {rule('LU_a')} um, LU_b = {rule('LU_b')} um (checked when the rule file loads))") in text
    assert f"read from the kit's {tap_distance.LATCHUP_DECK})" in text
    assert f"read from the kit's {tap_distance.MAXIMAL_DECK})" in text


def test_measures_are_read_from_the_kit_decks(tmp_path, monkeypatch):
    """The growth steps and sizing limits come from the kit's rule decks: copies of the two deck files
    under a made-up kit `nokit` give the same measures; a copy whose LU.b loop no longer sizes ptap
    stops the rule with the file named (a rule that cannot read its measure never passes)."""
    real = tap_distance.measures("ihp-sg13g2")
    assert (real["substrate"].step_um, real["substrate"].mode, real["substrate"].clip_nwell) == (0.5, 1, False)
    assert (real["well"].step_um, real["well"].mode, real["well"].clip_nwell) == (0.1, 3, True)
    root = tmp_path / "pdk"
    for rel in (tap_distance.LATCHUP_DECK, tap_distance.MAXIMAL_DECK):
        dst = root / "nokit" / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.kit_file(rel), dst)
    monkeypatch.setenv("PDK_ROOT", str(root))
    tap_distance.measures.cache_clear()
    try:
        assert tap_distance.measures("nokit") == real
        tap_distance.measures.cache_clear()
        f = root / "nokit" / tap_distance.LATCHUP_DECK
        f.write_text(f.read_text().replace("lu_b_ptap_sized.sized(", "lu_b_ptap_sized.grown("))
        with pytest.raises(kit.KitError, match="LU.b's growth of ptap"):
            tap_distance.measures("nokit")
    finally:
        tap_distance.measures.cache_clear()


def test_nothing_to_judge_grows_nothing(tmp_path, monkeypatch):
    """A cell whose Activ is ties only (the n kind's NWell with its well tie, next to a substrate tie):
    nothing is judged and no tie is grown (the growth is replaced here by one that raises)."""
    ly = kdb.Layout()
    ly.dbu = CASES.DBU
    top = ly.create_cell("ties_only")
    d = CASES.Drawer(ly, top)
    d.tie(CASES.TIE_BOX, True)
    d.box("NWell", CASES._box(*CASES.AUX_NWELL))
    d.tie(CASES._box(*CASES.AUX_TIE), False)
    gds = tmp_path / "ties_only.gds"
    ly.write(str(gds))

    def no_growth(*a, **k):
        raise AssertionError("a tie was grown in a cell with nothing to judge")

    monkeypatch.setattr(tap_distance, "reach", no_growth)
    rc, summ, _ = run_deck(gds, ["ties_only"], RULES, tmp_path)
    assert rc == 0
    assert summ["cells_of"][RID]["ties_only"]["counts"] == {
        "n+ regions judged": 0, "p+ regions judged": 0, "p+ substrate ties": 1, "n+ well ties": 1,
        "regions out of reach": 0}


# --- the kit's own LU.a / LU.b on the same shapes ---------------------------------------------------

def test_kit_agreement(tmp_path_factory):
    """The unleak specification, section "Proof": with max_distance set to the kit's LU.a/LU.b value,
    the deck's verdict on every case agrees with the kit's LU.a/LU.b (one run_drc.py run on all the
    cases, placed GAP_UM apart in one atlas; the deck judges the same atlas, one case cell each).
    An n+ case is flagged by LU.b only, a p+ case by LU.a only. Where the kit's LU.b code departs from
    its own text (it flags only an n+ region that does not touch the grown ties at all), the deck
    follows the text: those cases (CASES kit_departs) are asserted as they are, deck fail and kit pass,
    and listed in UNMET.md."""
    d = tmp_path_factory.mktemp("tap_kit")
    dist = kit_distance()
    cases = [(n, *CASES.write_case(n, d / "cases", dist)) for n in CASES.CASES]
    gds, frames = ka.atlas(cases, d / "atlas.gds", GAP_UM)
    flagged = ka.verdicts(frames, ka.kit_markers(gds, d / "kit"), ("LU.a", "LU.b"))
    rc, summ, _ = run_deck(gds, [f"case_{n}" for n in CASES.CASES], rule_file(d, dist), d / "deck")
    assert rc == 1
    rows, wrong = [], []
    for n, exp in CASES.CASES.items():
        deck = summ["cells_of"][RID][f"case_{n}"]["verdict"]
        cats = flagged[n]
        kit_v = "fail" if cats else "pass"
        own = "LU.b" if CASES.kind_of(n) == "n" else "LU.a"
        rows.append(f"{n}: deck {deck}, kit {kit_v} {cats}")
        if cats not in ([], [own]) or kit_v != exp["kit"] or deck != exp["kit_value"][0]:
            wrong.append(rows[-1])
        elif exp["kit_departs"]:
            if not (deck == "fail" and kit_v == "pass"):
                wrong.append(rows[-1] + " (listed as the kit's LU.b departing from its text)")
        elif deck != kit_v:
            wrong.append(rows[-1])
    print("\n".join(rows))
    assert not wrong, wrong
    assert sum(e["kit_departs"] for e in CASES.CASES.values()) == sum(
        1 for r in rows if "deck fail, kit pass" in r)


# --- the planted patch and the built cells ----------------------------------------------------------

def test_fault_well_tie_removed(built, tmp_path):
    """tests/faults/well_tie_removed.py on a copy of the built hv_buf_4: the copy fails tap_distance with
    one marker per PMOS Activ (p+ Activ in NWell, read from the unchanged cell), each saying the cell
    holds no n+ well tie; the unchanged cell passes."""
    copy = tmp_path / "hv_buf_4.copy.gds"
    shutil.copyfile(built / "hv_buf_4.gds", copy)
    out = tmp_path / "hv_buf_4.well_tie_removed.gds"
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "well_tie_removed.py"), str(copy), "hv_buf_4",
                        str(out)], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    rc, summ, _ = run_deck(built / "hv_buf_4.gds", ["hv_buf_4"], RULES, tmp_path / "whole")
    assert rc == 0 and summ["rules"][RID] == {"verdict": "pass", "markers": 0, "reason": ""}
    assert summ["cells_of"][RID]["hv_buf_4"]["counts"]["n+ well ties"] >= 1
    pmos = activ_boxes(built / "hv_buf_4.gds", "hv_buf_4", True)
    assert pmos
    rc, summ, lyrdb = run_deck(out, ["hv_buf_4"], RULES, tmp_path / "fault")
    assert rc == 1 and summ["rules"][RID]["verdict"] == "fail"
    assert summ["cells_of"][RID]["hv_buf_4"]["counts"]["n+ well ties"] == 0
    ms = markers(tmp_path / "fault")
    assert len(ms) == len(pmos) and all("p+ Activ inside NWell at" in m and m.endswith("the cell holds no n+ well tie")
                                        for m in ms), ms
    assert sorted((polys[0] for polys in marker_boxes(lyrdb)), key=lambda b: (b.left, b.bottom)) == pmos
    # the fault script refuses to write over its input
    before = copy.read_bytes()
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "well_tie_removed.py"), str(copy), "hv_buf_4",
                        str(copy)], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert p.returncode != 0 and copy.read_bytes() == before


def test_kit_stdcells_judged(tmp_path):
    """The rule on the kit's sg13g2_stdcell GDS (every cell holding Activ): it runs on every cell with a
    verdict (findings are reported, not required to be zero; the unleak specification, section
    "Proof"). The rule's own seconds are printed."""
    gds = kit.kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    t0 = time.perf_counter()
    rc, summ, _ = run_deck(gds, [], RULES, tmp_path)
    secs = time.perf_counter() - t0
    assert rc in (0, 1) and summ["rules"][RID]["verdict"] in ("pass", "fail")
    cells = summ["cells_of"][RID]
    assert len(cells) == len(summ["cells"]) and all(c["verdict"] in ("pass", "fail") for c in cells.values())
    print(f"tap_distance on {len(cells)} kit standard cells: {secs:.2f} s (deck run with this rule only), "
          f"{summ['rules'][RID]['markers']} markers")


def test_docs_list_every_case_with_its_verdicts():
    """docs/deck_rules.md, section tap_distance: one table row per case of make_cases.py, with the deck's
    verdict and marker count at the project's and the kit's value, and the kit's verdict (with the
    category that flags it, or "LU.b departs" where the kit's code departs from its text)."""
    import re
    text = (ROOT / "docs" / "deck_rules.md").read_text()
    section = text.split("\n## tap_distance\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for ln in section.splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) >= 5 and cols[0] in CASES.CASES:
            rows[cols[0]] = cols[1:4]
    assert sorted(rows) == sorted(CASES.CASES)
    for case, (project, kit_value, kit_col) in rows.items():
        exp = CASES.CASES[case]
        for which, cell in (("project", project), ("kit_value", kit_value)):
            m = re.fullmatch(r"(pass|fail)(?: \((\d+) markers?\))?", cell)
            assert m and m.group(1) == exp[which][0], (case, which, cell)
            assert int(m.group(2) or 0) == exp[which][1], (case, which, cell)
        own = "LU.b" if CASES.kind_of(case) == "n" else "LU.a"
        want = ("pass (LU.b departs)" if exp["kit_departs"] else
                f"fail ({own})" if exp["kit"] == "fail" else "pass")
        assert kit_col == want, (case, kit_col)
