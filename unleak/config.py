"""Loader and checker for the unleak rule file (config/unleak.yaml).

The rule file gives every value the QA rules judge; kit values are read from the kit (unleak/kit.py).
The unleak specification, section "Inputs": bad input (garbled YAML, an unknown key, a kit name
that is not installed) gets a clear one-line error and a non-zero exit. This module raises
``ConfigError`` with that one line; the command line turns it into exit code 2.

Every key of the file is known here with its type. A key this module does not know, a key that is
missing, a value of the wrong type and a key given twice are all errors: a rule file the deck
cannot read in full is never half-used.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

import yaml

from . import kit as kitmod
from . import rules as rulesmod
from .errors import InputError

DEFAULT_RULES = Path(__file__).resolve().parent.parent / "config" / "unleak.yaml"


class ConfigError(InputError):
    """The rule file cannot be used; the message is one line."""


# --- value checkers -------------------------------------------------------------------------------
# Each takes (dotted key, value) and returns the value or raises ConfigError.

def _is_number(v: Any) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _str(key: str, v: Any) -> str:
    if not isinstance(v, str) or not v.strip():
        raise ConfigError(f"rule file key '{key}' must be a non-empty string, got {v!r}")
    return v


def _bool(key: str, v: Any) -> bool:
    if not isinstance(v, bool):
        raise ConfigError(f"rule file key '{key}' must be true or false, got {v!r}")
    return v


def _positive(key: str, v: Any) -> float:
    if not _is_number(v) or not v > 0:
        raise ConfigError(f"rule file key '{key}' must be a number above 0, got {v!r}")
    return float(v)


def _count(key: str, v: Any) -> int:
    if not isinstance(v, int) or isinstance(v, bool) or v < 1:
        raise ConfigError(f"rule file key '{key}' must be a whole number of 1 or more, got {v!r}")
    return v


def _net_list(key: str, v: Any) -> list[str]:
    if not isinstance(v, list) or not v or not all(isinstance(x, str) and x.strip() for x in v):
        raise ConfigError(f"rule file key '{key}' must be a non-empty list of net names, got {v!r}")
    return list(v)


def _one_of(*choices: Any) -> Callable[[str, Any], Any]:
    def check(key: str, v: Any) -> Any:
        if isinstance(v, bool) or v not in choices:
            raise ConfigError(f"rule file key '{key}' must be one of {', '.join(map(str, choices))}; got {v!r}")
        return v
    return check


def _rows(key: str, v: Any) -> Any:
    if v == "all":
        return v
    if isinstance(v, list) and v and all(isinstance(x, str) and x.strip() for x in v):
        return v
    raise ConfigError(f"rule file key '{key}' must be 'all' or a non-empty list of row names, got {v!r}")


def _rule_selection(key: str, v: Any) -> list[str]:
    """`all` or a list of rule ids of the deck (unleak/rules/__init__.py), each once."""
    try:
        return rulesmod.selection(v, f"rule file key '{key}'")
    except InputError as e:
        raise ConfigError(str(e)) from None


# The whole rule file: every key, nested as in the file, with its checker.
SCHEMA: dict[str, Any] = {
    "kit": _str,
    # The rules a run judges when the command line names none (--rules-only overrides it).
    "run": _rule_selection,
    "nets": {"ground": _net_list, "supply": _net_list},
    # The unleak specification, section "Rules of the deck", rule 1.
    "ring": {"mode": _one_of("full", "partial")},
    # Rule 2: "a set multiple (YAML: 1 or 2) of the kit minimum".
    "nwell_distance": {"multiple": _one_of(1, 2)},
    "narrow": {"min_width": _positive},
    "tap_distance": {"max_distance": _positive},
    "thick_oxide": {"rows": _rows},
    "lvs_taps": {"required": _bool},
    "pin_access": {"min_landings": _count},
    "antenna": {"write_lef": _bool},
}


# --- YAML reading that refuses keys given twice ----------------------------------------------------

class _StrictLoader(yaml.SafeLoader):
    pass


def _mapping_no_duplicates(loader: yaml.SafeLoader, node: yaml.MappingNode, deep: bool = False) -> dict:
    seen: set = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            mark = key_node.start_mark
            raise ConfigError(f"key '{key}' is given twice (line {mark.line + 1})")
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_no_duplicates)


def _walk(schema: dict, data: Any, prefix: str) -> dict:
    where = prefix or "top level"
    if not isinstance(data, dict):
        raise ConfigError(f"rule file: '{where}' must be a mapping of keys, got {type(data).__name__}")
    unknown = sorted(str(k) for k in data if k not in schema)
    if unknown:
        name = f"{prefix}.{unknown[0]}" if prefix else unknown[0]
        raise ConfigError(f"rule file: unknown key '{name}'")
    out: dict = {}
    for key, check in schema.items():
        dotted = f"{prefix}.{key}" if prefix else key
        if key not in data:
            raise ConfigError(f"rule file: missing key '{dotted}'")
        if isinstance(check, dict):
            out[key] = _walk(check, data[key], dotted)
        else:
            out[key] = check(dotted, data[key])
    return out


@dataclass(frozen=True)
class Config:
    """A checked rule file."""
    path: Path
    values: dict
    kit_name: str
    kit_dir: Path

    def get(self, dotted: str) -> Any:
        node: Any = self.values
        for part in dotted.split("."):
            node = node[part]
        return node

    def kit_rule(self, key: str) -> float:
        """A kit rule value by its key in the kit's DRC rule table (e.g. 'Gat_d')."""
        return kitmod.rule(key, self.kit_name)


def load(path: str | Path) -> Config:
    """Read and check the rule file; raise ConfigError (one line) on any fault."""
    p = Path(path)
    if not p.is_file():
        raise ConfigError(f"rule file not found: {p}")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ConfigError(f"rule file {p} cannot be read: {e}") from None
    try:
        data = yaml.load(text, Loader=_StrictLoader)  # noqa: S506 - SafeLoader subclass
    except ConfigError as e:
        raise ConfigError(f"rule file {p}: {e}") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        problem = getattr(e, "problem", None) or str(e).splitlines()[0]
        raise ConfigError(f"rule file {p} is not valid YAML{where}: {problem}") from None
    if data is None:
        raise ConfigError(f"rule file {p} is empty")
    try:
        values = _walk(SCHEMA, data, "")
    except ConfigError as e:
        raise ConfigError(f"{e} ({p})") from None
    name = values["kit"]
    try:
        kdir = kitmod.kit_dir(name)
        rules = kitmod.drc_rules(name)
    except kitmod.KitError as e:
        raise ConfigError(f"rule file {p}: {e}") from None
    # The unleak specification, rule 4: "The kit's LU.a/LU.b value is an upper bound on the YAML value."
    bound = min(float(rules["LU_a"]), float(rules["LU_b"])) if "LU_a" in rules and "LU_b" in rules else None
    if bound is None:
        raise ConfigError(f"rule file {p}: kit '{name}' has no LU_a/LU_b rule to bound tap_distance.max_distance")
    if values["tap_distance"]["max_distance"] > bound:
        raise ConfigError(f"rule file {p}: tap_distance.max_distance {values['tap_distance']['max_distance']} um "
                          f"exceeds the kit's LU.a/LU.b bound {bound} um")
    return Config(path=p.resolve(), values=values, kit_name=name, kit_dir=kdir)
