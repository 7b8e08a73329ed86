# DELIBERATE TEST BUG: writes a damaged COPY of a DRC or LVS gate summary (drc_summary.txt,
# lvs_summary.txt) for the tests that read the exit code a run recorded there.
#   --mode drop     the "exit code:" line is left out
#   --mode garble   its value becomes "0x" (not a whole number)
#   --mode none     its value becomes "None" (what the gate records when the tool never returned)
#   --mode set --value N   its value becomes N (N = 0 writes the value a passing run records)
#   python tests/faults/summary_exit_code.py IN.txt OUT.txt --mode drop
from __future__ import annotations

import argparse
import re
from pathlib import Path


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("summary")
    ap.add_argument("out")
    ap.add_argument("--mode", choices=("drop", "garble", "none", "set"), required=True)
    ap.add_argument("--value", type=int)
    a = ap.parse_args()
    if Path(a.out).resolve() == Path(a.summary).resolve():
        raise SystemExit("refusing to write over the input")
    text = Path(a.summary).read_text()
    pat = re.compile(r"^(  exit code: ).*\n", re.M)
    if len(pat.findall(text)) != 1:
        raise SystemExit(f"{a.summary}: not one 'exit code:' line")
    if a.mode == "set" and a.value is None:
        raise SystemExit("--mode set needs --value")
    new = {"drop": "", "garble": r"\g<1>0x\n", "none": r"\g<1>None\n", "set": rf"\g<1>{a.value}\n"}[a.mode]
    Path(a.out).write_text(pat.sub(new, text))
    print(f"exit code line of {a.summary}: {a.mode} {'' if a.value is None else a.value}".rstrip())


if __name__ == "__main__":
    main()
