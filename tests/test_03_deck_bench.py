"""Level 3, deck: the pieces of the speed benchmark scripts/bench_deck.py (a benchmark, not a timed test:
nothing here is asserted about seconds).

The array (every Activ cell of the kit's sg13g2_stdcell once, one top cell, no two cells touching);
the whole script on a two-cell array with the real kit run (about 15 s: the output's lines, its
ratios taken from its own figures, the file equal to what was printed); the kit's side replaced by
stubs through PYTHON_EXE (one that exits 3, one that exits 1 and writes no report, one that cannot be
started), each of which must stop the script with one line and a non-zero exit and leave no
bench_deck.txt; the deck's side failing in the wrapper (exit 2, exit 3); the wrapper's peak memory
taking in a grandchild, and a child that leaves a process of its group running.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cells_support import PY, ROOT, env, load_module, setup_env
from unleak import rules
from unleak.db import kdb
from unleak.kit import LAYERS, kit_file

setup_env()
BENCH = load_module(ROOT / "scripts" / "bench_deck.py", "bench_deck")
SCRIPT = ROOT / "scripts" / "bench_deck.py"
TWO = ["sg13g2_inv_1", "sg13g2_nand2_1"]
KEYS = ["rules run", "cells", "deck wall", "deck peak memory", "deck exit", "kit wall", "kit peak memory",
        "kit exit", "wall ratio deck/kit", "memory ratio deck/kit", "peak memory", "runs", "commit", "nproc",
        "command", "deck command", "kit command"]


def run_script(work: Path, *more: str, e: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([PY, str(SCRIPT), "--work", str(work), *more], cwd=ROOT, env=e or env(),
                          capture_output=True, text=True)


def fields(text: str) -> dict[str, str]:
    out = {}
    for ln in text.splitlines()[1:]:
        k, v = ln.split(": ", 1)
        assert k not in out, f"line '{k}' twice"
        out[k] = v
    return out


def one_line_failure(p: subprocess.CompletedProcess, work: Path, needle: str) -> str:
    both = p.stdout + p.stderr
    assert p.returncode != 0, both
    assert both.count("\n") == 1 and both.startswith("bench_deck: error: "), both
    assert needle in both, both
    assert not (work / BENCH.REPORT).exists(), "a failed run left a bench_deck.txt"
    return both


# --- the array --------------------------------------------------------------------------------------

def test_array_places_every_activ_cell_once_apart(tmp_path):
    src = kit_file(BENCH.KIT_GDS)
    top, placed = BENCH.make_array(src, tmp_path / "a.gds")
    ref = kdb.Layout()
    ref.read(str(src))
    li = ref.find_layer(*LAYERS["Activ"])
    with_activ = [c.name for c in ref.each_cell() if not c.begin_shapes_rec(li).at_end()]
    assert placed == with_activ and len(placed) > 2
    ly = kdb.Layout()
    ly.read(str(tmp_path / "a.gds"))
    assert [c.name for c in ly.top_cells()] == [top]
    insts = list(ly.cell(top).each_inst())
    assert sorted(i.cell.name for i in insts) == sorted(placed)
    boxes = [i.bbox() for i in insts]
    for a in range(len(boxes)):
        for b in range(a + 1, len(boxes)):   # enlarged by one database unit: touching boxes would overlap
            assert not boxes[a].enlarged(1, 1).overlaps(boxes[b]), (insts[a].cell.name, insts[b].cell.name)


def test_array_of_named_cells_and_a_wrong_name(tmp_path):
    top, placed = BENCH.make_array(kit_file(BENCH.KIT_GDS), tmp_path / "a.gds", list(reversed(TWO)))
    assert sorted(placed) == sorted(TWO)
    with pytest.raises(BENCH.BenchError, match="nokit_cell"):
        BENCH.make_array(kit_file(BENCH.KIT_GDS), tmp_path / "b.gds", ["sg13g2_inv_1", "nokit_cell"])


# --- the whole script on two cells, with the kit's own run -----------------------------------------

def test_two_cell_bench_output(tmp_path):
    work = tmp_path / "work"
    p = run_script(work, "--cells", ",".join(TWO))
    assert p.returncode == 0, p.stdout + p.stderr
    written = (work / BENCH.REPORT).read_text()
    assert p.stdout == written + f"written: {work / BENCH.REPORT}\n"
    f = fields(written)
    assert list(f) == KEYS
    assert f["rules run"] == f"{', '.join(rules.BUILT)} (unleak.rules.BUILT)"
    assert f["cells"].startswith("2 (")
    num = {k: float(re.match(r"([\d.]+) (s|MiB)$", f[k]).group(1))
           for k in ("deck wall", "deck peak memory", "kit wall", "kit peak memory")}
    assert all(v > 0 for v in num.values()), num
    for key, d, k, aim, ok in (("wall ratio deck/kit", "deck wall", "kit wall", "<= 0.25", lambda r: r <= 0.25),
                               ("memory ratio deck/kit", "deck peak memory", "kit peak memory", "< 1", lambda r: r < 1)):
        m = re.match(rf"([\d.]+) \(aim {re.escape(aim)}: (met|NOT met)\)$", f[key])
        assert m, f[key]
        r = float(m.group(1))
        assert abs(r - num[d] / num[k]) <= 0.002 + 0.01 * r, (key, r, num)   # printed figures are rounded
        assert (m.group(2) == "met") == ok(r)
    assert re.fullmatch(r"[01] \(result (PASS|FAIL)\)", f["deck exit"]), f["deck exit"]
    assert re.fullmatch(r"[01] \(markers=\d+\)", f["kit exit"]), f["kit exit"]
    assert re.fullmatch(r"[0-9a-f]{40}(-dirty)?", f["commit"]), f["commit"]
    assert f["nproc"] == subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    assert "--cells" in f["command"] and "bench_deck.py" in f["command"]
    deck = f["deck command"].split()
    assert [deck[i + 1] for i, a in enumerate(deck) if a == "--cell"] == TWO          # each placed cell, not the top
    assert deck[deck.index("--rules-only") + 1] == ",".join(rules.BUILT)
    kit = f["kit command"].split()
    assert kit[0] == os.environ["PYTHON_EXE"] and kit[1].endswith("run_drc.py")
    assert "--no_density" in kit and not any("disable_extra_rules" in a for a in kit)
    assert f"--topcell={BENCH.TOP}" in kit
    assert "largest single process" in f["peak memory"]
    assert (work / "deck.log").is_file() and (work / "kit.log").is_file()


# --- the report's ratios: deck over kit, whichever side is larger ------------------------------------

@pytest.mark.parametrize("deck, kit, wall, mem", [
    ((1.0, 1000), (8.0, 4000), "0.125 (aim <= 0.25: met)", "0.250 (aim < 1: met)"),
    ((8.0, 4000), (1.0, 1000), "8.000 (aim <= 0.25: NOT met)", "4.000 (aim < 1: NOT met)"),
    ((2.0, 1000), (8.0, 1000), "0.250 (aim <= 0.25: met)", "1.000 (aim < 1: NOT met)"),
])
def test_report_ratio_is_deck_over_kit(deck, kit, wall, mem):
    d = BENCH.Measure("deck", ["deck"], 0, deck[0], deck[1], Path("d.log"))
    k = BENCH.Measure("kit", ["kit"], 1, kit[0], kit[1], Path("k.log"))
    f = fields(BENCH.report_text(["ring"], TWO, "two cells", d, k, "pass", 3, "cmd", "0" * 40, 2))
    assert f["wall ratio deck/kit"] == wall and f["memory ratio deck/kit"] == mem
    assert f["deck wall"] == f"{deck[0]:.2f} s" and f["kit wall"] == f"{kit[0]:.2f} s"


# --- a failed run is never a figure ----------------------------------------------------------------

def stub(tmp_path: Path, body: str, interpreter: str = PY) -> Path:
    s = tmp_path / "stub_python"
    s.write_text(f"#!{interpreter}\n{body}\n")
    s.chmod(0o755)
    return s


@pytest.mark.parametrize("kind, body, needle", [
    ("exit3", "import sys; sys.exit(3)", "kit: exit 3 (expected 0 or 1)"),
    ("crash", "import sys; print('Traceback: klayout ended'); sys.exit(1)", "kit: the run did not run in full"),
    ("nostart", "", "could not be started"),
])
def test_failing_kit_run_stops_with_one_line(tmp_path, kind, body, needle):
    work = tmp_path / "work"
    work.mkdir()
    (work / BENCH.REPORT).write_text("an earlier run's figures\n")
    interp = str(tmp_path / "no_such_interpreter") if kind == "nostart" else PY
    e = {**env(), "PYTHON_EXE": str(stub(tmp_path, body, interp))}
    p = run_script(work, "--cells", ",".join(TWO), e=e)
    one_line_failure(p, work, needle)


@pytest.mark.parametrize("code", [2, 3, -9])
def test_failing_deck_child_is_refused(tmp_path, code):
    cmd = [PY, "-c", f"import os, signal, sys; os.kill(os.getpid(), signal.SIGKILL) if {code} < 0 else sys.exit({code})"]
    with pytest.raises(BENCH.BenchError) as ei:
        BENCH.run_measured("deck", cmd, tmp_path / "deck.log", tmp_path)
    msg = str(ei.value)
    assert "\n" not in msg and msg.startswith(f"deck: exit {code} (expected 0 or 1)"), msg


def test_deck_child_that_cannot_start(tmp_path):
    with pytest.raises(BENCH.BenchError) as ei:
        BENCH.run_measured("deck", [str(tmp_path / "no_such_program")], tmp_path / "deck.log", tmp_path)
    assert "could not be started" in str(ei.value) and "\n" not in str(ei.value)


def test_work_folder_inside_the_repository_is_refused(tmp_path):
    p = run_script(ROOT / "runs" / "bench_deck_inside", "--cells", ",".join(TWO))
    one_line_failure(p, ROOT / "runs" / "bench_deck_inside", "inside the repository")
    assert not (ROOT / "runs" / "bench_deck_inside").exists()


# --- the wrapper ------------------------------------------------------------------------------------

GRANDCHILD = ("import subprocess, sys; subprocess.run([sys.executable, '-c', "
              "\"b = bytearray({mb} * 1024 * 1024); print(len(b))\"], check=True)")


@pytest.mark.parametrize("mb", [50, 300])
def test_wrapper_peak_takes_in_a_grandchild(tmp_path, mb):
    """The child allocates nothing itself; its child allocates `mb` MiB (bytearray fills its memory):
    the peak reported is at least that, and at most that plus an interpreter's own few tens of MiB."""
    m = BENCH.run_measured("deck", [PY, "-c", GRANDCHILD.format(mb=mb)], tmp_path / "w.log", tmp_path)
    assert m.rc == 0
    assert mb * 1024 <= m.maxrss_kb < (mb + 100) * 1024, m.maxrss_kb


def test_wrapper_refuses_a_child_that_leaves_a_process_running(tmp_path):
    with pytest.raises(BENCH.BenchError, match="still running"):
        BENCH.run_measured("deck", ["sh", "-c", "sleep 60 & exit 0"], tmp_path / "w.log", tmp_path)
