"""Kit DRC sign-off gate: the kit's run_drc.py, full rule set, density rules off.

    python -m signoff.drc --gds FILE.gds --topcell CELL [--topcell CELL2 ...] --run-dir DIR

For each top cell this runs, with $PYTHON_EXE (a Python with the klayout module):

    run_drc.py --path=FILE.gds --topcell=CELL --run_dir=DIR/CELL --no_density --density_thr=N

never with --disable_extra_rules (the thick-oxide rules TGO.*, Gat.a3/a4, NW.c1/d1/e1, pSD.i1/j1 and
LU.* live only in the extra deck sg13g2_maximal.drc). It then reads every .lyrdb the run wrote and
gives the verdict PASS only when all of these hold:
  * the run exited 0 within its hang guard (signoff/proc.py; a run that meets it fails with that one
    line, nothing else judged);
  * the report databases parse, and every <item> names a declared category;
  * the set of categories holds every expected category (see ``expected_categories``);
  * no category holds an item;
  * the exit code agrees with the item count (the kit's script exits 1 on any violation).
Anything else is FAIL, with the categories and their counts. DIR/CELL/drc_summary.txt holds the verdict
and the exit code run_drc.py returned; ``rejudge(DIR/CELL)`` decides a finished run again from them.

Expected categories, derived at run time from the kit (stated rule, checked by tests/test_04_drc*.py):
  (a) the rule ids of the tables in the kit's DRC documents main_rules.md and extra_rules.md,
      compared case-insensitively (the deck writes e.g. 'Seal.b_activ' for the documented
      'Seal.b_Activ'), except
        - density rules (description mentions "density" or "coverage ratio"): only density.drc,
          which --no_density switches off, writes them;
        - antenna rules Ant.*: only antenna.drc, run with --antenna, writes them;
        - ids that no output(...) call of the deck files run here names, literally or through a
          name built in a loop ('M#{met_no}.a' names M2.a .. M5.a): the deck writes the off-grid
          rules per GDS layer as <layer>_Offgrid, the EXT.* rules as EXTB.*, and has no code for
          some documented ids; they are listed as "documented, not written";
        - ids whose output the deck writes only under a condition of the design (CONDITIONAL);
  (b) the per-layer families of the deck's geometry tables: <name>_Offgrid for each key of
      OFFGRID_LAYERS, <name>_Acute for ACUTE_SCOPE_LAYERS, <name>_Angle90 for ORTHO_ONLY_LAYERS,
      <name>_Angle45 for ORTHO_45_LAYERS (rule_decks/geometry/*.drc);
  (c) every category name that an output(...) call of the deck files run here writes literally,
      except CONDITIONAL ones (this adds rules the documents do not list, e.g. NW.c1, NW.e1 of the
      extra deck).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from signoff.proc import HANG_GUARD_S, kit_script, read_run_summary, run_kit_script
from unleak.kit import RUN_DRC, KitError, kit_file

DRC_DIR = "libs.tech/klayout/tech/drc"
DOCS = ("docs/main_rules.md", "docs/extra_rules.md")
# Deck files a --no_density run executes: the main deck's tables and the extra deck.
DECK_GLOBS = ("rule_decks/feol/*.drc", "rule_decks/beol/*.drc", "rule_decks/forbidden/*.drc",
              "rule_decks/geometry/*.drc", "rule_decks/pin/*.drc", "rule_decks/sg13g2_maximal.drc",
              "ihp-sg13g2.drc")
# Outputs the deck writes only when the design has the feature (seen in the deck source):
# MIM.gR only with MIM area in the design (beol/6_11_mim.drc), Seal.l only with a seal ring
# (beol/6_10_sealring.drc).
CONDITIONAL = {"MIM.gR": "written only when the design holds MIM",
               "Seal.l": "written only when the design holds a seal ring"}
GEOMETRY_FAMILIES = {"OFFGRID_LAYERS": "_Offgrid", "ACUTE_SCOPE_LAYERS": "_Acute",
                     "ORTHO_ONLY_LAYERS": "_Angle90", "ORTHO_45_LAYERS": "_Angle45"}
TIMEOUT_S = HANG_GUARD_S["run_drc.py"]  # hang guard (signoff/proc.py): a run that meets it FAILS
SUMMARY = "drc_summary.txt"  # the verdict and the exit code of the kit script, per run folder


class DrcError(RuntimeError):
    """The gate could not decide: missing input, tool, report, or a report that does not parse."""


# ---------------------------------------------------------------------------------------------
# expected categories
# ---------------------------------------------------------------------------------------------
def doc_rules(text: str) -> list[tuple[str, str]]:
    """(rule id, description) rows of the markdown rule tables."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith("|"):
            continue
        cells = [c.strip() for c in s.strip("|").split("|")]
        if len(cells) < 2 or not cells[0] or cells[0].lower() == "rule" or set(cells[0]) <= set("-: "):
            continue
        out.append((cells[0], cells[1]))
    return out


def deck_outputs(text: str) -> tuple[set[str], list[re.Pattern]]:
    """Category names the deck's output(...) calls write: literal names, and patterns for names
    built with Ruby interpolation ('M#{met_no}.a' -> /^M.+\\.a$/i)."""
    names, pats = set(), []
    for m in re.finditer(r"output\(\s*(['\"])(.*?)\1", text, re.S):
        n = m.group(2)
        if "#{" not in n:
            names.add(n)
        else:
            parts = re.split(r"#\{[^}]*\}", n)
            pats.append(re.compile("^" + ".+".join(re.escape(x) for x in parts) + "$", re.I))
    return names, pats


def geometry_family(text: str) -> set[str]:
    names = set()
    for hash_name, suffix in GEOMETRY_FAMILIES.items():
        m = re.search(rf"{hash_name}\s*=\s*\{{(.*?)\n\s*\}}", text, re.S)
        if not m:
            continue
        for k in re.findall(r"^\s*\"(\w+)\"\s*=>", m.group(1), re.M):
            names.add(k + suffix)
    return names


@dataclass
class Expected:
    names: set[str]
    excluded: dict[str, str]   # documented id -> reason it is not expected


@lru_cache(maxsize=None)
def expected_categories() -> Expected:
    drc = kit_file(DRC_DIR)
    rows = []
    for d in DOCS:
        p = drc / d
        if not p.is_file():
            raise DrcError(f"kit DRC document missing: {p}")
        r = doc_rules(p.read_text())
        if not r:
            raise DrcError(f"no rule table rows in {p}")
        rows += r
    deck_text = ""
    for g in DECK_GLOBS:
        files = sorted(drc.glob(g))
        if not files:
            raise DrcError(f"kit DRC deck files missing: {drc}/{g}")
        deck_text += "\n".join(f.read_text() for f in files)
    literal_names, patterns = deck_outputs(deck_text)
    literal = {n.lower() for n in literal_names}
    geom = set()
    for f in sorted(drc.glob("rule_decks/geometry/*.drc")):
        geom |= geometry_family(f.read_text())
    if not geom:
        raise DrcError("no per-layer families found in the kit's geometry deck files")
    names, excluded = set(), {}
    for rid, desc in rows:
        low = desc.lower()
        if "density" in low or "coverage ratio" in low:
            excluded[rid] = "density rule (density.drc, off under --no_density)"
        elif rid.lower().startswith("ant."):
            excluded[rid] = "antenna rule (antenna.drc, run only with --antenna)"
        elif rid in CONDITIONAL:
            excluded[rid] = CONDITIONAL[rid]
        elif rid.lower() in literal or any(pt.match(rid) for pt in patterns):
            names.add(rid)
        else:
            excluded[rid] = "documented, not written under this id by the deck"
    deck_names = {n for n in literal_names if n not in CONDITIONAL}
    return Expected(names={n.lower() for n in names | geom | deck_names}, excluded=excluded)


# ---------------------------------------------------------------------------------------------
# report database
# ---------------------------------------------------------------------------------------------
def _strip(s: str | None) -> str:
    s = (s or "").strip()
    if len(s) >= 2 and s[0] == s[-1] == "'":
        s = s[1:-1]
    return s


def parse_lyrdb(path: Path) -> tuple[list[str], Counter]:
    """Categories (declared, in order, nested ones as parent.child) and item counts per category."""
    if not path.is_file():
        raise DrcError(f"report database missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DrcError(f"report database does not parse: {path}: {e}") from e
    if root.tag != "report-database":
        raise DrcError(f"{path}: root element is <{root.tag}>, not <report-database>")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise DrcError(f"{path}: no <categories> or no <items> section")
    cats: list[str] = []

    def walk(el, prefix=""):
        for c in el.findall("category"):
            n = c.find("name")
            if n is None or not _strip(n.text):
                raise DrcError(f"{path}: a category without a name")
            full = prefix + _strip(n.text)
            cats.append(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")
    walk(cats_el)
    counts: Counter = Counter()
    known = set(cats)
    for it in items_el.findall("item"):
        ce = it.find("category")
        if ce is None:
            raise DrcError(f"{path}: an item without a category")
        name = _strip(ce.text)
        if name not in known:
            raise DrcError(f"{path}: an item names undeclared category '{name}'")
        counts[name] += 1
    return cats, counts


# ---------------------------------------------------------------------------------------------
# the gate
# ---------------------------------------------------------------------------------------------
@dataclass
class DrcResult:
    gds: Path
    topcell: str
    run_dir: Path
    exit_code: int | None = None
    seconds: float = 0.0
    categories: list[str] = field(default_factory=list)
    counts: Counter = field(default_factory=Counter)
    missing: list[str] = field(default_factory=list)
    reports: list[Path] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    expected_n: int = 0

    @property
    def items(self) -> int:
        return sum(self.counts.values())

    @property
    def passed(self) -> bool:
        return (not self.errors and not self.missing and self.exit_code == 0 and self.items == 0
                and bool(self.categories))

    def summary(self) -> str:
        v = "PASS" if self.passed else "FAIL"
        lines = [f"drc {self.topcell}: {v}",
                 f"  gds: {self.gds}", f"  run dir: {self.run_dir}",
                 f"  exit code: {self.exit_code}", f"  seconds: {self.seconds:.1f}",
                 f"  reports: {', '.join(p.name for p in self.reports) or '(none)'}",
                 f"  categories: {len(self.categories)} (expected {self.expected_n}, missing {len(self.missing)})",
                 f"  items: {self.items}"]
        for c, n in sorted(self.counts.items()):
            lines.append(f"  violation {c}: {n}")
        for m in self.missing:
            lines.append(f"  missing category: {m}")
        for e in self.errors:
            lines.append(f"  error: {e}")
        return "\n".join(lines) + "\n"


def judge(res: DrcResult, expected: set[str] | None = None) -> DrcResult:
    """Read the run folder's report databases into ``res`` and decide."""
    reps = sorted(res.run_dir.glob("*.lyrdb"))
    full = [p for p in reps if p.name.endswith("_full.lyrdb")]
    res.reports = full if full else reps
    if not res.reports:
        res.errors.append("the run wrote no .lyrdb report")
        return res
    seen: list[str] = []
    for p in res.reports:
        try:
            cats, counts = parse_lyrdb(p)
        except DrcError as e:
            res.errors.append(str(e))
            continue
        seen += cats
        res.counts.update(counts)
    res.categories = seen
    dup = [c for c, n in Counter(seen).items() if n > 1]
    if dup:
        res.errors.append(f"categories declared twice: {sorted(dup)[:10]}")
    if expected is None:
        try:
            expected = expected_categories().names
        except (DrcError, KitError) as e:
            res.errors.append(f"expected category set not derived: {e}")
            expected = set()
    res.expected_n = len(expected)
    res.missing = sorted(expected - {c.lower() for c in seen})
    if res.exit_code is not None:
        if res.exit_code == 0 and res.items:
            res.errors.append(f"exit code 0 but {res.items} items reported")
        if res.exit_code != 0 and not res.items:
            res.errors.append(f"exit code {res.exit_code} with no item reported")
    return res


def run(gds: Path, topcell: str, run_dir: Path, threads: int = 1,
        timeout_s: float = TIMEOUT_S) -> DrcResult:
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    res = DrcResult(gds=gds, topcell=topcell, run_dir=run_dir)
    try:
        if not gds.is_file():
            raise DrcError(f"GDS missing: {gds}")
        exe, script = kit_script(RUN_DRC)
        expected = expected_categories().names
    except (DrcError, KitError) as e:
        res.errors.append(str(e))
        _write_summary(res)
        return res
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [exe, str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           "--no_density", f"--density_thr={threads}"]
    res.exit_code, res.seconds, err = run_kit_script(cmd, run_dir, "run_drc.out", timeout_s)
    if err:
        # the run did not end (hang guard) or did not start: one line naming the script, nothing judged
        res.errors.append(err)
        res.expected_n = len(expected)
        _write_summary(res)
        return res
    judge(res, expected)
    _write_summary(res)
    return res


def _write_summary(res: DrcResult) -> None:
    try:
        res.run_dir.mkdir(parents=True, exist_ok=True)
        (res.run_dir / SUMMARY).write_text(res.summary())
    except OSError:
        pass


def read_summary(path: Path) -> dict:
    """What a run recorded in its drc_summary.txt: top cell, verdict, GDS, the exit code of run_drc.py
    and the error lines. Raises DrcError when the file is missing, a line is missing or duplicated, or
    the exit code is not a whole number (a run that timed out or never started records 'None')."""
    return read_run_summary(path, "drc", "run_drc.py", ("gds", "exit code"), DrcError)


def rejudge(run_dir: Path, expected: set[str] | None = None) -> DrcResult:
    """The verdict of a finished run, decided again from its folder: the exit code run_drc.py returned,
    as the gate recorded it in drc_summary.txt, and the report databases the run wrote. The recorded
    error lines are kept, and a recorded verdict that differs from the new one is an error."""
    run_dir = Path(run_dir)
    rec = read_summary(run_dir / SUMMARY)
    res = DrcResult(gds=Path(rec["gds"]), topcell=rec["top"], run_dir=run_dir, exit_code=rec["exit_code"])
    res.errors += [f"recorded: {e}" for e in rec["errors"]]
    judge(res, expected)
    if (rec["verdict"] == "PASS") is not res.passed:
        res.errors.append(f"recorded verdict {rec['verdict']} differs from the re-judged one")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="unleak kit DRC gate (run_drc.py, full rule set, --no_density)")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--topcell", required=True, action="append")
    ap.add_argument("--run-dir", required=True, type=Path)
    ap.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    ok = True
    for top in a.topcell:
        res = run(a.gds, top, a.run_dir / top, threads=a.threads)
        sys.stdout.write(res.summary())
        ok &= res.passed
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
