"""Set-up of the characterizer: its own YAML (table indices, simulation settings), the cells (kind,
pins, function, drive: config/library.yaml), the corners (config/corners.yaml), the supply nets
(config/unleak.yaml, read through the deck's loader unleak.config.load) and the cell area (from the
committed LEF)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from unleak.yamlfile import read_mapping
from unleak import library
from unleak.config import DEFAULT_RULES, ConfigError, load as load_rules

ROOT = Path(__file__).resolve().parents[2]
SETUP_YAML = Path(__file__).resolve().parent / "charlib.yaml"
CORNERS_YAML = ROOT / "config" / "corners.yaml"
RULES_YAML = DEFAULT_RULES
CELLS_DIR = ROOT / "cells"


class CharError(RuntimeError):
    """Characterisation cannot run or did not give a decided result."""


@dataclass(frozen=True)
class Corner:
    key: str              # tt / ss
    liberty_name: str     # tt_3p30v_25c
    model_lib: str        # relative to the kit
    model_section: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Thresholds:
    lower: float          # slew lower threshold, fraction of the supply
    upper: float
    delay: float          # input/output delay threshold


def _load_yaml(path: Path) -> dict:
    return read_mapping(path, CharError, "characterizer set-up file")


def _get(d: dict, key: str, where: str):
    if key not in d:
        raise CharError(f"{where}: missing key '{key}'")
    return d[key]


def setup(path: Path = SETUP_YAML, library_yaml: Path | None = None) -> dict:
    """charlib.yaml's set-up, with ``cells`` (kind, pins, function, drive of each cell) from the library's
    cell list (config/library.yaml, read by unleak.library)."""
    s = _load_yaml(path)
    for k in ("max_transition_ns", "slew_index_ns", "load_index_pf_drive1", "verilog_point", "simulation"):
        _get(s, k, str(path))
    if "cells" in s:
        raise CharError(f"{path}: 'cells' is not a key of the characterizer's set-up; the cells are "
                        f"listed in config/library.yaml")
    try:
        lib = library.load(library_yaml) if library_yaml else library.cells()
    except library.LibraryError as e:
        raise CharError(str(e)) from None
    s["cells"] = {n: c.as_setup() for n, c in lib.items()}
    slews = [float(x) for x in s["slew_index_ns"]]
    if slews != sorted(slews) or len(set(slews)) != len(slews):
        raise CharError(f"{path}: slew_index_ns must rise strictly")
    if abs(slews[-1] - float(s["max_transition_ns"])) > 1e-12:
        raise CharError(f"{path}: the last slew index must equal max_transition_ns")
    loads = [float(x) for x in s["load_index_pf_drive1"]]
    if loads != sorted(loads) or len(set(loads)) != len(loads):
        raise CharError(f"{path}: load_index_pf_drive1 must rise strictly")
    return s


def corners(path: Path = CORNERS_YAML) -> dict[str, Corner]:
    c = _load_yaml(path)
    out = {}
    for key, v in _get(c, "corners", str(path)).items():
        where = f"{path}: corner {key}"
        out[key] = Corner(key, str(_get(v, "liberty_name", where)), str(_get(v, "model_lib", where)),
                          str(_get(v, "model_section", where)), float(_get(v, "vdd", where)),
                          float(_get(v, "temperature", where)))
    if not out:
        raise CharError(f"{path}: no corners")
    return out


def thresholds(path: Path = CORNERS_YAML) -> Thresholds:
    c = _load_yaml(path)
    st = _get(c, "slew_thresholds", str(path))
    t = Thresholds(float(_get(st, "lower", str(path))), float(_get(st, "upper", str(path))),
                   float(_get(c, "delay_threshold", str(path))))
    if not 0 < t.lower < t.delay < t.upper < 1:
        raise CharError(f"{path}: thresholds must satisfy 0 < lower < delay < upper < 1")
    return t


def supply_nets(path: Path = RULES_YAML) -> tuple[str, str]:
    """(supply, ground) pin names: the first of each list in the rule file's `nets`. The rule file is
    read by the deck's loader (which refuses an empty list); a rule file it refuses raises CharError
    with the loader's one line."""
    try:
        rules = load_rules(path)
    except ConfigError as e:
        raise CharError(str(e)) from None
    return str(rules.get("nets.supply")[0]), str(rules.get("nets.ground")[0])


def cell_setup(cell: str, s: dict | None = None) -> dict:
    s = s or setup()
    cells = s["cells"]
    if cell not in cells:
        raise CharError(f"cell '{cell}' is not in the library's cell list (config/library.yaml: {', '.join(cells)})")
    c = dict(cells[cell])
    if c.get("kind") not in ("comb", "tap", "fill"):
        raise CharError(f"cell '{cell}': kind must be comb, tap or fill")
    return c


def load_index(cell: str, s: dict | None = None) -> list[float]:
    s = s or setup()
    drive = float(cell_setup(cell, s).get("drive", 1))
    base = [float(x) for x in s["load_index_pf_drive1"]]
    return [base[0]] + [round(x * drive, 9) for x in base[1:]]


def cdl_path(cell: str, cells_dir: Path | None = None) -> Path:
    p = (cells_dir or CELLS_DIR) / cell / f"{cell}.cdl"
    if not p.is_file():
        raise CharError(f"missing CDL: {p}")
    return p


def lef_area(cell: str, lef: Path | None = None, cells_dir: Path | None = None) -> float:
    """Cell area in um^2 from the SIZE of its MACRO in a LEF (default: the committed cells/<cell>/<cell>.lef)."""
    lef = lef or (cells_dir or CELLS_DIR) / cell / f"{cell}.lef"
    if not lef.is_file():
        raise CharError(f"no LEF for {cell} ({lef}): the cell area is unknown")
    text = lef.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not m:
        raise CharError(f"{lef}: no MACRO {cell}")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1))
    if not size:
        raise CharError(f"{lef}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def liberty_path(cell: str, corner: Corner, folder: Path | None = None) -> Path:
    return (folder or CELLS_DIR / cell) / f"{cell}__{corner.liberty_name}.lib"


def library_name(corner: Corner) -> str:
    return f"unleak_hv_{corner.liberty_name}"
