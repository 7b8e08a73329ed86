"""KLayout-side entry of the deck: the same code as `unleak` / `python -m unleak`, run by the KLayout binary.

  klayout -b -r unleak/run_deck.py -rd gds=G [-rd cell=C[,C2...]] [-rd rules=FILE] [-rd rules_only=ring[,...]]
          [-rd out=DIR] [-rd mode=full|partial] [-rd name=NAME] [-rd cdl=A.cdl[,B.cdl]] [-rd lef=L.lef]

KLayout passes each `-rd key=value` as a global variable of this script. The script puts the
repository on sys.path, builds the same argument list as the command line (unleak/cli.py: no cell
given judges every cell whose tree holds Activ; no rules file given reads the project's
config/unleak.yaml; no rules_only given asks the rule file's run key) and exits with its code
(0 every rule asked ran and passed, 1 violations, 2 bad input, 3 a rule could not judge its input).
"""
import sys
from pathlib import Path

_REPO = str(Path(__file__).resolve().parent.parent)
if _REPO not in sys.path:
    sys.path.insert(0, _REPO)

from unleak.cli import main  # noqa: E402

_SINGLE = {"gds": "--gds", "rules": "--rules", "rules_only": "--rules-only", "out": "--out", "mode": "--mode",
           "name": "--name"}


def _argv(g: dict) -> list:
    argv = []
    for key, flag in _SINGLE.items():
        if g.get(key) is not None:  # given, even empty: the command line judges it
            argv += [flag, str(g[key])]
    for key in ("cell", "cdl", "lef"):
        for v in str(g.get(key) or "").split(","):
            if v.strip():
                argv += [f"--{key}", v.strip()]
    return argv


sys.exit(main(_argv(globals())))
