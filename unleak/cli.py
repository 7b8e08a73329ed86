"""Command line of the deck.

  unleak --gds G [--cell C ...] [--cdl CDL ...] [--lef LEF ...] [--rules FILE] [--rules-only ring,...]
         [--mode full|partial] [--out DIR] [--name NAME]
  (also `python -m unleak ...`; `unleak --version`, `unleak --help`)

writes DIR/NAME.lyrdb and DIR/NAME.summary.txt (DIR defaults to the current folder, NAME to the GDS
file's stem).

Rule file: --rules FILE, else the project's own config/unleak.yaml found beside the package
(unleak.config.DEFAULT_RULES); a missing default is bad input.
Rules asked: --rules-only (ids separated by commas, or `all`), else the rule file's `run` key. A run
that asks for a rule not built in this release stops before reading the GDS, with one line naming
those rules (exit 2): a run that did not run a rule asked is never a pass. Rules not asked are listed
in the summary as NOT ASKED (built) or NOT BUILT.
Cells: each --cell; with none, every cell of the GDS whose tree holds Activ (the cells not judged are
listed with that reason); when no cell holds Activ (a fill cell's own GDS), the top cells, each with
nothing to judge. A layer absent from the GDS is stated in the summary with what each rule asked
could not see without it; a GDS holding none of the kit's device layers is bad input.

Exit codes (unleak/errors.py): 0 every rule asked ran and passed; 1 violations; 2 bad input (one
line on stderr, no report written); 3 a rule could not judge its input (the report says which).
"""
from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

from . import __version__
from . import config as configmod
from . import report, rules
from .errors import EXIT_BAD_INPUT, EXIT_PASS, EXIT_RULE_ERROR, EXIT_VIOLATIONS, InputError
from .kit import LAYERS
from .layout import Design
from .result import ERROR, FAIL, CellOutcome, RuleOutcome


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # argparse's own usage errors are bad input too: one line, exit 2
        raise InputError(f"command line: {message}")


def parser() -> argparse.ArgumentParser:
    p = _Parser(prog="unleak", description="unleak deck: radiation-tolerance QA rules on a GDS "
                "(the unleak specification, section \"Rules of the deck\")")
    p.add_argument("--version", action="version", version=f"unleak {__version__}")
    p.add_argument("--gds", required=True, help="GDS file holding the cells")
    p.add_argument("--cell", action="append", default=[],
                   help="cell to judge (repeat for more; default: every cell whose tree holds Activ)")
    p.add_argument("--cdl", action="append", default=[], help="CDL netlist (repeat; read by no rule built yet)")
    p.add_argument("--lef", action="append", default=[], help="the template's LEF (read by no rule built yet)")
    p.add_argument("--rules", help=f"the rule file (default: the project's own, {configmod.DEFAULT_RULES.name} "
                   "in the repository's config folder)")
    p.add_argument("--rules-only", metavar="IDS",
                   help=f"rules to judge, separated by commas, or 'all' (default: the rule file's run key); "
                   f"rules of the deck: {', '.join(rules.RULE_IDS)}; built: {', '.join(rules.BUILT)}")
    p.add_argument("--mode", choices=("full", "partial"), help="ring mode, overriding the rule file's ring.mode")
    p.add_argument("--out", default=".", help="output folder (default: the current folder)")
    p.add_argument("--name", help="base name of the outputs (default: the GDS file's stem)")
    return p


def _layer_text(name: str) -> str:
    return f"{name} ({'/'.join(map(str, LAYERS[name]))})"


def run(argv: list[str]) -> int:
    args = parser().parse_args(argv)
    out = Path(args.out)
    if out.exists() and not out.is_dir():
        raise InputError(f"output folder {out} is a file")
    name = args.name or Path(args.gds).stem
    if not name or "/" in name:
        raise InputError(f"output name '{name}' is not a plain file name")
    lyrdb_path = out / f"{name}.lyrdb"
    summary_path = out / f"{name}.summary.txt"
    # A run that stops early must not leave an earlier run's report looking like its own.
    for stale in (lyrdb_path, summary_path):
        if stale.exists():
            stale.unlink()

    asked_cli = rules.parse_names(args.rules_only, "command line --rules-only") if args.rules_only is not None else None
    if args.rules:
        rules_path = Path(args.rules)
    else:
        rules_path = configmod.DEFAULT_RULES
        if not rules_path.is_file():
            raise InputError(f"the default rule file {rules_path} is not there (this install does not hold the "
                             "project's config folder): give one with --rules")
    cfg = configmod.load(rules_path)
    if asked_cli is not None:
        asked, asked_source = asked_cli, f"command line --rules-only {args.rules_only.strip()}"
    else:
        asked, asked_source = list(cfg.get("run")), "rule file run: " + (
            rules.ALL if cfg.get("run") == rules.RULE_IDS else ", ".join(cfg.get("run")))
    missing = rules.not_built(asked)
    if missing:
        raise InputError(f"rules asked but not built in this release: {', '.join(missing)} (asked by {asked_source}; "
                         f"built: {', '.join(rules.BUILT)}; choose with --rules-only or the rule file's run key)")

    for f in [*args.cdl, *args.lef]:
        if not Path(f).is_file():
            raise InputError(f"input file not found: {f}")
    gds = Path(args.gds)
    design = Design(gds)
    if args.cell:
        cells = list(dict.fromkeys(args.cell))
        views = [design.cell(c) for c in cells]
        selection = "command line --cell"
        not_judged = "none named (only the cells given with --cell are judged)"
    else:
        with_activ, without = design.cells_holding("Activ")
        if with_activ:
            cells = with_activ
            selection = (f"every cell of the GDS whose tree holds Activ ({len(cells)} of "
                         f"{len(with_activ) + len(without)} cells)")
            not_judged = (f"{', '.join(without)} (no Activ in the cell or the cells it places)" if without
                          else "none (every cell holds Activ)")
        else:
            cells = design.top_cells()
            selection = f"no cell of the GDS holds Activ: its top cells are judged ({len(cells)} of " \
                        f"{len(without)} cells), each with nothing on Activ to judge"
            rest = [c for c in without if c not in cells]
            not_judged = (f"{', '.join(rest)} (placed in a top cell judged, which holds them flat)" if rest
                          else "none (every cell is a top cell)")
        views = [design.cell(c) for c in cells]
    if args.mode:
        mode, mode_source = args.mode, "command line --mode, overriding the rule file"
    else:
        mode, mode_source = cfg.get("ring.mode"), "rule file ring.mode"

    # Layers absent from the GDS are not bad input: each rule asked states what it could not see.
    read = [ly for rid, _, mod in rules.CATALOGUE if rid in asked for ly in mod.READS]
    absent = design.absent(dict.fromkeys(read))
    layers_absent = (", ".join(map(_layer_text, absent)) + " (kit layers read by the rules asked, no shape in the GDS)"
                     if absent else "none (every kit layer read by the rules asked holds shapes in the GDS)")
    blind = {rid: mod.blind(set(absent)) for rid, _, mod in rules.CATALOGUE if rid in asked}

    outcomes: list[RuleOutcome] = []
    for rid, number, mod in rules.CATALOGUE:
        sect = rules.section(number, rid)
        if rid not in asked:
            reason = (f"{rules.NOT_BUILT}; not asked" if mod is None
                      else f"not among the rules asked: {', '.join(asked)}, by {asked_source}")
            outcomes.append(RuleOutcome(rid, number, sect, not_run_reason=reason, asked=False, built=mod is not None))
            continue
        o = RuleOutcome(rid, number, sect, text=mod.TEXT)
        try:
            o.values = mod.values(cfg, mode, mode_source)
        except Exception as e:  # the rule cannot read its values: an error, never a pass
            o.error = f"{type(e).__name__}: {e}"
            outcomes.append(o)
            continue
        for cv in views:
            try:
                o.cells.append(mod.check(cv, cfg, mode))
            except Exception as e:
                tb = traceback.extract_tb(e.__traceback__)[-1]
                o.cells.append(CellOutcome(cv.name, ERROR, error=f"{type(e).__name__}: {e} "
                                           f"(at {Path(tb.filename).name}:{tb.lineno})"))
        outcomes.append(o)

    out.mkdir(parents=True, exist_ok=True)
    report.write_lyrdb(lyrdb_path, outcomes, gds.resolve(), cells, design.dbu)
    text = report.summary_text(outcomes, gds=gds.resolve(), cells=cells, cell_selection=selection,
                               cells_not_judged=not_judged, rules_file=cfg.path,
                               rules_asked=f"{', '.join(asked)} ({asked_source})", kit=cfg.kit_name,
                               kit_dir=cfg.kit_dir, cdl=[Path(c).resolve() for c in args.cdl],
                               lef=[Path(f).resolve() for f in args.lef], layers_absent=layers_absent,
                               blind=blind, lyrdb_name=lyrdb_path.name)
    report.write_summary(summary_path, text)
    # Read both back: a report that cannot be read is not a report.
    report.read_lyrdb(lyrdb_path)
    report.read_summary(summary_path, rules.RULE_IDS)

    res = report.overall(outcomes)
    print(f"unleak: {res.upper()}: {summary_path} ({len(cells)} cells)")
    for o in outcomes:
        if o.ran:
            print(f"  rule {o.rule_id}: {o.verdict.upper()} markers={o.marker_count}")
    if absent:
        print(f"  layers absent: {', '.join(map(_layer_text, absent))} (the summary says what each rule could not see)")
    if res == ERROR:
        return EXIT_RULE_ERROR
    return EXIT_VIOLATIONS if res == FAIL else EXIT_PASS


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        return run(argv)
    except InputError as e:
        print(f"unleak: error: {report.one_line(e)}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except report.ReportError as e:
        print(f"unleak: error: {report.one_line(e)}", file=sys.stderr)
        return EXIT_RULE_ERROR
    except Exception as e:  # anything else is a failure to run, never a pass or a plain violation
        tb = traceback.extract_tb(e.__traceback__)[-1]
        print(f"unleak: internal error: {type(e).__name__}: {report.one_line(e)} "
              f"(at {Path(tb.filename).name}:{tb.lineno})", file=sys.stderr)
        return EXIT_RULE_ERROR
