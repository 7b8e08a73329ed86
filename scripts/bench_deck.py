"""Speed benchmark of the deck beside the kit's DRC (a benchmark, not a test).

    python scripts/bench_deck.py [--work DIR] [--cells CELL,CELL,...]      (make bench-deck [WORK=DIR])

The aim it reports on: the deck's rules on every cell of the kit's sg13g2_stdcell take at most a
quarter of the wall time of the kit's run_drc.py --no_density on the same cells, and less memory.

1. Into the work folder (outside the repository; default: a new folder under the system's tmp
   folder) it writes array.gds: every cell of
   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds whose tree holds Activ (or the
   cells named with --cells), each placed once in a grid under one top cell (TOP), with GAP_UM of
   empty space between the bounding boxes of neighbours, so that no two cells touch. The kit's
   run_drc.py takes one top cell.
2. It runs, one after the other, each in a child process of its own started by a small wrapper
   (this file with --measure-child):
     deck: python -m unleak --gds array.gds --cell C (once per placed cell, not the top: each cell is
           judged once) --rules config/unleak.yaml --rules-only <unleak.rules.BUILT> --out WORK/deck
     kit:  $PYTHON_EXE run_drc.py --path=array.gds --topcell=TOP --run_dir=WORK/kit --no_density
           (the script that signoff/proc.py's kit_script locates, run as the DRC gate signoff/drc.py
           runs it, in its run folder with PDK set; never --disable_extra_rules)
   The wrapper reports the child's wall time and resource.getrusage(RUSAGE_CHILDREN).ru_maxrss once
   the child has been waited for. Linux gives there the largest resident set of any one process of
   the child's tree that was waited for (each process's figure passes to its parent when reaped), not
   the sum of processes that ran at the same time: the kit's script starts klayout processes of its
   own, and its peak is that of the largest single process among them and the script. The child runs
   in a process group of its own; a process of that group still alive after the child ended (never
   waited for, so not counted) makes the run fail.
3. A run that fails to start, passes its hang guard (signoff/proc.py, HANG_GUARD_S["run_drc.py"] for
   both), or exits with a code other than 0 or 1 (deck: pass, violations; kit: clean, violations)
   stops the benchmark with one line and exit 1: a failed run is never a figure. So does a run whose
   outputs do not show it ran in full: the deck's summary must parse (unleak.report.read_summary),
   name the cells placed and the rules asked, with the result PASS or FAIL; the kit's report
   databases must hold every category the DRC gate expects (signoff.drc.judge), with an item count
   that agrees with the exit code (read in run_drc.py: a klayout run that fails raises out of its
   check_call, and the script then exits 1 as it does on violations).
4. It prints, and writes to WORK/bench_deck.txt: the rules run, the number of cells, each side's wall
   time and peak memory, the ratios deck/kit of both, the aim (wall ratio <= 0.25, memory ratio < 1)
   and whether each was met, the commit (git rev-parse HEAD, "-dirty" when git status lists a change),
   nproc (the cores this process may run on, as nproc counts them), the command of this benchmark and of each side. Nothing is printed before that (a failure
   prints its one line only); each side's output goes to WORK/<side>.log. The exit code is 0 when
   both runs gave figures, whether or not the aim was met.
Run it when nothing else heavy runs on the machine: the figures are wall times.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import resource
import shlex
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TOP = "unleak_bench_array"
# Empty space between the bounding boxes of neighbouring cells in the array (um): the cells must
# not touch; a layout choice of this benchmark, not a kit value.
GAP_UM = 10.0
RULES_FILE = ROOT / "config" / "unleak.yaml"
WALL_AIM = 0.25     # deck wall time / kit wall time: at most this
MEM_AIM = 1.0       # deck peak memory / kit peak memory: below this
OK_CODES = {"deck": (0, 1), "kit": (0, 1)}
REPORT = "bench_deck.txt"


class BenchError(RuntimeError):
    """The benchmark cannot give a figure; the message is one line."""


# ---------------------------------------------------------------------------------------------------
# the array
# ---------------------------------------------------------------------------------------------------
def make_array(src: Path, out: Path, names: list[str] | None = None) -> tuple[str, list[str]]:
    """Writes `out`: one top cell TOP placing once each cell of `src` whose tree holds Activ (or each of
    `names`, which must all be in `src` and hold Activ), in a grid with GAP_UM between neighbours.
    Returns (TOP, the cells placed, in the order of `src`)."""
    from unleak.db import kdb
    from unleak.kit import LAYERS
    ly = kdb.Layout()
    try:
        ly.read(str(src))
    except Exception as e:
        raise BenchError(f"cannot read {src}: {str(e).splitlines()[0]}") from None
    li = ly.find_layer(*LAYERS["Activ"])
    if li is None:
        raise BenchError(f"{src} holds no Activ layer")
    with_activ = [c.name for c in ly.each_cell() if not c.begin_shapes_rec(li).at_end()]
    if names is None:
        placed = with_activ
    else:
        wrong = [n for n in names if n not in with_activ]
        if wrong or len(set(names)) != len(names) or not names:
            raise BenchError(f"cells asked not in {src.name} with Activ, or given twice: {', '.join(wrong) or names}")
        placed = [n for n in with_activ if n in names]
    if not placed:
        raise BenchError(f"no cell of {src} holds Activ")
    if ly.cell(TOP) is not None:
        raise BenchError(f"{src} already holds a cell named {TOP}")
    top = ly.create_cell(TOP)
    cells = [ly.cell(n) for n in placed]
    gap = int(round(GAP_UM / ly.dbu))
    pitch_x = max(c.bbox().width() for c in cells) + gap
    pitch_y = max(c.bbox().height() for c in cells) + gap
    cols = max(1, math.ceil(math.sqrt(len(cells))))
    for i, c in enumerate(cells):
        b = c.bbox()
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans((i % cols) * pitch_x - b.left,
                                                                (i // cols) * pitch_y - b.bottom)))
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(ci)
    tops = [c.name for c in ly.top_cells()]
    if tops != [TOP]:
        raise BenchError(f"the array has top cells {tops}, not one")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return TOP, placed


# ---------------------------------------------------------------------------------------------------
# the wrapper: one child, its wall time and peak memory
# ---------------------------------------------------------------------------------------------------
def measure_child(cmd: list[str], log: Path, guard_s: float) -> dict:
    """Runs `cmd` (output to `log`) in a process group of its own, waits for it, and returns
    {rc, wall_s, maxrss_kb, error}: error is one line (None when the child ran to its end and left no
    process of its group behind). Past `guard_s` seconds the group is killed (hang guard)."""
    tool = Path(cmd[0]).name
    rc, err = None, None
    with open(log, "w") as fh:
        t0 = time.monotonic()
        try:
            p = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as e:
            return {"rc": None, "wall_s": 0.0, "maxrss_kb": 0,
                    "error": f"{tool} could not be started: {e.strerror or e}"}
        try:
            rc = p.wait(timeout=guard_s)
        except subprocess.TimeoutExpired:
            _kill_group(p.pid)
            p.wait()
            err = f"{tool} did not finish within {guard_s:g} s (hang guard)"
        wall = time.monotonic() - t0
    if err is None and _leftover(p.pid):
        _kill_group(p.pid)
        err = (f"{tool} ended with processes of its group still running (not waited for, so not counted "
               "in the peak memory); they were killed")
    return {"rc": rc, "wall_s": wall, "maxrss_kb": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss,
            "error": err}


def _kill_group(pgid: int) -> None:
    try:
        os.killpg(pgid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def _wrapper_main(argv: list[str]) -> int:
    """--measure-child LOG GUARD_S -- CMD...: prints one JSON line (measure_child's result)."""
    if len(argv) < 4 or argv[2] != "--":
        print(json.dumps({"error": "wrapper: usage --measure-child LOG GUARD_S -- CMD..."}))
        return 2
    log, guard = Path(argv[0]), float(argv[1])
    print(json.dumps(measure_child(argv[3:], log, guard)))
    return 0


@dataclass
class Measure:
    side: str
    cmd: list[str]
    rc: int
    wall_s: float
    maxrss_kb: int
    log: Path


def run_measured(side: str, cmd: list[str], log: Path, cwd: Path, env: dict | None = None,
                 guard_s: float | None = None) -> Measure:
    """`cmd` run through the wrapper in a process of its own; raises BenchError (one line) when it
    did not start, did not end, left processes behind or exited with a code not in OK_CODES[side]."""
    from signoff.proc import HANG_GUARD_S
    guard = HANG_GUARD_S["run_drc.py"] if guard_s is None else guard_s
    wrap = [sys.executable, str(Path(__file__).resolve()), "--measure-child", str(log), str(guard), "--", *cmd]
    p = subprocess.run(wrap, cwd=cwd, env=env, capture_output=True, text=True)
    lines = p.stdout.strip().splitlines()
    try:
        res = json.loads(lines[-1])
    except (IndexError, json.JSONDecodeError):
        tail = (p.stderr.strip().splitlines() or ["no output"])[-1]
        raise BenchError(f"{side}: the wrapper gave no figures (exit {p.returncode}): {tail}") from None
    if res.get("error"):
        raise BenchError(f"{side}: {res['error']}; log {log}")
    if p.returncode != 0:
        raise BenchError(f"{side}: the wrapper exited {p.returncode}")
    ok = OK_CODES[side]
    if res["rc"] not in ok:
        raise BenchError(f"{side}: exit {res['rc']} (expected {' or '.join(map(str, ok))}): a failed run is "
                         f"not a figure; log {log}")
    return Measure(side, cmd, res["rc"], float(res["wall_s"]), int(res["maxrss_kb"]), log)


def _leftover(pgid: int) -> list[int]:
    """Processes of group `pgid` still running (zombies, which have ended, are not counted)."""
    found = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()    # state, ppid, pgrp, ...
        if int(fields[2]) == pgid and fields[0] != "Z":
            found.append(int(d.name))
    return found


# ---------------------------------------------------------------------------------------------------
# the two sides
# ---------------------------------------------------------------------------------------------------
def deck_cmd(gds: Path, cells: list[str], out: Path, rules: list[str]) -> list[str]:
    return ([sys.executable, "-m", "unleak", "--gds", str(gds), "--rules", str(RULES_FILE),
             "--rules-only", ",".join(rules), "--out", str(out), "--name", "bench_deck"]
            + [a for c in cells for a in ("--cell", c)])


def check_deck(out: Path, cells: list[str], rules: list[str]) -> dict:
    """The deck's summary: it must parse, with the cells placed, the rules asked, PASS or FAIL."""
    from unleak import report
    from unleak import rules as rmod
    try:
        s = report.read_summary(out / "bench_deck.summary.txt", rmod.RULE_IDS)
    except report.ReportError as e:
        raise BenchError(f"deck: {report.one_line(e)}") from None
    if s["result"] not in ("pass", "fail"):
        raise BenchError(f"deck: result {s['result'].upper()} in {out / 'bench_deck.summary.txt'}: a rule could not judge")
    if s["cells"] != cells:
        raise BenchError(f"deck: the summary judged {len(s['cells'])} cells, {len(cells)} were placed")
    if s["rules_asked"] != rules:
        raise BenchError(f"deck: the summary's rules asked {s['rules_asked']} are not {rules}")
    return s


def kit_cmd(gds: Path, top: str, run_dir: Path) -> list[str]:
    from signoff.proc import kit_script
    from unleak.kit import RUN_DRC, KitError
    try:
        exe, script = kit_script(RUN_DRC)
    except KitError as e:
        raise BenchError(f"kit: {e}") from None
    return [exe, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"]


def check_kit(gds: Path, top: str, run_dir: Path, rc: int):
    """The kit's run folder judged as the DRC gate judges it: every expected category present, the
    report databases readable, the item count agreeing with the exit code."""
    from signoff import drc
    from unleak.kit import KitError
    res = drc.DrcResult(gds=gds, topcell=top, run_dir=run_dir, exit_code=rc)
    try:
        expected = drc.expected_categories().names
    except (drc.DrcError, KitError) as e:
        raise BenchError(f"kit: expected categories not derived: {e}") from None
    drc.judge(res, expected)
    if res.errors or res.missing:
        why = "; ".join(res.errors) or f"{len(res.missing)} expected categories missing, e.g. {res.missing[:3]}"
        raise BenchError(f"kit: the run did not run in full: {why}")
    return res


# ---------------------------------------------------------------------------------------------------
# the report
# ---------------------------------------------------------------------------------------------------
def commit() -> str:
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise BenchError(f"git rev-parse HEAD / git status failed: {e}") from None
    return head + ("-dirty" if dirty else "")


def mib(kb: int) -> float:
    return kb / 1024.0


def report_text(rules: list[str], cells: list[str], selection: str, deck: Measure, kit: Measure,
                deck_result: str, kit_items: int, command: str, rev: str, ncpu: int) -> str:
    if kit.wall_s <= 0 or kit.maxrss_kb <= 0:
        raise BenchError(f"kit: wall time {kit.wall_s} s, peak {kit.maxrss_kb} kB: no ratio can be taken")
    wr = deck.wall_s / kit.wall_s
    mr = deck.maxrss_kb / kit.maxrss_kb
    met = {True: "met", False: "NOT met"}
    lines = [
        "unleak deck benchmark (not a test): the deck's rules beside the kit's run_drc.py --no_density",
        f"rules run: {', '.join(rules)} (unleak.rules.BUILT)",
        f"cells: {len(cells)} ({selection}, each placed once under {TOP}, each judged once by each side)",
        f"deck wall: {deck.wall_s:.2f} s",
        f"deck peak memory: {mib(deck.maxrss_kb):.1f} MiB",
        f"deck exit: {deck.rc} (result {deck_result.upper()})",
        f"kit wall: {kit.wall_s:.2f} s",
        f"kit peak memory: {mib(kit.maxrss_kb):.1f} MiB",
        f"kit exit: {kit.rc} (markers={kit_items})",
        f"wall ratio deck/kit: {wr:.3f} (aim <= {WALL_AIM}: {met[wr <= WALL_AIM]})",
        f"memory ratio deck/kit: {mr:.3f} (aim < {MEM_AIM:g}: {met[mr < MEM_AIM]})",
        "peak memory: ru_maxrss of the waited children (resource.getrusage(RUSAGE_CHILDREN)) taken by a wrapper "
        "process per side: the largest single process of that side's process tree, not a sum over processes "
        "running at once",
        "runs: one after the other, deck first",
        f"commit: {rev}",
        f"nproc: {ncpu}",
        f"command: {command}",
        f"deck command: {shlex.join(deck.cmd)}",
        f"kit command: {shlex.join(kit.cmd)}",
    ]
    return "\n".join(lines) + "\n"


def bench(work: Path, names: list[str] | None, command: str) -> str:
    from unleak import rules as rmod
    from unleak.kit import KitError, kit_file
    work = work.resolve()
    if work == ROOT or ROOT in work.parents:
        raise BenchError(f"work folder {work} is inside the repository {ROOT}: give one outside it")
    if work.exists() and not work.is_dir():
        raise BenchError(f"work folder {work} is a file")
    work.mkdir(parents=True, exist_ok=True)
    (work / REPORT).unlink(missing_ok=True)
    try:
        src = kit_file(KIT_GDS)
    except KitError as e:
        raise BenchError(str(e)) from None
    rules = list(rmod.BUILT)
    if not rules:
        raise BenchError("no rule of the deck is built (unleak.rules.BUILT is empty)")
    gds = work / "array.gds"
    top, cells = make_array(src, gds, names)
    env = {**os.environ, "PDK": "ihp-sg13g2"}

    deck_out = work / "deck"
    shutil.rmtree(deck_out, ignore_errors=True)
    deck_out.mkdir()
    deck = run_measured("deck", deck_cmd(gds, cells, deck_out, rules), work / "deck.log", ROOT, env)
    summ = check_deck(deck_out, cells, rules)

    kit_dir = work / "kit"
    shutil.rmtree(kit_dir, ignore_errors=True)
    kit_dir.mkdir()
    kit = run_measured("kit", kit_cmd(gds, top, kit_dir), work / "kit.log", kit_dir, env)
    kres = check_kit(gds, top, kit_dir, kit.rc)

    selection = ("every sg13g2_stdcell cell holding Activ" if names is None
                 else "the sg13g2_stdcell cells named with --cells")
    text = report_text(rules, cells, selection, deck, kit, summ["result"], kres.items, command, commit(),
                       len(os.sched_getaffinity(0)))
    (work / REPORT).write_text(text)
    return text


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--measure-child"]:
        return _wrapper_main(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, help="work folder outside the repository (default: a new tmp folder)")
    ap.add_argument("--cells", help="only these kit cells, separated by commas (default: every cell holding Activ)")
    a = ap.parse_args(argv)
    command = shlex.join([sys.executable, str(Path(__file__).resolve()), *argv])
    try:
        work = a.work or Path(tempfile.mkdtemp(prefix="unleak-bench-deck-"))
        names = [n.strip() for n in a.cells.split(",")] if a.cells is not None else None
        text = bench(work, names, command)
    except BenchError as e:
        print(f"bench_deck: error: {' / '.join(str(e).splitlines())}")
        return 1
    sys.stdout.write(text)
    print(f"written: {work.resolve() / REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
