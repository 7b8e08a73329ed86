"""Place and route of the block: writes the OpenROAD configuration from the template, the rule file
and the kit; runs block/pnr_place.tcl (floorplan, tap columns, power, placement, fill cells in every
free site), checks with block/rows.py that every site of every row is covered once, and runs
block/pnr_route.tcl (routing, outputs); judges the router's result from its log and DRC report.

Bounds: the routers by count (SETTINGS: detailed_route -droute_end_iter, global_route
-congestion_iterations); each openroad run by its hang guard (``timeout_s``, default signoff/proc.py
HANG_GUARD_S["openroad"]), which kills it and fails with one line naming openroad."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from template import template as tpl
from unleak import kit
from unleak.config import DEFAULT_RULES, ConfigError, load as load_rules
from unleak.library import LibraryError

from . import netlist, rows

ROOT = Path(__file__).resolve().parent.parent
PLACE_TCL = Path(__file__).resolve().parent / "pnr_place.tcl"
ROUTE_TCL = Path(__file__).resolve().parent / "pnr_route.tcl"
RULES_YAML = DEFAULT_RULES

# Placement and routing settings of the block (the project's choices, not limits).
SETTINGS = {
    "seed": 42,
    "droute_end_iter": 64,     # detailed router iteration limit (a count)
    "groute_congestion_iterations": 50,   # global router overflow iterations (a count; OpenROAD's default)
    "threads": 2,
    "utilization": 0.5,        # of the row length left between tap columns
    "min_rows": 2,
    "tap_columns": 3,
    "margin_sites": 10,        # die edge to core, in sites
    "margin_rows": 1,          # die edge to core, in rows
    "place_density": 0.6,
    "pin_hor_layer": "Metal3",
    "pin_ver_layer": "Metal2",
    "pin_min_distance_tracks": 2,
    "strap_layer": "Metal2",
    "route_layers": "Metal2-Metal4",
    "power_net": "VDD",
    "ground_net": "VSS",
}


class PnrError(RuntimeError):
    """Placement or routing did not finish clean."""


def _tcl(v) -> str:
    if isinstance(v, (list, tuple)):
        return "[list " + " ".join(_tcl(x) for x in v) + "]"
    s = str(v)
    return "{" + s + "}" if (" " in s or not s) else s


def config(out_dir: Path, cell_lefs: list[Path], liberty: list[Path], netlist_v: Path, sdc: Path) -> dict:
    t = tpl.load()
    try:
        tap, fills = netlist.tap_cell(), netlist.fill_cells()
    except (netlist.NetlistError, LibraryError) as e:
        raise PnrError(str(e)) from None
    # the rule file through the deck's loader: a rule file the deck refuses stops here with its line
    try:
        rules = load_rules(RULES_YAML).values
    except ConfigError as e:
        raise PnrError(str(e)) from None
    pitch = t.tap_column_pitch(rules)
    m1p, m2p = t.m1_pitch, t.m2_pitch
    m1o = float(t.raw["tracks"]["metal1_offset"])
    m2o = t.m2_offset
    tracks = []
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        p = kit.tech_lef_pitch(layer)
        if layer == "Metal1":
            p = m1p
        if layer == "Metal2":
            p = m2p
        horizontal = layer in ("Metal1", "Metal3", "Metal5")
        if horizontal:
            tracks += [layer, m2o, m2p, m1o, p]
        else:
            tracks += [layer, m2o, p, m1o, m1p]
    cfg = dict(SETTINGS)
    cfg.update({
        "tech_lef": str(kit.kit_file(kit.TECH_LEF)),
        "cell_lefs": [str(p) for p in cell_lefs],
        "liberty": [str(p) for p in liberty],
        "netlist": str(netlist_v),
        "sdc": str(sdc),
        "top": netlist.TOP,
        "tap_cell": tap,
        "fill_cells": list(fills),
        "fill_prefix": netlist.FILL_PREFIX,
        "site": t.site_name,
        "site_width": t.site_width,
        "row_height": t.height,
        "m1_pitch": m1p,
        "rail_width": t.rail_width,
        "strap_width": kit.rule("Mn_a"),          # kit: Metal2 minimum width
        "strap_min_space": kit.rule("Mn_b"),      # kit: Metal2 minimum space
        "tap_pitch": pitch,
        "tracks": tracks,
        "out_dir": str(out_dir),
    })
    return cfg


def write_config(path: Path, cfg: dict) -> Path:
    lines = ["# written by block/pnr.py"] + [f"set cfg({k}) {_tcl(v)}" for k, v in cfg.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


_VIOL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
_NUM_DRVS = re.compile(r"^unleak: detailed_route_num_drvs (\d+)\s*$", re.M)


def router_violations(log_text: str) -> int:
    """Violation count of the router's last iteration. Raises when the count line is missing."""
    counts = [int(m.group(1)) for m in _VIOL.finditer(log_text)]
    if not counts:
        raise PnrError("router log has no 'Number of violations' line (DRT-0199): routing result undecided")
    drvs = _NUM_DRVS.findall(log_text)
    if not drvs:
        raise PnrError("router log has no 'unleak: detailed_route_num_drvs' line: routing result undecided")
    if int(drvs[-1]) != counts[-1]:
        raise PnrError(f"router log disagrees with itself: last DRT-0199 count {counts[-1]}, "
                       f"detailed_route_num_drvs {drvs[-1]}")
    return counts[-1]


def _openroad(script: Path, env: dict, cwd: Path, log: Path, done: str, timeout_s: float | None = None) -> str:
    from signoff import proc
    try:
        with open(log, "w") as fh:
            rc = proc.run_tool("openroad", ["openroad", "-no_init", "-no_splash", "-exit", str(script)], timeout_s,
                               cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    except proc.ToolError as e:
        raise PnrError(f"{e} ({script.name}; log {log})") from None
    text = log.read_text(errors="replace")
    if rc != 0 or done not in text:
        tail = "\n".join(text.splitlines()[-12:])
        raise PnrError(f"openroad {script.name} failed (exit {rc}); log {log}:\n{tail}")
    return text


def run(out_dir: Path, cfg: dict, log: Path, timeout_s: float | None = None) -> dict:
    """Placement (with fill), the row coverage check, routing. Returns the instance count per master.
    ``timeout_s``: the hang guard of each openroad run (default signoff/proc.py's)."""
    cfg_path = write_config(out_dir / "pnr_config.tcl", cfg)
    env = dict(os.environ, UNLEAK_BLOCK_CFG=str(cfg_path))
    place_log = log.with_name("pnr_place.log")
    _openroad(PLACE_TCL, env, out_dir, place_log, "unleak: placement done", timeout_s)
    try:
        placed, _ = rows.read_dump(out_dir / "placed_dump.txt")
        per_master = rows.check(placed, tuple(cfg["fill_cells"]), cfg["fill_prefix"])
    except rows.RowsError as e:
        raise PnrError(f"row coverage: {e}") from None
    text = _openroad(ROUTE_TCL, env, out_dir, log, "unleak: pnr done", timeout_s)
    log.write_text(place_log.read_text(errors="replace") + text)
    return dict(per_master)


def route_result(log_text: str, drc_report: Path) -> tuple[int, int]:
    """(violations in the router log, bytes in its DRC report). The gate passes only on (0, 0); a missing
    count line or a missing report raises PnrError (undecided)."""
    viol = router_violations(log_text)
    p = Path(drc_report)
    if not p.is_file():
        raise PnrError(f"router DRC report missing: {p}")
    return viol, len(p.read_text(errors="replace").strip())


def route_ok(log_text: str, drc_report: Path) -> bool:
    """The router gate: zero violations in the log and an empty DRC report."""
    viol, rpt = route_result(log_text, drc_report)
    return viol == 0 and rpt == 0


def summary(log_text: str) -> str:
    m = re.search(r"^unleak: cell width ([\d.]+) um, rows (\d+), core (.*?), die (.*?)$", log_text, re.M)
    t = re.search(r"^unleak: tap columns (\d+) at pitch ([\d.]+) um, (\d+) (\S+) instances", log_text, re.M)
    if not m or not t:
        raise PnrError("placer log lacks the floorplan or tap column lines")
    return (f"rows {m.group(2)}, die {m.group(4)}, {t.group(3)} {t.group(4)} in {t.group(1)} columns at pitch "
            f"{t.group(2)} um")
