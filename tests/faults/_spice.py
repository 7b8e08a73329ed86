# DELIBERATE TEST BUG helpers: shared code of the netlist fault scripts in tests/faults/, which damage
# a COPY of a cell's (extracted) SPICE netlist. Never used by product code.
from __future__ import annotations

import re
from pathlib import Path


def add_before_ends(src: str, cell: str, line: str, dst: str) -> None:
    """Writes to ``dst`` the netlist ``src`` with ``line`` put before the .ENDS of .SUBCKT ``cell``;
    every other line is copied. Stops when ``dst`` is ``src`` or the subcircuit is not there."""
    if Path(dst).resolve() == Path(src).resolve():
        raise SystemExit("refusing to write over the input")
    text = Path(src).read_text()
    head = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b", text, re.M | re.I)
    if not head:
        raise SystemExit(f"no .SUBCKT {cell} in {src}")
    end = re.compile(r"^\.ENDS\b", re.M | re.I).search(text, head.end())
    if not end:
        raise SystemExit(f".SUBCKT {cell} has no .ENDS")
    at = end.start()
    Path(dst).write_text(text[:at] + line + "\n" + text[at:])
