"""Loader for the row template (template/template.yaml)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_YAML = Path(__file__).resolve().parent / "template.yaml"


@dataclass(frozen=True)
class Template:
    raw: dict

    @property
    def site_width(self) -> float:
        return float(self.raw["site"]["width"])

    @property
    def site_name(self) -> str:
        return str(self.raw["site"]["name"])

    @property
    def m1_pitch(self) -> float:
        return float(self.raw["tracks"]["metal1_pitch"])

    @property
    def m2_pitch(self) -> float:
        return float(self.raw["tracks"]["metal2_pitch"])

    @property
    def m2_offset(self) -> float:
        return float(self.raw["tracks"]["metal2_offset"])

    @property
    def height(self) -> float:
        return round(int(self.raw["height_metal1_tracks"]) * self.m1_pitch, 4)

    @property
    def rail_width(self) -> float:
        return float(self.raw["rails"]["metal1_width"])

    def tap_column_pitch(self, rules: dict) -> float:
        """hv_tap column pitch from the rule file's tap distance, in whole sites."""
        pol = self.raw["tap_policy"]
        node = rules
        for k in pol["rule_key"].split("."):
            node = node[k]
        dist = float(node)
        sites = int((pol["column_pitch_factor"] * dist) // self.site_width)
        return round(sites * self.site_width, 4)


def load(path: Path | str = TEMPLATE_YAML) -> Template:
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"template file missing: {p}")
    raw = yaml.safe_load(p.read_text())
    if not isinstance(raw, dict):
        raise ValueError(f"template file {p} is not a YAML mapping")
    return Template(raw)
