"""The Liberty against fresh simulations of the independent re-simulation bench (signoff/liberty_check.py)
on the extracted netlist of each built cell (the circuit the Liberty is characterised on), and the
damaged copies each entry type must be caught in: a factor of 2, a rise figure given for a fall one, the
timing sense or the function turned round, the least value written for the greatest, and the unleak
specification's "Liberty delay halved" (section "Sign-off")."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from signoff import liberty_check as lc
from signoff.charlib import bench, config, netlist
from signoff.charlib.characterize import characterize
from signoff.charlib.config import CharError
from signoff.resim.libread import ResimError
from cells_support import extracted_cells, liberty_fault_lib
from unleak import library

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable
CELL = "hv_inv_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
pytestmark = pytest.mark.ci_stage(0)


def committed(corner: str, cell: str = CELL) -> Path:
    p = config.liberty_path(cell, config.corners()[corner])
    assert p.is_file(), f"committed Liberty missing: {p}"
    return p


COMB = library.names("comb")      # every comb cell of config/library.yaml
CENTRAL_COMB = tuple(c for c in COMB if library.cells()[c].central)
_SIMS: dict[tuple[str, str], lc.Simulations] = {}


@pytest.fixture(scope="session")
def pex(run_dir, tmp_path_factory) -> dict[str, Path]:
    """The extracted netlists (klayout-pex 2.5D, RC) of the central comb cells of the run folder, shared
    by the workers (tests/cells_support.py extracted_cells)."""
    return extracted_cells(run_dir, tmp_path_factory, CENTRAL_COMB)


def sims(corner: str, work: Path, net: Path, cell: str = CELL) -> lc.Simulations:
    """One set of independent simulations per cell, corner and worker, on the cell's extracted netlist
    (about 15 s for hv_inv_1)."""
    if (cell, corner) not in _SIMS:
        _SIMS[(cell, corner)] = lc.Simulations(committed(corner, cell), cell, corner, net, work / cell)
    return _SIMS[(cell, corner)]


@pytest.fixture(scope="module")
def sim_work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("liberty_sim")


def judge(s: lc.Simulations, text: str, tmp_path: Path) -> list[lc.Finding]:
    p = tmp_path / "copy.lib"
    p.write_text(text)
    return [f for f in s.judge(p) if not f.ok]


def _grouped(cell: str, corner: str):
    """hv_inv_1 shares its simulations with the copy tests below (group liberty_sim); every other cell
    and corner has a group of its own, so that they spread over the workers."""
    group = "liberty_sim" if cell == CELL else f"liberty_sim_{cell}_{corner}"
    return pytest.param(cell, corner, marks=pytest.mark.xdist_group(group))


@pytest.mark.parametrize("cell,corner", [_grouped(c, k) for c in CENTRAL_COMB for k in config.corners()])
def test_committed_liberty_matches_independent_simulation(pex, sim_work, cell, corner):
    """Every central comb cell (the unleak specification, section "The library": hv_inv_1, hv_buf_4,
    hv_clkbuf_8) at both corners: every entry of its committed Liberty against the independent bench on
    its extracted netlist, within the allowances of signoff/liberty_limits.yaml."""
    s = sims(corner, sim_work, pex[cell], cell)
    found = s.judge(committed(corner, cell))
    kinds = {f.what.split(" ")[0] for f in found}
    # every entry type is compared: delay, transition, internal power, capacitance, leakage, max_capacitance
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
              "pin", "leakage_power", "cell_leakage_power", "max_capacitance", "timing_sense", "function"):
        assert k in kinds, k
    assert len([f for f in found if f.what.startswith("cell_rise")]) == 25
    bad = [f.line() for f in found if not f.ok]
    assert bad == [], "\n".join(bad)


def _fl_edit(name: str):
    fl = liberty_fault_lib()

    def halve_one(t):
        return fl.scale_value(t, CELL, "cell_rise", 3, 1, 0.5)

    def plus_half_percent(t):
        return fl.scale_table(t, CELL, "cell_rise", 1.005)

    def scale(table, f):
        return lambda t: fl.scale_table(t, CELL, table, f)

    def swap(a, b):
        return lambda t: fl.swap_tables(t, CELL, a, b)

    def attr(name, f, occ=0):
        return lambda t: fl.set_attr(t, CELL, name, fl.get_attr(t, CELL, name, occ) * f, occ)

    def swap_states(t):
        st = fl.leakage_states(t, CELL)
        t = fl.set_leakage_state(t, CELL, "A", st["!A"])
        return fl.set_leakage_state(t, CELL, "!A", st["A"])

    def least_for_greatest(t):
        return fl.set_attr(t, CELL, "cell_leakage_power", min(fl.leakage_states(t, CELL).values()))

    def replace(a, b):
        def edit(t):
            assert t.count(a) == 1, a
            return t.replace(a, b)
        return edit

    return {
        "timing sense positive for negative": (replace("timing_sense : negative_unate;",
                                                       "timing_sense : positive_unate;"), False),
        "function without its inversion": (replace('function : "!A";', 'function : "A";'), False),
        "fall_capacitance x2": (attr("fall_capacitance", 2.0), False),
        "delay halved (one figure)": (halve_one, False),
        "delay table +0.5 %": (plus_half_percent, True),
        "delay x2": (scale("cell_fall", 2.0), False),
        "delay rise and fall swapped": (swap("cell_rise", "cell_fall"), False),
        "transition x2": (scale("rise_transition", 2.0), False),
        "transition x0.5": (scale("fall_transition", 0.5), False),
        "transition rise and fall swapped": (swap("rise_transition", "fall_transition"), False),
        "transition +0.5 %": (scale("rise_transition", 1.005), True),
        "internal power x2": (scale("rise_power", 2.0), False),
        "internal power rise and fall swapped": (swap("rise_power", "fall_power"), False),
        "internal power +0.5 %": (scale("fall_power", 1.005), True),
        "capacitance x2": (attr("capacitance", 2.0), False),
        "rise_capacitance x0.5": (attr("rise_capacitance", 0.5), False),
        "capacitance +0.5 %": (attr("capacitance", 1.005), True),
        "leakage state x2": (lambda t: fl.set_leakage_state(t, CELL, "A", fl.leakage_states(t, CELL)["A"] * 2), False),
        "leakage state +0.5 %": (lambda t: fl.set_leakage_state(t, CELL, "!A", fl.leakage_states(t, CELL)["!A"] * 1.005),
                                 True),
        "fall_capacitance +0.5 %": (attr("fall_capacitance", 1.005), True),
        "leakage states swapped": (swap_states, False),
        "cell leakage: least state for greatest": (least_for_greatest, False),
        "cell leakage x2": (attr("cell_leakage_power", 2.0), False),
        "cell leakage +0.5 %": (attr("cell_leakage_power", 1.005), True),
        "max_capacitance x2": (attr("max_capacitance", 2.0), False),
        "max_capacitance x0.5": (attr("max_capacitance", 0.5), False),
        "max_capacitance -0.5 %": (attr("max_capacitance", 0.995), True),
        # the window is 0.98 to 1.005 x max transition on the slower edge there: at both corners a load
        # 1 % higher gives about 1.008, 0.4 % higher about 1.003, 3 % lower about 0.974, 2 % lower 0.982
        "max_capacitance +1 % (just past)": (attr("max_capacitance", 1.01), False),
        "max_capacitance +0.4 % (just inside)": (attr("max_capacitance", 1.004), True),
        "max_capacitance -3 % (just past)": (attr("max_capacitance", 0.97), False),
        "max_capacitance -2 % (just inside)": (attr("max_capacitance", 0.98), True),
    }[name]


EDITS = ["timing sense positive for negative", "function without its inversion", "fall_capacitance x2",
         "delay halved (one figure)", "delay table +0.5 %", "delay x2", "delay rise and fall swapped",
         "transition x2", "transition x0.5", "transition rise and fall swapped", "transition +0.5 %",
         "internal power x2", "internal power rise and fall swapped", "internal power +0.5 %",
         "capacitance x2", "rise_capacitance x0.5", "capacitance +0.5 %", "leakage state x2",
         "leakage states swapped", "leakage state +0.5 %", "fall_capacitance +0.5 %", "cell leakage: least state for greatest", "cell leakage x2",
         "cell leakage +0.5 %", "max_capacitance x2", "max_capacitance x0.5", "max_capacitance -0.5 %",
         "max_capacitance +1 % (just past)", "max_capacitance +0.4 % (just inside)", "max_capacitance -3 % (just past)",
         "max_capacitance -2 % (just inside)"]


@pytest.mark.xdist_group("liberty_sim")
@pytest.mark.parametrize("corner", list(config.corners()))
@pytest.mark.parametrize("name", EDITS)
def test_liberty_copy_judged_against_simulation(pex, sim_work, tmp_path, corner, name):
    edit, ok = _fl_edit(name)
    text = committed(corner).read_text()
    copy = edit(text)
    assert copy != text
    bad = judge(sims(corner, sim_work, pex[CELL]), copy, tmp_path)
    assert (bad == []) == ok, "\n".join(f.line() for f in bad) or "nothing caught"


def _figure_edit(fl, what: str):
    """(finding name, edit(text, value)) of one Liberty figure the simulation check judges."""
    for k in lc.Simulations.TABLES:
        for (i, j), tag in (((0, 0), "smallest"), ((4, 4), "largest")):
            if what == f"{k} {tag}":
                return (i, j, k), (lambda t, v, k=k, i=i, j=j: fl.set_value(t, CELL, k, i, j, v))
    if what in ("capacitance", "rise_capacitance", "fall_capacitance"):
        return f"pin A {what}", (lambda t, v: fl.set_attr(t, CELL, what, v))
    if what in ("leakage A", "leakage !A"):
        when = what.split()[1]
        return f"leakage_power when {when}", (lambda t, v: fl.set_leakage_state(t, CELL, when, v))
    if what == "cell_leakage_power":
        return "cell_leakage_power (greatest state)", (lambda t, v: fl.set_attr(t, CELL, "cell_leakage_power", v))
    raise KeyError(what)


FIGURES = [f"{k} {tag}" for k in lc.Simulations.TABLES for tag in ("smallest", "largest")] + [
    "capacitance", "rise_capacitance", "fall_capacitance", "leakage A", "leakage !A", "cell_leakage_power"]


@pytest.mark.xdist_group("liberty_sim")
@pytest.mark.parametrize("corner", list(config.corners()))
@pytest.mark.parametrize("figure", FIGURES)
def test_one_figure_just_past_and_just_inside_its_allowance(pex, sim_work, tmp_path, corner, figure):
    """One figure of the copy set to the simulated value plus or minus its allowance (the time floor
    governs at the tables' smallest point, the relative one at their largest) times 1.02 (just past:
    that figure alone fails, every other figure still passes) or 0.98 (just inside: nothing fails)."""
    fl = liberty_fault_lib()
    s = sims(corner, sim_work, pex[CELL])
    key, edit = _figure_edit(fl, figure)
    if isinstance(key, tuple):
        i, j, k = key
        key = f"{k} at slew {s.index_1[i]:g} ns, load {s.index_2[j]:g} pF"
    base = {f.what: f for f in s.judge(committed(corner))}
    f0 = base[key]
    allow = f0.hi - f0.lib
    assert allow > 0 and f0.ok
    text = committed(corner).read_text()
    for sign in (1, -1):
        for m, ok in ((1.02, False), (0.98, True)):
            copy = edit(text, f0.sim + sign * m * allow)
            assert copy != text
            bad = judge(s, copy, tmp_path)
            assert [f.what for f in bad] == ([] if ok else [key]), (sign, m, [f.line() for f in bad])


def test_simulated_sense_and_function_in_every_order():
    assert lc.simulated_sense([False, False, False]) == "negative_unate"
    assert lc.simulated_sense([True, True]) == "positive_unate"
    assert lc.simulated_sense([True, False]) == lc.simulated_sense([False, True]) == "non_unate"
    assert lc.simulated_sense([]) == "non_unate"
    assert lc.simulated_function("A", {0: True, 1: False}) == "!A"
    assert lc.simulated_function("A", {0: False, 1: True}) == "A"
    assert lc.Agrees("x", "negative_unate", "negative_unate").ok
    assert not lc.Agrees("x", "positive_unate", "negative_unate").ok


@pytest.mark.parametrize("cell",
                         [pytest.param(c, marks=pytest.mark.xdist_group("liberty_sim" if c == CELL else
                                                                      f"liberty_sim_{c}_tt")) for c in CENTRAL_COMB])
def test_halved_delay_fault_script_is_caught_by_the_simulation_check(pex, sim_work, tmp_path, cell):
    """Every central comb cell: its typical cell_rise at the largest slew and the smallest load halved in
    a copy (tests/faults/liberty_halve_delay.py): the simulation check on its extracted netlist fails
    that one figure, and nothing else."""
    dst = tmp_path / "halved.lib"
    subprocess.run([PY, str(ROOT / "tests" / "faults" / "liberty_halve_delay.py"), str(committed("tt", cell)), cell,
                    "4", "0", str(dst)], check=True)
    s = sims("tt", sim_work, pex[cell], cell)
    bad = [f for f in s.judge(dst) if not f.ok]
    assert [f.what for f in bad] == [f"cell_rise at slew {s.index_1[4]:g} ns, load {s.index_2[0]:g} pF"]


@pytest.mark.xdist_group("liberty_sim")
@pytest.mark.parametrize("corner", list(config.corners()))
def test_max_capacitance_from_the_faster_edge_is_caught(pex, sim_work, tmp_path, corner):
    """The characterizer's search run with min in place of max (tests/faults/charlib_faster_edge.py)."""
    p = subprocess.run([PY, str(ROOT / "tests" / "faults" / "charlib_faster_edge.py"), CELL, corner,
                        str(pex[CELL]), str(tmp_path / "work")], capture_output=True, text=True, check=True)
    wrong = float(p.stdout.split()[-1])
    fl = liberty_fault_lib()
    text = committed(corner).read_text()
    right = fl.get_attr(text, CELL, "max_capacitance")
    assert wrong != right
    bad = judge(sims(corner, sim_work, pex[CELL]), fl.set_attr(text, CELL, "max_capacitance", wrong), tmp_path)
    assert [f.what.split(" ")[0] for f in bad] == ["max_capacitance"]


@pytest.mark.xdist_group("liberty_sim")
def test_simulation_check_fails_without_its_inputs(pex, tmp_path):
    net = pex[CELL]
    with pytest.raises((ResimError, lc.CheckError)):
        lc.sim_check(tmp_path / "absent.lib", CELL, "tt", net, tmp_path)
    with pytest.raises((ResimError, lc.CheckError)):
        lc.sim_check(committed("tt"), CELL, "tt", tmp_path / "absent.spice", tmp_path)
    (tmp_path / "cut.lib").write_text(committed("tt").read_text()[:5000])
    with pytest.raises((ResimError, lc.CheckError)):
        lc.sim_check(tmp_path / "cut.lib", CELL, "tt", net, tmp_path)
    with pytest.raises((ResimError, lc.CheckError)):   # the slow file judged at the typical corner
        lc.sim_check(committed("ss"), CELL, "tt", net, tmp_path)
    # the CDL (no parasitics) is not the circuit the Liberty was characterised on: refused, nothing simulated
    with pytest.raises(ResimError, match="^not an extracted netlist: .*lacks parasitics"):
        lc.sim_check(committed("tt"), CELL, "tt", CDL, tmp_path / "cdl")
    assert not (tmp_path / "cdl").exists(), "the check ran ngspice on a netlist it must refuse"
    assert lc.main(["sim", "--liberty", str(tmp_path / "absent.lib"), "--cell", CELL, "--corner", "tt",
                    "--netlist", str(net), "--work", str(tmp_path)]) == 1
    assert lc.main(["sim", "--liberty", str(committed("tt")), "--cell", CELL, "--corner", "tt",
                    "--netlist", str(CDL), "--work", str(tmp_path)]) == 1


# --- the characterizer refuses what it cannot decide ------------------------------------------------

@pytest.mark.xdist_group("liberty_sim")
def test_characterizer_refuses_bad_cdl(pex, tmp_path):
    """A CDL the characterizer cannot read in full (it reads the CDL for the ports and the body ports),
    or whose ports do not fit the extracted netlist, is refused before any simulation."""
    good = CDL.read_text()
    cases = {
        "no_l": good.replace(" l=0.45u", ""),
        "unknown_model": good.replace("sg13_hv_nmos", "sg13_xx_nmos"),
        "no_ends": good.replace(".ENDS", ""),
        # a CDL port that the extracted netlist does not have; the output pin not among the CDL ports
        "extra_port": good.replace("VDD VSS VNW VSUB", "VDD VSS VNW VSUB B").replace("VSUB:B", "VSUB:B B:I"),
        "no_output_port": good.replace(" Y ", " Z ").replace("Y:O", "Z:O"),
    }
    for name, text in cases.items():
        p = tmp_path / f"{name}.cdl"
        p.write_text(text)
        with pytest.raises(CharError):
            characterize(CELL, config.corners()["tt"], tmp_path / name, pex[CELL], cdl=p)
        assert not (tmp_path / name).exists(), f"{name}: a deck was written"
    with pytest.raises(CharError):
        netlist.read_cdl(tmp_path / "absent.cdl", CELL)
    with pytest.raises(CharError):
        netlist.read_cdl(CDL, "hv_nothing")


def test_characterizer_fails_on_a_measurement_that_does_not_trigger(tmp_path):
    deck = ("* no crossing\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a 0 1k\n.control\nset numdgt=10\ntran 10p 10n\n"
            "meas tran never trig v(a) val=0.5 rise=1 targ v(a) val=2 rise=1\nprint never\nquit\n.endc\n.end\n")
    with pytest.raises(CharError, match="measure|no result"):
        bench.run_ngspice(deck, tmp_path, "never", ["never"])
    # an alter of a device that is not there must not pass unnoticed
    deck2 = ("* bad alter\nV1 a 0 1\nR1 a 0 1k\n.control\nset numdgt=10\nalter rnothing 2k\nop\n"
             "let ia = i(v1)\nprint ia\nquit\n.endc\n.end\n")
    with pytest.raises(CharError):
        bench.run_ngspice(deck2, tmp_path, "alter", ["ia"])


def test_characterizer_cli_fails_on_bad_input(tmp_path):
    from signoff.charlib.__main__ import main
    assert main(["--cell", CELL, "--corner", "xx", "--out", str(tmp_path)]) == 1
    assert main(["--cell", "hv_nothing", "--corner", "tt", "--out", str(tmp_path)]) == 1
    assert main(["--cell", CELL, "--corner", "tt", "--out", str(tmp_path), "--lef", str(tmp_path / "absent.lef")]) == 1
    assert main(["--assemble"]) == 1
    assert not list(tmp_path.glob("*.lib"))


@pytest.mark.xdist_group("liberty_sim")
def test_characterizer_max_capacitance_search_is_bounded(pex, tmp_path, monkeypatch):
    """A search that cannot settle within its simulation budget fails instead of writing a figure."""
    from signoff.charlib import config as cfg
    s = cfg.setup()
    s["simulation"]["max_cap_search_limit"] = 2
    monkeypatch.setattr(cfg, "setup", lambda *a, **k: s)
    with pytest.raises(CharError, match="max_capacitance search"):
        characterize(CELL, cfg.corners()["tt"], tmp_path, pex[CELL])
