"""Constraints of the routed block: loader of block/constraints.yaml and the SDC writer.

Values: the unleak specification, section "The block". The corner and RC-rule pairs are read from
config/corners.yaml (shared with the library), so that the block and the library judge one set.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from unleak.yamlfile import read_mapping

ROOT = Path(__file__).resolve().parent.parent
CONSTRAINTS_YAML = Path(__file__).resolve().parent / "constraints.yaml"
CORNERS_YAML = ROOT / "config" / "corners.yaml"

_KEYS = {
    "clock": {"port", "frequency_mhz", "period", "uncertainty_setup", "uncertainty_hold"},
    "io": {"input_delay", "output_delay", "input_transition", "output_load"},
    "derate": {"cell_late", "cell_early", "net_late", "net_early"},
    "limits": {"max_transition", "max_capacitance", "max_fanout"},
    "corners": None,
}


class ConstraintError(ValueError):
    """The constraint file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Corner:
    name: str
    liberty_name: str
    rc_rules: str          # relative to the kit


@dataclass(frozen=True)
class Constraints:
    raw: dict
    corners: tuple[Corner, ...]

    def __getitem__(self, key: str):
        return self.raw[key]

    @property
    def clock_name(self) -> str:
        return "clk"


def _num(sec: str, key: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ConstraintError(f"constraint {sec}.{key} is not a number: {v!r}")
    return float(v)


def load(path: Path | str = CONSTRAINTS_YAML, corners_path: Path | str = CORNERS_YAML) -> Constraints:
    p = Path(path)
    raw = read_mapping(p, ConstraintError, "constraint file")
    unknown = set(raw) - set(_KEYS)
    missing = set(_KEYS) - set(raw)
    if unknown or missing:
        raise ConstraintError(f"constraint file {p}: unknown sections {sorted(unknown)}, missing {sorted(missing)}")
    for sec, keys in _KEYS.items():
        if keys is None:
            continue
        if not isinstance(raw[sec], dict) or set(raw[sec]) != keys:
            got = sorted(raw[sec]) if isinstance(raw[sec], dict) else raw[sec]
            raise ConstraintError(f"constraint section {sec} must have keys {sorted(keys)}, has {got}")
        for k, v in raw[sec].items():
            if (sec, k) in (("clock", "port"),):
                if not isinstance(v, str) or not v:
                    raise ConstraintError(f"constraint clock.port must be a port name, is {v!r}")
            elif (sec, k) == ("limits", "max_capacitance"):
                if v != "liberty":
                    raise ConstraintError("constraint limits.max_capacitance must be 'liberty' (the Liberty's limit)")
            else:
                _num(sec, k, v)
    per = raw["clock"]["period"]
    if abs(1000.0 / raw["clock"]["frequency_mhz"] - per) > 1e-9:
        raise ConstraintError(f"clock period {per} ns does not match {raw['clock']['frequency_mhz']} MHz")
    cp = Path(corners_path)
    ctab = read_mapping(cp, ConstraintError, "corner file").get("corners")
    if not isinstance(ctab, dict):
        raise ConstraintError(f"corner file {cp} has no 'corners' mapping")
    names = raw["corners"]
    if not isinstance(names, list) or not names:
        raise ConstraintError("constraint 'corners' must be a non-empty list of corner names")
    corners = []
    for n in names:
        if n not in ctab:
            raise ConstraintError(f"corner {n!r} not in {cp}")
        c = ctab[n]
        for k in ("liberty_name", "rc_rules"):
            if k not in c:
                raise ConstraintError(f"corner {n} in {cp} has no {k}")
        corners.append(Corner(n, str(c["liberty_name"]), str(c["rc_rules"])))
    return Constraints(raw, tuple(corners))


def sdc(c: Constraints) -> str:
    """The block's SDC. A virtual clock times every input (clk_in included) to every output."""
    ck, io, dr, lim = c["clock"], c["io"], c["derate"], c["limits"]
    name = c.clock_name
    lines = [
        "# unleak_block constraints: written by block/constraints.py from block/constraints.yaml",
        "# (the unleak specification, section \"The block\"). Units: ns, pF.",
        "set_units -time ns -capacitance pF",
        f"# virtual clock: {ck['frequency_mhz']} MHz; the block is combinational, clock port {ck['port']} is timed as data",
        f"create_clock -name {name} -period {ck['period']}",
        f"set_clock_uncertainty -setup {ck['uncertainty_setup']} [get_clocks {name}]",
        f"set_clock_uncertainty -hold {ck['uncertainty_hold']} [get_clocks {name}]",
        f"set_input_delay {io['input_delay']} -clock {name} [all_inputs]",
        f"set_output_delay {io['output_delay']} -clock {name} [all_outputs]",
        f"set_input_transition {io['input_transition']} [all_inputs]",
        f"set_load {io['output_load']} [all_outputs]",
        f"set_max_transition {lim['max_transition']} [current_design]",
        f"set_max_fanout {lim['max_fanout']} [current_design]",
        "# max capacitance: the Liberty's max_capacitance per output pin (no override here)",
        f"set_timing_derate -late -cell_delay {dr['cell_late']}",
        f"set_timing_derate -early -cell_delay {dr['cell_early']}",
        f"set_timing_derate -late -net_delay {dr['net_late']}",
        f"set_timing_derate -early -net_delay {dr['net_early']}",
    ]
    return "\n".join(lines) + "\n"


def write_sdc(path: Path, c: Constraints | None = None) -> Path:
    c = c or load()
    Path(path).write_text(sdc(c))
    return Path(path)
