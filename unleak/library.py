"""Reader of the library's cell list (config/library.yaml): every cell of the unleak hv library with
its kind, pins, function and drive.

The generators, the characterizer, the flow, the block and the tests all take the list of cells from
here, so that a cell added to the file is built, signed off and characterised everywhere. Strict: a
missing file, garbled YAML, an unknown key, a missing key or a value of the wrong type raises
``LibraryError`` with one line.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import InputError
from .yamlfile import read_mapping

LIBRARY_YAML = Path(__file__).resolve().parent.parent / "config" / "library.yaml"
KINDS = ("comb", "tap", "fill")
_KEYS = {
    "comb": {"kind", "central", "input", "output", "function", "drive", "clock"},
    "tap": {"kind", "central"},
    "fill": {"kind", "central", "sites"},
}
_REQUIRED = {"comb": {"kind", "input", "output", "function", "drive"}, "tap": {"kind"}, "fill": {"kind", "sites"}}


class LibraryError(InputError):
    """The library's cell list cannot be used; the message is one line."""


@dataclass(frozen=True)
class LibCell:
    name: str
    kind: str                 # comb / tap / fill
    central: bool = False     # a central cell of the first release (the unleak specification, "The library")
    input: str = ""
    output: str = ""
    function: str = ""
    drive: int = 0
    clock: bool = False       # a clock buffer: judged by the balance gate
    sites: int = 0            # fill cells: width in sites

    def as_setup(self) -> dict:
        """The cell as the characterizer's set-up reads it (kind, pins, function, drive)."""
        if self.kind != "comb":
            return {"kind": self.kind}
        return {"kind": self.kind, "input": self.input, "output": self.output,
                "function": self.function, "drive": self.drive, "clock": self.clock}


def _cell(name: str, v, where: str) -> LibCell:
    if not isinstance(v, dict):
        raise LibraryError(f"{where}: cell '{name}' is not a mapping")
    kind = v.get("kind")
    if kind not in KINDS:
        raise LibraryError(f"{where}: cell '{name}': kind must be one of {', '.join(KINDS)}, got {kind!r}")
    unknown = sorted(set(v) - _KEYS[kind])
    if unknown:
        raise LibraryError(f"{where}: cell '{name}' ({kind}): unknown key(s) {', '.join(unknown)}")
    missing = sorted(_REQUIRED[kind] - set(v))
    if missing:
        raise LibraryError(f"{where}: cell '{name}' ({kind}): missing key(s) {', '.join(missing)}")
    for k in ("central", "clock"):
        if k in v and not isinstance(v[k], bool):
            raise LibraryError(f"{where}: cell '{name}': {k} must be true or false, got {v[k]!r}")
    for k in ("drive", "sites"):
        if k in v and (not isinstance(v[k], int) or isinstance(v[k], bool) or v[k] < 1):
            raise LibraryError(f"{where}: cell '{name}': {k} must be a whole number of 1 or more, got {v[k]!r}")
    for k in ("input", "output", "function"):
        if k in v and (not isinstance(v[k], str) or not v[k].strip()):
            raise LibraryError(f"{where}: cell '{name}': {k} must be a non-empty string, got {v[k]!r}")
    return LibCell(name=name, kind=kind, central=bool(v.get("central", False)), input=v.get("input", ""),
                   output=v.get("output", ""), function=v.get("function", ""), drive=int(v.get("drive", 0)),
                   clock=bool(v.get("clock", False)), sites=int(v.get("sites", 0)))


def load(path: Path = LIBRARY_YAML) -> dict[str, LibCell]:
    """Cell name -> LibCell, in the file's order."""
    path = Path(path)
    data = read_mapping(path, LibraryError, "library cell list")
    if set(data) != {"cells"} or not isinstance(data["cells"], dict) or not data["cells"]:
        raise LibraryError(f"{path}: must hold one key 'cells', a non-empty mapping of cell name to set-up")
    return {str(n): _cell(str(n), v, str(path)) for n, v in data["cells"].items()}


@lru_cache(maxsize=None)
def cells() -> dict[str, LibCell]:
    """The library's cells (config/library.yaml), read once per process."""
    return load()


def names(kind: str | None = None) -> tuple[str, ...]:
    """Names of the library's cells, in the file's order; only those of ``kind`` when given."""
    return tuple(n for n, c in cells().items() if kind is None or c.kind == kind)
