"""GDS layer/datatype pairs of the layers the cell generators draw on and the sign-off views read.

Read from the layer views that ihp-gdsfactory ships (``ihp/layers.yaml``), located through the
package's import spec without importing the package (its import takes about 15 s). When that file
cannot be read, the project's own table in ``unleak.kit.LAYERS`` is used. The module lies in the
unleak package, below generators/ and signoff/, so that neither of those imports the other.
"""
from __future__ import annotations

import importlib.util
from functools import lru_cache
from pathlib import Path

import yaml

from .kit import LAYERS as KIT_LAYERS

# project name -> ihp layer-view name
_IHP_NAMES = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "nSD": "nSDdrawing",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "Metal2": "Metal2drawing",
    "Metal2.pin": "Metal2pin",
    "Metal2.text": "Metal2text",
    "pSD": "pSDdrawing",
    "DigiBnd": "DigiBnddrawing",
    "Via1": "Via1drawing",
    "NWell": "NWelldrawing",
    "Substrate": "Substratedrawing",
    "ThickGateOx": "ThickGateOxdrawing",
    "TEXT": "TEXTdrawing",
    "RadHard": "RadHarddrawing",
    "prBoundary": "prBoundarydrawing",
    "prBoundary.boundary": "prBoundaryboundary",
}


def _ihp_views() -> dict | None:
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        return None
    path = Path(list(spec.submodule_search_locations)[0]) / "layers.yaml"
    if not path.is_file():
        return None
    data = yaml.safe_load(path.read_text())
    views = data.get("LayerViews") if isinstance(data, dict) else None
    return views if isinstance(views, dict) else None


@lru_cache(maxsize=None)
def layer_map() -> dict[str, tuple[int, int]]:
    """Project layer name -> (layer, datatype)."""
    out = dict(KIT_LAYERS)
    out.setdefault("prBoundary.boundary", (189, 4))
    views = _ihp_views()
    if views:
        for name, ihp_name in _IHP_NAMES.items():
            v = views.get(ihp_name)
            if isinstance(v, dict) and isinstance(v.get("layer"), list) and len(v["layer"]) == 2:
                out[name] = (int(v["layer"][0]), int(v["layer"][1]))
    return out


def layer(name: str) -> tuple[int, int]:
    m = layer_map()
    if name not in m:
        raise KeyError(f"unknown layer name '{name}'")
    return m[name]
