"""KLayout-side entry of the deck: the same code as `python -m unleak`, run by the KLayout binary.

  klayout -b -r unleak/run_deck.py -rd gds=G -rd cell=C[,C2...] -rd rules=config/unleak.yaml -rd out=DIR
          [-rd mode=full|partial] [-rd name=NAME] [-rd cdl=A.cdl[,B.cdl]] [-rd lef=L.lef]

KLayout passes each `-rd key=value` as a global variable of this script. The script puts the
repository on sys.path, builds the same argument list as the command line and exits with its code
(0 pass, 1 violations, 2 bad input, 3 a rule could not judge its input).
"""
import sys
from pathlib import Path

_REPO = str(Path(__file__).resolve().parent.parent)
if _REPO not in sys.path:
    sys.path.insert(0, _REPO)

from unleak.cli import main  # noqa: E402


def _argv(g: dict) -> list:
    argv = []
    for key in ("gds", "rules", "out", "mode", "name"):
        if g.get(key):
            argv += [f"--{key}", str(g[key])]
    for key in ("cell", "cdl", "lef"):
        for v in str(g.get(key) or "").split(","):
            if v.strip():
                argv += [f"--{key}", v.strip()]
    return argv


sys.exit(main(_argv(globals())))
