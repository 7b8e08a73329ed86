"""Command line of the deck.

  python -m unleak --gds G --cell C [--cell C2 ...] [--cdl CDL ...] [--lef LEF ...]
                   --rules config/unleak.yaml [--mode full|partial] --out DIR [--name NAME]

writes DIR/NAME.lyrdb and DIR/NAME.summary.txt (NAME defaults to the GDS file's stem).
Exit codes (unleak/errors.py): 0 every rule that ran passed; 1 violations; 2 bad input (one line on
stderr, no report written); 3 a rule could not judge its input (the report says which).
"""
from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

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
    p = _Parser(prog="python -m unleak", description="unleak deck: radiation-tolerance QA rules on a GDS")
    p.add_argument("--gds", required=True, help="GDS file holding the cells")
    p.add_argument("--cell", required=True, action="append", help="cell to judge (repeat for more)")
    p.add_argument("--cdl", action="append", default=[], help="CDL netlist (repeat; read by no rule built yet)")
    p.add_argument("--lef", action="append", default=[], help="the template's LEF (read by no rule built yet)")
    p.add_argument("--rules", required=True, help="the rule file (config/unleak.yaml)")
    p.add_argument("--mode", choices=("full", "partial"), help="ring mode, overriding the rule file's ring.mode")
    p.add_argument("--out", required=True, help="output folder")
    p.add_argument("--name", help="base name of the outputs (default: the GDS file's stem)")
    return p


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

    cfg = configmod.load(args.rules)
    for f in [*args.cdl, *args.lef]:
        if not Path(f).is_file():
            raise InputError(f"input file not found: {f}")
    gds = Path(args.gds)
    design = Design(gds)
    cells = list(dict.fromkeys(args.cell))
    views = [design.cell(c) for c in cells]
    if args.mode:
        mode, mode_source = args.mode, "command line --mode, overriding the rule file"
    else:
        mode, mode_source = cfg.get("ring.mode"), "rule file ring.mode"

    # Layers every built rule needs must be in the GDS: a missing one is bad input, never a pass.
    for rid, _, mod in rules.CATALOGUE:
        if mod is None:
            continue
        for layer in mod.NEEDS:
            if not design.has_layer(layer):
                ld = "/".join(map(str, LAYERS[layer]))
                raise InputError(f"layer {layer} ({ld}) needed by rule {rid} is not in GDS file {gds}")

    outcomes: list[RuleOutcome] = []
    for rid, number, mod in rules.CATALOGUE:
        sect = rules.section(number, rid)
        if mod is None:
            outcomes.append(RuleOutcome(rid, number, sect, not_run_reason=rules.NOT_BUILT))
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
    text = report.summary_text(outcomes, gds=gds.resolve(), cells=cells, rules_file=cfg.path, kit=cfg.kit_name,
                               kit_dir=cfg.kit_dir, cdl=[Path(c).resolve() for c in args.cdl],
                               lef=[Path(f).resolve() for f in args.lef], lyrdb_name=lyrdb_path.name)
    report.write_summary(summary_path, text)
    # Read both back: a report that cannot be read is not a report.
    report.read_lyrdb(lyrdb_path)
    report.read_summary(summary_path, rules.RULE_IDS)

    res = report.overall(outcomes)
    print(f"unleak: {res.upper()}: {summary_path}")
    for o in outcomes:
        if o.ran:
            print(f"  rule {o.rule_id}: {o.verdict.upper()} markers={o.marker_count}")
    if res == ERROR:
        return EXIT_RULE_ERROR
    return EXIT_VIOLATIONS if res == FAIL else EXIT_PASS


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        return run(argv)
    except InputError as e:
        print(f"unleak: error: {e}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except report.ReportError as e:
        print(f"unleak: error: {e}", file=sys.stderr)
        return EXIT_RULE_ERROR
    except Exception as e:  # anything else is a failure to run, never a pass or a plain violation
        tb = traceback.extract_tb(e.__traceback__)[-1]
        print(f"unleak: internal error: {type(e).__name__}: {e} (at {Path(tb.filename).name}:{tb.lineno})",
              file=sys.stderr)
        return EXIT_RULE_ERROR
